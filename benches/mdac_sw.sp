mdac switch path resistance through one conversion, on the drawn mdac_array

* clock period, its half, the gap around each phase, a phase's width and the run's end
.param tclk={1/1.2e6} thalf={tclk/2} tgap=5n twidth={thalf-2*tgap-4n} tend={12*tclk}
* common mode, test current and the resistance that holds x at vcm
.param vcm=0.85 itest=100u rhold=500
.csparam tclk={tclk} itest={itest} rhold={rhold}

* supply
vsupply vdda 0 {vdd}

* references through the pins
vrefp refp_source 0 1.25
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 0.45
rrefn refn_source vrefn 50
crefn vrefn 0 20p
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 50
cvcm vcm 0 20p

* input at the top and bottom of its range
vinp inp_source 0 1.25
rinp inp_source vinp 500
vinn inn_source 0 0.45
rinn inn_source vinn 500

* ota outputs at vcm while sampling, at vin in transfer, then at one level a period from 0.45 to 1.25 V
vop op_source 0 pwl(0 0.85 {thalf-4n} 0.85 {thalf+4n} 1.25
+ {2*thalf-4n} 1.25 {2*thalf+4n} 0.45 {4*thalf-4n} 0.45 {4*thalf+4n} 0.65
+ {6*thalf-4n} 0.65 {6*thalf+4n} 0.85 {8*thalf-4n} 0.85 {8*thalf+4n} 1.05
+ {10*thalf-4n} 1.05 {10*thalf+4n} 1.25 {12*thalf-4n} 1.25 {12*thalf+4n} 0.45
+ {14*thalf-4n} 0.45 {14*thalf+4n} 0.65 {16*thalf-4n} 0.65 {16*thalf+4n} 0.85
+ {18*thalf-4n} 0.85 {18*thalf+4n} 1.05 {20*thalf-4n} 1.05 {20*thalf+4n} 1.25
+ {22*thalf-4n} 1.25 {22*thalf+4n} 0.85)
rop op_source op 50
von on_source 0 pwl(0 0.85 {thalf-4n} 0.85 {thalf+4n} 0.45
+ {2*thalf-4n} 0.45 {2*thalf+4n} 1.25 {4*thalf-4n} 1.25 {4*thalf+4n} 1.05
+ {6*thalf-4n} 1.05 {6*thalf+4n} 0.85 {8*thalf-4n} 0.85 {8*thalf+4n} 0.65
+ {10*thalf-4n} 0.65 {10*thalf+4n} 0.45 {12*thalf-4n} 0.45 {12*thalf+4n} 1.25
+ {14*thalf-4n} 1.25 {14*thalf+4n} 1.05 {16*thalf-4n} 1.05 {16*thalf+4n} 0.85
+ {18*thalf-4n} 0.85 {18*thalf+4n} 0.65 {20*thalf-4n} 0.65 {20*thalf+4n} 0.45
+ {22*thalf-4n} 0.45 {22*thalf+4n} 0.85)
ron on_source on 50

* x held near vcm, as the ota loop would
rholda xdut.xa vcm {rhold}
rholdb xdut.xb vcm {rhold}

* flags for sampling and transfer in the first period, then hold and amplify with the dac at +1, -1 and 0 in turn
* every flag is low for 2*tgap between phases, as in the non-overlap gap
vins ins_source 0 pulse(0 {vdd} {tgap} 2n 2n {twidth} {2*tend})
rins ins_source ins 50
vinsb insb_source 0 pulse({vdd} 0 {tgap} 2n 2n {twidth} {2*tend})
rinsb insb_source insb 50
vxo xo_source 0 pulse(0 {vdd} {tgap} 2n 2n {twidth} {2*tend})
rxo xo_source xo 50
vxob xob_source 0 pulse({vdd} 0 {tgap} 2n 2n {twidth} {2*tend})
rxob xob_source xob 50
vtopx_first topx_first 0 pulse(0 {vdd} {tgap} 2n 2n {twidth} {2*tend})
vtopx topx_source topx_first pulse(0 {vdd} {thalf+tgap} 2n 2n {twidth} {tclk})
rtopx topx_source topx 50
vtopxb_first topxb_first 0 pulse({vdd} 0 {tgap} 2n 2n {twidth} {2*tend})
vtopxb topxb_source topxb_first pulse(0 {-vdd} {thalf+tgap} 2n 2n {twidth} {tclk})
rtopxb topxb_source topxb 50
vtopcm topcm_source 0 pulse(0 {vdd} {tclk+tgap} 2n 2n {twidth} {tclk})
rtopcm topcm_source topcm 50
vtopcmb topcmb_source 0 pulse({vdd} 0 {tclk+tgap} 2n 2n {twidth} {tclk})
rtopcmb topcmb_source topcmb 50
vcso_first cso_first 0 pulse(0 {vdd} {thalf+tgap} 2n 2n {twidth} {2*tend})
vcso cso_source cso_first pulse(0 {vdd} {tclk+tgap} 2n 2n {twidth} {tclk})
rcso cso_source cso 50
vcsob_first csob_first 0 pulse({vdd} 0 {thalf+tgap} 2n 2n {twidth} {2*tend})
vcsob csob_source csob_first pulse(0 {-vdd} {tclk+tgap} 2n 2n {twidth} {tclk})
rcsob csob_source csob 50
vcfo cfo_source 0 pulse(0 {vdd} {thalf+tgap} 2n 2n {tend-thalf-2*tgap-4n} {2*tend})
rcfo cfo_source cfo 50
vcfob cfob_source 0 pulse({vdd} 0 {thalf+tgap} 2n 2n {tend-thalf-2*tgap-4n} {2*tend})
rcfob cfob_source cfob 50
vdacp dacp_source 0 pulse(0 {vdd} {3*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdacp dacp_source dacp 50
vdacpb dacpb_source 0 pulse({vdd} 0 {3*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdacpb dacpb_source dacpb 50
vdacn dacn_source 0 pulse(0 {vdd} {5*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdacn dacn_source dacn 50
vdacnb dacnb_source 0 pulse({vdd} 0 {5*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdacnb dacnb_source dacnb 50
vdacz dacz_source 0 pulse(0 {vdd} {7*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdacz dacz_source dacz 50
vdaczb daczb_source 0 pulse({vdd} 0 {7*thalf+tgap} 2n 2n {twidth} {3*tclk})
rdaczb daczb_source daczb 50

* level that holds a switch open
vopen open 0 0
vopenb openb 0 {vdd}
vvbn vbn 0 0.6

* nodes that only open switches and capacitors reach, such as the ota's pins and vcmfb
.option rshunt=1e12

* the default solver, because klu, which the configuration sets for the long benches,
* took about 40 newton iterations a time point on the array's extraction, 50 times the
* run time of the default solver
.option sparse

* switches under test in the drawn array, with its capacitors and wiring
.include array_held.spice

* test current into every plate late in each phase, returning through the one closed switch
.subckt probe node
iplus 0 node pulse(0 {itest} 150n 5n 5n 95n {thalf})
iminus 0 node pulse(0 {-itest} 250n 5n 5n 125n {thalf})
.ends
xprobe_bsa xdut.bsa probe
xprobe_bsb xdut.bsb probe
xprobe_bfa xdut.bfa probe
xprobe_bfb xdut.bfb probe
xprobe_ta xdut.ta probe
xprobe_tb xdut.tb probe

.control
set num_threads=1
let thalf = tclk/2
let tstep = 1e-9
let tstop = 12*tclk

save op on vinp vinn vrefp vrefn vcm xdut.xa xdut.xb xdut.ta xdut.tb xdut.bsa xdut.bsb xdut.bfa xdut.bfb
tran $&tstep $&tstop
linearize

let r_input = 0
let r_feedback = 0
let r_top_x = 0
let r_top_vcm = 0
let r_cs_output = 0
let r_cf_output = 0
let r_dac_vrefp = 0
let r_dac_vrefn = 0
let r_dac_vcm = 0
let digit = 0
let k = 0
while k < 24
  let plus = floor((k*thalf + 245e-9)/tstep)
  let minus = floor((k*thalf + 375e-9)/tstep)
  let dbsa = v(xdut.bsa)[plus] - v(xdut.bsa)[minus]
  let dbsb = v(xdut.bsb)[plus] - v(xdut.bsb)[minus]
  let dbfa = v(xdut.bfa)[plus] - v(xdut.bfa)[minus]
  let dbfb = v(xdut.bfb)[plus] - v(xdut.bfb)[minus]
  let dta = v(xdut.ta)[plus] - v(xdut.ta)[minus]
  let dtb = v(xdut.tb)[plus] - v(xdut.tb)[minus]
  let dxa = v(xdut.xa)[plus] - v(xdut.xa)[minus]
  let dxb = v(xdut.xb)[plus] - v(xdut.xb)[minus]
  let dop = v(op)[plus] - v(op)[minus]
  let don = v(on)[plus] - v(on)[minus]
  let dvinp = v(vinp)[plus] - v(vinp)[minus]
  let dvinn = v(vinn)[plus] - v(vinn)[minus]
  let dvrefp = v(vrefp)[plus] - v(vrefp)[minus]
  let dvrefn = v(vrefn)[plus] - v(vrefn)[minus]
  let dvcm = v(vcm)[plus] - v(vcm)[minus]
  let even = (k - 2*floor(k/2)) eq 0

  * sampling
  if k eq 0
    let r = (dbsa - dvinp)/(2*itest)
    let r_input = r_input + (r - r_input)*(r gt r_input)
    let r = (dbfa - dvinp)/(2*itest)
    let r_input = r_input + (r - r_input)*(r gt r_input)
    let r = (dbsb - dvinn)/(2*itest)
    let r_input = r_input + (r - r_input)*(r gt r_input)
    let r = (dbfb - dvinn)/(2*itest)
    let r_input = r_input + (r - r_input)*(r gt r_input)
    * part of the top plate current leaves x through the holding resistor
    let r = (dxa - dop)/(2*itest - (dxa - dvcm)/rhold)
    let r_feedback = r_feedback + (r - r_feedback)*(r gt r_feedback)
    let r = (dxb - don)/(2*itest - (dxb - dvcm)/rhold)
    let r_feedback = r_feedback + (r - r_feedback)*(r gt r_feedback)
  end

  * feedback capacitor on the output from transfer on
  if k gt 0
    let r = (dbfa - dop)/(2*itest)
    let r_cf_output = r_cf_output + (r - r_cf_output)*(r gt r_cf_output)
    let r = (dbfb - don)/(2*itest)
    let r_cf_output = r_cf_output + (r - r_cf_output)*(r gt r_cf_output)
  end

  * sampling capacitor on the output in transfer and hold
  if (k eq 1) | ((k gt 0) & even)
    let r = (dbsa - dop)/(2*itest)
    let r_cs_output = r_cs_output + (r - r_cs_output)*(r gt r_cs_output)
    let r = (dbsb - don)/(2*itest)
    let r_cs_output = r_cs_output + (r - r_cs_output)*(r gt r_cs_output)
  end

  * top plates on x except in hold, where they are on vcm
  if (k eq 0) | (even eq 0)
    let r = (dta - dxa)/(2*itest)
    let r_top_x = r_top_x + (r - r_top_x)*(r gt r_top_x)
    let r = (dtb - dxb)/(2*itest)
    let r_top_x = r_top_x + (r - r_top_x)*(r gt r_top_x)
  end
  if (k gt 0) & even
    let r = (dta - dvcm)/(2*itest)
    let r_top_vcm = r_top_vcm + (r - r_top_vcm)*(r gt r_top_vcm)
    let r = (dtb - dvcm)/(2*itest)
    let r_top_vcm = r_top_vcm + (r - r_top_vcm)*(r gt r_top_vcm)
  end

  * dac levels in amplify, +1, -1 and 0 in turn
  if (k gt 1) & (even eq 0)
    if digit eq 0
      let r = (dbsa - dvrefp)/(2*itest)
      let r_dac_vrefp = r_dac_vrefp + (r - r_dac_vrefp)*(r gt r_dac_vrefp)
      let r = (dbsb - dvrefn)/(2*itest)
      let r_dac_vrefn = r_dac_vrefn + (r - r_dac_vrefn)*(r gt r_dac_vrefn)
    end
    if digit eq 1
      let r = (dbsa - dvrefn)/(2*itest)
      let r_dac_vrefn = r_dac_vrefn + (r - r_dac_vrefn)*(r gt r_dac_vrefn)
      let r = (dbsb - dvrefp)/(2*itest)
      let r_dac_vrefp = r_dac_vrefp + (r - r_dac_vrefp)*(r gt r_dac_vrefp)
    end
    if digit eq 2
      let r = (dbsa - dvcm)/(2*itest)
      let r_dac_vcm = r_dac_vcm + (r - r_dac_vcm)*(r gt r_dac_vcm)
      let r = (dbsb - dvcm)/(2*itest)
      let r_dac_vcm = r_dac_vcm + (r - r_dac_vcm)*(r gt r_dac_vcm)
    end
    let digit = digit + 1
    let digit = digit*(digit lt 3)
  end
  let k = k + 1
end

echo "r_input_ohm = $&r_input"
echo "r_feedback_ohm = $&r_feedback"
echo "r_top_x_ohm = $&r_top_x"
echo "r_top_vcm_ohm = $&r_top_vcm"
echo "r_cs_output_ohm = $&r_cs_output"
echo "r_cf_output_ohm = $&r_cf_output"
echo "r_dac_vrefp_ohm = $&r_dac_vrefp"
echo "r_dac_vrefn_ohm = $&r_dac_vrefn"
echo "r_dac_vcm_ohm = $&r_dac_vcm"
let rmax = r_input
let rmax = rmax + (r_feedback - rmax)*(r_feedback gt rmax)
let rmax = rmax + (r_top_x - rmax)*(r_top_x gt rmax)
let rmax = rmax + (r_top_vcm - rmax)*(r_top_vcm gt rmax)
let rmax = rmax + (r_cs_output - rmax)*(r_cs_output gt rmax)
let rmax = rmax + (r_cf_output - rmax)*(r_cf_output gt rmax)
let rmax = rmax + (r_dac_vrefp - rmax)*(r_dac_vrefp gt rmax)
let rmax = rmax + (r_dac_vrefn - rmax)*(r_dac_vrefn gt rmax)
let rmax = rmax + (r_dac_vcm - rmax)*(r_dac_vcm gt rmax)
let tau = rmax*0.5e-12*1e9
echo "rmax_ohm = $&rmax"
echo "tau_ns = $&tau"
.endc

.end
