Design notes
============

Each failure met during design, with its cause and fix, and the run that showed it.

OTA
---

PMOS cascodes off at the first operating point
   The first OTA netlist wired boost_p with the sensed node fn on its non-inverting input.
   A PMOS cascode's source follows its gate, so that polarity is positive feedback: the booster drove gpp to vdda, the cascodes turned off and the outputs sat at 0.68 V with a gain of -60 dB.
   The boosters for the PMOS cascodes now take vrp on the non-inverting input and fn or fp on the inverting one.
   Shown by an operating point and .ac of the OTA at tt with an ideal common-mode loop (hand run).

Gain-boost loops ringing near 30 MHz
   With no compensation on the boosters' outputs the open-loop phase fell from -109 degrees at 20 MHz to -190 degrees at 33 MHz, with a gain peak, because each booster's unity gain lay above the folding node's pole.
   A 0.2 pF MIM capacitor on each booster output moved the unity-gain frequency into 0.9 pF to 19 MHz with -115 degrees of phase.
   Shown by .ac of the OTA at tt with 0, 50 fF and 200 fF on the booster outputs (hand runs).

Slow settling after large steps
   With a 10 uA tail under 7.5 uA folding sources, a full-scale step starved one folding node, the boosters railed, and the PMOS booster then slewed its 0.2 pF compensation with 0.25 uA.
   The transfer output was 0.57 V instead of 0.78 V after 350 ns.
   The tail is now 8 uA under 10 uA sources, the cascodes carry 6 uA, and the booster compensation is 25 fF (NMOS) and 50 fF (PMOS).
   Shown by the settling bench at tt and by hand transients of the MDAC at tt.

Transfer phase margin at the corners
   The transfer configuration (feedback factor near 0.9, about 0.3 pF of load) crossed over at 34 to 50 MHz, close to the folding pole, and had 47 degrees of margin at ss_cold.
   The PMOS booster loops had 58 degrees at ff with 25 fF of compensation.
   0.3 pF on each OTA output and 50 fF on the PMOS booster outputs give 74 degrees (transfer, ss_cold) and 70 degrees (PMOS boosters, ff_hot).
   Shown by the diff_loop and boost_loop benches.

Folding sources short of their current
   At a source-drain voltage of 0.2 V the folding sources carried 7.5 uA instead of the 10 uA that their mirror ratio gives at the diode's voltage, so the cascodes ran at 3.7 uA.
   The sources are a third wider than the sizing script's width.
   Shown by the operating point of the ota_ac bench at tt.

Switches and common-mode feedback
---------------------------------

Forward diode in the bootstrapped switch's well
   The device that pulls the isolated p-well to vss had its body on the well, so its source junction was forward biased by the input level whenever the switch was on.
   The unity-feedback switch drew 1.9 uA from op through it, the output common mode settled at 0.73 V instead of 0.85 V, and the charge on x drifted by about 60 mV each cycle.
   That device now sits in the substrate.
   Shown by a transient of the MDAC with ideal phases at tt, reading each device's current at 10.3 us (hand run).

Protecting device above vdda
   The protecting device in the gate discharge path had its body on vss, so its drain-to-body voltage reached 2.7 to 3.0 V while the gate was boosted.
   It now sits in the isolated well, which follows the input while on.
   Edges still left 10 to 50 mV above vdda for about 0.6 ns (attempt 1 on bootsw_stress).
   Shown by the bootsw bench at every corner.

Bootstrapped switch edges past the rails
   With its time step tightened (trtol = 1, a 1 ns step had skipped the edges), the bootsw bench showed -8 to -66 mV of stress margin, and at fs_cold_low the gate never rose (44 kohm).
   At turn-on the bottom plate floated while the capacitor charged the gate, and at turn-off the gate discharged through the capacitor and xmnb, which pulled the plate and the well below vss.
   The gate now discharges into the bottom plate, the well is pulled to the bottom plate, and ctl lifts the gate through the protecting device before the capacitor takes over (attempt 2: -1.1 to -1.9 mV at all twelve corners, on-resistance 232 to 425 ohm).
   Compensating dummies reached -0.6 to -1.3 mV but put new stress on pg against ctlb at turn-off, so they were not kept (attempt 3).
   What is left is gate-to-drain feedthrough of ctl into pg in the first picoseconds of turn-on.
   Shown by the bootsw bench at the five corners and the seven crossings (hand runs).

Slow common-mode loop after power-up
   With 25 fF switched capacitors against 0.1 pF sensing capacitors and 0.2 pF of sink gates, each refresh corrected about 6 % of the error on vcmfb.
   The step of the outputs at power-up pushed vcmfb to -0.4 V, and it had not recovered after 10 us.
   The switched capacitors are now 0.1 pF and the sensing capacitors 50 fF, so each refresh corrects about 40 % of the error.
   Shown by a transient of the OTA and CMFB with ideal phases at tt (hand run): the output common mode settles within 2 us.

Wells of the switches on x forward biased when hot
   With the converter on the extraction of the whole mdac and the wells' junctions added, a two-input run at ss_hot converted codes 37 and 986 as 40 and 984 (+3 and -2 LSB), and 39 and 984 at ff_hot. The same run without the junctions gave 38 and 985.
   In the MDAC fixture at ss_hot the full-scale transfer came out 3.4 mV low (0.7758 V against 0.7792 V), and only the junctions of the output switches' wells moved it.
   At the start of the transfer and the amplify, x steps away from vcm by up to half the input before the ota brings it back, and with those junctions loading the outputs it dipped to 0.39 V.
   The switches on x (the top-plate switches and the exchange's input switches) held their isolated wells on vcm while on, so each well's junction to x was forward biased by about 0.46 V at 85 C and took charge from x on the side that dipped.
   A copy of the extraction with only those wells moved to vrefn converted 37 and 985 at ss_hot.
   The six switches now take their bootstrap reference, and with it their wells, from vrefn. The x reset switches keep vcm, since x sits on the outputs while they are on.
   The two-input runs then convert 38 and 986 at tt, ss_cold, ss_hot and ff_cold, and 39 and 986 at ff_hot.
   Their lower gate drive raised the converter's offset by about 0.4 LSB. P2's crossed amplify at ss_hot now comes out 1.6 mV above its mirror image, against 0.3 mV before, and the startup bench reads 713 for its input at 712.8 LSB, where it had read 712.
   The capacitor-ratio fixture had stepped vrefn to move the b side's bottom plates, which now also reaches x through these switches' bootstraps and read 3 % off. It now holds both references still and switches the bottom plates from vcm to them.
   Shown by two-input converter runs through signoff sim at the five corners, the MDAC fixture at ss_hot with the wells' junctions added to groups of switches in turn and with the extraction edited, and the ratio benches at tt, ss_cold and ff_hot.

Comparator and clock generator
------------------------------

Kickback into the sampling capacitor
   The comparator clock was p1e through one inverter, while the switch that opens Cs's top plate at p1e acts through two gates and its bootstrap discharge.
   The comparators therefore fired while Cs still sampled the output, and their kickback left about 1 mV in the next residue (0.7590 V instead of 0.7600 V after amplifying 0.38 V).
   The comparator clock now waits for that switch's control to fall and then passes three long-channel inverters.
   Shown by a hand transient of the settling bench's amplify case at tt: 0.760002 V after the change.

SR latch hysteresis
   With the NAND latch wired straight onto the StrongARM outputs, its input load depended on the state it held, which gave more than 10 mV of hysteresis.
   An inverter pair now stands in front of each NAND input.
   Shown by the comparator bench with inputs 0.5 mV either side of the trip point.

Kickback on the threshold taps
   With 1.8 pF on each tap and 2 um2 input devices, a decision moved thp by 7.2 mV.
   The input devices are now 1.5 um2 and each tap has 20 pF, so the kick is 0.4 to 0.6 mV.
   Shown by the comparator bench (tap_kick_mv).

Tap decoupling larger than the comparator budget needs
   The taps carried 20 pF of MIM each (about 0.02 mm2 for both, ten times the capacitor array) to hold a kick of 0.5 mV.
   The comparator offset limit of 60 mV at 3 sigma leaves room for a few millivolts of kick, and the string's 54 kohm restores a tap well inside one period.
   Each tap now has 3.6 pF, which saves about 16,000 um2 of MIM.
   Shown by the comparator bench at tt: tap_kick_mv 2.65 and an offset of 28.7 mV at 3 sigma over 30 samples (30.0 mV before).
   The 3.6 pF later went down to 1 pF (see Tap decoupling sized from the comparator budget).

Comparator offset above its aim
   Cross-coupled devices of w = 1 um, l = 0.3 um gave 33.7 mV at 3 sigma. At w = 2 um, l = 1 um the offset is 30.0 mV, at the cost of about 1.5 ns of delay.
   Shown by the comparator bench over 30 fixed-seed samples at tt.

Early lead and gap at ff
   Lead inverters of l = 2 um gave only 5.15 ns of lead at tt, and feedback inverters of l = 3 um a gap of 4.1 ns at ff_cold. They are now l = 2.5 um and l = 3.5 um.
   Shown by the clkgen bench at every corner.

Clock generator edges below vss
   The converter bench's stress figure was 2.18 to 2.48 V across the corners, at the PMOS of the first long-channel (l = 3.5 um) delay inverter in each NOR feedback path.
   The hold (l = 3.5 um) and lead (l = 2.5 um) inverters were switched by edges of about 0.1 ns, and only a weak long-channel device held each output.
   The long device's channel charge and gate-to-drain capacitance then pushed the output about 0.5 V past a rail on each edge.
   Each delay is now a res_high_po and MIM section (about 100 kohm and 0.1 pF) read by minimum short-channel inverters, and 50 to 100 fF of MIM on the fast nodes keeps their edges near 1 ns.
   The clock generator then draws 3.1 uA at tt instead of 1.2 uA.
   Gate-to-drain feedthrough of these short-channel gates still lifts some nodes 3 to 6 mV past a rail for a fraction of a nanosecond.
   Three attempts on clkgen_stress were made: the resistor and MIM delays (-30 to -80 mV), MIM loads that slow the fast edges (a few mV), and a NAND stack with its clock-side device next to the rail, which had pulled its stack node 137 mV below vss.
   The bench's own input inverter on the 2 ns clock edge passes vdda by 2.3 to 3.5 mV, so a margin of exactly 0 is not reached by any CMOS gate on such an edge.
   Shown by the clkgen bench with its stress script at the five corners and seven crossings (hand runs): the margin went from -0.48 to -0.58 V to -3 to -6 mV.

Stack capacitors that quieted the simulator
   Each NAND of the early phases carried about 20 fF of MIM on its stack node, because the clkgen bench's trapezoidal steps of 50 ps rang that node below vss when early1 rose. Such a capacitor costs area in silicon for an integration artifact.
   Both are removed, and the clkgen bench integrates with gear at 25 ps steps. At ff_cold the stress figure reads -5.1 mV at 10 ps and at 2 ps with either method and -5.0 mV at 25 ps with gear, where gear at 50 ps still read -6.2 mV at the stack. The bench takes about 48 core-seconds a corner instead of 20.
   Over the five corners the margin is -3.7 to -5.0 mV (feedthrough at xnor1_pb, xearly_out2_n and xnand2_pb), as before the change, and the rows on gap plus lead and on the early lead stay within 0.2 ns of their earlier figures.
   Shown by the clkgen bench at the five corners and hand runs at ff_cold with steps of 50, 25, 20, 10 and 2 ps.

Delay stages in the drivers
   The drivers' delay stages were long-channel (l = 2 um) inverters, which showed the same fault as the clock generator: the converter's stress figure reached 2.64 V at the new delay after the sampling capacitor's top-plate control.
   Each stage is now a minimum inverter into a 50 kohm and 20 fF section.
   Shown by the converter bench at tt.

Offset cancellation
-------------------

Crossed pairs lose the gate charge
   The first crossing of the ota's pairs opened and closed every exchange switch at the edges of p1 and p2.
   The amplify output of P2 came out at 0.7405 V instead of 0.76 V (0.38 V in, digit 0, tt).
   The input gates were frozen while the comparators' kick and the output switches' own edges moved x, and the crossing then handed each gate's charge to the other side.
   The input switches now open after the sampling capacitor's top plate and ahead of the comparators and of the output switches, which open a slow inverter later.
   Shown by a hand transient of the settling bench's amplify case with and without the crossing.

Sampling capacitor leaving a loose x
   With the input switches opening at the fall of p2e and the sampling capacitor's top plate leaving x at the fall of p2, the open-loop ota moved x in between.
   The capacitor then took a wrong charge away, and the hold of P3 read 0.7529 V instead of 0.7605 V.
   The top plate now leaves x at the fall of p2e in every amplify phase, while the loop still holds x.
   Shown by a hand transient holding P3 after the crossing: 0.75985 V with the crossing against 0.75983 V without it.
   With 3 mV in series with one input gate, the hold of P3 moves by -3.2 mV without the crossing and by +3.0 mV with it, so the offset that the ten holds add cancels.

Offset sampled on a slewing x
   On the extraction, the three fixed-seed samples of dc_inputs_mismatch at tt converted with offsets of -1.96, +1.04 and +1.36 LSB, about what the ota's offset would give if it were not cancelled.
   Residue traces of the first conversion in the same samples showed that the exchange works. The holds and amplifies from P2 on added +0.02, -0.03 and -0.35 mV at the input, with the ota's offset at -3.34, +4.47 and -3.50 mV.
   The error came from P1, where the transfer read -3.84, +1.29 and +1.88 mV from the input, in sample 3 with the opposite sign to the ota's offset.
   The x switches took their bootstrap from op and on. As they opened, the bootstrap tied its reference to the falling bottom plate and pulled the outputs 0.12 V down within a nanosecond. x followed through the closing channel, so it was sampled while slewing and the mismatch between the sides was left on it.
   The x switches now take their bootstrap from vcm, and the outputs move 10 mV at that edge.
   The transfer then reads -0.07 and -0.05 mV from the input in samples 1 and 2, and the three samples convert 37, 573 and 986 with errors of +1, 0 and 0 LSB (offset +0.36 LSB, gain error -1.12 LSB, on the drawn pair before its wiring was balanced).
   In the clean-clone CI run of 306abf6, on the balanced pair, the three samples convert within 1 LSB with offsets of +0.36, +0.04 and +0.04 LSB, while the converter's own ota reads -3.35, +4.41 and -3.47 mV in reset.
   Shown by residue traces of the converter bench's deck cut to one conversion at tt (hand runs, samples 1 to 3 before and 1 and 2 after) and by the converter_mismatch bench at tt.

Mismatch draws follow the deck
   At seeds 1 to 3 the ota_offset bench reads -1.20, +3.92 and +1.72 mV, while the converter's ota at the same seeds sits at -3.34, +4.47 and -3.50 mV in reset.
   ngspice draws mismatch in the order that devices are instanced, so a seed does not give the same devices in two decks.
   The ota_offset row therefore gives the spread of the ota's offset, and the converter bench prints its own ota's offset, read in reset, beside its offset and gain error.
   Shown by the ota_offset bench and the residue traces at tt.

Output switches boosted from a floating node
   The crossing switches on the output side first took their bootstrap reference from the mdac's outputs, which float in the gaps.
   Each edge drew the bootstrap's charge from there, and in reset the outputs fell from 0.88 V to 0.12 V in every gap.
   They now take it from the ota's outputs, and the outputs stay above 0.7 V.
   Shown by a hand transient of the MDAC fixture's idle periods at ss_hot.

Reset state
-----------

x switches never charged in reset
   With samp and conv low from power-up, the x switches were commanded on but had never been off, so their bootstrap capacitors were never charged.
   The switch gate sat at 1.28 V, x floated at 1.20 V against outputs at 0.85 V, and the first P1 started with a 0.24 V kick.
   In reset the x switches now close in both early phases and open in the gaps, where their bootstraps recharge.
   Shown by the settling bench's reset_x_mv (x against the outputs over the last idle period).

Sequencer freed out of step at the reset release
   rst_n cleared and released every flop of the logic directly.
   When the release fell within the recovery or removal time of a clk rise, with a little skew between the reset and clock trees, the period counter could take that rise while samp stayed in reset.
   P2 to P12 then ran on an input that was never sampled, and the code that followed was flagged valid.
   rst_n still clears the logic at once, but it is now released through two flops on clk, so every other flop leaves reset just after a rise and the first P1 opens two or three rises after the release.
   The converter and startup benches release reset about two periods earlier than before, which keeps their first P1, their inputs and their length.
   In the startup bench the release therefore falls late in the supply ramp (0.73 us, with vddd at 72 %), and rst_n follows vddd there as clk does.
   Shown by tests/test_ctrl.py, which releases the synthesised netlist twelve times 1 ns before and twelve times 1 ns after a clk rise, with each flop drawn at random to take or miss that rise.
   Before the change 4 and 2 of those releases ran P2 to P12 without P1 and flagged code 512 for an input at code 712, and after it every release gives 712 after a whole conversion.
   The converter at tt converts inputs 37 and 986 to 38 and 985, and the startup bench at tt gives 712 (0 LSB), as on the unchanged logic.

Converter at the corners
------------------------

Exchange latch flipped by the simulator at ff_hot
   The converter bench at ff_hot gave errors of +139 and -146 LSB and a flag margin of -1.1 ns.
   The exchange latch's output fell 1.1 ns before p2 while every phase was high and its enable was low.
   After a quiet stretch ngspice took a step of 1.3 to 1.5 ns, and the next point put the latch's inner node at 0.8 V, from where it fell the rest of the way.
   A drivers-only deck at ff_hot shows the same flip in 13 s, and holds with a 1 ns maximum step, with trtol = 1 or with 20 fF on the inner node.
   Gear integration held it in one converter run, but a later run at ff_hot with other changes in the circuit flipped it again, so each flag latch now carries 20 fF of MIM on its inner node.
   Shown by the converter bench's deck at ff_hot on inputs 37 and 986, run by hand: codes 176 and 840 before, 38 and 986 with the capacitor.

Bottom plates stepping under floating top plates
   The input switches closed at p1, 1.3 ns before the top plates reached x, so at the first sampling phase each bottom plate's step to vin carried its floating top plate along.
   The top plates reached 1.96 V and x 1.75 V at tt, and the converter's stress figure was vdda + 0.47 V at the top-plate switch to vcm.
   The input switches now close two slow stages after p1, about 2.3 ns at tt and after the top plates are on x, and the top plates reach 1.61 V.
   In reset the bottom plates float from power-up and sat near -0.3 V, so the first step was 1.1 V.
   Holding them in reset (the sampling capacitor's on vcm, the feedback capacitor's on the output) kept every node of the first sample within 0.2 V of vcm, but the startup bench then missed by 22 LSB at tt.
   That change was taken back, so the bottom plates still float in reset.
   Shown by converter transients at tt over the first conversion and by the startup bench at tt (0 LSB without the hold, 22 LSB with it).

Output switches dragging the floating outputs
   At ss_hot the converter missed by +4 and -6 LSB (gain error -10.8 LSB on inputs 37 and 986).
   A residue trace showed P2's amplify, the crossed one, 4.8 mV off and P3's hold 2.9 mV further off, while every other cycle stayed within 0.4 mV.
   In the MDAC fixture at ss_hot, amplifying a -0.74 V hold with digit -1 settled to -0.6744 V instead of -0.68 V, at tt to -0.68008 V.
   When the straight output switches opened at p1's fall, their gates discharged into bot over about 2 ns, while xmnb had already pulled bot to vss.
   Meanwhile xmns tied the switch's reference, the ota's output, to the falling bot, and through the switch still on it dragged the floating mdac output from 1.22 V to 0.33 V.
   A weak xmnb (l = 1 um), meant to hold bot until the gate came down, stalled the discharge with the reference near 1.2 V and left the switch on through the gap.
   xmng1 and xmng are now 1 um wide, the gate is down within 0.6 ns, the drag is 0.45 V and the amplify above settles to -0.67947 V.
   The settling bench had missed it, since its amplify case held 0.38 V with digit 0 and its hold case came before the crossing.
   Its amplify case now starts from a full-scale hold with digit +1 or -1, and its hold case is P3's, after the pairs are crossed back.
   Shown by hand transients of the MDAC fixture at ss_hot and tt and by residue traces of the converter bench at ss_hot.
   After the change the converter converts inputs 37 and 986 within 1 LSB at all five corners (gain error -1.1 LSB at ss_hot instead of -10.8), and the three fixed-seed samples at tt convert inputs 37, 573 and 986 within 1 LSB, where one of them had carried an offset of 2.4 LSB.

Device stress over the whole conversion
   Two-input runs of the converter bench (inputs 37 and 986, the ota as its extraction) gave a stress margin of -0.36 V at tt and -0.51 V at ss_cold.
   More than a hundred device pairs pass vdda, from four kinds of node that float for a moment at an edge.
   The comparators' regeneration outputs reach 2.16 V at tt as the precharge starts, because the low side's fast rise lifts the high side through the cross-coupled pair.
   Their drain nodes reach 2.11 V as the evaluation starts, from the turn-off kick of the drain precharge devices on a node of a few fF.
   The stack nodes of the drivers' NAND gates pass vss by 0.1 to 0.3 V (2.10 V drain to source in xg2a), and the bootstrapped switches of the array reach 2.06 V.
   At ss_cold the worst pair is the top-plate switch to vcm on the b side (2.21 V gate to source), which turns on while its top plate is still far from vcm.
   An equalizing device between the comparator's outputs and 0.1 pF of MIM on each drain node kept the outputs within 1.85 V and the drains within 1.82 V in a comparator deck at tt.
   In the converter at tt the margin went from -0.36 V to -0.30 V with no comparator pair left above vdda, but the comparator bench's delay at ss_cold grew to 11.04 ns against its limit of 10 ns, so the change was not kept (attempt on converter_stress).
   Shown by the two-input converter runs and the comparator bench at ss_cold.

Gain error
----------

Sources of the gain error at the hot corners
   The converter's gain error was -2.27 LSB at ff_hot and -1.75 LSB at ss_hot over the bench's ten inputs in the clean-clone run of 306abf6, against 1 LSB, while the drawn capacitor ratio accounts for under 0.1 LSB.
   The sources were measured on the netlists of e123dc7, before the boost capacitor grew to 0.4 pF.
   Each source was measured apart in the MDAC fixture, run past P3's amplify to P4's hold with the digits forced, at eight input levels from -0.74 to +0.74 V.
   A least-squares fit gives the transfer's gain against the input and, for each cycle, its gain and dac step against the previous hold.
   A model of the algorithm turns the fits into the change of the ten inputs' least-squares line, the figure that the converter bench prints.
   The ota's share comes from x (xa - xb) against its value at the end of P1: each cycle takes x at the end of the amplify plus (1 + p) times x at the end of the previous hold, with p = 0.33 for x's own capacitance against Cf.

   ==========================================  ======  ======  ============================================================
   source                                      ff_hot  ss_hot  measured by
   ==========================================  ======  ======  ============================================================
   droop of Cf's charge (leakage into x)       -0.02   -0.01   P3's hold held 7.7 us, its change scaled to one period
   finite ota gain (settled x)                 -0.29   -0.03   x at the end of phases four times as long (4T clock)
   settling at the phase edges                 -0.13   -0.02   x at the edges less its settled value
   level-dependent charge injection            -0.03   -0.15   straight cycles less the references, with the ratio's +-0.07
   exchange of the ota's pairs                 -1.05   -0.63   the same runs with exchange held low
   outputs' coupling into x in the transfer    -1.29   -1.01   the transfer's gain less the ota's share
   references, vcm and input resistances       +0.49   +0.43   the same runs with 1 milliohm for the 50 and 500 ohm sources
   sum of the fixture's fits                   -2.31   -1.44
   ==========================================  ======  ======  ============================================================

   Two-input converter runs (``python3 benches/converter.py --codes 37,986`` through ``signoff sim`` at each corner) converted 39 and 985 at ff_hot and 38 and 985 at ss_hot. A version of the bench that also reads each code below one LSB, from the last residue and the last two digits, gave gain errors of -2.97 and -1.92 LSB for them, where the fits give -2.69 and -1.64 LSB for those two inputs.
   A clock four times as slow, with P3's hold held 7.7 us, moves the fixture's sum by -0.05 and -0.04 LSB only, because the droop of the long hold offsets what the ota gains in settling.

   Two couplings of the drawn array outweigh the rest.
   In P1 the outputs sit on x, so any capacitance from an output into its own side's x holds no sample, but in the transfer it feeds back, and the transfer's gain falls to 1 - C/(Cs + Cf).
   The extraction holds 0.9 fF of it in the array (op to xa 0.82 fF, mostly in the reset switch and its riser, and op to ta 0.13 fF) and 0.37 fF (a side) and 0.08 fF (b side) at the ota's pins, which gives -1263 ppm at ff_hot and -984 ppm at ss_hot with the corners' MIM.
   The Cs stubs balance this coupling in the amplify but not in the transfer, and the ratio benches do not see the part at the ota's pins, since they keep the exchange switches open.
   The exchange hands each input pin, with its charge, to the other side at both ends of P2's amplify.
   amp_inn couples to amp_op by 0.57 fF, against 0.12 to 0.13 fF for the other three input to output pairs, and the array's facing stubs run the two side by side over about 6 um.
   The charge that a pin carries then follows the residue, and the hold after the crossed amplify moves by -0.134 % (ff_hot) and -0.087 % (ss_hot) of it.
   With both couplings neutralized in a copy of the extraction (0.90 fF from each x to the other side's output, 1.13 and 0.93 fF added to Cf in place of the Cs stubs, 0.37 fF from amp_inn to amp_on and 0.08 fF from amp_inp to amp_op), the fixture's sum is -0.34 LSB at ff_hot and +0.07 LSB at ss_hot.
   The two-input converter deck, rerun by hand with the same capacitors, converts 38 and 986 at ff_hot and 37 and 986 at ss_hot, with gain errors below one LSB of -0.80 and -0.21 LSB against -2.97 and -1.92.

   Leakage into x is small, but at ff_hot the array draws 27 nA of differential leakage from the ota's outputs at 0.74 V (2 nA at ss_hot), mostly through xmns of the bootstrapped switches boosted from the outputs.
   With gm near 79 uS that holds 0.34 mV on x, an in-place gain of 67 dB, where ota_ac gives 99 to 102 dB with no load, and it sets the finite-gain row.
   The references' 50 ohm carry the ladder's 3.3 to 4.0 uA, which shortens the dac step by 0.04 to 0.05 % and hides about half an LSB of the rest.

   Both couplings lie in the drawn mdac_array, so their mend is in the layout.
   amp_inn and amp_op are now kept apart by vss shields, with the rest of the ota's inputs and outputs (see Ota inputs beside its outputs in the assembly).
   The output to x couplings are still to be neutralized or shielded, with the Cs stubs taken out with them.
   The leakage from the outputs lies in the bootstrapped switch's own devices, so its mend belongs to that cell.
   Shown by hand runs of the MDAC fixture with forced digits at ff_hot and ss_hot (at the nominal clock, with a 4T clock and a long P3 hold, with exchange held low, with ideal sources and with the neutralizing capacitors), by the current into the array's ota pins and by two-input converter runs at ff_hot and ss_hot.

Sizing
------

Tail out of headroom at ss_cold
   At gm/ID = 12 the tail left -15 mV of margin at an input common mode of 0.80 V.
   Raised to gm/ID = 20, which gives +47 mV.
   Shown by the sizing script's headroom check.

PMOS widths at gm/ID = 20
   The kit's pfet_01v8 flattens near gm/ID = 17 in moderate inversion at L = 0.5 um, so gm/ID = 20 asked for widths of 158 um and 542 um.
   The PMOS targets are gm/ID = 16.
   Shown by the sizing script's table.

Layout
------

Finger pitch of the kit's generator
   At l = 0.15 um with nf of 2 or more, the nfet generator places fingers 0.48 um apart, not at l + 0.29 um, so the placement check of the layout scripts failed.
   The switch array's devices are drawn with one finger each, as in the schematic.

Integer MIM sizes
   A MIM size given as the integer 7 made the script's size / 4 an integer division, and two vias 0.4 um apart left a notch in metal3 (met3.2). Sizes are now given as decimals.

MIM bottom-plate spacing
   MIM bottom plates need 1.2 um to other metal3 and to each other (capm.2b, capm.11). The first array had a column gap of 5.7 um and a row gap of 1.5 um. With the shields of the later wiring the gaps are 9.2 um and 3.0 um.

Track lists overwritten in the scripts
   A reused variable name drew only four of the bus tracks, and LVS showed the missing port labels. The variables were renamed.

Deep n-well junction on the boost node
   The first drawing tied the deep n-well's ring to the pmos well on top, which saved the n-well to deep n-well spacing in every bootstrapped switch.
   It hung about 51 fF (42 to 59 fF over the corners) of junction capacitance on top, against the 0.1 pF boost capacitor, and Magic does not extract it.
   With that capacitance added to the bootsw bench, the on-resistance reached 664 ohm at ss_hot against the 500 ohm limit.
   The ring is now on vdda and the pmos sit in their own n-well on top, 4.5 um from the deep n-well (nwell.7), which adds 2.5 um to the cell's height. The 6 to 8 fF of that well stay on top, unextracted, and cost about 33 ohm at ss_hot in the same bench.
   The isolated p-well's junction to the deep n-well (45 to 66 fF) now sits between the well and vdda, and at turn-on the well lagged the gate through xmw1 (w = 0.42), which put 1.99 V from xmng1's gate to the well.
   xmw1 is now 1 um wide, which brought the worst pair back to 1.70 V at ss_hot and ss_cold and 1.80 V at tt in the same bench.
   Shown by the bootsw bench with the junctions added as linear capacitors at their ss_hot values (hand runs; the kit's diode subcircuits did not converge there), areas from the drawn cell and junction values from the kit's diode models.

Ota inputs beside its outputs in the assembly
   On the extraction of the whole mdac assembly, a two-input converter run at tt converted codes 37 and 986 as 41 and 982 (+4 and -4 LSB), where the leaves joined without wire loads had converted 38 and 986.
   The ota's lower bus ran the inn track beside op for about 36 um, and the array's facing stubs and the joining wires ran amp_inn beside amp_op too, so the mdac's extraction held 3.55 fF from amp_inn to amp_op against 0.1 to 0.3 fF for the other input to output pairs.
   Capacitance from an output into one input adds to that side's feedback capacitor, which lowers the transfer gain, the residue gain and the dac step, and the converter has no trim.
   No row saw it, because the converter benches simulated the leaves joined by cells/ota.spice and cells/mdac.spice, and the ratio benches keep the exchange switches open.
   The converter, startup, settling and flag_timing benches now simulate the mdac assembly's extraction, and the converter and startup decks add the wells' junctions.
   The ota's four signal tracks now run outputs above inputs (op, on, inn, inp) with vss on both sides of each, in the ota's bus, the joining wires and the array's facing stubs, and the bottom boosters moved 3.5 um down to make room.
   The array's column gives the lowest pin the rightmost rise, so no rise crosses another net's stub.
   The mdac's extraction now holds 0.12 fF from amp_inn to amp_op and 0.29 fF from amp_inp to amp_on, most of it in ota_core's own channels.
   The same two-input run converts 38 and 986 at tt, ss_cold and ff_cold, 39 and 984 at ff_hot, and 40 and 984 at ss_hot, which the next fix mends (see Wells of the switches on x forward biased when hot).
   Shown by two-input converter runs through signoff sim at the five corners before and after, and by DRC, LVS and extraction of the six core cells (signoff run signoff/burcyc_core.toml, SIGNOFF PASS).

Capacitor ratio pulled by the bus
   The first extraction gave Cs/Cf of 0.99 and 0.98, with op, on and bfb coupling into x.
   In that first drawing the x group moved to the bottom of the bus between static nets, the bootstrapped switch's output channel moved away from its input and reference, and vss shields went into the capacitor gaps.
   The ratio rows read within 0.22 % at tt, ss_cold and ff_hot. At ff_hot, leakage on the floating x added about 0.1 %, so the ratio bench reads short windows and subtracts the drift.

Switch array wiring that slowed the residue
   With the first extraction of mdac_array in place of its schematic, the amplify residue was still 1.1 mV from its final value 350 ns into the phase at tt (limit 0.6 mV), and the converter read 12 to 18 LSB low at tt.
   The bus ran the ota's nets, vcmfb, op, on and the clocks along the whole 590 um array beside fixed neighbours: amp_inp to amp_inn 44 fF, amp_op to amp_on 51 fF, vcmfb to p2 39 fF, op to crossed_outb 35 fF (a control beside its own switch's output), on to bsa 31 fF, and 41 fF from vcm to one side of each ota pair alone.
   A capacitance between the two nets of a pair counts twice in differential mode, so the feedback factor fell and the loop crossovers dropped to 3 to 6 MHz, while the clock and vcm couplings kicked the residue and the common mode.
   Tracks now run only between their own drops, with ports labelled where they end, every signal has vss on both sides, the a side runs above the b side with the controls and the ota's nets between them, and the switches' controls sit beyond vss.
   Every coupling within a pair and to a clock or control is now under 3 fF, and the residue settles to 0.09 mV at tt and 0.23 mV at ss_hot.
   x still carries 55 to 59 fF beyond the MIM's own fringe, from the array's channels, the switches' wiring and a 160 um bus track, and the bf pair differs by 6.7 fF between the sides.
   Removing the vss between the bottom- and top-plate channels of the capacitor array let tb couple to bsa and pulled one side's ratio 0.57 % low, so that shield stays.
   Shown by the extraction's couplings summed per net pair, the settling bench at tt and ss_hot, and two-input converter runs at tt and ss_hot (within 1 LSB, gain error -2.2 LSB).

Mismatch samples off by the extracted ratio
   On the rewired extraction of mdac_array, fixed-seed sample 1 at tt converted 37, 573 and 986 with errors of -1, -2 and -3 LSB (offset -1.96 LSB, gain error -2.15 LSB), one past the row's 2 LSB.
   The extracted Cs/Cf departs 0.16 to 0.20 % from 1 (rows mdac_cap_ratio and mdac_array_cap_ratio), which gives about -1 to -2 LSB of gain error at every corner on top of the kit's MIM mismatch, while the schematic's samples had stayed within 1 LSB.
   The offset of -1.96 LSB was not the ratio's. It came from the x switches' drag in P1 (see Offset sampled on a slewing x).
   The wiring of Cs and Cf is now balanced (see below), and the ratio rows hold it within 0.05 %.
   Shown by the clean-clone CI run of 198a22c (row dc_inputs_mismatch, and the converter's gain error of -0.8 to -2.1 LSB over the five corners).

Capacitor ratio pulled by the reset switch
   After the rewiring, Cs/Cf read 0.9988 on side a and 0.9982 on side b at tt, and departed 0.16 to 0.20 % from 1 over tt, ss_cold and ff_hot.
   Cf carried about 1 fF more wiring than Cs on each side. The x reset switch couples op and on into x by 0.92 to 0.95 fF, about 0.56 fF of it inside the switch's own cell, while the bottom plates of Cs had no such path.
   On side a the riser of bsa also ran 6.3 um from that of xa across the whole bus and added 0.75 fF to Cs, and the riser of bsb ran beside ta and took 0.22 fF from it, so the two sides differed by 0.06 %.
   A vss riser on metal4 now runs beside a bottom plate's riser wherever a top plate's riser lies within the extraction's 8 um halo.
   Under the capacitor array, a stub of each side's Cs bottom plate runs beside that side's top-plate track (about 16 um for bsa and 13 um for bsb) and gives Cs the coupling that the reset switch gives Cf.
   With equal stubs side b read 0.02 % higher than side a, so the stub lengths were trimmed on the ratio bench at tt. The other corners followed without retuning.
   Both ratio rows now read within 0.005 % at tt, ss_cold and ff_hot, against a limit tightened from 0.25 % to 0.05 %. x carries the same wiring as before (59.3 and 55.4 fF beyond the MIM's fringe), and ta and tb carry 0.4 to 0.5 fF more.
   A first drawing with the shields alone read -0.22 % and -0.18 %, and the shield vias first failed metal3's minimum area until their pads were widened.
   Shown by the ratio benches on mdac_array and mdac at tt, ss_cold and ff_hot, by the extraction's couplings summed per net pair, by the settling bench at tt (amplify residue within 0.09 mV) and by a whole run of signoff/burcyc_core.toml (SIGNOFF PASS), all on the worktree of this change.

Boost lowered by the wiring
   On the drawn array the boosted gates reached 2.11 V instead of about 2.43 V in diff_loop's transfer configuration at tt, because the gate and top wiring of each bootstrapped switch added about 24 fF to the 0.1 pF capacitor's load.
   Gate and top now run side by side next to the devices, which cuts that load to 19 fF and lifts the gates to 2.18 V. A boost capacitor of 0.2 to 0.3 pF would restore the full boost.
   Shown by a hand run of diff_loop's transfer configuration at tt.

Boost capacitor for the drawn load
   On the extraction of mdac_array, with the wells' junctions added (see Switch benches on the drawn array), the 0.1 pF boost capacitor lifted an input switch's gate only 1.21 V above a 1.35 V input at ss_hot, and the input switches reached 596 ohm there against the 500 ohm of bootsw_ron.
   The gate and top wiring (about 19 fF) and the pmos well's junction on top (6 to 10 fF) share the capacitor's charge, so the boost falls as the input rises.
   The capacitor is now 0.4 pF, drawn 7 um wide and 28 um tall, so the cell keeps its width and pin places along the bus and grows 4.4 um upward. mdac_array grows from 108,151 to 111,042 um2, while the mdac assembly keeps its 156,664 um2.
   A 0.2 pF capacitor gave about 470 ohm at ss_hot, too close to the limit.
   The larger boost then lifted mid, which floats while the switch is on, to 1.735 V at ss_hot (35 mV past vdda across the substrate device below it).
   Its tracks ran beside bot and the well, which rise by the input as the switch closes, with 4.5 and 3.0 fF. They now run beside vss and ctl, which leaves 1.5 and 1.3 fF, and mid no longer appears among the worst pairs.
   With 0.4 pF the gate stands 1.52 V above a 1.35 V input at ss_hot. bootsw_ron now reads 221 to 409 ohm over the five corners (ss_hot worst) and mdac_sw_paths 422 to 1,044 ohm, where the plain vrefn switch sets the figure as before.
   The residue still settles, to 0.044 mV at tt and 0.159 mV at ss_hot (row residue_settling, 0.6 mV).
   Shown by the bootsw and mdac_sw benches at the five corners, the settling bench at tt and ss_hot, the bootsw deck at ss_hot with the boost capacitors set back to 7 x 7 um in its netlist (hand run), hand runs at ss_hot with 10 x 10 um, and DRC, LVS and extraction of the six core cells.

Benches
-------

Operating point of the small-signal benches
   With the CMFB cell attached, the leakage of its open switches outweighed the 1 Tohm hold, and the output common mode sat at 1.74 V whatever the level.
   The CMFB output now reaches the sinks' gate through 1 uF. The real circuit refreshes vcmfb every half period, so this leakage does not matter there.
   A 1 TF break capacitor scattered the ss_cold gain between 100 and 280 dB, so the breaks use 1 uF.
   Shown by ota_ac and diff_loop at ss_cold.

Settling read before the common-mode loop had settled
   The first settling bench started its conversion 300 ns after the operating point, where the switched-capacitor CMFB node is undefined.
   The outputs sat near 1.65 V in sampling, and x drifted to 1.78 V.
   The benches that share the MDAC fixture (settling, flag_timing) then ran four idle clock periods first (three since the bench run time was cut, see below).
   Shown by a hand transient of the transfer case at tt.

Loop gain by voltage injection alone
   Voltage injection gave 76 degrees where the double-injection method gave 56 degrees, because the OTA's input capacitance is about half that of x.
   diff_loop and cm_loop use double injection. In the ac benches with resistors for the switches, a transient step agreed with it (8 % overshoot at tt).

Loop benches on the real switches
   A bootstrapped switch holds its gate on a capacitor, which no operating point finds, so diff_loop and cm_loop now hold each phase open in a transient and carry both injections as tones.
   A high-gain common-mode helper for the operating point (gain 10^4) failed Newton, gmin and source stepping. The helper now has a gain of 30 with 3 kohm loads to vcm and nodesets on the ota pins, and it lets go at 1 ns.
   Held on past the first switch edge, the helper drove vcmfb to 9.7 V and collapsed the outputs.
   Sine current tones left net charge on nodes that touch only capacitors (x, vcmfb) and moved the common mode 22 mV, so each current tone is the slope of a ramped charge wave.
   In the common-mode loop, tone products landed on the voltage tones' bins and read 67 degrees for a true 89. The tones now sit on odd bins, voltage on 1 mod 4 and current on 3 mod 4.
   Tones with one or two cycles in the window, or a settle of 180 ns at a low crossover, read up to 2.2 degrees high. The tones start at two cycles and the settle is 300 ns.
   Against reference runs with a 0.25 ns step and a window of 1.6 to 2.4 us, the benches read within 0.6 degrees.
   Shown by diff_loop and cm_loop at the five corners, on the schematic of mdac_array and on its extraction.

Newton stalls of klu on the array's extraction
   After the switches to x moved their bootstrap to vrefn, the mdac_sw bench ran its first 83 ns in 106 s at tt instead of 1.9 s, with 32,000 Newton iterations for 771 time points against 465 for 144, and diff_loop stopped in the transfer configuration at ss_cold with a time step too small.
   The same deck with the default solver ran in 2.5 s, and the extraction with either half of vrefn's new wiring capacitance removed ran normally with klu, so the stall lies in klu's factoring and not in the circuit.
   mdac_sw and the loop fixture set the default solver. diff_loop then runs all four configurations at ss_cold in 75 s, and reads 82.5 degrees there.
   Shown by hand runs of the mdac_sw deck over its first 83 ns at tt with each solver and netlist, and by mdac_sw, diff_loop and cm_loop at the five corners.

Core gain measured with ideal boosters
   The row on ota_core alone held each cascode gate with an ideal amplifier of gain 1000 that put the cascode's source on vrp or vrn, so it measured a boosted core that no drawn block can give.
   The bench now finds, by a bisection of the gate levels in the same deck, the levels at which the cascodes' sources sit on vrp and vrn, where the drawn boosters settle, and feeds each gate through 1 Mohm.
   Without the boost the core reads 69.5, 71.4 and 66.4 dB at tt, ss_cold and ff_hot (gm 88.5, 105.0 and 75.0 uS). A booster multiplies its cascode's output resistance by its own gain, so the row (core_gain_held_gates) asks 45 dB, the ota's 80 dB less the boosters' 35 dB.
   Shown by `signoff sim signoff/burcyc_core.toml ota_core_gain` at the three corners of that configuration.

Trip point pulled by kickback on the source
   The comparator bench's input is a 1 kohm, 1 pF source standing in for the MDAC, and its kickback moves the trip point by 4 to 5 mV at every corner.
   The offset row therefore holds this systematic shift as well as mismatch.

Converter bench past its time limit
   The converter bench with the crossing switches, the resistor and MIM delays and the new bootstrap sequence simulates 711 MOSFETs where it had 539.
   In a clean-clone CI run of 6513fee, with eight runs on eight cores, no corner had finished its ten inputs after the bench's 45-minute limit.
   The limit is now 120 minutes. The run time itself is not fixed: a whole CI run now takes two to three times the 180 core-minutes of the plan.
   Keeping the straight crossing switches closed through the whole conversion, with a bootstrap refresh once in P2, would remove about half of the switch edges in each period.

Conversion errors at the hot corners
   The converter with the crossing misses by up to 6 LSB at ss_hot, with a gain error of -7.8 LSB (+4 LSB at code 37, -6 LSB at code 986), and at ff_hot its errors reach +139 and -146 LSB, while tt and ss_cold stay within 1 LSB.
   The settling bench at ss_hot settles each phase to 0.01 mV, so the error comes from a part of the conversion that it does not cover.
   Not fixed yet. Shown by the converter bench in a clean-clone CI run of cae696f.

Threshold taps and bench run time
---------------------------------

Tap decoupling sized from the comparator budget
   Each tap carried 3.6 pF of MIM (two 30 x 30 um units, 3,600 um2 for both taps, more than the whole capacitor array of the MDAC with its dummies).
   In the comparator bench, with both comparators firing on the same taps, that held the kick to 3.3 mV at ff_hot.
   The string's 54 kohm then restores a tap with a time constant near 0.2 us, so 0.45 to 0.49 mV was still left at the next decision (ff_hot, ss_cold).
   With 1 pF a tap the kick is 7.4 to 11.4 mV over the five corners, the trip point moves by 4.6 to 6.6 mV (from +2.5 to +3.6 mV to -1.5 to -3.3 mV), and 0.05 to 0.14 mV is left at the next decision.
   With 0.5 pF the trip point moves by 11 to 12 mV.
   The kick is allowed about a tenth of the 60 mV offset limit, so each tap now has one 22 x 22 um unit (1 pF, 968 um2 for both taps).
   That saves about 2,600 um2 against 3.6 pF and about 18,800 um2 against the first 20 pF.
   The kick's shift opposes the one from the signal side, so the offset over 30 fixed-seed samples at tt is 25.2 mV at 3 sigma (28.7 mV before), and the decision time is unchanged (2.1 to 3.7 ns).
   Shown by the comparator bench at the five corners with 3.6 pF and 1 pF a tap, with 0.5 pF at ff_hot and ss_cold (hand runs), and over its 30 samples at tt.

Settling bench voided after the mdac split
   Once the mdac became the ota and mdac_array, x was no longer xmdac.xa but xmdac.xarray.xa.
   ngspice then voided every settling run, because reset_x_mv was built from vectors that did not exist.
   The bench now reads x through mdac_array.
   Shown by the settling bench at tt.

Bench run time
   The settling bench ran six transients of 6.5 to 7.7 us, each after four idle periods, and took 15 to 17 core-minutes a corner.
   One transient a sign now covers the transfer of a full-scale step, the amplify of that hold with the pairs crossed and P3's hold, each held open 2 us, and makes every read that the six runs made.
   The MDAC fixture runs three idle periods instead of four.
   With three, the output common mode at the start of P1 is within 2 mV (ss_cold) and 3 mV (tt) of its settled level, while with two it is still 15 to 16 mV away.
   The settling bench now takes 5 to 6.6 core-minutes a corner.
   At tt, ss_cold and ff_hot every settling figure stays within 0.05 mV of its old value (limit 0.6 mV), reset_x_mv within 0.16 mV (limit 5 mV) and r0_spread_mv within 0.007 mV (limit 1.56 mV).
   The amplify's final value at ss_cold moved by 0.2 mV, because the amplify now follows a transfer held open 2 us. With four idle periods the new deck gives the same final value, so the shorter warm-up is not the cause.
   The startup bench stops 10 ns before the clk edge that ends valid instead of simulating the next sample, and prints no figure if its code window is cut short.
   Shown by hand runs of the old and new decks at tt, ss_cold and ff_hot on one netlist.

Reset offset read from the measure's own line
   The converter bench's first read of its ota's offset in reset was a measure named reset_offset, echoed under the same name.
   ngspice prints each measure as its name, its value and its window on one line, so the bench read that line as the figure, failed to parse it and gave no code at any corner (clean-clone CI run of 36415ab).
   The measure is now reset_mean and only the echoed line carries reset_offset, and a test builds the log of a generated deck, measure lines included, and parses it.
   A hand run of the deck had shown the measure's value but did not run the bench's parser.

Switch benches on the drawn array
   bootsw_ron came from the bootsw schematic alone and mdac_sw_paths from the mdac_sw schematic with lumped wire loads, so neither saw the drawn gate wiring or the wells.
   Both benches now hold the extraction of mdac_array and reach its plates and x as inner nets.
   Magic does not extract the junctions of the isolated p-well to its deep n-well or of the pmos n-well on top to the substrate, so a shared include adds them to all 26 switches of the array as linear capacitors.
   They take the kit's zero-bias figures of the corner and the drawn areas (113.39 um2 and 42.96 um of edge for the p-well, 11.4 um2 and 15.4 um for the n-well), about 1.5 times their value at the working bias.
   The kit's pw2dn diode stopped the transient at its first step, because its series resistance scales down with the area to about 1e-11 ohm.
   In the array the input switches of Cs and Cf share an input pin, and the top-plate switch shares x with the x switch.
   With one sign of test current on each plate, the 500 ohm sources moved the input to 1.45 V and x to 0.68 V, out of their ranges, which put 1.72 V from a top-plate switch's gate to its plate at ss_hot.
   The two currents on a shared node now take opposite signs.
   x's switches close 8 ns ahead of the input switches, as the early phase leads them in the converter.
   The stress figure covers every device of the array and reads -6.5 to -9.4 mV over the five corners, where the schematic gave -1.9 to -2.8 mV.
   A bottom plate's 0.2 V step pulls the gate of an open switch on that plate 6.5 to 7.5 mV below vss, through the pass device's overlap and its drain junction to the well, and the well and mid follow by a few mV.
   At ss_cold the step also pulls the top plate while its switch is already closed, which leaves 1.709 V from that switch's gate to the plate for a moment.
   Neither is fixed, and bootsw_stress stays open.
   Shown by the bootsw and mdac_sw benches at the five corners, and by hand runs at ss_hot that saved the switch's inner nets.

Cost of a clock period
   The whole converter on the extracted core took 24.1 core-seconds a simulated period at tt, against an aim of 10.
   A profile of one conversion (ngspice's statistics read at the phase boundaries of its twelve periods) puts 95 % of the Newton iterations in the 90 ns around each clk edge.
   There the points come in bursts of 40 to 60 at every phase edge (p2e, p2, p1 and p1e at the rise, p1e, p1, p2 and p2e at the fall), about 5 ns apart, with one point rejected for every 2.5 accepted and 4.2 iterations a point.
   In the quiet part of each phase the step already sits at its 10 ns maximum, and 76 % of the time goes into loading the devices.
   Each candidate was tried alone on the same netlists, converting codes 37 and 986 (29 periods), and none other than bypass changed the cost by more than the run-to-run spread of about 2 %.

   =========================================  ==========  ==========  ========  ===================================
   trial                                      tt (s)      ff_hot (s)  codes     effect
   =========================================  ==========  ==========  ========  ===================================
   reference (trapezoidal, klu)               702         703         38, 985   (ff_hot 39, 985)
   gear integration                           942                     38, 985   37 % more accepted points
   itl4 = 30                                  709                     38, 985   same points and iterations
   newtrunc                                   726                     38, 985   same points and iterations
   maximum step 50 ns                         708                     38, 985   2.5 % fewer iterations
   straight exchange switches kept closed     695                     38, 985   4 % fewer iterations
   bypass = 1                                 608         613         38, 986   residue +0.07 mV (ff_hot +0.10 mV)
   =========================================  ==========  ==========  ========  ===================================

   The straight switches switch at the same phase edges as the others, so keeping them closed removes no burst and was not adopted. Gear and a longer maximum step were not adopted either.
   Bypass skips a device whose terminals moved less than the tolerance. It moved the first hold's residue by 0.07 mV at tt and 0.10 mV at ff_hot, which doubles in each later cycle as any input-referred error does, and it is used in the converter and startup benches.
   The startup bench had the default solver and took 69 core-minutes over the five corners in the clean-clone run of 844a138, about 830 core-seconds a corner. With klu it took 427 core-seconds at tt, and klu now serves every deck of signoff/burcyc.toml through its [spice] options (signoff/burcyc_core.toml, whose benches are short, keeps the default solver).
   The startup ramp went from 5 us to 1 us, because the bias settles within 0.9 us of the ramp's end at tt, and the run is four periods shorter (389 core-seconds at tt). The code stayed 713 (1 LSB) at tt, ss_cold and ff_hot.
   The target is not met. Fewer or slower phase edges, or a smaller core, are what would move it.
   Shown by hand runs of the converter deck of a signoff sim run of 8efbe9b (codes 37 and 986 at tt and ff_hot) with ngspice's rusage at each phase boundary, and by the startup bench at tt, ss_cold and ff_hot.
