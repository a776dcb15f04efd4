* booster gain fixture, shared by boost_n_gain.sp and boost_p_gain.sp; the deck places
* the booster as xdut on vdda_boost, its cascode between drain and sense, and names the
* level it holds sense on as reference

* supply and bias
vsupply vdda 0 {vdd}
ibias 0 vbn dc 1u
rbias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* booster supply metered apart, cascode drain at vcm
vmeter vdda vdda_boost 0
vdrain drain 0 0.85

* loop closed through 1 TH at dc and open above a few mHz, the gate driven through 1 uF
lloop out gate 1e12
cdrive gate drive 1u
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(sense) v(reference) i(vmeter)
op
let current_ua = i(vmeter)*1e6
let out_v = v(out)
let error_mv = (v(sense) - v(reference))*1e3
print current_ua out_v error_mv
destroy $curplot
ac dec 10 1 1k
let gain = mag(v(out)/v(sense))
let gain_db = db(gain[0])
print gain_db
.endc
