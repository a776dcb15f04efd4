# mdac_array's bus tracks from the top, shared with the mdac assembly. The a side's nets lie
# near the upper row that holds its switches and the b side's as near the lower row, so
# that both sides' drops are alike; controls, the ota's nets and the cmfb's lie between them.
# Every signal has vss on both sides, x and the ota's inputs with empty tracks ("-") between.
set bus_order {
    vss vdda vinp vrefp vrefn dacp
    vss - - xa - - vss - op - vss ta vss bfa vss bsa vss
    vcm ins insb dacpb dacnb dacz daczb topcm topcmb cso csob cfo cfob topx topxb xo xob
    crossed_in crossed_inb straight_in straight_inb straight_out straight_outb crossed_out crossed_outb
    vss - amp_inp - vss - amp_inn - vss - amp_op - vss - amp_on - vss
    vcmfb vss vbn vss p1 p1b p2 p2b
    vss bsb vss bfb vss tb vss - on - vss - - xb - - vss
    - - dacn vinn vdda vss
}

# pins toward the ota at the heights of its own lower bus, outputs above inputs so that no
# drop of the ota crosses the other kind's track, and the vss shields around each of the four
set facing {vss -0.8 vdda -1.5 vbn -6.4 vcmfb -7.1 amp_op -8.5 amp_on -9.9 amp_inn -11.3 amp_inp -12.7}
set facing_shields {-7.8 -9.2 -10.6 -12.0 -13.4}
