* mdac_ratio's fixture, shared by the deck on the drawn mdac assembly (mdac_ratio.sp)
* and the deck on the drawn mdac_array (mdac_array_ratio.sp)
* x is set to vcm through op, then floats. A differential step on the sampling
* capacitors' bottom plates and then the same step on op and on, which carry the feedback
* capacitors' bottom plates, move x in the ratio cs/cf, since x's own capacitance divides
* both alike. The steps are differential as in amplify, so coupling across the sides counts
* with its sign.

* common mode, step and its ramp
.param vcm=0.85 step=0.1 tramp=20n

* supply and levels
vsupply vdda 0 {vdd}
vvcm vcm 0 {vcm}
vvbn vbn 0 0.6
vvinp vinp 0 {vcm}
vvinn vinn 0 {vcm}

* first step: the bottom plates move from vcm (dacz) to vrefp on bsa and vrefn on bsb
* (dacp). The references stay still, because the switches from x to the top plates and
* to the ota take their bootstrap from vrefn, so a step on vrefn would reach x through them.
vvrefp vrefp 0 {vcm+step}
vvrefn vrefn 0 {vcm-step}

* second step: cfo holds op on bfa and on on bfb
vop op 0 pwl(0 {vcm} 2u {vcm} {2u+tramp} {vcm+step})
von on 0 pwl(0 {vcm} 2u {vcm} {2u+tramp} {vcm-step})

* switch controls, all open at the start so that every bootstrap charges; xo opens
* at 600 ns and leaves x floating, topx keeps ta on x
vxo xo 0 pwl(0 0 200n 0 202n {vdd} 600n {vdd} 602n 0)
vxob xob 0 pwl(0 {vdd} 200n {vdd} 202n 0 600n 0 602n {vdd})
vtopx topx 0 pwl(0 0 200n 0 202n {vdd})
vtopxb topxb 0 pwl(0 {vdd} 200n {vdd} 202n 0)
vdacp dacp 0 pwl(0 0 1005n 0 1007n {vdd})
vdacpb dacpb 0 pwl(0 {vdd} 1005n {vdd} 1007n 0)
vcfo cfo 0 pwl(0 0 200n 0 202n {vdd})
vcfob cfob 0 pwl(0 {vdd} 200n {vdd} 202n 0)
vins ins 0 0
vinsb insb 0 {vdd}
vtopcm topcm 0 0
vtopcmb topcmb 0 {vdd}
vcso cso 0 0
vcsob csob 0 {vdd}
vdacn dacn 0 0
vdacnb dacnb 0 {vdd}
vdacz dacz 0 pwl(0 0 200n 0 202n {vdd} 1u {vdd} 1002n 0)
vdaczb daczb 0 pwl(0 {vdd} 200n {vdd} 202n 0 1u 0 1002n {vdd})
vstraight_in straight_in 0 0
vstraight_inb straight_inb 0 {vdd}
vstraight_out straight_out 0 0
vstraight_outb straight_outb 0 {vdd}
vcrossed_in crossed_in 0 0
vcrossed_inb crossed_inb 0 {vdd}
vcrossed_out crossed_out 0 0
vcrossed_outb crossed_outb 0 {vdd}
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}

* nodes that only open switches and capacitors reach, such as the ota's inputs and vcmfb
.option rshunt=1e12

.tran 1n 2.2u
