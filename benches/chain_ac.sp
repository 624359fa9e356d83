chain_ac: gain and bandwidth of la_chain alone, TIA model at its input, buffer input at its output
.include $ROOT/spice/la_chain.spice
.include $ROOT/build/xschem/la_bias.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4}
vdata data 0 dc 0 ac 1
xtia inp inn data 0 cm tia_model
ven en 0 {vdd}
xbias vdd 0 en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
xchain vdd 0 inp inn outp outn fbp fbn vbn vbt vbir rate_q rate_b la_chain
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xrate_b rate_q 0 0 vdd vdd rate_b sky130_fd_sc_hd__inv_1

* buffer input: la_outbuf with its 50 fF loads takes 16.8 fF a side at 1.6 GHz at tt
* and 17.2 fF at ss_cold, the largest of the four corners, behind the schematic chain
cbufp outp 0 18f
cbufn outn 0 18f

.control
set num_threads=1
op
ac dec 100 10e6 50e9
let gain = vdb(outp, outn)
meas ac gain_db find gain at=100e6
let target = gain_db - 3
meas ac fbw when gain=target cross=1 from=100e6
let bw_ghz = fbw / 1e9
print gain_db bw_ghz
.endc
.end
