.include ../cells/mdac.spice

* differential input
.param vd=0.78
* first cycle's decision, -1, 0 or 1
.param digit=0
* extra time holding open the transfer, first hold, amplify and second hold phases
.param stretch1=0 stretch2=0 stretch3=0 stretch4=0
* flag delay after clk
.param lag=2n
* clock period
.param period=833.333n
* dc time before the clock starts
.param idle=300n
* clk edge that opens P1, after three idle periods
.param start={idle+3*period}
.csparam period={period} start={start}
* clk edges of P1 to P3, half a period apart unless stretched
.param rise1={start} fall1={start+period/2} rise2={start+period+stretch1}
.param fall2={rise2+period/2+stretch2} rise3={fall2+period/2+stretch3} fall3={rise3+period/2+stretch4}

* supplies and bias
vdda vdda 0 {vdd}
ibias 0 ibias 1u
ribias ibias 0 10meg

* references through 50 ohm with 20 pF at each pin
vrefp vrefp_source 0 1.25
rrefp vrefp_source vrefp 50
crefp vrefp 0 20p
vrefn vrefn_source 0 0.45
rrefn vrefn_source vrefn 50
crefn vrefn 0 20p
vcm vcm_source 0 0.85
rcm vcm_source vcm 50
ccm vcm 0 20p

* dc input through 500 ohm
vinp vinp_source 0 {0.85+vd/2}
rinp vinp_source vinp 500
vinn vinn_source 0 {0.85-vd/2}
rinn vinn_source vinn 500

* clock with phases held open, so their final values can be read;
* three idle periods first, so the common-mode loop settles from power-up
vclk clk_source 0 pwl(0 0 {idle+0*period} 0 {idle+0*period+2n} {vddd} {idle+0*period+period/2} {vddd} {idle+0*period+period/2+2n} 0 {idle+1*period} 0 {idle+1*period+2n} {vddd} {idle+1*period+period/2} {vddd} {idle+1*period+period/2+2n} 0 {idle+2*period} 0 {idle+2*period+2n} {vddd} {idle+2*period+period/2} {vddd} {idle+2*period+period/2+2n} 0
+ {rise1} 0 {rise1+2n} {vddd} {fall1} {vddd} {fall1+2n} 0 {rise2} 0 {rise2+2n} {vddd}
+ {fall2} {vddd} {fall2+2n} 0 {rise3} 0 {rise3+2n} {vddd} {fall3} {vddd} {fall3+2n} 0)
rclk clk_source clk 50

* flags and the digit of the first cycle, lag after clk as the logic sets them;
* conv stays high, so P3 holds the residue after the pairs are crossed back
vsamp samp_source 0 pwl(0 0 {rise1+lag} 0 {rise1+lag+2n} {vddd} {rise2+lag} {vddd} {rise2+lag+2n} 0)
rsamp samp_source samp 50
vconv conv_source 0 pwl(0 0 {rise2+lag} 0 {rise2+lag+2n} {vddd})
rconv conv_source conv 50
vexchange exchange_source 0 pwl(0 0 {rise2+lag} 0 {rise2+lag+2n} {vddd} {rise3+lag} {vddd} {rise3+lag+2n} 0)
rexchange exchange_source exchange 50
vdh dh 0 {digit > 0.5 ? vdd : 0}
vdhb dhb 0 {digit > 0.5 ? 0 : vdd}
vdl dl 0 {digit < -0.5 ? 0 : vdd}
vdlb dlb 0 {digit < -0.5 ? vdd : 0}

xbias ibias vbp vrn vrp vcb vdda 0 bias
xclk clk p1 p1e p2 p2e vdda 0 clkgen
xdrv p1 p1e p2 p2e samp conv exchange dh dhb dl dlb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ lat p1o p1ob p2o p2ob vdda 0 drivers
xmdac vinp vinn vrefp vrefn vcm op on
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ p1o p1ob p2o p2ob ibias vbp vrn vrp vcb vdda 0 mdac

* comparators as the residue's load
xladder vrefp vrefn thp thn 0 ladder
xcmph op on thp thn lat qh qhb vdda 0 comparator
xcmpl op on thn thp lat ql qlb vdda 0 comparator
