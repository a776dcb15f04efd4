source [file join [file dirname [info script]] tracks.tcl]
start vrefn_sw

set channel {vss 4.4 vrefn 5.2 dacn 6.0 dacp 6.8 bsa 7.6 bsb 8.4}
set reach {}

# plain nmos to vrefn, one a side
tap ptap 0.3 3.4 0.6 vss
row nfet_01v8 2.8 {
    xmdna 2 0.15 0.5 {vrefn bsa} {dacn}
    xmdpb 2 0.15 2.2 {vrefn bsb} {dacp}
} {vrefn 1.3 bsa 1.8 bsb 2.3} {dacn 5.7 dacp 6.2}

foreach net {vrefn dacn dacp bsa bsb} {
    pin $net 0.165
}
dict lappend reach vss 0.165
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish vrefn_sw
quit -noprompt
