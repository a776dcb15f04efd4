* inputs, references, outputs, capacitor plates, switch controls and complements
.subckt mdac_sw vinp vinn vrefp vrefn vcm op on xa xb ta tb bsa bsb bfa bfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb vdda vss

* input sampling on the bottom plates
xina vinp bsa vinp ins insb vdda vss bootsw
xinfa vinp bfa vinp ins insb vdda vss bootsw
xinb vinn bsb vinn ins insb vdda vss bootsw
xinfb vinn bfb vinn ins insb vdda vss bootsw

* unity feedback for input offset sampling, boosted from vcm
* Boosted from op and on, the switches pulled the outputs 0.12 V down as they opened
* and x followed through the closing channel, so x was sampled while slewing and the
* mismatch between the sides left a few mV of offset that the crossing does not cancel.
xxoa op xa vcm xo xob vdda vss bootsw
xxob on xb vcm xo xob vdda vss bootsw

* feedback capacitor bottom plates to the outputs
xcfa op bfa op cfo cfob vdda vss bootsw
xcfb on bfb on cfo cfob vdda vss bootsw

* sampling capacitor bottom plates to the outputs
xcsa op bsa op cso csob vdda vss bootsw
xcsb on bsb on cso csob vdda vss bootsw

* sampling capacitor top plates, boosted from a reference because x must give up no charge
* The switches to x take vrefn, because a switch's isolated well sits on its reference
* while it is on, and x dips about 0.45 V below vcm at the start of the transfer and the
* amplify. On vcm the wells' junctions to x conducted at 85 C and took charge from x.
xtxa xa ta vrefn topx topxb vdda vss bootsw
xtxb xb tb vrefn topx topxb vdda vss bootsw
xtca vcm ta vcm topcm topcmb vdda vss bootsw
xtcb vcm tb vcm topcm topcmb vdda vss bootsw

* dac levels
xdpa vrefp bsa vrefp dacp dacpb vdda vss bootsw
xdnb vrefp bsb vrefp dacn dacnb vdda vss bootsw
xmdna vrefn dacn bsa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vgs of at least 1.25 V at vrefn, about 1 kohm at ss_hot, far under the 11 kohm that 50 ns settling allows
xmdpb vrefn dacp bsb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdza vcm bsa vcm dacz daczb vdda vss bootsw
xdzb vcm bsb vcm dacz daczb vdda vss bootsw
.ends
