* ac bench circuit and analysis, shared by ac.sp and ac_cm.sp

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4 + cm_shift}
vdata data 0 dc 0 ac 1
xtia tiap tian data 0 cm tia_model
vsensep tiap inp 0
vsensen tian inn 0
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold la_core
.include $ROOT/benches/woken.spice
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
echo "circuit: schematic"
op
print v(outp) v(outn) v(xdut.out4p) v(xdut.out4n) v(fast) v(bias_ok)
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
.endc
