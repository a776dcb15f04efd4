* inputs, outputs, vcmfb, bias, cascode gates gpp, gpn, gnp, gnn in, their sources fn, fp, np, nn out
.subckt ota_core inp inn op on vcmfb vbn vbp gpp gpn gnp gnn fn fp np nn vdda vss

* input pair
xm1 fp inp tail vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ gm near 95 uS at 4 uA, w*l of 18 um2 for 1.5 mV offset sigma
xm2 fn inn tail vss sky130_fd_pr__nfet_01v8 w=34 l=0.5 ad=9.86 as=9.86 pd=68.58 ps=68.58
xmt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=18.35 l=1 ad=5.32 as=5.32 pd=37.28 ps=37.28 $ 8 uA, under the folding sources so no folding node collapses while slewing

* pmos folding sources
xm3 fn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=76.3 l=1 ad=22.13 as=22.13 pd=153.18 ps=153.18 $ 10 uA, a third wider than the sizing script's 57 um because its vsd of 0.2 V gives 25 % less current than the diode
xm4 fp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=76.3 l=1 ad=22.13 as=22.13 pd=153.18 ps=153.18

* boosted pmos cascodes
xm5 op gpp fn vdda sky130_fd_pr__pfet_01v8 w=18.05 l=0.5 ad=5.23 as=5.23 pd=36.68 ps=36.68 $ 6 uA
xm6 on gpn fp vdda sky130_fd_pr__pfet_01v8 w=18.05 l=0.5 ad=5.23 as=5.23 pd=36.68 ps=36.68

* boosted nmos cascodes
xm7 op gnp np vss sky130_fd_pr__nfet_01v8 w=7.37 l=0.5 ad=2.14 as=2.14 pd=15.32 ps=15.32 $ 6 uA
xm8 on gnn nn vss sky130_fd_pr__nfet_01v8 w=7.37 l=0.5 ad=2.14 as=2.14 pd=15.32 ps=15.32

* nmos sinks under common-mode control
xm9 np vcmfb vss vss sky130_fd_pr__nfet_01v8 w=13.76 l=1 ad=3.99 as=3.99 pd=28.10 ps=28.10 $ 6 uA at vcmfb = vbn
xm10 nn vcmfb vss vss sky130_fd_pr__nfet_01v8 w=13.76 l=1 ad=3.99 as=3.99 pd=28.10 ps=28.10

* booster compensation
xc1 vdda gpp sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9 $ 50 fF keeps the pmos booster loops above 60 degrees at ff, while 0.1 pF left a slow tail after a full-scale step
xc2 vdda gpn sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
xc3 gnp vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4 $ 25 fF
xc4 gnn vss sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* output load
xcl1 op vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2 $ 0.3 pF moves the light-load transfer crossover below the folding pole
xcl2 on vss sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
.ends
