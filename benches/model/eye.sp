model eye: chain, buffer and loop from their operating point, PRBS7 from the first step
.include "@header@"
.include "@netlist@"
.include "@root@/spice/nic_la.spice"
.include "@root@/benches/tia_model.spice"

.param rate=@rate@ trim=@trim@
.include "data.spice"

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4}
xtia inp inn data 0 cm tia_model gain={vin}
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include "@root@/benches/woken.spice"
.include "@root@/benches/range.spice"
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f

* the link bench's step control: about 10 ps from the first bit on
vstep tick 0 sin(0 1 12.5g @start@)
cstep tick 0 10f

.option method=gear

.control
set num_threads=1
save v(outp) v(outn)
tran 10p @stop@ 0 1n
let dout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata eye.dat dout
.endc
.end
