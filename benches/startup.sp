la_bias start-up with its tail load, enable step and supply ramp

.subckt tails vdd vss vbn vbir sn si
xmin din vbn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=24 ad=6.96 as=7.54 pd=54.96 ps=59.54 nrd=0.006042 nrs=0.006042
xrin vdd din vss sky130_fd_pr__res_high_po w=5.73 l=2.08
xms1 ds1 vbn sn vss sky130_fd_pr__nfet_01v8 w=38.4 l=0.5 nf=19 ad=5.861 as=5.861 pd=46.22 ps=46.22 nrd=0.007552 nrs=0.007552
xrs1 vdd ds1 vss sky130_fd_pr__res_high_po w=5.73 l=2.92
xms2 ds2 vbn sn vss sky130_fd_pr__nfet_01v8 w=30.8 l=0.5 nf=15 ad=4.764 as=4.764 pd=37.49 ps=37.49 nrd=0.009416 nrs=0.009416
xrs2 vdd ds2 vss sky130_fd_pr__res_high_po w=5.73 l=3.97
xms3 ds3 vbn sn vss sky130_fd_pr__nfet_01v8 w=24.6 l=0.5 nf=12 ad=3.567 as=4.162 pd=28.08 ps=32.76 nrd=0.01179 nrs=0.01179
xrs3 vdd ds3 vss sky130_fd_pr__res_high_po w=5.73 l=5.30
xmnic1p dnic1p vbn sn vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.02071 nrs=0.02071
xrnic1p vdd dnic1p vss sky130_fd_pr__res_high_po w=5.73 l=10.30
xmnic1n dnic1n vbn sn vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32 nrd=0.02071 nrs=0.02071
xrnic1n vdd dnic1n vss sky130_fd_pr__res_high_po w=5.73 l=10.30
xmnic2p dnic2p vbn sn vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=6 ad=1.624 as=2.165 pd=12.94 ps=17.25 nrd=0.02589 nrs=0.02589
xrnic2p vdd dnic2p vss sky130_fd_pr__res_high_po w=5.73 l=13.20
xmnic2n dnic2n vbn sn vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.5 nf=6 ad=1.624 as=2.165 pd=12.94 ps=17.25 nrd=0.02589 nrs=0.02589
xrnic2n vdd dnic2n vss sky130_fd_pr__res_high_po w=5.73 l=13.20
xmnic3p dnic3p vbn sn vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.5 nf=4 ad=1.299 as=1.949 pd=10.12 ps=15.18 nrd=0.03237 nrs=0.03237
xrnic3p vdd dnic3p vss sky130_fd_pr__res_high_po w=5.73 l=16.82
xmnic3n dnic3n vbn sn vss sky130_fd_pr__nfet_01v8 w=8.96 l=0.5 nf=4 ad=1.299 as=1.949 pd=10.12 ps=15.18 nrd=0.03237 nrs=0.03237
xrnic3n vdd dnic3n vss sky130_fd_pr__res_high_po w=5.73 l=16.82
xmnic4p dnic4p vbn sn vss sky130_fd_pr__nfet_01v8 w=7.168 l=0.5 nf=4 ad=1.039 as=1.559 pd=8.328 ps=12.49 nrd=0.04046 nrs=0.04046
xrnic4p vdd dnic4p vss sky130_fd_pr__res_high_po w=5.73 l=21.36
xmnic4n dnic4n vbn sn vss sky130_fd_pr__nfet_01v8 w=7.168 l=0.5 nf=4 ad=1.039 as=1.559 pd=8.328 ps=12.49 nrd=0.04046 nrs=0.04046
xrnic4n vdd dnic4n vss sky130_fd_pr__res_high_po w=5.73 l=21.36
xmbufp dbufp vbn sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0.01208 nrs=0.01208
xrbufp vdd dbufp vss sky130_fd_pr__res_high_po w=5.73 l=5.46
xmbufn dbufn vbn sn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0.01208 nrs=0.01208
xrbufn vdd dbufn vss sky130_fd_pr__res_high_po w=5.73 l=5.46
xmofs dofs vbn sn vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 nrd=0.04833 nrs=0.04833
xrofs vdd dofs vss sky130_fd_pr__res_high_po w=5.73 l=25.77
xms4 ds4 vbir si vss sky130_fd_pr__nfet_01v8 w=19.6 l=0.5 nf=10 ad=2.842 as=3.41 pd=22.5 ps=27 nrd=0.0148 nrs=0.0148
xrs4 vdd ds4 vss sky130_fd_pr__res_high_po w=5.73 l=6.98
cwn vbn vss 500f
cwi vbir vss 100f
.ends

* enable step at 100 ns
vsa sa 0 {vdd}
vla la 0 {vdd}
rsa sa vdda 0.5
rla la vddla 0.5
ven ena 0 pwl(0 0 100n 0 101n {vdd})
ren ena en_a 100
xbias_a vdda 0 en_a vbn_a vbir_a ok_a la_bias
xload_a vddla 0 vbn_a vbir_a sna sia tails
vsna sna 0 0
vsia sia 0 0
cok_a ok_a 0 5f

* supply ramp with enable tied high
vsb sb 0 pwl(0 0 100n 0 1100n {vdd})
rsb sb vddb 0.5
rlb sb vddlb 0.5
renb vddb en_b 100
xbias_b vddb 0 en_b vbn_b vbir_b ok_b la_bias
xload_b vddlb 0 vbn_b vbir_b snb sib tails
vsnb snb 0 0
vsib sib 0 0
cok_b ok_b 0 5f

* unit probes at a typical tail drain
vpd pd 0 0.6
xpn pd vbn_a pn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi pd vbir_a pi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpn pn 0 0
vpi pi 0 0

* copy of R_ir at the servo's node, to read its current
ercopy rc 0 xbias_a.vr 0 1
vrc rc rc1 0
xrc rc1 0 0 sky130_fd_pr__res_high_po w=0.69 l=20.17

.control
set num_threads=1
save v(en_a) v(vdda) v(vddb) v(ok_a) v(ok_b) v(vbn_a) v(vbir_a) i(vsna) i(vsia) i(vsnb) i(vsib) i(vsa) i(vsb) v(sb) i(vpn) i(vpi) v(xbias_a.vr) v(xbias_a.vref) v(xbias_a.sx) v(xbias_a.sy) i(vrc) v(xbias_b.vr) v(xbias_b.vref)
tran 0.5n 2.6u 0 0.5n
echo circuit: schematic

* final values over the last 100 ns
meas tran in_a avg i(vsna) from=2.5u to=2.6u
meas tran ir_a avg i(vsia) from=2.5u to=2.6u
meas tran in_b avg i(vsnb) from=2.5u to=2.6u
meas tran ir_b avg i(vsib) from=2.5u to=2.6u
meas tran t_ramp when v(sb)=1.6199 cross=1
meas tran vdd_end find v(vdda) at=2.59u
let half = vdd_end / 2
meas tran t_ok_a when v(ok_a)=$&half rise=1
meas tran t_ok_b when v(ok_b)=$&half rise=1
meas tran iblock avg i(vsa) from=2.5u to=2.6u
meas tran ioff avg i(vsa) from=50n to=95n
meas tran vbn_unit avg i(vpn) from=2.5u to=2.6u
meas tran vbir_unit avg i(vpi) from=2.5u to=2.6u
meas tran i_rir avg i(vrc) from=2.5u to=2.6u
meas tran v_rir avg v(xbias_a.vr) from=2.5u to=2.6u
meas tran v_ref avg v(xbias_a.vref) from=2.5u to=2.6u

* last time outside the 10% band, per line and case
let late = time gt 100n
let out_na = (abs(i(vsna) - in_a) gt 0.1 * in_a) * late
let out_ia = (abs(i(vsia) - ir_a) gt 0.1 * ir_a) * late
let out_nb = (abs(i(vsnb) - in_b) gt 0.1 * in_b) * late
let out_ib = (abs(i(vsib) - ir_b) gt 0.1 * ir_b) * late
let settle_en_ns = (vecmax(time * (out_na + out_ia gt 0)) - 100n) * 1e9
let settle_ramp_raw = (vecmax(time * (out_nb + out_ib gt 0)) - t_ramp) * 1e9
let settle_ramp_ns = settle_ramp_raw * (settle_ramp_raw gt 0) + 0
let settle_ns = vecmax(settle_en_ns) * (settle_en_ns ge settle_ramp_ns) + vecmax(settle_ramp_ns) * (settle_ramp_ns gt settle_en_ns)
print settle_en_ns settle_ramp_ns settle_ns

* constant-I.R branch: overshoot and undershoot after the first entry into the band
let ia = i(vsia)
let after_a = time gt (100n + settle_en_ns * 1e-9)
let ir_over_en_pct = (vecmax(ia * (time gt 100n)) / ir_a - 1) * 100
let ir_over_ramp_pct = (vecmax(i(vsib) * (time gt t_ramp)) / ir_b - 1) * 100
print ir_over_en_pct ir_over_ramp_pct

* bias_ok against the bias current
meas tran in_at_ok find i(vsna) at=t_ok_a
meas tran ir_at_ok find i(vsia) at=t_ok_a
let ok_en_ns = (t_ok_a - 100n) * 1e9
let ok_ramp_ns = (t_ok_b - t_ramp) * 1e9
let ok_vbn_pct = in_at_ok / in_a * 100
let ok_vbir_pct = ir_at_ok / ir_a * 100
print ok_en_ns ok_ramp_ns ok_vbn_pct ok_vbir_pct

let block_ua = -iblock * 1e6
let down_na = -ioff * 1e9
let vbn_unit_ua = vbn_unit * 1e6
let vbir_unit_ua = vbir_unit * 1e6
let last = length(time) - 1
let vbn_v = v(vbn_a)[last]
let kick_gate_v = v(xbias_a.sx)[last]
let kick_latch_v = v(xbias_a.sy)[last]
let vbir_v = v(vbir_a)[last]
let vbir_ratio = vbir_unit / i_rir
let rir_drop_ratio = v_rir / vdd_end
let ref_ratio = v_ref / vdd_end
let vbir_error_pct = (vbir_unit * v_rir / (0.27 * vdd_end * i_rir) - 1) * 100
print block_ua down_na vbn_unit_ua vbir_unit_ua vbir_error_pct vbir_ratio rir_drop_ratio ref_ratio vbn_v vbir_v kick_gate_v kick_latch_v
.endc
.end
