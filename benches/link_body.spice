* link bench circuit and analysis, shared by link.sp and link_cm.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4 + cm_shift}
xtia inp inn data_sent 0 cm tia_model gain={vin}
ven ens 0 pwl(0 0 50n 0 50.5n {vdd})
ren ens en 50
vclk clks 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rclk clks clk 50
xdut vdd 0 inp inn outp outn en clk ready rate trim_0 trim_1 trim_2 nic_la
.include $ROOT/benches/range.spice
xrange vdd 0 rate trim_0 trim_1 trim_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f
xreadyload ready 0 0 vdd vdd readyb sky130_fd_sc_hd__inv_1
xokload xdut.bias_ok 0 0 vdd vdd okb sky130_fd_sc_hd__inv_1

* PRBS7 at the selected range's bit time
.include $ROOT/build/benches/prbs7.spice
.include $ROOT/build/benches/prbs7_low.spice
edata data_sent data_mid data 0 {rate}
edata_low data_mid 0 data_low 0 {1 - rate}

* step control: the charge of this capacitor limits the time step to about a
* fortieth of a bit from the first bit on, so the wake-up before it runs with
* long steps
vstep tick 0 sin(0 1 {6.25g * (1 + rate)} 1.1u)
cstep tick 0 10f
.csparam stop = {rate == 1 ? 1.258u : 1.416u}

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
echo "circuit: schematic"
save v(outp) v(outn) v(ready)
tran 10p $&stop 0 1n
let dout = v(outp) - v(outn)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
wrdata link.dat dout ready
.endc
