power: nic_la supply power with data, then power-down with the clock stopped and running
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/prbs7.spice
.include $ROOT/build/benches/prbs7_low.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
edata data_sent data_mid data 0 {rate}
edata_low data_mid 0 data_low 0 {1 - rate}
xtia inp inn data_sent 0 cm tia_model gain=0.3
ven ens 0 pwl(0 0 50n 0 50.5n {vdd} 1.3u {vdd} 1.3005u 0)
ren ens en 50
* the clock stops low when enable falls and runs again from 4.3 us with
* enable still low
vclkraw clkraw 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
bclk clks 0 v = (time < 1.3e-6 || time > 4.3e-6) ? v(clkraw) : 0
rclk clks clk 50
xdut vdd 0 inp inn outp outn en clk ready rate trim_0 trim_1 trim_2 nic_la
.include $ROOT/benches/range.spice
xrange vdd 0 rate trim_0 trim_1 trim_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f
xreadyload ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
xokload xdut.bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
save i(vdd) v(vdd) v(ready)
tran 1n 5.4u
let supply = -i(vdd)
let draw = v(vdd) * supply
meas tran active_w avg draw from=1.1u to=1.25u
meas tran down_a avg supply from=3.3u to=4.3u
meas tran clocked_a avg supply from=4.4u to=5.4u
meas tran ready_high find v(ready) at=1.1u
let active_mw = active_w * 1e3
let down_ua = down_a * 1e6
let down_clocked_ua = clocked_a * 1e6
print active_mw down_ua down_clocked_ua ready_high
.endc
.end
