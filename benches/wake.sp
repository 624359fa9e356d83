wake: nic_la wake-up with 5 mV input offset, enable step and supply ramp
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

* enable step at 50 ns, supply steady
vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
voffset data 0 5m
xtia inp inn data 0 cm tia_model
ven ens 0 pwl(0 0 50n 0 50.5n {vdd})
ren ens en 50
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
xdut vdd 0 inp inn outp outn en clk ready rate trim_0 trim_1 trim_2 nic_la
.include $ROOT/benches/range.spice
xrange vdd 0 rate trim_0 trim_1 trim_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f

* supply ramp from 50 ns over 1 us with enable tied high; the TIA common mode,
* enable and clock follow the ramping supply as they would on the chip
vramp vdd2 0 pwl(0 0 50n 0 1.05u {vdd})
bcm cm2 0 v = max(v(vdd2) - 0.4, 0)
xtia2 inp2 inn2 data 0 cm2 tia_model
ren2 vdd2 en2 50
bclk2 clks2 0 v = v(clks) * v(vdd2) / {vdd}
rclk2 clks2 clk2 50
xdut2 vdd2 0 inp2 inn2 outp2 outn2 en2 clk2 ready2 rate2 trim2_0 trim2_1 trim2_2 nic_la
xrange2 vdd2 0 rate2 trim2_0 trim2_1 trim2_2 range_ties
cloadp2 outp2 0 50f
cloadn2 outn2 0 50f

* ready and bias_ok drive kit inverters, as the CDR input and a logic gate do
xreadyload ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
xokload xdut.bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1
xreadyload2 ready2 0 0 vdd2 vdd2 readyb2 sky130_fd_sc_hd__inv_1
xokload2 xdut2.bias_ok 0 0 vdd2 vdd2 okb2 sky130_fd_sc_hd__inv_1

* unit probes of the ramp case's bias lines at a typical tail drain
vpd pd 0 0.6
xpn2 pd xdut2.xcore.vbn pn2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi2 pd xdut2.xcore.vbir pi2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpn2 pn2 0 0
vpi2 pi2 0 0

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
save v(outp) v(outn) v(ready) v(xdut.bias_ok) v(outp2) v(outn2) v(ready2) v(xdut2.bias_ok) v(vdd2) i(vpn2) i(vpi2)
tran 1n 2.5u
let dout_en = v(outp) - v(outn)
let ready_en = v(ready)
let ok_en = v(xdut.bias_ok)
let dout_ramp = v(outp2) - v(outn2)
let ready_ramp = v(ready2)
let ok_ramp = v(xdut2.bias_ok)
let vdd_ramp = v(vdd2)
let vbn_ramp = i(vpn2)
let vbir_ramp = i(vpi2)
set wr_singlescale
set wr_vecnames
wrdata wake.dat dout_en ready_en ok_en dout_ramp ready_ramp ok_ramp vdd_ramp vbn_ramp vbir_ramp
.endc
.end
