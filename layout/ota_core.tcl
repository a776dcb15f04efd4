source [file join [file dirname [info script]] tracks.tcl]
start ota_core

set channel {
    vss 30.9 vdda 31.7 tail 32.5 np 33.3 nn 34.1 fn 34.9 fp 35.7 op 36.5 on 37.3
    vbn 38.1 vcmfb 38.9 inp 39.7 inn 40.5 gnp 41.3 gnn 42.1 gpp 42.9 gpn 43.7 vbp 44.5
}
set reach {}

# tail in one finger, so that it keeps the current of the schematic's single device, and
# the sinks interdigitated abba with dummies
tap ptap 0.3 21.5 0.6 vss
row nfet_01v8 3.2 {
    xmt 18.35 1 0.5 {vss tail} {vbn}
    xm910 3.44 1 3.1 {vss vss np vss nn vss nn vss np vss vss} {- vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb vcmfb -}
} {vss 1.3 tail 1.8 np 2.3 nn 2.8} {vcmfb 7.8 vbn 23.5}

# input pair, abbaabba with dummies, and the nmos cascodes, beside the tail
tap ptap 3.0 21.5 9.0 vss
row nfet_01v8 13.1 {
    xm12 4.25 0.5 3.1
        {tail tail fp tail fn tail fn tail fp tail fp tail fn tail fn tail fp tail tail}
        {- inp inp inn inn inn inn inp inp inp inp inn inn inn inn inp inp -}
    xm7 7.37 0.5 18.6 {np op} {gnp}
    xm8 7.37 0.5 20.7 {nn on} {gnn}
} {tail 9.7 fp 10.2 fn 10.7 np 11.2 op 11.7 nn 12.2 on 12.7} {inp 21.5 inn 22.0 gnp 22.5 gnn 23.0}

# pmos cascodes
rect nwell 0 23.5 30.0 43.7
tap ntap 0.3 29.5 24.0 vdda
row pfet_01v8 26.6 {
    xm5 3.61 0.5 0.5 {fn op fn op fn op} {gpp gpp gpp gpp gpp}
    xm6 3.61 0.5 6.0 {fp on fp on fp on} {gpn gpn gpn gpn gpn}
} {fn 24.7 op 25.2 fp 25.7 on 26.2} {gpp 31.2 gpn 31.7}

# folding sources, abbaabbaab with dummies; the kit's models give these 7.63 um fingers
# about 1 uA more each than the schematic's single 76.3 um device
row pfet_01v8 33.8 {
    xm34 7.63 1 0.5
        {vdda vdda fn vdda fp vdda fp vdda fn vdda fn vdda fp vdda fp vdda fn vdda fn vdda fp vdda vdda}
        {- vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp vbp -}
} {vdda 32.4 fn 32.9 fp 33.4} {vbp 42.5}
tap ntap 0.3 29.5 43.2 vdda

# booster compensation and output load
mim xc4 3.4 gnn vss 46.6 0.5
mim xc3 3.4 gnp vss 46.6 5.5
mim xcl2 12.2 on vss 46.6 10.5
mim xcl1 12.2 op vss 46.6 24.3
mim xc2 4.9 vdda gpn 46.6 38.1
mim xc1 4.9 vdda gpp 46.6 44.6

# ports: toward boost_p at the top, toward boost_n and the mdac at the bottom
foreach net {vdda vbn vbp fn fp gpp gpn} {
    pin $net 50.535
}
foreach net {vdda vbn vbp inp inn op on vcmfb np nn gnp gnn} {
    pin $net 0.165
}
dict lappend reach vss 0.165 50.535
channel_tracks
at 1.0 0.6 0.2 0.1
label vss c metal1

finish ota_core
quit -noprompt
