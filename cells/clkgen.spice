.subckt clkgen clk p1 p1e p2 p2e vdda vss
* clock input, minimum inverters with the pfet twice the nfet
xclk_n_p clk_n clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclk_p_p clk_p clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclk_p_n clk_p clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 nor, series pfets four times the nfets
xnor1_pa nor1_stack clk_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor1_pb start1 hold2 nor1_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor1_na start1 clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor1_nb start1 hold2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 early tap
xstart1_p start1_n start1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xstart1_n start1_n start1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xearly1_p early1 start1_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xearly1_n early1 start1_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fans out to three paths

* The nor feedback is taken from the early tap rather than from p1, so the gap
* does not depend on the early-lead delay.
* phase 1 feedback, 3.5 um channels set the gap
xhold1a_p hold1_n early1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold1a_n hold1_n early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold1b_p hold1 hold1_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold1b_n hold1 hold1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 lead, 2.5 um channels set the early lead
xlead1a_p lead1a early1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead1a_n lead1a early1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1b_p lead1b lead1a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead1b_n lead1b lead1a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead1c_p lead1c lead1b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead1c_n lead1c lead1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 outputs
xout1_p p1 lead1c vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xout1_n p1 lead1c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
xnand1_pa p1e_n early1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand1_pb p1e_n p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand1_na p1e_n early1 nand1_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand1_nb nand1_stack p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xearly_out1_p p1e p1e_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xearly_out1_n p1e p1e_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates

* phase 2 nor, series pfets four times the nfets
xnor2_pa nor2_stack clk_p vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor2_pb start2 hold1 nor2_stack vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnor2_na start2 clk_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnor2_nb start2 hold1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 early tap
xstart2_p start2_n start2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xstart2_n start2_n start2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xearly2_p early2 start2_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
xearly2_n early2 start2_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fans out to three paths

* phase 2 feedback, 3.5 um channels set the gap
xhold2a_p hold2_n early2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold2a_n hold2_n early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold2b_p hold2 hold2_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=3.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhold2b_n hold2 hold2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 lead, 2.5 um channels set the early lead
xlead2a_p lead2a early2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead2a_n lead2a early2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2b_p lead2b lead2a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead2b_n lead2b lead2a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlead2c_p lead2c lead2b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlead2c_n lead2c lead2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 outputs
xout2_p p2 lead2c vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xout2_n p2 lead2c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
xnand2_pa p2e_n early2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand2_pb p2e_n p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum
xnand2_na p2e_n early2 nand2_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xnand2_nb nand2_stack p2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
xearly_out2_p p2e p2e_n vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
xearly_out2_n p2e p2e_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF of switch gates
.ends clkgen
