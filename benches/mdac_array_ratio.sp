mdac capacitor ratio cs/cf from the step on x, on the drawn mdac_array alone

xdut vinp vinn vrefp vrefn vcm op on amp_inp amp_inn amp_op amp_on vcmfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vdda 0 mdac_array

.include mdac_ratio_body.spice

.control
set xa = xdut.xa
set xb = xdut.xb
.endc
.include mdac_ratio_measure.spice
.end
