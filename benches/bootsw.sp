bootstrapped switch on-resistance over the input range and device stress, on the drawn mdac_array

* clock period, vcm level and test current
.param tclk={1/1.2e6} vcm=0.85 itest=100u
.csparam tclk={tclk} itest={itest}

* tight step control, because the default charge tolerance is far above the charge on the
* inner nodes and 1 ns steps ring on the 0.5 pF loads
.option trtol=1 chgtol=1e-16

* nodes that only open switches and capacitors reach, such as the ota's inputs and vcmfb
.option rshunt=1e12

* supply and levels
vsupply vdda 0 {vdd}
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50
cvcm vcm 0 20p
vvbn vbn 0 0.6
vvrefp vrefp 0 1.25
vvrefn vrefn 0 0.45

* sampling drive at vdda swing, on in the second half of every period; x's switches
* close and open 8 ns ahead of the input switches, as the early phase leads them
vsample sample 0 pulse(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vsampleb sampleb 0 pulse({vdd} 0 {tclk/2} 2n 2n {tclk/2-2n} {tclk})
vearly early 0 pulse(0 {vdd} {tclk/2-8n} 2n 2n {tclk/2-2n} {tclk})
vearlyb earlyb 0 pulse({vdd} 0 {tclk/2-8n} 2n 2n {tclk/2-2n} {tclk})
rins sample ins 50
rinsb sampleb insb 50
rtopx early topx 50
rtopxb earlyb topxb 50
rxo early xo 50
rxob earlyb xob 50

* every other switch open
vopen open 0 0
vopenb openb 0 {vdd}
rtopcm open topcm 50
rtopcmb openb topcmb 50
rcso open cso 50
rcsob openb csob 50
rcfo open cfo 50
rcfob openb cfob 50
rdacp open dacp 50
rdacpb openb dacpb 50
rdacn open dacn 50
rdacnb openb dacnb 50
rdacz open dacz 50
rdaczb openb daczb 50

* inputs step while the switches are off, vinp from 0.35 up to 1.35 V and vinn down
vinp inp_source 0 pwl(0 0.35
+ {tclk+tclk/4} 0.35 {tclk+tclk/4+20n} 0.55
+ {2*tclk+tclk/4} 0.55 {2*tclk+tclk/4+20n} 0.75
+ {3*tclk+tclk/4} 0.75 {3*tclk+tclk/4+20n} 0.95
+ {4*tclk+tclk/4} 0.95 {4*tclk+tclk/4+20n} 1.15
+ {5*tclk+tclk/4} 1.15 {5*tclk+tclk/4+20n} 1.35)
rinp inp_source vinp 500
vinn inn_source 0 pwl(0 1.35
+ {tclk+tclk/4} 1.35 {tclk+tclk/4+20n} 1.15
+ {2*tclk+tclk/4} 1.15 {2*tclk+tclk/4+20n} 0.95
+ {3*tclk+tclk/4} 0.95 {3*tclk+tclk/4+20n} 0.75
+ {4*tclk+tclk/4} 0.75 {4*tclk+tclk/4+20n} 0.55
+ {5*tclk+tclk/4} 0.55 {5*tclk+tclk/4+20n} 0.35)
rinn inn_source vinn 500

* outputs, which xo puts on x, near vcm; op rises from 0.80 to 0.90 V and on falls
vop op_source 0 pwl(0 0.80
+ {tclk+tclk/4} 0.80 {tclk+tclk/4+20n} 0.82
+ {2*tclk+tclk/4} 0.82 {2*tclk+tclk/4+20n} 0.84
+ {3*tclk+tclk/4} 0.84 {3*tclk+tclk/4+20n} 0.86
+ {4*tclk+tclk/4} 0.86 {4*tclk+tclk/4+20n} 0.88
+ {5*tclk+tclk/4} 0.88 {5*tclk+tclk/4+20n} 0.90)
rop op_source op 500
von on_source 0 pwl(0 0.90
+ {tclk+tclk/4} 0.90 {tclk+tclk/4+20n} 0.88
+ {2*tclk+tclk/4} 0.88 {2*tclk+tclk/4+20n} 0.86
+ {3*tclk+tclk/4} 0.86 {3*tclk+tclk/4+20n} 0.84
+ {4*tclk+tclk/4} 0.84 {4*tclk+tclk/4+20n} 0.82
+ {5*tclk+tclk/4} 0.82 {5*tclk+tclk/4+20n} 0.80)
ron on_source on 500

* switches under test: the four input switches onto the bottom plates and, boosted
* from vrefn, the top-plate switches onto x
.include array_held.spice

* the plates start at their inputs, because while the switches are off only leakage sets their level
.ic v(xdut.bsa)=0.35 v(xdut.bfa)=0.35 v(xdut.bsb)=1.35 v(xdut.bfb)=1.35
+ v(xdut.ta)=0.80 v(xdut.xa)=0.80 v(xdut.tb)=0.90 v(xdut.xb)=0.90

* test current late in every on half, +itest then -itest, into each bottom plate and
* each top plate. The feedback capacitor's bottom plate and x take the opposite sign, so
* that the currents cancel in the sources and the inputs stay within 0.35 to 1.35 V and x
* within 50 mV of vcm.
.subckt probe node sign=1
iplus 0 node pulse(0 {sign*itest} {tclk/2+150n} 5n 5n 95n {tclk})
iminus 0 node pulse(0 {-sign*itest} {tclk/2+250n} 5n 5n 125n {tclk})
.ends
xprobe_bsa xdut.bsa probe
xprobe_bfa xdut.bfa probe sign=-1
xprobe_bsb xdut.bsb probe
xprobe_bfb xdut.bfb probe sign=-1
xprobe_ta xdut.ta probe
xprobe_xa xdut.xa probe sign=-1
xprobe_tb xdut.tb probe
xprobe_xb xdut.xb probe sign=-1

.control
set num_threads=1
let tplus = tclk/2 + 245e-9
let tminus = tclk/2 + 375e-9
let tstop = 6*tclk
let tstep = 1e-9

save all
tran $&tstep $&tstop
set filetype=ascii
write stress.raw

linearize vinp vinn xdut.bsa xdut.bfa xdut.bsb xdut.bfb xdut.ta xdut.tb xdut.xa xdut.xb
let ron_max = 0
let ron_top_max = 0
let k = 0
while k < 6
  let plus = floor((k*tclk + tplus)/tstep)
  let minus = floor((k*tclk + tminus)/tstep)
  let drop = v(xdut.bsa) - v(vinp)
  let ron_sa = (drop[plus] - drop[minus])/(2*itest)
  let drop = v(xdut.bfa) - v(vinp)
  let ron_fa = (drop[minus] - drop[plus])/(2*itest)
  let drop = v(xdut.bsb) - v(vinn)
  let ron_sb = (drop[plus] - drop[minus])/(2*itest)
  let drop = v(xdut.bfb) - v(vinn)
  let ron_fb = (drop[minus] - drop[plus])/(2*itest)
  let drop = v(xdut.ta) - v(xdut.xa)
  let ron_ta = (drop[plus] - drop[minus])/(2*itest)
  let drop = v(xdut.tb) - v(xdut.xb)
  let ron_tb = (drop[plus] - drop[minus])/(2*itest)
  let level_p = (v(vinp)[plus] + v(vinp)[minus])/2
  let level_n = (v(vinn)[plus] + v(vinn)[minus])/2
  let level_xa = (v(xdut.xa)[plus] + v(xdut.xa)[minus])/2
  let level_xb = (v(xdut.xb)[plus] + v(xdut.xb)[minus])/2
  echo "* vinp = $&level_p V, vinn = $&level_n V"
  echo "ron_ohm = $&ron_sa"
  echo "ron_ohm = $&ron_fa"
  echo "ron_ohm = $&ron_sb"
  echo "ron_ohm = $&ron_fb"
  echo "* xa = $&level_xa V, xb = $&level_xb V, ref on vrefn"
  echo "ron_top_ohm = $&ron_ta"
  echo "ron_top_ohm = $&ron_tb"
  foreach ron ron_sa ron_fa ron_sb ron_fb
    let ron_max = ron_max + ($ron - ron_max)*($ron gt ron_max)
  end
  foreach ron ron_ta ron_tb
    let ron_top_max = ron_top_max + ($ron - ron_top_max)*($ron gt ron_top_max)
  end
  let k = k + 1
end
echo "ron_max_ohm = $&ron_max"
echo "ron_top_max_ohm = $&ron_top_max"
.endc

.end
