* gates of the drivers: inputs a, b, c, d, output y
.subckt drv_inv a y vdda vss
xmp y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the nmos for equal edges
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* A delay stage is a short-channel inverter into an RC section. A long-channel
* inverter driven by a fast edge pushes its output far past a rail.
.subckt drv_slow a y vdda vss
xmp n1 a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn n1 a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr n1 y vss sky130_fd_pr__res_high_po w=0.35 l=52 $ about 50 kohm
xc y vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, near 1 ns with the resistor
.ends

.subckt drv_nand2 a b y vdda vss
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ doubled for the stack
xmnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends

.subckt drv_nand3 a b c y vdda vss
xmpa y a vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb y b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpc y c vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ tripled for the stack
xmnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xmnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
.ends

.subckt drv_nor2 a b y vdda vss
xmpa n1 a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ four times the nmos for the stack
xmpb y b n1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

.subckt drv_nor4 a b c d y vdda vss
xmpa n1 a vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide for the stack of four
xmpb n2 b n1 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpc n3 c n2 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmpd y d n3 vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* transparent while en is high
* The MIM on the inner node holds the state through steps of a nanosecond or
* more, over which ngspice flipped the bare latch at ff_hot with en low.
.subckt drv_latch d en enb q vdda vss
xcm m vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF
xmn1 d en m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmp1 d enb m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1 m qb vdda vss drv_inv
xi2 qb q vdda vss drv_inv
xmn2 q enb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feedback, closed while the latch holds
xmp2 q en m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends

* clock phases and the logic's flags in, a control and its complement for every switch out
.subckt drivers p1 p1e p2 p2e samp conv exchange dh dhb dl dlb
+ ins insb xo xob topx topxb topcm topcmb cfo cfob cso csob dacp dacpb dacn dacnb dacz daczb
+ straight_in straight_inb straight_out straight_outb crossed_in crossed_inb crossed_out crossed_outb
+ lat p1o p1ob p2o p2ob vdda vss

* flag latches, open only in the gaps where every phase is low
xen p1 p1e p2 p2e open vdda vss drv_nor4
xeni open openb vdda vss drv_inv
xens openb en vdda vss drv_inv
xenb en enb vdda vss drv_inv
xls samp en enb sampl vdda vss drv_latch
xlc conv en enb convl vdda vss drv_latch
xlci convl convlb vdda vss drv_inv
xle exchange en enb exchangel vdda vss drv_latch
xlei exchangel exchangelb vdda vss drv_inv

* input sampling, opened by the late phase
* It closes two slow stages after p1, once the top plates are on x and x is on
* the outputs, because a bottom plate that moves to vin under a floating top
* plate carries that plate and x along (to 1.96 V and 1.75 V at tt).
xp1d1 p1 p1_lateb vdda vss drv_slow
xp1d2 p1_lateb p1_late vdda vss drv_slow
xg1 sampl p1 p1_late insb vdda vss drv_nand3
xg1i insb ins vdda vss drv_inv

* unity feedback in p1 of P1, opened by the early phase
* In reset the x switches close in both early phases, so the ota stays in unity
* feedback but for the gaps, where their bootstraps recharge.
xg2 sampl p1e sp1b vdda vss drv_nand2
xidle sampl convl idle vdda vss drv_nor2
xearly p1e p2e earlyb vdda vss drv_nor2
xearlyi earlyb early vdda vss drv_inv
xg2a idle early idlexb vdda vss drv_nand2
xg2b sp1b idlexb xo vdda vss drv_nand2
xg2i xo xob vdda vss drv_inv

* sampling capacitor top plate to x wherever x is on the outputs, and in every p2e
* It leaves x at the early edge, while the loop still holds x, because the charge
* that it takes away sets the residue.
xg3 xob p2ei topx vdda vss drv_nand2
xg3i topx topxb vdda vss drv_inv
xp2ei p2e p2ei vdda vss drv_inv
xp2i p2 p2i vdda vss drv_inv

* sampling capacitor top plate to vcm in the hold phase
xg4 convl p1e topcmb vdda vss drv_nand2
xg4i topcmb topcm vdda vss drv_inv

* feedback capacitor on the output in every phase of the conversion and in p2 of P1
xg5 sampl p2 sp2b vdda vss drv_nand2
xg5b convlb sp2b cfo vdda vss drv_nand2
xg5i cfo cfob vdda vss drv_inv

* sampling capacitor bottom plate on the output in p2 of P1 and in the hold phase
xg6 convl p1 cp1b vdda vss drv_nand2
xg6b sp2b cp1b cso vdda vss drv_nand2
xg6i cso csob vdda vss drv_inv

* dac levels in the amplify phase
xg7 convl p2 dh dacpb vdda vss drv_nand3
xg7i dacpb dacp vdda vss drv_inv
xg8 convl p2 dlb dacnb vdda vss drv_nand3
xg8i dacnb dacn vdda vss drv_inv
xg9a convl p2 dhb zp vdda vss drv_nand3
xg9b zp zpi vdda vss drv_inv
xg9 zpi dl daczb vdda vss drv_nand2
xg9i daczb dacz vdda vss drv_inv

* ota pairs, crossed in the amplify phase of P2 alone
* Crossing carries each input gate's charge over to the other side, so around the
* crossing the input switches open while x is settled: after the sampling
* capacitor's top plate has opened, ahead of the comparators' kick and of the
* output switches. Every pair opens in the gaps, where the bootstraps recharge.
xany p1 p2 anyb vdda vss drv_nor2
xanyi anyb any vdda vss drv_inv
xtopcmd topcm topcm_lateb vdda vss drv_slow
xg11 any exchangelb inrest vdda vss drv_nand2
xg11b topcm_lateb inrest straight_in vdda vss drv_nand2
xg11i straight_in straight_inb vdda vss drv_inv
xg12 p2 exchangelb outrest vdda vss drv_nand2
xg12b p1ob outrest straight_out vdda vss drv_nand2
xg12i straight_out straight_outb vdda vss drv_inv
xg13 p2 exchangel crossed_inb vdda vss drv_nand2
xg13i crossed_inb crossed_in vdda vss drv_inv
xp2d p2 p2_lateb vdda vss drv_slow
xg14a p2i p2_lateb p2_late vdda vss drv_nand2
xg14 p2_late exchangel crossed_outb vdda vss drv_nand2
xg14i crossed_outb crossed_out vdda vss drv_inv

* comparator clock, high from the fall of p1e to its next rise
* it waits for the top plate switch to open and then a few ns more, so that kickback on the
* outputs reaches neither the sampling capacitor nor x
xg10 p1e topcm latn vdda vss drv_nor2
xg10a latn lat1 vdda vss drv_slow
xg10b lat1 lat2 vdda vss drv_slow
xg10c lat2 lat3 vdda vss drv_slow
xg10d lat3 lat vdda vss drv_inv

* phases for the common-mode feedback
xb1 p1 p1ob vdda vss drv_inv
xb1i p1ob p1o vdda vss drv_inv
xb2 p2 p2ob vdda vss drv_inv
xb2i p2ob p2o vdda vss drv_inv
.ends
