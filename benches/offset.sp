offset: residual input offset of nic_la with the offset loop closed
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
vdata data 0 dc 0 ac 1
xtia inp inn data 0 cm tia_model
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include $ROOT/benches/woken.spice
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties

cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
op
let out_mv = (v(outp) - v(outn)) * 1e3
let out4_mv = (v(xdut.out4p) - v(xdut.out4n)) * 1e3
print out_mv out4_mv
set dc_mv = "$&out_mv"
ac lin 1 100e6 100e6
let gain_lin = mag(v(outp) - v(outn))
let residual_mv = abs($dc_mv) / gain_lin
print gain_lin residual_mv
.endc
.end
