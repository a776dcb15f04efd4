source [file join [file dirname [info script]] tracks.tcl]
start cmfb

# wide enough to hold every via pad, so that close vias on one channel leave no notch
set channel_width 0.44

# op and on are kept apart with vcm on one side of each, and vcmfb between static nets away
# from the clocks; the rows' tracks mirror each side about the static ones likewise
set channel {
    vss 28.0 op 28.8 vcm 29.6 on 30.4 vdda 31.2 vcmfb 32.0 vbn 32.8 p1 33.6 p1b 34.4 p2 35.2 p2b 36.0
    t1a 36.8 t1b 37.6 t2a 38.4 t2b 39.2 b1a 40.0 b1b 40.8 b2a 41.6 b2b 42.4
}
set reach {}

# nmos switches, bank 1 then bank 2
tap ptap 0.3 27.0 0.6 vss
row nfet_01v8 7.7 {
    xs1 0.42 0.15 0.5 {vcm t1a} {p1}
    xs3 0.42 0.15 2.2 {vcm t1b} {p1}
    xs5 0.42 0.15 3.9 {vbn b1a} {p1}
    xs6 0.42 0.15 5.6 {vbn b1b} {p1}
    xs7 0.42 0.15 7.3 {op t1a} {p2}
    xs9 0.42 0.15 9.0 {on t1b} {p2}
    xs11 0.42 0.15 10.7 {vcmfb b1a} {p2}
    xs12 0.42 0.15 12.4 {vcmfb b1b} {p2}
    xs13 0.42 0.15 14.1 {vcm t2a} {p2}
    xs15 0.42 0.15 15.8 {vcm t2b} {p2}
    xs17 0.42 0.15 17.5 {vbn b2a} {p2}
    xs18 0.42 0.15 19.2 {vbn b2b} {p2}
    xs19 0.42 0.15 20.9 {op t2a} {p1}
    xs21 0.42 0.15 22.6 {on t2b} {p1}
    xs23 0.42 0.15 24.3 {vcmfb b2a} {p1}
    xs24 0.42 0.15 26.0 {vcmfb b2b} {p1}
} {
    b1a 1.3 t1a 1.8 op 2.3 t2a 2.8 b2a 3.3 vcm 3.8 vcmfb 4.3 vbn 4.8
    b2b 5.3 t2b 5.8 on 6.3 t1b 6.8 b1b 7.3
} {p1 9.0 p2 9.5}

# pmos halves of the transmission gates
rect nwell 0 10.1 14.4 17.1
tap ntap 0.4 14.0 10.6 vdda
row pfet_01v8 14.9 {
    xs2 0.42 0.15 0.5 {vcm t1a} {p1b}
    xs4 0.42 0.15 2.2 {vcm t1b} {p1b}
    xs8 0.42 0.15 3.9 {op t1a} {p2b}
    xs10 0.42 0.15 5.6 {on t1b} {p2b}
    xs14 0.42 0.15 7.3 {vcm t2a} {p2b}
    xs16 0.42 0.15 9.0 {vcm t2b} {p2b}
    xs20 0.42 0.15 10.7 {op t2a} {p1b}
    xs22 0.42 0.15 12.4 {on t2b} {p1b}
} {t1a 11.3 op 11.8 t2a 12.3 vcm 12.8 t2b 13.3 on 13.8 t1b 14.3} {p1b 16.3 p2b 16.8}

# sensing and bank capacitors
mim xcca 4.85 op vcmfb 44.0 1.0
mim xccb 4.85 on vcmfb 44.0 7.75
mim xc1a 6.9 t1a b1a 44.0 14.5
mim xc1b 6.9 t1b b1b 44.0 23.3
mim xc2a 6.9 t2a b2a 44.0 32.1
mim xc2b 6.9 t2b b2b 44.0 40.9

foreach net {vdda vcm vbn op on vcmfb p1 p1b p2 p2b} {
    pin $net 0.165
}
dict lappend reach vss 0.165
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish cmfb
quit -noprompt
