* bias current in at vbn, mirror, sink-drain, source-drain and cascode levels vbp, vrn, vrp, vcb out
.subckt bias vbn vbp vrn vrp vcb vdda vss

* reference diode and pmos mirror
xmn0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.29 l=1 ad=0.66 as=0.66 pd=5.16 ps=5.16 $ 1 uA diode at gm/id 20, the density of the ota tail and sinks from the sizing script
xmn1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.29 l=1 ad=0.66 as=0.66 pd=5.16 ps=5.16 $ 1:1 copy into the pmos diode
xmp0 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5.72 l=1 ad=1.66 as=1.66 pd=12.02 ps=12.02 $ gm/id 16, the folding sources' density from the sizing script

* vrn, drain level of the ota's nmos sinks
xmp1 vrn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=5.72 l=1 ad=1.66 as=1.66 pd=12.02 ps=12.02 $ 1 uA into the string
xr1 vrn rn1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ four units of 47 kohm give about 0.19 V
xr2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr4 rn3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* vrp, drain level of the ota's pmos sources, and vcb below it
xr5 vdda rp1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ same string as vrn, so vrp sits 0.19 V under vdda
xr6 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr7 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xr8 rp3 vrp vss sky130_fd_pr__res_high_po w=0.35 l=50
xmp2 vcb vcb vrp vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of boost_p's common-gate devices at 0.25 uA/um
xmn2 vcb vbn vss vss sky130_fd_pr__nfet_01v8 w=2.29 l=1 ad=0.66 as=0.66 pd=5.16 ps=5.16 $ 1 uA

* decoupling
xc1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF holds the gates against switching
xc2 vdda vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc3 vrn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc4 vdda vrp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc5 vcb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends
