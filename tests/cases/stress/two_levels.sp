two subcircuit levels with a gate boosted to 3 V

* stand-ins for the kit devices, so that plain ngspice can run the deck
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
r1 d s 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1
r1 d s 1meg
.ends

.subckt inner a boost vss
rgate boost gate 1k
cgate gate vss 0.1p
xm2 a gate a
+ vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ gate at 3 V, body at vss
.ends

.subckt middle in drive vss
xcore in drive vss inner
r1 in mid 1k
r2 mid vss 1k
xm1 mid in vss in sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

vin in 0 0.5
vboost drive 0 pwl(0 0 100n 3.0 1u 3.0 1.1u 0)
xdut in drive 0 middle

.control
set num_threads=1
set filetype=ascii
save all
tran 20n 1.5u
write two_levels.raw
.endc
.end
