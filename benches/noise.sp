noise: input-referred noise of nic_la from 1 MHz to 2 GHz and to 1 GHz, TIA resistors noiseless
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.4}
vdata data 0 dc 0 ac 1
xtia inp inn data 0 cm tia_model noisy=0
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include $ROOT/benches/woken.spice
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties

cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
echo "estimate: .noise at the operating point; ngspice devices are silent in transient"
noise v(outp,outn) vdata dec 20 1e6 2e9
setplot noise2
let in_uv = inoise_total * 1e6
let out_uv = onoise_total * 1e6
print in_uv out_uv

* to 1 GHz, for the low range
noise v(outp,outn) vdata dec 20 1e6 1e9
setplot noise4
let in_1g_uv = inoise_total * 1e6
print in_1g_uv
.endc
.end
