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
   Edges still leave 10 to 50 mV above vdda for about 0.6 ns, so the bootsw_stress row stays open.
   Shown by the bootsw bench at every corner.

Slow common-mode loop after power-up
   With 25 fF switched capacitors against 0.1 pF sensing capacitors and 0.2 pF of sink gates, each refresh corrected about 6 % of the error on vcmfb.
   The step of the outputs at power-up pushed vcmfb to -0.4 V, and it had not recovered after 10 us.
   The switched capacitors are now 0.1 pF and the sensing capacitors 50 fF, so each refresh corrects about 40 % of the error.
   Shown by a transient of the OTA and CMFB with ideal phases at tt (hand run): the output common mode settles within 2 us.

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
