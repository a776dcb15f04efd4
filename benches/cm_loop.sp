common-mode loop of the mdac in both cmfb phases, and its refresh

.include loop_fixture.spice

* loop broken between the cmfb's output and the ota's sinks
* The return current flows into mdac_array and the forward current into the ota.
* The refresh run puts charge_step on the node in one pulse in place of the tones.
.param charge_step=0
vreturn join vcmfb 0
vforward join inject 0
binject ota_vcmfb inject v = common_tones_v(time)
bcurrent 0 join i = common_tones_i(time)
istep 0 join pulse(0 {charge_step/10n} {t_step} 1n 1n 9n 1)

* inputs and outputs closed
vjoin_p ota_inp amp_inp 0
vjoin_n ota_inn amp_inn 0
vjoin_op ota_op amp_op 0
vjoin_on ota_on amp_on 0

.control
set wr_singlescale
set wr_vecnames
save v(ota_vcmfb) v(vcmfb) v(op) v(on) v(p1) v(p2) i(vreturn) i(vforward)

* hold in p1 and transfer in p2, which kept the least margin of their phases
* whenever all four configurations were run, with amplify within 1.5 degrees
* of transfer
foreach configuration 3 2
  alterparam config = $configuration
  reset
  tran 0.5n $&t_stop $&t_start 2n
  let common = (v(op) + v(on))/2
  meas tran ocm_v avg common
  meas tran vcmfb_v avg v(vcmfb)
  let forward_v = v(ota_vcmfb)
  let return_v = v(vcmfb)
  let forward_i = i(vforward)
  let return_i = i(vreturn)
  linearize forward_v return_v forward_i return_i
  wrdata cm_loop_{$configuration}.txt forward_v return_v forward_i return_i
  destroy all
end

* refresh from hold, after a step of charge on the sinks' gate
alterparam config = 3
alterparam refresh = 1
alterparam common_tone_v = 0
alterparam common_tone_i = 0
alterparam charge_step = 6f
reset
tran 1n $&t_end 0 5n
let common = (v(op) + v(on))/2
wrdata cm_refresh.txt common p1 p2
.endc
.end
