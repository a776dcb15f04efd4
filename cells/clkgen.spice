* clk in, phases p1 and p2 and early phases p1e and p2e out
.subckt clkgen clk p1 p1e p2 p2e vdda vss
* clock input, minimum inverters with the pfet twice the nfet
xclk_n_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_n_c clk_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF keeps the edges near 1 ns, so the gates it drives lift their outputs only millivolts past a rail
xclk_p_p clk_p clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_p_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p_c clk_p vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as clk_n

* The delays are resistor and MIM sections read by short-channel inverters. Long-channel
* inverters are avoided, because a long nfet turned off by a fast edge dumps its channel
* charge into its output and pulls it about 0.5 V below vss.

* phase 1 nor, series pfets four times the nfets
* The clock pfet is placed next to vdda because it turns off first, so the stack
* node never floats at vdda when the hold input rises.
xnor1_pa nor1_stack clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor1_pb early1 hold2 nor1_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor1_na early1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_nb early1 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly1_c early1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, for slow edges into the nand

* The nor feedback is taken from the early tap rather than from p1, so the gap
* does not depend on the early-lead delay.
* phase 1 feedback
xhold1_r early1 hold1_rc vss sky130_fd_pr__res_high_po w=0.35 l=105 $ about 100 kohm
xhold1_c hold1_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, near 10 ns with the resistor, which sets most of the gap
xhold1a_p hold1_n hold1_rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the slow ramp draws little crossing current
xhold1a_n hold1_n hold1_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold1b_p hold1 hold1_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xhold1b_n hold1 hold1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds its output against the kick from the nor it drives
xhold1_c2 hold1 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF against the same kick

* phase 1 lead
xlead1_r early1 lead1_rc vss sky130_fd_pr__res_high_po w=0.35 l=105 $ same section as the feedback
xlead1_c lead1_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlead1_p lead1_n lead1_rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, as in the feedback
xlead1_n lead1_n lead1_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* phase 1 outputs
* The early1 nfet is placed next to vss because early1 falls before p1, so the
* stack node is never left floating at vss when p1 falls.
xout1_p p1 lead1_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xout1_n p1 lead1_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
xnand1_pa p1e_n early1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand1_pb p1e_n p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand1_nb p1e_n p1 nand1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand1_na nand1_stack early1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand1_c p1e_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, as the clock nodes
xearly_out1_p p1e p1e_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xearly_out1_n p1e p1e_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates

* phase 2 nor, series pfets four times the nfets
xnor2_pa nor2_stack clk_p vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor2_pb early2 hold1 nor2_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor2_na early2 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_nb early2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearly2_c early2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ as early1

* phase 2 feedback
xhold2_r early2 hold2_rc vss sky130_fd_pr__res_high_po w=0.35 l=105
xhold2_c hold2_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold2a_p hold2_n hold2_rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2a_n hold2_n hold2_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2b_p hold2 hold2_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xhold2b_n hold2 hold2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold2_c2 hold2 vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* phase 2 lead
xlead2_r early2 lead2_rc vss sky130_fd_pr__res_high_po w=0.35 l=105
xlead2_c lead2_rc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xlead2_p lead2_n lead2_rc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2_n lead2_n lead2_rc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 outputs
xout2_p p2 lead2_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xout2_n p2 lead2_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
xnand2_pa p2e_n early2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand2_pb p2e_n p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand2_nb p2e_n p2 nand2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand2_na nand2_stack early2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand2_c p2e_n vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as p1e_n
xearly_out2_p p2e p2e_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xearly_out2_n p2e p2e_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
.ends clkgen
