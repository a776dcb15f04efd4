Design review
=============

The plan was reviewed before any design work, twice more later from the specification and the plan alone, and once more after the core was drawn.
Each finding below has the case that fails, its severity, the fix or the reason for none, and the test or run that covers it.
The reviews worked by reading and by hand calculation. The runs named in the last column are this project's own.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - samp and conv leave the logic about 2 ns after clk rises, while p2 and p2e are still high, so Cs's bottom plate could move to the DAC level with its top still on x and r0 would come out at 1.5 to 2 times the input.
     - serious
     - Flag latches in the drivers, transparent only while p1, p1e, p2 and p2e are all low. Every bridge of the logic has an explicit 1 ns delay.
     - converter bench prints flag_margin_ns; flag_timing bench moves the flag edge from 0 to 3 ns after clk and prints the spread of r0 (row flag_race); dc_inputs rows
   * - 2
     - With x tied to vcm in sampling, the OTA offset enters the code twice (about 2 LSB sigma).
     - serious
     - Input offset sampling in P1, with x on the OTA outputs. The offset added by each hold stays (sigma about 1 LSB) and is budgeted.
     - fixed-seed converter runs (not built yet, listed in signoff/pending); model mismatch runs (not built yet)
   * - 3
     - At 45 % duty a long gap and early lead leave 325 ns, not 350 ns, to settle.
     - moderate
     - Gap plus early lead within 25 ns at every corner. Comparators evaluate at the fall of p1e. Each phase is designed to settle to 0.3 mV.
     - clkgen bench (rows clock_gap_lead and clock_lead); settling bench; duty sweep at ss_hot (not built yet)
   * - 4
     - A switched-capacitor CMFB node touches only capacitors, so a small-signal bench has no operating point and its outputs rail.
     - serious
     - Each small-signal bench holds the CMFB node through 1 Tohm at a level found by a DC search in the same deck, and prints the common mode it ran at.
     - ota_ac, diff_loop, cm_loop and boost_loop print ocm_v
   * - 5
     - The conversion table read the wrong digit, which doubled every weight.
     - moderate
     - The logic registers d(k-1) at the clk that ends Pk and discards the read that opens P2.
     - tests/test_ctrl.py checks each weight; dc_inputs rows
   * - 6
     - Inputs at vcm + 0.1 V + 0.4 V reach 1.35 V, and the sampled common mode lowers the OTA's input common mode to about 0.76 V.
     - moderate
     - Input common mode limited to vcm +- 50 mV. bootsw is budgeted over 0.35 to 1.35 V. The tail is checked at an input common mode of 0.80 V at ss_cold.
     - sizing script's headroom check; bootsw bench (row bootsw_ron); converter at vcm +- 50 mV (not built yet)
   * - 7
     - A bootstrapped gate reaches about 3.2 V, so a plain discharge device sees more than vdda.
     - moderate
     - Protecting device in the gate discharge path, the switch devices in an isolated p-well that follows the input while on.
     - bootsw bench prints vmax_pair_v (row bootsw_stress, open); converter bench prints vmax_pair_v over its ten measured conversions, which shows an overstress in the clock generator (open, listed in signoff/pending)
   * - 8
     - A separate agreement bench would run the 10 minute converter twice at each corner.
     - moderate
     - One converter command bench per corner feeds dc_inputs, analog_power and model_agreement. Faults aim at short benches.
     - CI wall time in the README
   * - 9
     - The PMOS cascode gates sit near 0.4 V at ss_cold, below a PMOS-input booster's range.
     - note
     - boost_p is a folded stage with an NMOS input pair.
     - boost_loop and ota_ac at ss_cold

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain transmission gates on the outputs, x and vcm turn off near mid-swing at ss_cold, so Cf's feedback path opens.
     - serious
     - Every switch on the inputs, outputs, x, vcm and vrefp is a bootstrapped NMOS whose gate follows its reference by about 0.8 vdda. The switches on x take their bootstrap from a fixed reference, so x gives up no charge.
     - mdac_sw bench prints the worst path resistance over 0.45 to 1.25 V at every corner (row mdac_sw_paths)
   * - 2
     - The offset left by the holds makes some fixed-seed converter samples miss 2 LSB, and no row sees it.
     - serious
     - The OTA's input and output pairs are crossed in the amplify phase of P2 alone, so the offset enters the first residue with the opposite sign. See the third review, finding 6b.
     - row dc_inputs_mismatch (three inputs, three fixed-seed samples at tt); ``make mismatch-runs`` (doc/mismatch.rst)
   * - 3
     - The assembled MDAC core is never checked by LVS or extracted, so a routing swap or 3 fF on x would pass every leaf.
     - serious
     - The core is drawn as the leaves ota_core, boost_n, boost_p and mdac_array and the assemblies ota and mdac. The locked rows simulate the extractions of all four leaves. The first wiring of mdac_array broke the settling and the conversion, and was redrawn with shields (see the design notes).
     - LVS of mdac and mdac_array and their extracted Cs/Cf rows (mdac_cap_ratio, mdac_array_cap_ratio) in signoff/burcyc_core.toml; residue_settling, dc_inputs and the loop rows on the extractions
   * - 4
     - A settling read at the early edge lies up to 42 ns after the 350 ns point, which hides a sixfold error.
     - moderate
     - The settling bench reads each phase exactly 350 ns after it starts, with the phase held open in the same run to obtain the final value.
     - settling bench

Third review
------------

The revised plan was reviewed again before the corners and drawn-core work, from the specification, the plan, the first cells and benches and the sign-off command's help, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 6b
     - The offset that each hold adds through the sampling capacitor's top plate is not cancelled, and sampling that plate against x instead of vcm would undo every amplify in the next hold (+0.3 V would convert to 1023 instead of 704).
     - serious
     - The logic's exchange flag, latched like samp and conv, crosses the OTA's input and output pairs in P2's amplify phase alone. The input switches open while x is settled and ahead of the output switches, and the sampling capacitor leaves x at the early edge, so no charge moves between the sides (see the design notes).
     - row dc_inputs_mismatch; ``make mismatch-runs``; the settling bench's amplify case runs through the crossing
   * - 7b
     - A flat OTA layout hides the booster loops that boost_loop breaks.
     - serious
     - ota_core, boost_n and boost_p are drawn as separate leaves, with ota as an assembly.
     - boost_loop on the leaves' extractions in signoff/burcyc.toml (row booster_phase_margin); LVS of ota in signoff/burcyc_core.toml
   * - 8b
     - Once a block is drawn, a fault that patches its schematic alone no longer reaches the simulated extraction.
     - serious
     - booster_inputs_swapped patches the ota's level and its drawn assembly together, with build = "make layout". A layout fault, input_finger_slip, gives one finger of the drawn input pair the other input.
     - the faults check of signoff/burcyc.toml (spec:ota_dc_gain) and of signoff/burcyc_core.toml (lvs:ota_core)
   * - 9b
     - The CPU time of a whole CI run could pass 120 minutes on a 2-core machine.
     - serious
     - Four idle periods replace the converter's warm-up conversion, the converter runs with the KLU solver (half the time of the default), and the fixed-seed converter row converts three inputs.
     - the per-bench CPU table that .ci/run prints (scripts/cpu_table.py), recorded in the README
   * - 10b
     - Once the core is extracted, a device-pair list built from the cell files names nodes that no longer exist.
     - serious
     - The converter builds its pair list from the netlist that is simulated and the levels above it, and fails on any missing pair.
     - tests/test_converter.py, on a flat extracted fixture with Magic's net names
   * - 11b
     - The MIM ratio's sigma was planned six times too small (0.18 %, about 0.46 LSB, not 0.04 %).
     - moderate
     - The budget now says so. The fixed-seed converter samples carry the kit's MIM mismatch.
     - row dc_inputs_mismatch; ``make mismatch-runs``
   * - 12b
     - The wires between the OTA and the switch array lie in neither leaf's extraction, and cm_loop in a held phase shows only the continuous-time loop.
     - note
     - The mdac assembly's extraction gives the ratio. cm_loop prints refresh_decay, the ratio of a common-mode step two refreshes apart.
     - row mdac_cap_ratio in signoff/burcyc_core.toml; cm_loop
   * - 13
     - In reset the x switches were commanded on but had never been off, so their bootstraps were never charged and the OTA was not in unity feedback.
     - serious
     - In reset the x switches close in both early phases and open in the gaps, where their bootstraps recharge.
     - row reset_feedback (settling.reset_x_mv)
   * - 14
     - The clock generator's long-channel delay inverters pushed their outputs about 0.5 V past a rail, which left 2.18 to 2.48 V across a 1.8 V device.
     - serious
     - Delays are resistor and MIM sections read by short-channel inverters, in the clock generator and in the drivers.
     - rows clkgen_stress and converter_stress
   * - 15
     - diff_loop and cm_loop stood 400 ohm resistors in for every switch, which the specification does not allow between the IP's blocks, and carried two copies of one fixture.
     - serious
     - Both benches break the loop at the pins between the ota and mdac_array with every real switch of the phase in place, hold the phase open in a transient that carries both of Middlebrook's injections as tones, and share one fixture. A short script reads the margin.
     - rows phase_margin and cmfb_phase_margin; tests/test_loop_margin.py

Fourth review
-------------

The drawn core and the plans for the model, the logic and the run time were reviewed after the core had been drawn and extracted, from the extractions, the clean-clone CI runs and the plan, by reading and hand calculation.
Findings 14 and 15 concern the model, which is not written yet, so their fixes are listed here and built with it.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - A whole CI run cannot hold 180 core-minutes. dc_inputs alone needs 600 periods of the extracted core at about 23 core-seconds each, and the model's benches add more.
     - serious
     - A profile of the period (95 % of the Newton iterations fall in the 90 ns around each clk edge), klu in every deck of signoff/burcyc.toml, bypass in the converter and startup decks and a 1 us startup ramp. Gear, iteration and truncation options, a longer maximum step and the straight exchange switches kept closed were tried and left the cost within 2 % or raised it, so a period still costs 20.9 core-seconds against the aim of 10 (see the design notes, Cost of a clock period).
     - the README's CPU section, with the per-period profile and the per-bench table that .ci/run prints; ci_cpu_budget in signoff/pending
   * - 14
     - The residue transfer would be read only in P2's amplify, where the OTA's pairs are crossed and its offset enters with the opposite sign.
     - moderate
     - One fixture transient over a whole conversion with forced digits. P2's transfer serves the first cycle and the straight cycles serve the rest.
     - to be built with the model (model and model_agreement in signoff/pending)
   * - 15
     - The noise estimate has no operating point and no stated bandwidth, so an in-band reading would be 15 to 20 times too low.
     - moderate
     - .noise of the OTA in each configuration with its loads and x held through 1 Tohm at a level found by search, integrated to ten times the crossover, with kT/C added for each sampling event at its weight, printed as an estimate.
     - to be built with the model (model and sndr in signoff/pending)
   * - 16
     - A least-squares line over full scale moves by about 316 LSB per unit of ratio error, so the drawn ratio explained only 0.5 to 0.63 LSB of a gain error of 0.8 to 2.1 LSB, and no row held the gain error.
     - moderate
     - The budgets are restated, and an own row holds the converter's gain error within 1 LSB at each corner. Each source was measured apart at ff_hot and ss_hot: two couplings of the drawn array (the outputs into x in the transfer, amp_inn into amp_op through the exchange) carry most of it, and their layout mend is still to be drawn (see the design notes, Sources of the gain error at the hot corners).
     - row gain_error (converter.gain_error_lsb at every corner), open in signoff/pending
   * - 17
     - A reset released near a clk edge can free the period counter while samp and conv stay in reset, so P2 to P12 convert an unsampled input and the code is flagged valid.
     - moderate
     - rst_n is asserted asynchronously and released through a two-flop synchroniser on clk. The converter and startup benches release it two periods earlier, so their first P1 stays where it was.
     - tests/test_ctrl.py releases rst_n 1 ns before and 1 ns after a clk rise on a gate-level model with a recovery window and checks the first valid code; the flow's recovery and removal slack come with the flow (flow rows in signoff/pending)
   * - 18
     - The extracted Cs/Cf departed 0.16 to 0.20 % from 1, as much as the kit's random mismatch, and both ratio rows passed it at their 0.25 %.
     - serious
     - vss risers on metal4 beside each bottom plate's riser where a top plate's riser runs close, and Cs bottom-plate stubs beside the top-plate tracks, so that each capacitor sees the same wiring on each plate. Both ratio rows are tightened to 0.05 %.
     - rows mdac_cap_ratio and mdac_array_cap_ratio; row dc_inputs_mismatch on the extraction; ``make mismatch-runs`` (doc/mismatch.rst)
   * - 19
     - On the drawn array the boosted gates reached 2.11 to 2.18 V instead of about 2.43 V, because the gate and top wiring loaded the 0.1 pF boost capacitor, the wells' junctions were not extracted, and bootsw_ron was measured on the schematic alone.
     - moderate
     - The boost capacitor is 0.4 pF, in the schematic and the layout script together. The bootsw and mdac_sw benches drive the switches inside the drawn mdac_array, with the wells' junctions added as linear capacitors from the drawn areas (at 0.1 pF the input switch read 596 ohm at ss_hot on this bench).
     - rows bootsw_ron, mdac_sw_paths and bootsw_stress on the extraction of mdac_array at every corner; the junctions in the other benches stay listed in signoff/pending (bootsw_well_junctions)
   * - 20
     - The clock generator carried MIMs on its NAND stack nodes only because trapezoidal steps of 50 ps rang them below vss.
     - note
     - Both removed, and the clkgen bench integrates with gear at 25 ps steps, where its stress figure agrees with steps of 10 and 2 ps. Gear was not adopted in the converter, where it raised the cost of a period by a third. The remaining MIMs of the clock generator set its delays and edge rates.
     - rows clock_gap_lead, clock_lead and clkgen_stress; converter_stress
   * - 21
     - On the extraction the fixed-seed samples converted with offsets of -1.96 to +1.36 LSB, about the OTA's own offset uncancelled.
     - serious
     - The x switches drew their bootstrap from the outputs and pulled them 0.12 V down as they opened, so x was sampled while slewing. They now take it from vcm. The converter bench prints its own OTA's offset, read in reset, beside its offset.
     - row dc_inputs_mismatch; ``make mismatch-runs`` records each sample's offset beside its OTA's offset (doc/mismatch.rst)
   * - 22
     - Converter rows ran the leaves without the assemblies' wiring, which ran inn beside op (3.55 fF) and converted code 37 as 41.
     - serious
     - Shielded ota inputs and outputs, rows on the mdac's extraction with the wells' junctions.
     - dc_inputs rows, startup
   * - 23
     - The README named no source for the references, whose vrefn carries the x switches' charge; two converter records described earlier cores.
     - moderate
     - The Ports table names the converter runs' source; the records name their commits.
     - README, Ports
