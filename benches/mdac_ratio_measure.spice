* the ratio read from the steps on x, shared by the decks on mdac and on mdac_array;
* each deck names its x nodes in xa and xb
.control
run

* x before and after each step, and as long again before it, so that leakage's drift,
* which grows at ff_hot, is taken out of each step
meas tran xa_0 find v($xa) at=0.86u
meas tran xa_1 find v($xa) at=0.98u
meas tran xa_2 find v($xa) at=1.10u
meas tran xa_3 find v($xa) at=1.86u
meas tran xa_4 find v($xa) at=1.98u
meas tran xa_5 find v($xa) at=2.10u
meas tran xb_0 find v($xb) at=0.86u
meas tran xb_1 find v($xb) at=0.98u
meas tran xb_2 find v($xb) at=1.10u
meas tran xb_3 find v($xb) at=1.86u
meas tran xb_4 find v($xb) at=1.98u
meas tran xb_5 find v($xb) at=2.10u

let sample_a = xa_2 - 2 * xa_1 + xa_0
let feedback_a = xa_5 - 2 * xa_4 + xa_3
let sample_b = xb_2 - 2 * xb_1 + xb_0
let feedback_b = xb_5 - 2 * xb_4 + xb_3
let ratio_a = sample_a / feedback_a
let ratio_b = sample_b / feedback_b
let ratio_differential = (sample_a - sample_b) / (feedback_a - feedback_b)
let error_a = abs(ratio_a - 1) * 100
let error_b = abs(ratio_b - 1) * 100
let ratio_error = error_a
if error_b > error_a
  let ratio_error = error_b
end
let x_step_mv = sample_a * 1000
let drift_mv = (xa_1 - xa_0) * 1000
echo "x_step_mv = $&x_step_mv"
echo "drift_mv = $&drift_mv"
echo "ratio_a = $&ratio_a"
echo "ratio_b = $&ratio_b"
echo "ratio_differential = $&ratio_differential"
echo "ratio_error = $&ratio_error"
.endc
