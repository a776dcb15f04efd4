* the drawn mdac_array as xdut with its wells' junctions, for the decks that drive its switches
* alone; the exchange and the cmfb's switches stay open on the deck's open and openb
rstraight_in open straight_in 50
rstraight_inb openb straight_inb 50
rstraight_out open straight_out 50
rstraight_outb openb straight_outb 50
rcrossed_in open crossed_in 50
rcrossed_inb openb crossed_inb 50
rcrossed_out open crossed_out 50
rcrossed_outb openb crossed_outb 50
rp1 open p1 50
rp1b openb p1b 50
rp2 open p2 50
rp2b openb p2b 50

xdut vinp vinn vrefp vrefn vcm op on amp_inp amp_inn amp_op amp_on vcmfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vdda 0 mdac_array

.include bootsw_wells.spice
