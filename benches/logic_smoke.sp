* burcyc_ctrl smoke test through d_cosim, three conversions from ideal digits
.include $ROOT/benches/ctrl_cosim.spice

* logic supply
vddd vddd 0 {vddd}

* 1.2 MHz clock, and reset released while clk is low
* the synchroniser opens the first P1 at the third clk rise after the release (3.43 us)
vclk clk_source 0 pulse(0 {vddd} 100n 2n 2n 414.667n 833.333n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 1.5u 0 1.502u {vddd})
rrst rst_source rst_n 50

* digits of +0.3137 V, -0.5021 V and +0.7123 V from an ideal converter on the vdda swing,
* decided 350 ns into each period, each conversion after a P1 decision opposite to d1
* that the logic must discard
vdh dh_source 0 pwl(
+ 0 {vdd} 3784.4n {vdd} 3786.4n 0 4617.7n 0 4619.7n {vdd} 5451.0n {vdd} 5453.0n 0 7951.0n 0
+ 7953.0n {vdd} 8784.4n {vdd} 8786.4n 0 11284.4n 0 11286.4n {vdd} 12117.7n {vdd} 12119.7n 0
+ 13784.4n 0 13786.4n {vdd} 14617.7n {vdd} 14619.7n 0 16284.4n 0 16286.4n {vdd}
+ 17117.7n {vdd} 17119.7n 0 21284.4n 0 21286.4n {vdd} 22117.7n {vdd} 22119.7n 0 22951.0n 0
+ 22953.0n {vdd} 23784.4n {vdd} 23786.4n 0 24617.7n 0 24619.7n {vdd} 27117.7n {vdd}
+ 27119.7n 0 28784.4n 0 28786.4n {vdd} 29617.7n {vdd} 29619.7n 0 33784.4n 0 33786.4n {vdd})
rdh dh_source dh 50
vdl dl_source 0 pwl(
+ 0 {vdd} 3784.4n {vdd} 3786.4n 0 4617.7n 0 4619.7n {vdd} 6284.4n {vdd} 6286.4n 0 7117.7n 0
+ 7119.7n {vdd} 8784.4n {vdd} 8786.4n 0 9617.7n 0 9619.7n {vdd} 12951.0n {vdd} 12953.0n 0
+ 13784.4n 0 13786.4n {vdd} 14617.7n {vdd} 14619.7n 0 16284.4n 0 16286.4n {vdd}
+ 20451.0n {vdd} 20453.0n 0 21284.4n 0 21286.4n {vdd} 22117.7n {vdd} 22119.7n 0 22951.0n 0
+ 22953.0n {vdd} 23784.4n {vdd} 23786.4n 0 24617.7n 0 24619.7n {vdd} 32951.0n {vdd}
+ 32953.0n 0 33784.4n 0 33786.4n {vdd})
rdl dl_source dl 50

* logic
xctrl clk rst_n dh dl samp conv exchange valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vddd 0 ctrl_cosim

* loads standing for the drivers' flag latches and the code pins
csamp samp 0 5f
cconv conv 0 5f
cexchange exchange 0 5f
.include code_pins.spice

.option reltol=1e-4

.control
set num_threads=1
shell ln -sf $ROOT/build/cosim/burcyc_ctrl_cosim.so ctrl_cosim.so
save v(vddd) v(samp) v(conv) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
tran 1n 34.8u
let half = v(vddd)[0] / 2
let period = 1 / 1.2e6
let high = v(valid) gt half

* read each code while valid is high, away from its edges, or print -1 if it never rose
let conversion = 1
* P1 openings that follow each conversion
foreach opening 13.4343e-6 23.4343e-6 33.4343e-6
  let window = high * (time gt $opening + 20e-9) * (time lt $opening + period - 20e-9)
  let code = -1
  if mean(window) > 0
    let code = 0
    foreach bit 9 8 7 6 5 4 3 2 1 0
      let code = code + 2^$bit * mean((v(code$bit) gt half) * window) / mean(window)
    end
  end
  echo "code_$&conversion = $&code"
  let conversion = conversion + 1
end
echo "expected_1 = 712"
echo "expected_2 = 190"
echo "expected_3 = 967"

* rising edges of valid over the run
let count = length(high)
let valid_pulses = mean(high[1,count - 1] gt high[0,count - 2]) * (count - 1)
echo "valid_pulses = $&valid_pulses"
.endc

.end
