* first conversion after a supply ramp from 0 V with the clock running
.include ../cells/burcyc.spice
.include ../cells/mdac.spice
.include $ROOT/benches/ctrl_cosim.spice

* clock period
.param period=833.333n
* supply ramp time
.param ramp=1u
* reset release, while clk is low and a quarter period ahead of the rise at 0.93 us
* The synchroniser holds the logic idle over that rise and the next, so the first P1 opens at
* 2.6 us, after the bias has settled (within 0.9 us of the ramp's end at tt).
.param release={0.75*period+100n}
* differential input
.param vd=0.3137
* run end, 10 ns before the clk edge that ends valid
.param stop={100n+16*period-10n}
.csparam period={period} release={release} vd={vd} stop={stop}

* supplies ramp together from 0 V
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vddd})

* clock runs from the start with 2 ns edges, its swing following vddd
vunit unit 0 pulse(0 1 100n 2n 2n {period/2-2n} {period})
bclk clk_source 0 v = v(vddd) * v(unit)
rclk clk_source clk 50
vrelease release_unit 0 pwl(0 0 {release} 0 {release+2n} 1)
brst rst_source 0 v = v(vddd) * v(release_unit)
rrst rst_source rst_n 50

* references and bias, up before the ramp ends
vrefp vrefp_source 0 pwl(0 0 {ramp} 1.25)
rrefp vrefp_source vrefp 50
crefp vrefp 0 20p
vrefn vrefn_source 0 pwl(0 0 {ramp} 0.45)
rrefn vrefn_source vrefn 50
crefn vrefn 0 20p
vcm vcm_source 0 pwl(0 0 {ramp} 0.85)
rcm vcm_source vcm 50
ccm vcm 0 20p
ibias 0 ibias pwl(0 0 {ramp} 1u)
ribias ibias 0 10meg

* dc input through 500 ohm
vinp vinp_source 0 pwl(0 0 {ramp} {0.85+vd/2})
rinp vinp_source vinp 500
vinn vinn_source 0 pwl(0 0 {ramp} {0.85-vd/2})
rinn vinn_source vinn 500

xdut vinp vinn vrefp vrefn vcm ibias clk samp conv exchange dh dl vdda 0 burcyc
xctrl clk rst_n dh dl samp conv exchange valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vddd 0 ctrl_cosim
.include code_pins.spice
.include burcyc_wells.spice

* bypass, as in the converter bench
.options bypass=1

.control
set num_threads=1

* ngspice lowers trtol to 1 whenever an xspice device is present, which doubles the run time
set xtrtol=7
shell ln -sf $ROOT/build/cosim/burcyc_ctrl_cosim.so ctrl_cosim.so
save v(vddd) v(valid) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n $&stop

* code while valid is first high, away from its edges
let last = length(v(vddd)) - 1
let half = v(vddd)[last] / 2
meas tran shown when v(valid)=$&half rise=1
let window = (time gt shown + 30n) * (time lt shown + period - 30n)

* a window cut short by the run's end would read a partial code, so no figure is printed then
if time[last] lt shown + period - 30n
  echo "the run ends before the code window closes"
else
  let code = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    let code = code + 2^$bit * (mean((v(code$bit) gt half) * window) / mean(window) gt 0.5)
  end
  let ideal = floor((vd / 0.8 + 1) * 512)
  let error = code - ideal
  echo "startup_code = $&code"
  echo "error_lsb = $&error"
end
.endc
.end
