source [file join [file dirname [info script]] tracks.tcl]
start boost_p

set channel {vss 11.6 vdda 12.4 vbn 13.2 vbp 14.0 vcb 14.8 inp 15.6 inn 16.4 out 17.2 fa 18.0 fb 18.8 da 19.6}
set reach {}

# nmos row: tail, pair and mirror
tap ptap 0.3 10.6 0.6 vss
row nfet_01v8 4.1 {
    xmt 1.72 1 0.5 {tail vss} {vbn}
    xm12 0.68 1 2.6 {fa tail fb} {inp inn}
    xm78 1.5 2 5.9 {da vss out} {da da}
} {tail 1.3 vss 1.8 fa 2.3 fb 2.8 da 3.3 out 3.8} {vbn 6.7 inp 7.2 inn 7.7 da 8.2}

# pmos row: folding sources and common-gate devices
rect nwell 0 8.9 10.9 17.9
tap ntap 0.4 10.5 9.35 vdda
row pfet_01v8 12.0 {
    xm34 4.29 1 0.5 {fa vdda fb} {vbp vbp}
    xm5 1.5 1 4.2 {da fa} {vcb}
    xm6 1.5 1 6.4 {fb out} {vcb}
} {fa 9.95 vdda 10.45 fb 10.95 da 11.45 out 11.95} {vbp 17.2 vcb 17.7}

foreach net {vdda vbn vbp vcb inp inn out} {
    pin $net 0.165
}
dict lappend reach vss 0.165
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish boost_p
quit -noprompt
