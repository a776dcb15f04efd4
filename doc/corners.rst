Corners
=======

The locked corners hold the slow process at 1.7 V and the fast process at 1.9 V, each cold and hot, with resistors and capacitors moved with the transistors.
The specification's ranges (1.7 to 1.9 V, -20 to 85 C) also allow crossings that the locked corners leave out.
These are run by hand, outside CI, and the worst of them is then run on the whole converter.

.. list-table:: Crossings
   :header-rows: 1

   * - name
     - transistors
     - vdda
     - temperature
     - resistors and capacitors
   * - ss_cold_rclow
     - ss
     - 1.7 V
     - -20 C
     - low
   * - ff_hot_low_rchigh
     - ff
     - 1.7 V
     - 85 C
     - high
   * - sf_cold_low, sf_hot_low
     - sf
     - 1.7 V
     - -20 C, 85 C
     - typical
   * - fs_cold_low, fs_hot_low
     - fs
     - 1.7 V
     - -20 C, 85 C
     - typical
   * - tt_cold_high
     - tt
     - 1.9 V
     - -20 C
     - typical

The corners are defined in sweeps/crossings.toml, which includes the sign-off configuration, so every bench and row is the one that CI runs.
``make crossings`` runs each block's shortest bench at all seven crossings with mismatch off.

Block benches at the crossings
------------------------------

The tables below were made by hand runs of the schematic netlists, before the commit that added this file, with the seven crossings of sweeps/crossings.toml and mismatch off:
``signoff sim sweeps/crossings.toml ota_ac boost_loop cm_loop diff_loop comparator --corner CROSSINGS --samples 0``, and the same for clkgen, bootsw and mdac_sw with their stress scripts.
``make crossings`` runs all of them, and settling, again.

Every row holds at every crossing.
Two of the OTA's own budgets, which no row holds, are missed at the hot crossings: gm falls to 77 uS (budget 85 uS) at ff_hot_low_rchigh and sf_hot_low, and the unity-gain frequency to 14.3 MHz (budget 15 MHz) at ff_hot_low_rchigh.
Residue settling at the crossings is in the third table.
The worst crossing is ss_cold_rclow, where the booster loops keep the least phase margin (62.8 degrees).
The whole converter at ss_cold_rclow (``make crossing-converter``) was run by hand on the schematic netlists of commit f727c42, before the mdac was drawn: every error was 0 LSB, the analog power 52.6 uW, the least flag margin 0.74 ns and the device-stress margin -0.49 V, the same open item as at the locked corners.
The current core, the extraction of the drawn mdac assembly with the switches on x boosted from vrefn, has not been run at this crossing.

The bootstrapped switch failed at fs_cold_low before its redesign: its gate never rose, and the switch stayed at 44 kohm.
The clock generator's long-channel delays left 0.48 to 0.58 V of stress at every crossing before they were replaced by resistor and MIM sections.

.. list-table:: OTA, loops and comparator at the crossings (mismatch off)
   :header-rows: 1

   * - crossing
     - ota_dc_gain (dB)
     - phase_margin (deg)
     - cmfb_phase_margin (deg)
     - booster_phase_margin (deg)
     - comparator_delay (ns)
     - ota gm (uS)
     - ota unity gain (MHz)
   * - limit
     - >= 80
     - >= 60
     - >= 60
     - >= 60
     - <= 10
     - >= 85 (budget)
     - >= 15 (budget)
   * - ss_cold_rclow
     - 107.91
     - 68.4
     - 75.0
     - 62.8
     - 3.101
     - 108.54
     - 28.406
   * - ff_hot_low_rchigh
     - 107.81
     - 81.8
     - 82.6
     - 68.9
     - 2.926
     - 76.972
     - 14.28
   * - sf_cold_low
     - 110.04
     - 79.3
     - 80.0
     - 65.1
     - 2.532
     - 97.657
     - 20.701
   * - sf_hot_low
     - 106.61
     - 79.7
     - 81.7
     - 67.1
     - 2.194
     - 76.883
     - 16.097
   * - fs_cold_low
     - 111.19
     - 77.2
     - 76.6
     - 63.8
     - 4.334
     - 109
     - 24.244
   * - fs_hot_low
     - 105.16
     - 79.4
     - 80.4
     - 66.3
     - 3.693
     - 83.401
     - 17.575
   * - tt_cold_high
     - 111.81
     - 77.6
     - 83.2
     - 64.6
     - 2.623
     - 103.28
     - 21.679

.. list-table:: Switches and clock generator at the crossings (mismatch off)
   :header-rows: 1

   * - crossing
     - bootsw_ron (ohm)
     - mdac_sw_paths (ohm)
     - bootsw stress margin (V)
     - clock_gap_lead (ns)
     - clock_lead (ns)
     - clkgen stress margin (V)
   * - limit
     - <= 500
     - <= 11000
     - >= 0
     - <= 25
     - >= 5
     - >= 0
   * - ss_cold_rclow
     - 316
     - 814
     - -0.0019
     - 14.20
     - 6.28
     - -0.0063
   * - ff_hot_low_rchigh
     - 346
     - 737
     - -0.0011
     - 23.29
     - 11.48
     - -0.0030
   * - sf_cold_low
     - 261
     - 602
     - -0.0017
     - 18.47
     - 10.43
     - -0.0041
   * - sf_hot_low
     - 361
     - 789
     - -0.0015
     - 18.37
     - 10.24
     - -0.0032
   * - fs_cold_low
     - 302
     - 776
     - -0.0016
     - 17.60
     - 6.75
     - -0.0059
   * - fs_hot_low
     - 425
     - 1127
     - -0.0014
     - 18.03
     - 6.72
     - -0.0042
   * - tt_cold_high
     - 246
     - 486
     - -0.0015
     - 16.94
     - 8.49
     - -0.0044


.. list-table:: Residue settling at the crossings (hold and amplify after full-scale steps of both signs, mismatch off)
   :header-rows: 1

   * - crossing
     - residue_settling, most negative (mV)
     - residue_settling, most positive (mV)
   * - limit
     - >= -0.6
     - <= 0.6
   * - ss_cold_rclow
     - -0.0013
     - 0.0041
   * - ff_hot_low_rchigh
     - -0.0961
     - 0.105
   * - sf_cold_low
     - -0.0046
     - 0.0058
   * - sf_hot_low
     - -0.0097
     - 0.0038
   * - fs_cold_low
     - -0.0037
     - 0.0179
   * - fs_hot_low
     - -0.0363
     - 0.0385
   * - tt_cold_high
     - -0.0034
     - 0.0087

The settling figures come from ``signoff sim sweeps/crossings.toml settling --corner CROSSINGS``, run by hand on the same netlists except for the bootstrap reference of the crossing switches on the output side, which was moved afterwards (see the design notes).
The slowest crossing is ff_hot_low_rchigh, where the OTA's gm is lowest, and its error is a sixth of the limit.

Duty cycle and input common mode
--------------------------------

``make duty-sweep`` converts the ten inputs at ss_hot with the clock high for 45 % and for 55 % of the period.
``make common-mode-runs`` converts them with the inputs' common mode at vcm - 50 mV and vcm + 50 mV, at ss_cold and at ff_hot.
Both were run by hand on the schematic netlists of commit f727c42, before the mdac was drawn, with every run of the converter bench converting the ten inputs.
The current core has not been run at these duty cycles and common modes.

.. list-table:: Converter at other duty cycles and input common modes
   :header-rows: 1

   * - run
     - corner
     - worst error
     - offset
     - gain error
     - least flag margin
   * - duty 45 %
     - ss_hot
     - +1 LSB (input 37)
     - 0.10 LSB
     - -0.52 LSB
     - 0.77 ns
   * - duty 55 %
     - ss_hot
     - +1 LSB (input 37)
     - 0.10 LSB
     - -0.52 LSB
     - 0.77 ns
   * - common mode 0.80 V
     - ss_cold
     - 0 LSB
     - 0
     - 0
     - 0.84 ns
   * - common mode 0.90 V
     - ss_cold
     - 0 LSB
     - 0
     - 0
     - 0.84 ns
   * - common mode 0.80 V
     - ff_hot
     - 0 LSB
     - 0
     - 0
     - 0.36 ns
   * - common mode 0.90 V
     - ff_hot
     - +1 LSB (input 37)
     - 0.10 LSB
     - -0.52 LSB
     - 0.36 ns

In these runs every input stayed within 1 LSB of ideal, against the 2 LSB of the dc_inputs row, a margin of that schematic alone: the current core reaches 2 LSB at ff_hot with the common mode at vcm (README, Results, from the clean-clone CI run of 694e32b).
The device-stress margin of these runs lies between -0.40 V and -0.56 V (the worst at ss_cold with the common mode at 0.90 V), the same open item as at the locked corners.
The settling bench reads each phase 350 ns after it starts, which is what 45 % duty leaves once the gap and the early lead (at most 23.6 ns at ss_cold) are taken off.
