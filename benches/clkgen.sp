clkgen non-overlap, early lead, flag window and supply current

* clock period
.param tclk={1/1.2e6}
.csparam vsupply={vdd}

vdda vdda 0 {vdd}
vclk clk_source 0 pulse(0 {vddd} 50n 2n 2n {tclk/2-2n} {tclk})
rclk clk_source clk 50

xdut clk p1 p1e p2 p2e vdda 0 clkgen

* driver gates on every phase
cp1 p1 0 50f
cp1e p1e 0 50f
cp2 p2 0 50f
cp2e p2e 0 50f

* gear integration at 25 ps steps, because trapezoidal steps of 50 ps rang the nand's
* stack node below vss when early1 rose; the stress figure moves by 0.1 mV from 25 to 2 ps
.option method=gear

.control
set num_threads=1
* every node of the cell, for the stress check after the run
save clk p1 p1e p2 p2e vdda i(vdda)
save xdut.clk_n xdut.clk_p
save xdut.nor1_stack xdut.early1 xdut.hold1_rc xdut.hold1_n xdut.hold1 xdut.lead1_rc xdut.lead1_n xdut.p1e_n xdut.nand1_stack
save xdut.nor2_stack xdut.early2 xdut.hold2_rc xdut.hold2_n xdut.hold2 xdut.lead2_rc xdut.lead2_n xdut.p2e_n xdut.nand2_stack
let tclk = 1/1.2e6
let tstop = 50e-9 + 3.5*tclk
tran 0.025n $&tstop
set filetype=ascii
write stress.raw

let half = vsupply/2

* third rising clock edge and the phases after it
meas tran clock_rise when v(clk)=$&half rise=3
meas tran p2e_fall when v(p2e)=$&half fall=1 td=$&clock_rise
meas tran p2_fall when v(p2)=$&half fall=1 td=$&clock_rise
meas tran p1_rise when v(p1)=$&half rise=1 td=$&clock_rise
meas tran p1e_rise when v(p1e)=$&half rise=1 td=$&clock_rise

* falling clock edge and the phases after it
meas tran clock_fall when v(clk)=$&half fall=3
meas tran p1e_fall when v(p1e)=$&half fall=1 td=$&clock_fall
meas tran p1_fall when v(p1)=$&half fall=1 td=$&clock_fall
meas tran p2_rise when v(p2)=$&half rise=1 td=$&clock_fall
meas tran p2e_rise when v(p2e)=$&half rise=1 td=$&clock_fall

* supply current over two whole periods
let period_start = 50e-9 + tclk
let period_stop = 50e-9 + 3*tclk
meas tran supply_current avg i(vdda) from=$&period_start to=$&period_stop

let gap1 = p1_rise - p2_fall
let gap2 = p2_rise - p1_fall
let lead1 = p1_fall - p1e_fall
let lead2 = p2_fall - p2e_fall
let gap_ns = 1e9*((gap1 lt gap2)*gap1 + (gap1 ge gap2)*gap2)
let lead_ns = 1e9*((lead1 lt lead2)*lead1 + (lead1 ge lead2)*lead2)
let gap_max = (gap1 gt gap2)*gap1 + (gap1 le gap2)*gap2
let lead_max = (lead1 gt lead2)*lead1 + (lead1 le lead2)*lead2
let gap_lead_ns = 1e9*(gap_max + lead_max)
let all_low = (p2_fall gt p2e_fall)*p2_fall + (p2_fall le p2e_fall)*p2e_fall
let any_high = (p1_rise lt p1e_rise)*p1_rise + (p1_rise ge p1e_rise)*p1e_rise
let window_ns = 1e9*(any_high - all_low)
let tlow_open_ns = 1e9*(all_low - clock_rise)
let iavg_ua = -1e6*supply_current
print gap_ns lead_ns gap_lead_ns window_ns tlow_open_ns iavg_ua
.endc
.end
