model blocks: ac at the chain's inner nodes, offset and noise of la_core, loop in normal mode
.include "@header@"
.include "@netlist@"
.include "@root@/spice/nic_la.spice"
.include "@root@/benches/tia_model.spice"

.param rate=@rate@ trim=@trim@

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4}
vdata data 0 dc 0 ac 1
xtia tiap tian data 0 cm tia_model noisy=0
vsensep tiap inp 0
vsensen tian inn 0
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include "@root@/benches/woken.spice"
.include "@root@/benches/range.spice"
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output offset at rest, for the offset bench's figure
op
let out_mv = (v(outp) - v(outn)) * 1e3
print out_mv

* every node against the open-circuit input
ac dec 40 10e6 100e9
let in_h = v(inp) - v(inn)
let fb_h = v(xdut.fbp) - v(xdut.fbn)
let s1_h = v(xdut.xchain.outp1) - v(xdut.xchain.outn1)
let s2_h = v(xdut.xchain.outp2) - v(xdut.xchain.outn2)
let s3_h = v(xdut.xchain.outp3) - v(xdut.xchain.outn3)
let s4_h = v(xdut.out4p) - v(xdut.out4n)
let out_h = v(outp) - v(outn)
let in_re = real(in_h)
let in_im = imag(in_h)
let fb_re = real(fb_h)
let fb_im = imag(fb_h)
let s1_re = real(s1_h)
let s1_im = imag(s1_h)
let s2_re = real(s2_h)
let s2_im = imag(s2_h)
let s3_re = real(s3_h)
let s3_im = imag(s3_h)
let s4_re = real(s4_h)
let s4_im = imag(s4_h)
let out_re = real(out_h)
let out_im = imag(out_h)
let cin = real(imag(i(vsensep) / v(inp)) / (2 * pi * frequency))
wrdata ac.dat in_re in_im fb_re fb_im s1_re s1_im s2_re s2_im s3_re s3_im s4_re s4_im out_re out_im cin

* input-referred noise, tia resistors noiseless
noise v(outp,outn) vdata dec 200 1e6 2e9
setplot noise1
let in_density = inoise_spectrum
wrdata noise.dat in_density
setplot noise2
let in_total = inoise_total
print in_total
.endc
.end
