* the mdac assembly: the ota and mdac_array joined at amp_inp, amp_inn, amp_op,
* amp_on and vcmfb, with no wire loads of its own; decks include it as a level
.include ota.spice

* inputs, references, residue op, on, switch controls, bias levels
.subckt mdac vinp vinn vrefp vrefn vcm op on
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vbp vrn vrp vcb vdda vss
xota amp_inp amp_inn amp_op amp_on vcmfb vbn vbp vrn vrp vcb vdda vss ota
xarray vinp vinn vrefp vrefn vcm op on amp_inp amp_inn amp_op amp_on vcmfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vdda vss mdac_array
.ends
