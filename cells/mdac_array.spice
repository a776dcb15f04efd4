* the mdac_array leaf: every switch with its bootstrap, the exchange of the
* ota's pairs, the capacitors and the cmfb, wired up to the pins facing the ota
* inputs, references, residue op, on, ota-facing amp_* and vcmfb, switch controls, bias vbn
.subckt mdac_array vinp vinn vrefp vrefn vcm op on
+ amp_inp amp_inn amp_op amp_on vcmfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1 p1b p2 p2b vbn vdda vss
xcmfb amp_op amp_on vcmfb vcm vbn p1 p1b p2 p2b vdda vss cmfb
xexchange xb xa op on amp_inp amp_inn amp_op amp_on vrefn
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb vdda vss exchange
xsw vinp vinn vrefp vrefn vcm op on xa xb ta tb bsa bsb bfa bfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb vdda vss mdac_sw
xcaps xa ta bsa bfa xb tb bsb bfb vss mdac_caps

.ends
