.subckt mdac vinp vinn vrefp vrefn vcm op on
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ p1 p1b p2 p2b vbn vbp vrn vrp vcb vdda vss
xota xb xa op on vcmfb vbn vbp vrn vrp vcb vdda vss ota
xcmfb op on vcmfb vcm vbn p1 p1b p2 p2b vdda vss cmfb
xsw vinp vinn vrefp vrefn vcm op on xa xb ta tb bsa bsb bfa bfb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb vdda vss mdac_sw
xcaps xa ta bsa bfa xb tb bsb bfb vss mdac_caps

* estimated wire loads
cwxa xa vss 10f
cwxb xb vss 10f
cwta ta vss 10f
cwtb tb vss 10f
cwbsa bsa vss 15f
cwbsb bsb vss 15f
cwbfa bfa vss 15f
cwbfb bfb vss 15f
cwop op vss 30f
cwon on vss 30f
.ends
