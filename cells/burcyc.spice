* analog pins, clk, the logic's flags in, decisions dh, dl out
.subckt burcyc vinp vinn vrefp vrefn vcm ibias clk samp conv exchange dh dl vdda vss
xbias ibias vbp vrn vrp vcb vdda vss bias
xclk clk p1 p1e p2 p2e vdda vss clkgen
xdrv p1 p1e p2 p2e samp conv exchange dh dhb dl dlb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ lat p1o p1ob p2o p2ob vdda vss drivers
xmdac vinp vinn vrefp vrefn vcm op on
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1o p1ob p2o p2ob ibias vbp vrn vrp vcb vdda vss mdac
xladder vrefp vrefn thp thn vss ladder
xcmph op on thp thn lat dh dhb vdda vss comparator
xcmpl op on thn thp lat dl dlb vdda vss comparator

* estimated wire loads
cwdh dh vss 20f
cwdl dl vss 20f
cwthp thp vss 20f
cwthn thn vss 20f
.ends
