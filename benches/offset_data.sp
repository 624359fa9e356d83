offset_data: offset loop gain under PRBS7 data, loop broken at the feedback pair gates
.include $ROOT/spice/la_chain.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/prbs7.spice

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vfast fast 0 0

* tia model: prbs7 at vin plus a stepped differential offset, small while the
* input idles and larger under data
vcm cm 0 {vdd - 0.4}
edata dsum doff data 0 {vin}
voff doff 0 dc 0 ac 0 pwl(0 0 300n 0 301n 0.1m 600n 0.1m 601n -0.1m
+ 900n -0.1m 901n 2m 1.2016u 2m 1.2017u -2m 2u -2m)
xtia inp inn dsum 0 cm tia_model

xchain vdd vss inp inn senp senn fbp fbn vbn vbir la_chain
xbuf vdd vss senp senn outp outn vbn en la_outbuf
cload_p outp 0 50f
cload_n outn 0 50f
xloop vdd vss senp senn lpp lpn gp gn fbp fbn vbn fast la_offset
xbias vdd vss en vbn vbir bias_ok la_bias
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

* loop break: closed for the operating point, then the gates are held by
* vhold at their closed-loop values (ac test signal, data) or tied to their
* common mode (raw offset)
rbreak_p lpp gp 1
rbreak_n lpn gn 1
rhold_p gp hold_p 1e12
rhold_n gn hold_n 1e12
vhold_p hold_p 0 dc 0 ac 0
vhold_n hold_n 0 dc 0 ac 0

* step control: about 10 ps from the first bit on, as in the link bench
vstep tick 0 sin(0 1 12.5g 1.1u)
cstep tick 0 10f

.control
set num_threads=1
save senp senn lpp lpn gp gn

op
let gate_p = v(gp)
let gate_n = v(gn)
let gate_cm = (gate_p + gate_n) / 2
set gate_p = "$&gate_p"
set gate_n = "$&gate_n"
set gate_cm = "$&gate_cm"
alter rbreak_p = 1e12
alter rbreak_n = 1e12
alter rhold_p = 1
alter rhold_n = 1
alter vhold_p dc = $gate_p
alter vhold_n dc = $gate_n

* idle loop gain, normal mode
alter vhold_p acmag = 0.5
alter vhold_n acmag = -0.5
ac dec 10 10 100
let ratio = -(v(lpp) - v(lpn)) / (v(gp) - v(gn))
meas ac t_idle find ratio at=10
set t_idle = "$&t_idle"
alter vhold_p acmag = 0
alter vhold_n acmag = 0

* mean of the sensed output per volt of input offset, idle and under data;
* the two data windows are whole patterns with the same bits
tran 10p 1.253u 0 1n
let vd = v(senp) - v(senn)
meas tran idle_high avg vd from=500n to=600n
meas tran idle_low avg vd from=800n to=900n
meas tran data_high avg vd from=1.1510u to=1.2018u
meas tran data_low avg vd from=1.2018u to=1.2526u
let slope_idle = (idle_high - idle_low) / (2 * 0.1m)
let slope_data = (data_high - data_low) / (2 * 2m)
let reduction = slope_idle / slope_data
let t_data = $t_idle / reduction
set t_data = "$&t_data"
print slope_idle slope_data reduction

* input offset that the closed loop adds under data to bring the sensed mean
* back to its idle null; pattern imbalance and mismatch of the limited levels
* set it, not the raw offset
let shift = (idle_high + idle_low - data_high - data_low) / (2 * slope_data)
let shift_mv = shift * t_data / (1 + t_data) * 1e3
set shift_mv = "$&shift_mv"

* raw input offset: both gates at their common mode, input offset swept to
* null the sensed output
alter vhold_p dc = $gate_cm
alter vhold_n dc = $gate_cm
dc voff -40m 40m 0.1m
let vd = v(senp) - v(senn)
meas dc null_v when vd=0
let raw_mv = -null_v * 1e3
let t_idle = $t_idle
let t_data = $t_data
let residual_mv = abs(raw_mv) / (1 + t_data)
let shift_mv = $shift_mv
print t_idle t_data raw_mv residual_mv shift_mv
.endc
.end
