* connects in to out while ctl is high, with the gate boosted about vdda above ref
.subckt bootsw in out ref ctl ctlb vdda vss

* boost capacitor, charged to vdda while off
* 0.4 pF, because the drawn gate and top wiring (about 19 fF) and the pmos well's junction
* on top (6 to 10 fF) share its charge. At 0.1 pF the gate rose only 1.21 V above a 1.35 V
* input at ss_hot and the input switch reached 596 ohm. Drawn 7 um wide and 28 um tall, so
* that the cell keeps its width in the array.
xcb top bot sky130_fd_pr__cap_mim_m3_1 w=7 l=28
xmnb bot ctlb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb vdda gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on top, since top rises above vdda

* gate discharge into bot, through a protecting device that holds the lower one within vdda
* Both are w = 1, so the gate follows bot down within a nanosecond. Until it does,
* xmns ties ref to the falling bot, which at w = 0.42 dragged a floating mdac output
* 0.9 V down at ss_hot.
xmng1 gate vdda mid well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ in the isolated well, so its drain never stands more than vdda above its body
xmng mid ctlb bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ returns the gate's charge to bot instead of vss, so at turn-off no current through xmnb drags bot and well below vss

* gate lift from ctl through the protecting device
* the gate rises from ctl before the capacitor drives it, so xmns already holds bot and the plate is not pulled below vss
xmnst ctl ctl mid well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 so its coupling from ctl outweighs the release of xmng, body on the well so mid settles within vdda of the gate at 1.35 V

* capacitor across gate and ref while on
xmps gate pg top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmns ref gate bot well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate of the pass pmos, held at bot so its vsg stays at vdda
xmpi pg gate top top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmni pg gate bot well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnsa pg ctl bot well sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starts the turn-on while bot is still at vss

* isolated p-well, on ref while on and on bot while off
xmw1 well gate ref well sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ w=1 so the well keeps up with the gate at turn-on against its junction to the deep n-well, which lifted xmng1 to 1.99 V gate to well at 0.42
xmw2 well ctlb bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the substrate, since a source inside the well would be a forward diode while on, and to bot so the well comes down with the plate

* switch
xm0 in gate out well sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 230 to 430 ohm over the corners, under the 500 ohm budget
.ends
