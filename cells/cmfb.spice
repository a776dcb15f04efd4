* outputs op, on sensed against vcm, sink gate level vcmfb out, phases and complements
.subckt cmfb op on vcmfb vcm vbn p1 p1b p2 p2b vdda vss

* sensing capacitors
xcca op vcmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF a side, small beside the 0.9 pF load
xccb on vcmfb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bank 1 charges to vcm - vbn in p1 and refreshes in p2
xc1a t1a b1a sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 0.1 pF, so each refresh moves about 40 % of the error on vcmfb and the loop settles within the warm-up conversion
xc1b t1b b1b sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs1 vcm p1 t1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ plain gates are enough, the charge per refresh is small
xs2 vcm p1b t1a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 vcm p1 t1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 vcm p1b t1b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs5 vbn p1 b1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs6 vbn p1 b1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs7 op p2 t1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs8 op p2b t1a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs9 on p2 t1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs10 on p2b t1b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs11 vcmfb p2 b1a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs12 vcmfb p2 b1b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bank 2, the same with the phases exchanged
xc2a t2a b2a sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xc2b t2b b2b sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xs13 vcm p2 t2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs14 vcm p2b t2a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs15 vcm p2 t2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs16 vcm p2b t2b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs17 vbn p2 b2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs18 vbn p2 b2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs19 op p1 t2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs20 op p1b t2a vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs21 on p1 t2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs22 on p1b t2b vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs23 vcmfb p1 b2a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs24 vcmfb p1 b2b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
