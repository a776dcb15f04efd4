* mdac x nodes and outputs, ota amp_* pins, straight and crossed controls
.subckt exchange inp inn outp outn amp_inp amp_inn amp_outp amp_outn vrefn
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb vdda vss

* input pair side, boosted from vrefn like the top-plate switches to x
xsip inp amp_inp vrefn straight_in straight_inb vdda vss bootsw
xsin inn amp_inn vrefn straight_in straight_inb vdda vss bootsw
xcip inp amp_inn vrefn crossed_in crossed_inb vdda vss bootsw
xcin inn amp_inp vrefn crossed_in crossed_inb vdda vss bootsw

* output side, boosted from the ota's output
* The bootstrap draws its charge from its reference at each edge. Taken from the
* mdac's side, which floats in the gaps, it pulled the outputs down by 0.7 V in reset.
xsop outp amp_outp amp_outp straight_out straight_outb vdda vss bootsw
xson outn amp_outn amp_outn straight_out straight_outb vdda vss bootsw
xcop outp amp_outn amp_outn crossed_out crossed_outb vdda vss bootsw
xcon outn amp_outp amp_outp crossed_out crossed_outb vdda vss bootsw
.ends
