mdac capacitor ratio cs/cf from the step on x, on the drawn mdac assembly

* the ota takes no part, since every exchange switch stays open, so its bias levels are plain sources
xdut vinp vinn vrefp vrefn vcm op on
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vbp vrn vrp vcb vdda 0 mdac
vvbp vbp 0 1.0
vvrn vrn 0 0.5
vvrp vrp 0 1.2
vvcb vcb 0 1.0

.include mdac_ratio_body.spice

.control
set xa = xdut.xarray.xa
set xb = xdut.xarray.xb
.endc
.include mdac_ratio_measure.spice
.end
