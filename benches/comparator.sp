comparator trip point, decision time and holding current

* input common mode, clock period and the first clock edge
.param vcm=0.85 tclk={1/1.2e6} tfirst=100n
.csparam vsupply={vdd}

* supplies
vdut supply_dut 0 {vdd}
vother supply_other 0 {vdd}
vload supply_load 0 {vdd}

* references through the pins
vrefp refp_source 0 1.25
rrefp refp_source vrefp 50
crefp vrefp 0 20p
vrefn refn_source 0 0.45
rrefn refn_source vrefn 50
crefn vrefn 0 20p
xladder vrefp vrefn thp thn 0 ladder

* clock at vdda swing
vclk clk_source 0 pulse(0 {vdd} {tfirst} 2n 2n {tclk/2-2n} {tclk})
rclk clk_source clk 50

* differential input, a dc level plus a step of either sign
* The 1 pF stands for the MDAC capacitors on op and on. It sets part of the
* trip point, because the signal pair's kickback lands on it while the
* threshold pair's lands on the ladder's tap decoupling.
vinp inp_level 0 dc {vcm+0.1}
vstepp inp_step inp_level pulse(0 0 0 1n 1n 1u 2u)
rinp inp_step inp 1k
cinp inp 0 1p
vinn inn_level 0 dc {vcm-0.1}
vstepn inn_step inn_level pulse(0 0 0 1n 1n 1u 2u)
rinn inn_step inn 1k
cinn inn 0 1p

* high comparator under test, low comparator on the same taps
xhigh inp inn thp thn clk q qb supply_dut 0 comparator
xlow inp inn thn thp clk low_q low_qb supply_other 0 comparator

* driver inputs
cq q 0 10f
cqb qb 0 10f
xbuffer_q q 0 0 supply_load supply_load buffer_q sky130_fd_sc_hd__buf_2
xbuffer_qb qb 0 0 supply_load supply_load buffer_qb sky130_fd_sc_hd__buf_2
clow_q low_q 0 10f
clow_qb low_qb 0 10f
xbuffer_low_q low_q 0 0 supply_load supply_load buffer_low_q sky130_fd_sc_hd__buf_2
xbuffer_low_qb low_qb 0 0 supply_load supply_load buffer_low_qb sky130_fd_sc_hd__buf_2

.control
set num_threads=1
let vcm = 0.85
let tclk = 1/1.2e6
let tfirst = 100e-9
let tread = tfirst + tclk + 100e-9
let tmax = 1e-9
let lower = 0.1
let upper = 0.3
let q_lower = 0
let q_upper = 0
let q_last = 0

* the search needs q low at the lower bound and high at the upper one
save v(q)
let level_p = vcm + lower/2
let level_n = vcm - lower/2
alter @vinp[dc] = level_p
alter @vinn[dc] = level_n
tran $&tmax $&tread
let q_lower = v(q)[length(v(q))-1]
destroy $curplot
let level_p = vcm + upper/2
let level_n = vcm - upper/2
alter @vinp[dc] = level_p
alter @vinn[dc] = level_n
tran $&tmax $&tread
let q_upper = v(q)[length(v(q))-1]
destroy $curplot
let bracketed = (q_lower lt vsupply/2) & (q_upper gt vsupply/2)

* bisection, q read 100 ns into the second evaluation
let step = 0
while step < 12
  let middle = (lower + upper)/2
  let level_p = vcm + middle/2
  let level_n = vcm - middle/2
  alter @vinp[dc] = level_p
  alter @vinn[dc] = level_n
  tran $&tmax $&tread
  let q_last = v(q)[length(v(q))-1]
  destroy $curplot
  if q_last gt vsupply/2
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let trip = (lower + upper)/2

* 10 mV overdrive of alternating sign, low, high, low
let level_p = vcm + trip/2
let level_n = vcm - trip/2
alter @vinp[dc] = level_p
alter @vinn[dc] = level_n
let tstep = tfirst + tclk/2 + 100e-9
let period_step = 2*tclk
alter @vstepp[pulse] = [ -5m 5m $&tstep 1n 1n $&tclk $&period_step ]
alter @vstepn[pulse] = [ 5m -5m $&tstep 1n 1n $&tclk $&period_step ]
save v(q) v(clk) i(vdut) v(thp) v(thn)
let tstop = tfirst + 2*tclk + 400e-9
tran 0.1n $&tstop
let half = vsupply/2
let t_high = tfirst + tclk/2
let t_low = tfirst + 1.5*tclk
meas tran clock_high when v(clk)=$&half rise=2
meas tran clock_low when v(clk)=$&half rise=3
meas tran q_high when v(q)=$&half rise=1 td=$&t_high
meas tran q_low when v(q)=$&half fall=1 td=$&t_low
let kick_p = vecmax(abs(v(thp) - v(thp)[0]))
let kick_n = vecmax(abs(v(thn) - v(thn)[0]))
let tap_kick_mv = 1e3*((kick_p gt kick_n)*kick_p + (kick_p le kick_n)*kick_n)
let hold_start = tfirst + tclk + 100e-9
let hold_stop = tfirst + tclk + 350e-9
meas tran hold_current avg i(vdut) from=$&hold_start to=$&hold_stop
let period_stop = tfirst + 2*tclk
meas tran period_current avg i(vdut) from=$&tfirst to=$&period_stop

if bracketed
  let offset_mv = (trip - 0.2)*1e3
  print offset_mv
else
  echo "no trip point between 100 and 300 mV"
end
let delay_rise = q_high - clock_high
let delay_fall = q_low - clock_low
let delay_ns = 1e9*((delay_rise gt delay_fall)*delay_rise + (delay_rise le delay_fall)*delay_fall)
let iq_ua = -1e6*hold_current
let iavg_ua = -1e6*period_current
print delay_ns iq_ua iavg_ua tap_kick_mv
.endc
.end
