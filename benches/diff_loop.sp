differential loop of the mdac in sampling, transfer, hold and amplify

.include loop_fixture.spice

* loop broken at the ota's inputs
* Each side carries half the tones, opposite on the two sides. The return current
* flows into mdac_array and the forward current into the ota.
vreturn_p join_p amp_inp 0
vforward_p join_p inject_p 0
binject_p ota_inp inject_p v = tones_v(time)/2
bcurrent_p 0 join_p i = tones_i(time)/2
vreturn_n join_n amp_inn 0
vforward_n join_n inject_n 0
binject_n ota_inn inject_n v = -tones_v(time)/2
bcurrent_n 0 join_n i = -tones_i(time)/2

* outputs and the common-mode loop closed
vjoin_op ota_op amp_op 0
vjoin_on ota_on amp_on 0
vjoin_cm ota_vcmfb vcmfb 0

.control
set wr_singlescale
set wr_vecnames
save v(ota_inp) v(ota_inn) v(amp_inp) v(amp_inn) v(op) v(on) v(vcmfb) i(vreturn_p) i(vreturn_n) i(vforward_p) i(vforward_n)
foreach configuration 1 2 3 4
  alterparam config = $configuration
  reset
  tran 0.5n $&t_stop $&t_start 2n
  let common = (v(op) + v(on))/2
  meas tran ocm_v avg common
  meas tran vcmfb_v avg v(vcmfb)
  let forward_v = v(ota_inp) - v(ota_inn)
  let return_v = v(amp_inp) - v(amp_inn)
  let forward_i = i(vforward_p) - i(vforward_n)
  let return_i = i(vreturn_p) - i(vreturn_n)
  linearize forward_v return_v forward_i return_i
  wrdata diff_loop_{$configuration}.txt forward_v return_v forward_i return_i
  destroy all
end
.endc
.end
