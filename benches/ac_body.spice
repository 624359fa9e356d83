* ac bench circuit and analysis, shared by ac.sp and ac_cm.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4 + cm_shift}
vdata data 0 dc 0 ac 1
xtia tiap tian data 0 cm tia_model
vsensep tiap inp 0
vsensen tian inn 0
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include $ROOT/benches/woken.spice
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f

* the same macro with its chain's NICs left out, from the leaf schematics, as a
* second circuit for the datasheet's gain curve; no main figure reads it
.include $ROOT/build/benches/la_chain_nonic.spice
.include $ROOT/build/xschem/la_stage_in.spice
.include $ROOT/build/xschem/la_stage_nic.spice
xtia_nonic inp_nonic inn_nonic data 0 cm tia_model
xnonic vdd 0 inp_nonic inn_nonic outp_nonic outn_nonic en fast_nonic bias_ok_nonic hold_nonic rate_q trim_q_0 trim_q_1 trim_q_2 la_core_nonic
xwoken_nonic 0 0 vdd vdd woken_hi_nonic fast_nonic sky130_fd_sc_hd__conb_1
xokload_nonic bias_ok_nonic 0 0 vdd vdd bias_ok_b_nonic sky130_fd_sc_hd__inv_1
cw_fast_nonic fast_nonic 0 5f
cw_bias_ok_nonic bias_ok_nonic 0 5f
cloadp_nonic outp_nonic 0 50f
cloadn_nonic outn_nonic 0 50f

.control
set num_threads=1
echo "circuit: schematic"
op
print v(outp) v(outn) v(xdut.out4p) v(xdut.out4n) v(fast) v(bias_ok)
print v(outp_nonic) v(outn_nonic) v(fast_nonic) v(bias_ok_nonic)
ac dec 100 10e6 50e9
let gain = vdb(outp,outn)
meas ac gain_db find gain at=100e6
let target = gain_db - 3
meas ac fbw when gain=target cross=1 from=100e6
meas ac gain_max max gain from=100e6 to=50e9
let bw_ghz = fbw / 1e9
let peaking_db = gain_max - gain_db
let cin = imag(i(vsensep) / v(inp)) / (2 * pi * frequency)
meas ac cin_farad find cin at=1.6e9
let cin_ff = cin_farad * 1e15
print gain_db bw_ghz peaking_db cin_ff

* without the NICs
let gain_nonic = vdb(outp_nonic,outn_nonic)
meas ac gain_nonic_db find gain_nonic at=100e6
let target_nonic = gain_nonic_db - 3
meas ac fbw_nonic when gain_nonic=target_nonic cross=1 from=100e6
let bw_nonic_ghz = fbw_nonic / 1e9
print gain_nonic_db bw_nonic_ghz

set wr_singlescale
set wr_vecnames
wrdata ac.dat gain gain_nonic
.endc
