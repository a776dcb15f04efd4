gain-boost loops of the mdac's ota, each booster broken in turn

* the ota's level, which joins its drawn leaves
.include ../cells/ota.spice

* input and output common mode
.param vcm=0.85

.subckt amplify_load op on vcmfb vbn vdda vss

* vcm pin, also the dac level
vcm_source vcm_source vss {vcm}
rvcm vcm_source vcm 50
cvcm vcm vss 20p

* cmfb phase, amplify
vp1 p1 vss 0
vp1b p1b vss {vdd}
vp2 p2 vss {vdd}
vp2b p2b vss 0

* cmfb
* its output is coupled through 1 uF, because the leakage of its open switches would
* otherwise outweigh the 1 Tohm hold on the sinks' gate
xcmfb op on cmfb_out vcm vbn p1 p1b p2 p2b vdda vss cmfb
ccouple cmfb_out vcmfb 1u

* capacitors and switches as in amplify
* the switches are bootstrapped and carry no boost in .ac, so each closed one is a
* 400 ohm resistor, its on-resistance at ss_cold
xcaps xa ta bsa bfa xb tb bsb bfb vss mdac_caps
rcfa op bfa 400
rcfb on bfb 400
rtxa xa ta 400
rtxb xb tb 400
rdza vcm bsa 400
rdzb vcm bsb 400

* x carries no ota input here, so it is held at vcm through 1 Tohm
rxa xa vcm 1e12
rxb xb vcm 1e12

* wire loads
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

* comparator inputs, estimate
ccompp op vss 20f
ccompn on vss 20f
.ends

.subckt reference_stage op on inp inn drive_p drive_n gate_level vdda vss
ibias vss vbn dc 1u
rbias vbn vss 10meg
xbias vbn vbp vrn vrp vcb vdda vss bias
xota inp inn op on vcmfb vbn vbp vrn vrp vcb vdda vss ota
rgate_level gate_level vcmfb 1e12
xload op on vcmfb vbn vdda vss amplify_load

* closed through 1 TH at dc, driven through 1 uF above
lfeedback_a op inn 1e12
lfeedback_b on inp 1e12
cdrive_p inp drive_p 1u
cdrive_n inn drive_n 1u
.ends

.subckt probed_stage op on gate_level bpp_out gpp bpn_out gpn bnp_out gnp bnn_out gnn vdda vss
ibias vss vbn dc 1u
rbias vbn vss 10meg
xbias vbn vbp vrn vrp vcb vdda vss bias
xcore inp inn op on vcmfb vbn vbp gpp gpn gnp gnn fn fp np nn vdda vss ota_core
xbpp vrp fn bpp_out vbn vbp vcb vdda vss boost_p
xbpn vrp fp bpn_out vbn vbp vcb vdda vss boost_p
xbnp vrn np bnp_out vbp vdda vss boost_n
xbnn vrn nn bnn_out vbp vdda vss boost_n
rgate_level gate_level vcmfb 1e12
xload op on vcmfb vbn vdda vss amplify_load

* closed through 1 TH at dc, inputs grounded through 1 uF above
lfeedback_a op inn 1e12
lfeedback_b on inp 1e12
cground_p inp vss 1u
cground_n inn vss 1u
.ends

vsupply vdda 0 {vdd}
vgate_level gate_level 0 0.6

* ota for the search and the main unity-gain frequency
xreference op on inp inn drive_p drive_n gate_level vdda 0 reference_stage
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac 0.5 180

* every booster broken between its output and the cascode gate, one probe driven at a time
xprobed op_probed on_probed gate_level out_bpp cascode_bpp out_bpn cascode_bpn out_bnp cascode_bnp out_bnn cascode_bnn vdda 0 probed_stage
vinject_bpp gate_bpp out_bpp dc 0 ac 0
vinject_bpn gate_bpn out_bpn dc 0 ac 0
vinject_bnp gate_bnp out_bnp dc 0 ac 0
vinject_bnn gate_bnn out_bnn dc 0 ac 0
iinject_bpp 0 gate_bpp dc 0 ac 0
iinject_bpn 0 gate_bpn dc 0 ac 0
iinject_bnp 0 gate_bnp dc 0 ac 0
iinject_bnn 0 gate_bnn dc 0 ac 0
vforward_bpp gate_bpp cascode_bpp 0
vforward_bpn gate_bpn cascode_bpn 0
vforward_bnp gate_bnp cascode_bnp 0
vforward_bnn gate_bnn cascode_bnn 0

.control
set num_threads=1

* every vector is made here, in the constants plot, because one made after an analysis
* is lost when its plot is destroyed
let vcm = 0.85
let margins = vector(4)*0
let crossovers = vector(4)*0
let valid = vector(4)*0
let slot = 0
let lower = 0
let upper = 0
let middle = 0
let common = 0
let common_lower = 0
let common_upper = 0
let common_found = 0
let ocm_v = 0
let vcmfb_v = 0
let step = 0
let ugf = 0
let second_pole = 0
let main_valid = 0
save v(op) v(on) v(inp) v(inn)
save v(out_bpp) v(gate_bpp) i(vinject_bpp) i(vforward_bpp)
save v(out_bpn) v(gate_bpn) i(vinject_bpn) i(vforward_bpn)
save v(out_bnp) v(gate_bnp) i(vinject_bnp) i(vforward_bnp)
save v(out_bnn) v(gate_bnn) i(vinject_bnn) i(vforward_bnn)

* bisection on the sinks' gate for an output common mode of vcm
* the level goes to alter as a vector, because $& keeps six digits and a microvolt
* on the sinks' gate moves the outputs by tenths of a volt
let lower = 0.2
let upper = 1.2
alter @vgate_level[dc] = lower
op
let common_lower = (v(op) + v(on))/2
destroy $curplot
alter @vgate_level[dc] = upper
op
let common_upper = (v(op) + v(on))/2
destroy $curplot
while step < 34
  let middle = (lower + upper)/2
  alter @vgate_level[dc] = middle
  op
  let common = (v(op) + v(on))/2
  destroy $curplot
  if common gt vcm
    let lower = middle
  else
    let upper = middle
  end
  let step = step + 1
end
let vcmfb_v = (lower + upper)/2
alter @vgate_level[dc] = vcmfb_v
op
let ocm_v = (v(op) + v(on))/2
destroy $curplot
let common_found = (common_lower gt vcm) & (common_upper lt vcm) & (abs(ocm_v - vcm) lt 5e-3)

* main amplifier, unity gain and the -135 degree point
ac dec 40 100 10g
let f = real(frequency)
let n = length(f)
let index = vector(n-1)
let gain = mag(v(op) - v(on))/mag(v(inp) - v(inn))
let phase = cph((v(op) - v(on))/(v(inp) - v(inn)))*180/pi
let above = gain ge 1
let crossing = above[0,n-2] & (above[1,n-1] eq 0)
let k = vecmax(crossing*index)
let fraction = ln(gain[k])/(ln(gain[k]) - ln(gain[k+1]))
let ugf = f[k]*(f[k+1]/f[k])^fraction
let late = phase lt -135
let bend = (late[0,n-2] eq 0) & late[1,n-1]
let j = vecmax(bend*index)
let fraction = (phase[j] + 135)/(phase[j] - phase[j+1])
let second_pole = f[j]*(f[j+1]/f[j])^fraction
let main_valid = (vecmax(crossing) gt 0) & (vecmax(bend) gt 0)
destroy $curplot

* each booster by middlebrook's double injection, margin at the worst crossing
foreach booster bpp bpn bnp bnn
  alter @vinject_{$booster}[acmag] = 1
  ac dec 40 100 10g
  set voltage_run = $curplot
  let tv = -v(out_{$booster})/v(gate_{$booster})
  alter @vinject_{$booster}[acmag] = 0
  alter @iinject_{$booster}[acmag] = 1
  ac dec 40 100 10g
  alter @iinject_{$booster}[acmag] = 0
  let tv = {$voltage_run}.tv
  let ti = i(vinject_{$booster})/i(vforward_{$booster})
  let t = (tv*ti - 1)/(tv + ti + 2)
  let loop_gain = mag(t)
  let loop_phase = cph(t)*180/pi
  let f = real(frequency)
  let n = length(f)
  let index = vector(n-1)
  let above = loop_gain ge 1
  let crossing = above[0,n-2] ne above[1,n-1]
  let g0 = loop_gain[0,n-2]
  let g1 = loop_gain[1,n-1]
  let fraction = crossing*ln(g0)/(crossing*(ln(g0) - ln(g1)) + 1 - crossing)
  let phase_at = loop_phase[0,n-2] + fraction*(loop_phase[1,n-1] - loop_phase[0,n-2])
  let margin_each = crossing*(180 + phase_at) + (1 - crossing)*1e9
  let margins[slot] = vecmin(margin_each)
  let k = vecmax((margin_each eq margins[slot])*crossing*index)
  let crossovers[slot] = f[k]*(f[k+1]/f[k])^fraction[k]
  let k_peak = vecmax((loop_gain eq vecmax(loop_gain))*vector(n))
  let valid[slot] = (vecmax(crossing) gt 0) & (abs(loop_phase[k_peak]) lt 45)
  destroy $curplot
  destroy $voltage_run
  let slot = slot + 1
end

if common_found & main_valid & valid[0] & valid[1] & valid[2] & valid[3]
  print ocm_v vcmfb_v
  let ugf_main_mhz = ugf/1e6
  let second_pole_mhz = second_pole/1e6
  print ugf_main_mhz second_pole_mhz
  let pm_bpp_deg = margins[0]
  let pm_bpn_deg = margins[1]
  let pm_bnp_deg = margins[2]
  let pm_bnn_deg = margins[3]
  let ugf_bpp_mhz = crossovers[0]/1e6
  let ugf_bpn_mhz = crossovers[1]/1e6
  let ugf_bnp_mhz = crossovers[2]/1e6
  let ugf_bnn_mhz = crossovers[3]/1e6
  print pm_bpp_deg pm_bpn_deg pm_bnp_deg pm_bnn_deg
  print ugf_bpp_mhz ugf_bpn_mhz ugf_bnp_mhz ugf_bnn_mhz
  let pm_deg = margins[0]
  print pm_deg
  let pm_deg = margins[1]
  print pm_deg
  let pm_deg = margins[2]
  print pm_deg
  let pm_deg = margins[3]
  print pm_deg
else
  echo "no common-mode level, or a loop without a unity-gain crossing"
  print common_found main_valid valid ocm_v margins
end
.endc
.end
