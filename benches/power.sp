power: nic_la supply power with data, then power-down with the clock stopped
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/prbs7.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
xtia inp inn data 0 cm tia_model gain=0.3
ven ens 0 pwl(0 0 50n 0 50.5n {vdd} 1.3u {vdd} 1.3005u 0)
ren ens en 50
* the clock stops low when enable falls
vclkraw clkraw 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
bclk clks 0 v = (time < 1.3e-6) ? v(clkraw) : 0
rclk clks clk 50
xdut vdd 0 inp inn outp outn en clk ready nic_la
cloadp outp 0 50f
cloadn outn 0 50f
xreadyload ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
xokload xdut.bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
save i(vdd) v(vdd) v(ready)
tran 1n 4.3u
let supply = -i(vdd)
let draw = v(vdd) * supply
meas tran active_w avg draw from=1.1u to=1.25u
meas tran down_a avg supply from=3.3u to=4.3u
meas tran ready_high find v(ready) at=1.1u
let active_mw = active_w * 1e3
let down_ua = down_a * 1e6
print active_mw down_ua ready_high
.endc
.end
