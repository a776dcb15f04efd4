source [file join [file dirname [info script]] tracks.tcl]
start boost_n

set channel {vss 11.0 vdda 11.8 vbp 12.6 inp 13.4 inn 14.2 out 15.0 d1 15.8 tail 16.6}
set reach {}

# nmos mirror
tap ptap 0.3 10.2 0.6 vss
row nfet_01v8 2.7 {
    xm34 1.5 2 0.5 {d1 vss out} {d1 d1}
} {d1 1.3 vss 1.8 out 2.3} {d1 5.1}

# the tail in one finger keeps the schematic's mirror ratio; the pair sits in a well of
# its own, tied to its sources
rect nwell 0 5.6 4.1 19.4
rect nwell 5.5 5.6 9.8 16.2
tap ntap 5.9 9.4 6.1 tail
tap ntap 0.4 3.7 18.9 vdda
row pfet_01v8 8.65 {
    xmt 8.58 1 0.5 {tail vdda} {vbp}
    xm12 4.18 1 6.2 {d1 tail out} {inp inn}
} {tail 6.75 vdda 7.25 d1 7.75 out 8.25} {inp 13.9 inn 14.4 vbp 18.2}

foreach net {vdda vbp inp inn out} {
    pin $net 0.165
}
dict lappend reach vss 0.165
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish boost_n
quit -noprompt
