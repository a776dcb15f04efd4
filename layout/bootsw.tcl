source [file join [file dirname [info script]] tracks.tcl]
start bootsw

# out is kept away from in and ref, since a switch from op to x would otherwise add
# their coupling to the feedback capacitor, and the controls lie beyond vss from both;
# gate and top, which rise together, lie side by side nearest the devices, since every
# fF on them takes from the boost
set channel {
    ctl 15.4 ctlb 16.2 vss 17.0 in 17.8 ref 18.6 vdda 19.4 out 20.2
    gate 21.0 top 21.8 well 22.6 mid 23.4 pg 24.2 bot 25.0
}
set reach {}

# substrate devices, all on ctlb
# mid floats while the switch is on, so its tracks run beside vss and ctl; beside bot and
# the well, which rise by the input as the switch closes, it was lifted 35 mV past vdda
tap ptap 0.3 6.0 0.6 vss
row nfet_01v8 3.2 {
    xmnb 1 0.15 0.5 {vss bot} {ctlb}
    xmng 1 0.15 2.2 {mid bot} {ctlb}
    xmw2 0.42 0.15 3.9 {well bot} {ctlb}
} {mid 1.3 vss 1.8 bot 2.3 well 2.8} {ctlb 5.1}

# the isolated p-well, in a deep n-well whose ring is tied to vdda
box values 0 5.6um 14.2um 17.0um
sky130::deep_nwell_draw
at 14.23 13.6 0.085 0.2
sky130::mcon_draw
rect metal1 14.1 13.485 [expr {[dict get $channel vdda] + 0.18}] 13.715
via [dict get $channel vdda] 13.6 1 3
dict lappend reach vdda 13.6

tap ptap 1.6 12.8 7.0 well
row nfet_01v8 12.0 {
    xmng1 1 0.15 1.6 {gate mid} {vdda}
    xmnst 1 0.15 3.3 {ctl mid} {ctl}
    xmns 1 0.15 5.0 {ref bot} {gate}
    xmni 0.42 0.15 6.7 {pg bot} {gate}
    xmnsa 0.42 0.15 8.4 {pg bot} {ctl}
    xmw1 1 0.15 10.1 {well ref} {gate}
    xm0 3 0.15 11.8 {in out} {gate}
} {in 7.6 mid 8.1 ctl 8.6 bot 9.1 pg 9.6 ref 10.1 well 10.6 gate 11.1 out 11.6} {ctl 15.9 vdda 16.4 gate 16.9}

# pmos on top, in their own n-well 4.5 um from the deep n-well
# a well shared with the ring would put the deep n-well's junction to the substrate,
# which is not extracted, on top
rect nwell 1.4 21.5 7.1 23.5
tap ntap 6.3 6.8 22.5 top
row pfet_01v8 22.0 {
    xmpb 1 0.15 1.6 {vdda top} {gate}
    xmps 1 0.15 3.3 {gate top} {pg}
    xmpi 0.42 0.15 5.0 {pg top} {gate}
} {pg 20.1 vdda 20.6 top 21.1 gate 21.6} {gate 24.0 pg 25.0}

# boost capacitor, grown upward so that the cell keeps its width along the array's bus
mim xcb 7.0 top bot 26.6 1.2 28.0

foreach net {vdda ctlb ctl ref in out} {
    pin $net 0.165
}
dict lappend reach vss 0.165
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish bootsw
quit -noprompt
