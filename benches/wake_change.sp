wake_change: nic_la with ready high, then a rate step each way and a trim step, 5 mV input offset
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
voffset data 0 5m
ven ens 0 pwl(0 0 50n 0 50.5n {vdd})
ren ens en 50
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50

* pin steps at 1.2 us, each through a kit buffer as a configuration register
* drives them: rate down, rate up, and trim from 3 to 4 in the low range
vdown down 0 pwl(0 {vdd} 1.2u {vdd} 1.2005u 0)
vup up 0 pwl(0 0 1.2u 0 1.2005u {vdd})
vhigh high 0 {vdd}
vlow low 0 0

* rate down
xtia_d inp_d inn_d data 0 cm tia_model
xdut_d vdd 0 inp_d inn_d outp_d outn_d en clk ready_d rate_d trim_d0 trim_d1 trim_d2 nic_la
xrate_d down 0 0 vdd vdd rate_d sky130_fd_sc_hd__buf_1
xtrim_d0 low 0 0 vdd vdd trim_d0 sky130_fd_sc_hd__buf_1
xtrim_d1 low 0 0 vdd vdd trim_d1 sky130_fd_sc_hd__buf_1
xtrim_d2 high 0 0 vdd vdd trim_d2 sky130_fd_sc_hd__buf_1
cloadp_d outp_d 0 50f
cloadn_d outn_d 0 50f
xreadyload_d ready_d 0 0 vdd vdd readyb_d sky130_fd_sc_hd__inv_1

* rate up
xtia_u inp_u inn_u data 0 cm tia_model
xdut_u vdd 0 inp_u inn_u outp_u outn_u en clk ready_u rate_u trim_u0 trim_u1 trim_u2 nic_la
xrate_u up 0 0 vdd vdd rate_u sky130_fd_sc_hd__buf_1
xtrim_u0 low 0 0 vdd vdd trim_u0 sky130_fd_sc_hd__buf_1
xtrim_u1 low 0 0 vdd vdd trim_u1 sky130_fd_sc_hd__buf_1
xtrim_u2 high 0 0 vdd vdd trim_u2 sky130_fd_sc_hd__buf_1
cloadp_u outp_u 0 50f
cloadn_u outn_u 0 50f
xreadyload_u ready_u 0 0 vdd vdd readyb_u sky130_fd_sc_hd__inv_1

* trim 3 to 4 in the low range
xtia_t inp_t inn_t data 0 cm tia_model
xdut_t vdd 0 inp_t inn_t outp_t outn_t en clk ready_t rate_t trim_t0 trim_t1 trim_t2 nic_la
xrate_t low 0 0 vdd vdd rate_t sky130_fd_sc_hd__buf_1
xtrim_t0 down 0 0 vdd vdd trim_t0 sky130_fd_sc_hd__buf_1
xtrim_t1 down 0 0 vdd vdd trim_t1 sky130_fd_sc_hd__buf_1
xtrim_t2 up 0 0 vdd vdd trim_t2 sky130_fd_sc_hd__buf_1
cloadp_t outp_t 0 50f
cloadn_t outn_t 0 50f
xreadyload_t ready_t 0 0 vdd vdd readyb_t sky130_fd_sc_hd__inv_1

* bias_ok is common to no case, so each drives its own kit inverter
xokload_d xdut_d.bias_ok 0 0 vdd vdd okb_d sky130_fd_sc_hd__inv_1
xokload_u xdut_u.bias_ok 0 0 vdd vdd okb_u sky130_fd_sc_hd__inv_1
xokload_t xdut_t.bias_ok 0 0 vdd vdd okb_t sky130_fd_sc_hd__inv_1

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
save v(outp_d) v(outn_d) v(ready_d) v(xdut_d.bias_ok) v(outp_u) v(outn_u) v(ready_u) v(xdut_u.bias_ok)
save v(outp_t) v(outn_t) v(ready_t) v(xdut_t.bias_ok)
tran 1n 2.8u
let dout_down = v(outp_d) - v(outn_d)
let ready_down = v(ready_d)
let ok_down = v(xdut_d.bias_ok)
let dout_up = v(outp_u) - v(outn_u)
let ready_up = v(ready_u)
let ok_up = v(xdut_u.bias_ok)
let dout_trim = v(outp_t) - v(outn_t)
let ready_trim = v(ready_t)
let ok_trim = v(xdut_t.bias_ok)
set wr_singlescale
set wr_vecnames
wrdata wake_change.dat dout_down ready_down ok_down dout_up ready_up ok_up dout_trim ready_trim ok_trim
.endc
.end
