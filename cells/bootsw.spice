.subckt bootsw in out ref ctl ctlb vdda vss

* boost capacitor, charged to vdda while off
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF, several times the gate load, so the gate rises by about 0.8 vdda
xmnb bot ctlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb vdda gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on top, since top rises above vdda

* gate discharge, through a protecting device that holds the lower one within vdda
xmng1 gate vdda mid well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the isolated well, so its drain never stands more than vdda above its body
xmng mid ctlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* capacitor across gate and ref while on
xmps gate pg top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns ref gate bot well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of the pass pmos, held at bot so its vsg stays at vdda
xmpi pg gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmni pg gate bot well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnsa pg ctl bot well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the turn-on while bot is still at vss

* isolated p-well, on ref while on and on vss while off, so no gate-to-body pair exceeds vdda
xmw1 well gate ref well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmw2 well ctlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the substrate, since a source at vss inside the well would be a forward diode while on

* switch
xm0 in gate out well sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 300 to 470 ohm over the corners, under the 500 ohm budget
.ends
