* reference inp, sensed nmos cascode source inn, cascode gate out, tail bias vbp
.subckt boost_n inp inn out vbp vdda vss

* pmos pair, since its inputs sit near 0.2 V
xmt tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8.58 l=1 ad=2.49 as=2.49 pd=17.74 ps=17.74 $ about 1.3 uA from the bias mirror, since its vsd is lower than the diode's
xm1 d1 inp tail tail sky130_fd_pr__pfet_01v8 w=4.18 l=1 ad=1.21 as=1.21 pd=8.94 ps=8.94 $ weak inversion for gm/id near 20
xm2 out inn tail tail sky130_fd_pr__pfet_01v8 w=4.18 l=1 ad=1.21 as=1.21 pd=8.94 ps=8.94

* mirror load
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ long for output resistance, gain above 35 dB
xm4 out d1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
.ends
