boost_p dc gain in its loop around a pmos cascode

* supply and bias
vsupply vdda 0 {vdd}
ibias 0 vbn dc 1u
rbias vbn 0 10meg
xbias vbn vbp vrn vrp vcb vdda 0 bias

* booster, its supply metered apart
vmeter vdda vdda_boost 0
xdut vrp sense out vbn vbp vcb vdda_boost 0 boost_p

* the cascode it drives, with the 6 uA of the ota's folding branch and its drain at vcm
isource vdda sense dc 6u
xcascode drain gate sense vdda sky130_fd_pr__pfet_01v8 w=18.05 l=0.5 ad=5.23 as=5.23 pd=36.68 ps=36.68
vdrain drain 0 0.85

* loop closed through 1 TH at dc and open above a few mHz, the gate driven through 1 uF
lloop out gate 1e12
cdrive gate drive 1u
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
save v(out) v(sense) v(vrp) i(vmeter)
op
let current_ua = i(vmeter)*1e6
let out_v = v(out)
let error_mv = (v(sense) - v(vrp))*1e3
print current_ua out_v error_mv
destroy $curplot
ac dec 10 1 1k
let gain = mag(v(out)/v(sense))
let gain_db = db(gain[0])
print gain_db
.endc
.end
