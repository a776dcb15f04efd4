* sampled input against the delay of the flags after clk, which the drivers' latches must hide
.include mdac_fixture.spice

.control
set num_threads=1
save v(op) v(on) v(p1)
let low = 10
alterparam vd = 0.5
let high = -10

* r0 held in the first hold phase, for flag edges from 0 to 3 ns after clk
foreach delay 0 1n 2n 3n
  alterparam lag = $delay
  reset
  let stop = start+period+400n
  tran 5n $&stop
  let residue = v(op) - v(on)
  meas tran phase when v(p1)=0.9 rise=2 from=start-50n
  meas tran held find residue at=phase+350n
  echo "r0_v = $&held"
  if held < low
    let low = held
  end
  if held > high
    let high = held
  end
end
let spread = (high - low) * 1000
echo "r0_spread_mv = $&spread"
.endc
.end
