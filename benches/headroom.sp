headroom: tail and sink margins of nic_la, full-swing input at the low end of the input common-mode range
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.5}
vdata data 0 dc 0.3
xtia inp inn data 0 cm tia_model
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok la_core
.include $ROOT/benches/woken.spice
cloadp outp 0 50f
cloadn outn 0 50f

.control
set num_threads=1
echo "circuit: schematic"
op
let out4_low_v = min(v(xdut.out4p), v(xdut.out4n))
let out_low_v = min(v(outp), v(outn))
print out4_low_v out_low_v

* input tail
let m0 = (v(xdut.xchain.xin.tail) - @m.xdut.xchain.xin.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* stage 1 tail
let m1 = (v(xdut.xchain.xs1.tail) - @m.xdut.xchain.xs1.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* stage 2 tail
let m2 = (v(xdut.xchain.xs2.tail) - @m.xdut.xchain.xs2.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* stage 3 tail
let m3 = (v(xdut.xchain.xs3.tail) - @m.xdut.xchain.xs3.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* stage 4 tail
let m4 = (v(xdut.xchain.xs4.tail) - @m.xdut.xchain.xs4.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* nic 4 tails
let m5 = (v(xdut.xchain.xn4.sp) - @m.xdut.xchain.xn4.xm3.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m6 = (v(xdut.xchain.xn4.sn) - @m.xdut.xchain.xn4.xm4.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* buffer sinks
let m7 = (v(outp) - @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m8 = (v(outn) - @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* feedback tail
let m9 = (v(xdut.xoffset.fa) - @m.xdut.xoffset.xmft.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

compose margins values m0 m1 m2 m3 m4 m5 m6 m7 m8 m9
print margins
let margin_mv = vecmin(margins)
print margin_mv
.endc
.end
