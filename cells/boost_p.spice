* reference inp, sensed pmos cascode source inn, cascode gate out, bias levels
.subckt boost_p inp inn out vbn vbp vcb vdda vss

* nmos pair, since its inputs sit 0.2 V under vdda
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1.72 l=1 ad=0.50 as=0.50 pd=4.02 ps=4.02 $ 0.75 uA
xm1 fa inp tail vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.20 as=0.20 pd=1.94 ps=1.94 $ weak inversion
xm2 fb inn tail vss sky130_fd_pr__nfet_01v8 w=0.68 l=1 ad=0.20 as=0.20 pd=1.94 ps=1.94

* folding sources and common-gate devices
xm3 fa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.29 l=1 ad=1.24 as=1.24 pd=9.16 ps=9.16 $ 0.75 uA each, twice the pair's share
xm4 fb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4.29 l=1 ad=1.24 as=1.24 pd=9.16 ps=9.16
xm5 da vcb fa vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ same density as the vcb replica, so fa and fb sit near vrp
xm6 out vcb fb vdda sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* mirror load, lets the output reach 0.3 V
xm7 da da vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm8 out da vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends
