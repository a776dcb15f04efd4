ota_core gain and transconductance with ideal boosters, outputs held at vcm

* input and output common mode
.param vcm=0.85

* supply and bias
vsupply vdda 0 {vdd}
ibias 0 vbn dc 1u
rbias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* ideal boosters hold each cascode's source at its reference
ebpp gpp 0 vrp fn 1000
ebpn gpn 0 vrp fp 1000
ebnp gnp 0 vrn np 1000
ebnn gnn 0 vrn nn 1000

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
save i(vout_p) i(vout_n) i(vmeter)
op
let current_ua = i(vmeter)*1e6
print current_ua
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
let gm_us = currents[0]*1e6
let gain_db = db(currents[0]/currents[1])
print gm_us gain_db
.endc
.end
