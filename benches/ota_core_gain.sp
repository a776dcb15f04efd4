ota_core gain and transconductance with its cascode gates held from the bench, outputs at vcm

* input and output common mode
.param vcm=0.85

* supply and bias
vsupply vdda 0 {vdd}
ibias 0 vbn dc 1u
rbias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* cascode gates at the levels that the boosters settle to, found by the search below
* Each gate is fed through 1 Mohm, so no ideal source holds it in the ac analysis.
vgate_p gate_p 0 1.0
rgpp gate_p gpp 1meg
rgpn gate_p gpn 1meg
vgate_n gate_n 0 1.0
rgnp gate_n gnp 1meg
rgnn gate_n gnn 1meg

* sinks at the bias level, 6 uA each, so the outputs can be held by sources
vmeter vdda vdda_core 0
xcore inp inn op on vbn vbn vbp gpp gpn gnp gnn fn fp np nn vdda_core 0 ota_core
vin_p inp 0 dc {vcm} ac 0.5
vin_n inn 0 dc {vcm} ac 0.5 180
vout_p op 0 dc {vcm} ac 0
vout_n on 0 dc {vcm} ac 0 180

.control
set num_threads=1

* made in the constants plot, so that they outlive the analyses' plots
let currents = vector(2)*0
let lower_p = 0.2
let upper_p = 1.6
let lower_n = 0.2
let upper_n = 1.6
let step = 0
let current_ua = 0
let gate_p_v = 0
let gate_n_v = 0
let source_p_error_mv = 0
let source_n_error_mv = 0
let found = 0
save i(vout_p) i(vout_n) i(vmeter) v(fn) v(np) v(vrp) v(vrn)

* bisection on both gates at once, since the outputs are held and the halves do not interact
* a booster settles its cascode's source on vrp or vrn, and the source follows the gate
while step < 30
  alter @vgate_p[dc] = (lower_p + upper_p)/2
  alter @vgate_n[dc] = (lower_n + upper_n)/2
  op
  if v(fn) gt v(vrp)
    let upper_p = (lower_p + upper_p)/2
  else
    let lower_p = (lower_p + upper_p)/2
  end
  if v(np) gt v(vrn)
    let upper_n = (lower_n + upper_n)/2
  else
    let lower_n = (lower_n + upper_n)/2
  end
  destroy $curplot
  let step = step + 1
end

alter @vgate_p[dc] = (lower_p + upper_p)/2
alter @vgate_n[dc] = (lower_n + upper_n)/2
op
let current_ua = i(vmeter)*1e6
let gate_p_v = (lower_p + upper_p)/2
let gate_n_v = (lower_n + upper_n)/2
let source_p_error_mv = (v(fn) - v(vrp))*1e3
let source_n_error_mv = (v(np) - v(vrn))*1e3
let found = (abs(source_p_error_mv) lt 1) & (abs(source_n_error_mv) lt 1)
destroy $curplot

* short-circuit output current for a 1 V input, then output current for a 1 V output
ac dec 10 1 1k
let gm = mag(i(vout_p) - i(vout_n))
let currents[0] = gm[0]
destroy $curplot
alter @vin_p[acmag] = 0
alter @vin_n[acmag] = 0
alter @vout_p[acmag] = 0.5
alter @vout_n[acmag] = 0.5
ac dec 10 1 1k
let gout = mag(i(vout_p) - i(vout_n))
let currents[1] = gout[0]
destroy $curplot

if found
  let gm_us = currents[0]*1e6
  let gout_ns = currents[1]*1e9
  let gain_db = db(currents[0]/currents[1])
  print current_ua gate_p_v gate_n_v gm_us gout_ns gain_db
else
  echo "no cascode gate level puts the cascodes' sources on vrp and vrn"
  print source_p_error_mv source_n_error_mv
end
.endc
.end
