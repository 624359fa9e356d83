startup: la_bias start-up under its real loads, supply ramps and enable step
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

* whole circuit: 10 us supply ramp with enable high, then enable low from
* 10.6 us to 11.2 us and an enable step at 11.2 us; the clock and the TIA common
* mode follow the supply, and ready drives a kit inverter as the CDR input does
vsa sa 0 pwl(0 0 100n 0 10.1u {vdd})
rsa sa vdda 0.5
bcma cma 0 v = max(v(vdda) - 0.4, 0)
vdata data 0 0
xtia_a inpa inna data 0 cma tia_model
ven gate 0 pwl(0 1 10.6u 1 10.601u 0 11.2u 0 11.201u 1)
bena ena 0 v = v(gate) * v(vdda)
rena ena en_a 50
vclk clks 0 pulse(0 1 10n 100p 100p 9.9n 20n)
bclk clkr 0 v = v(clks) * v(vdda)
rclk clkr clk_a 50
xdut_a vdda 0 inpa inna outpa outna en_a clk_a ready_a rate_a trim_a0 trim_a1 trim_a2 nic_la
.include $ROOT/benches/range.spice
xrange_a vdda 0 rate_a trim_a0 trim_a1 trim_a2 range_ties
xreadyload_a ready_a 0 0 vdda vdda readyb_a sky130_fd_sc_hd__inv_1
cloadpa outpa 0 50f
cloadna outna 0 50f

* 1 us supply ramp with enable high; a tie cell holds fast high as the
* sequencer does in reset, and bias_ok drives a kit inverter
vsb sb 0 pwl(0 0 100n 0 1100n {vdd})
rsb sb vddb 0.5
bcmb cmb 0 v = max(v(vddb) - 0.4, 0)
xtia_b inpb innb data 0 cmb tia_model
renb vddb en_b 100
xcore_b vddb 0 inpb innb outpb outnb en_b fast_b ok_b hold_b rate_b trim_b0 trim_b1 trim_b2 la_core
xrange_b vddb 0 rate_b trim_b0 trim_b1 trim_b2 range_ties
xfast_b 0 0 vddb vddb fast_b lo_b sky130_fd_sc_hd__conb_1
xokload_b ok_b 0 0 vddb vddb okb_b sky130_fd_sc_hd__inv_1
cok_b ok_b 0 5f
cloadpb outpb 0 50f
cloadnb outnb 0 50f

* unit probes at a typical tail drain
vpd pd 0 0.6
xpna pd xdut_a.xcore.vbn pna 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpia pd xdut_a.xcore.vbir pia 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpnb pd xcore_b.vbn pnb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpib pd xcore_b.vbir pib 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpta pd xdut_a.xcore.vbt pta 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xptb pd xcore_b.vbt ptb 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpna pna 0 0
vpia pia 0 0
vpnb pnb 0 0
vpib pib 0 0
vpta pta 0 0
vptb ptb 0 0

* copy of R_ir at the servo's node, to read its current; the second segment
* is shorted at 2.5 Gb/s
ercopy rc 0 xdut_a.xcore.xbias.vr 0 1
vrc rc rc1 0
xrc rc1 rc2 0 sky130_fd_pr__res_high_po w=0.69 l=20.17
xrc2 rc2 0 0 sky130_fd_pr__res_high_po w=0.69 l=20.17
rrc_short rc2 0 {rate == 1 ? 1e-3 : 1e12}

* step control: the charge of this capacitor holds the time step near 1 ns
* while the fast ramp and the enable step settle; elsewhere steps of up to
* 10 ns are allowed
bstep tick 0 v = (time < 1.5u || (time > 11.2u && time < 11.7u)) ? sin(6.2832 * 125e6 * time) : 0
cstep tick 0 10f

* KLU gives the same figures as the default solver, 17 to 25% faster
.option method=gear klu

.control
set num_threads=1
save v(vdda) v(xdut_a.bias_ok) v(ready_a) i(vpna) i(vpia) i(vpta) v(xdut_a.xcore.xbias.vr)
save v(xdut_a.xcore.xbias.vref) v(xdut_a.xcore.xbias.vt) v(xdut_a.xcore.xbias.sx) v(xdut_a.xcore.xbias.sy) v(xdut_a.xcore.vbn) v(xdut_a.xcore.vbir) i(vrc)
save v(sb) v(vddb) v(ok_b) i(vpnb) i(vpib) i(vptb)
tran 1n 12.2u 0 10n

* final values over the last 100 ns of the slow ramp and of the run
meas tran in_s avg i(vpna) from=10.5u to=10.6u
meas tran ir_s avg i(vpia) from=10.5u to=10.6u
meas tran it_s avg i(vpta) from=10.5u to=10.6u
meas tran in_a avg i(vpna) from=12.1u to=12.2u
meas tran ir_a avg i(vpia) from=12.1u to=12.2u
meas tran it_a avg i(vpta) from=12.1u to=12.2u
meas tran in_b avg i(vpnb) from=12.1u to=12.2u
meas tran ir_b avg i(vpib) from=12.1u to=12.2u
meas tran it_b avg i(vptb) from=12.1u to=12.2u
meas tran t_ramp when v(sb)=1.6199 cross=1
meas tran vdd_end find v(vdda) at=12.19u
let half = vdd_end / 2
let ok_rel_a = v(xdut_a.bias_ok) - half
meas tran t_ok_a when ok_rel_a=0 rise=last
meas tran t_ok_b when v(ok_b)=$&half rise=last
meas tran vbn_unit avg i(vpna) from=12.1u to=12.2u
meas tran vbir_unit avg i(vpia) from=12.1u to=12.2u
meas tran vbt_unit avg i(vpta) from=12.1u to=12.2u
meas tran i_rir avg i(vrc) from=12.1u to=12.2u
meas tran v_rir avg v(xdut_a.xcore.xbias.vr) from=12.1u to=12.2u
meas tran v_ref avg v(xdut_a.xcore.xbias.vref) from=12.1u to=12.2u
meas tran v_t avg v(xdut_a.xcore.xbias.vt) from=12.1u to=12.2u

* last time outside the 10% band, per line and case
let late = time gt 11.2u
let out_na = (abs(i(vpna) - in_a) gt 0.1 * in_a) * late
let out_ia = (abs(i(vpia) - ir_a) gt 0.1 * ir_a) * late
let out_ta = (abs(i(vpta) - it_a) gt 0.1 * it_a) * late
let out_nb = (abs(i(vpnb) - in_b) gt 0.1 * in_b) * (time gt 100n)
let out_ib = (abs(i(vpib) - ir_b) gt 0.1 * ir_b) * (time gt 100n)
let out_tb = (abs(i(vptb) - it_b) gt 0.1 * it_b) * (time gt 100n)
let settle_en_ns = (vecmax(time * (out_na + out_ia + out_ta gt 0)) - 11.2u) * 1e9
let settle_ramp_raw = (vecmax(time * (out_nb + out_ib + out_tb gt 0)) - t_ramp) * 1e9
let settle_ramp_ns = settle_ramp_raw * (settle_ramp_raw gt 0) + 0
let settle_ns = vecmax(settle_en_ns) * (settle_en_ns ge settle_ramp_ns) + vecmax(settle_ramp_ns) * (settle_ramp_ns gt settle_en_ns)
print settle_en_ns settle_ramp_ns settle_ns

* constant-I.R branch: overshoot after enable and after the fast ramp
let ir_over_en_pct = (vecmax(i(vpia) * late) / ir_a - 1) * 100
let ir_over_ramp_pct = (vecmax(i(vpib) * (time gt t_ramp)) / ir_b - 1) * 100
print ir_over_en_pct ir_over_ramp_pct

* bias_ok against the bias current after the enable step; the trip is the
* lower of the two lines that the detector compares against the core. vbt is
* printed on its own: in the low range at trim 0 its five fingers charge the
* tails' gates later than vbn, and the sequencer's count covers that
meas tran in_at_ok find i(vpna) at=t_ok_a
meas tran ir_at_ok find i(vpia) at=t_ok_a
meas tran it_at_ok find i(vpta) at=t_ok_a
let ok_en_ns = (t_ok_a - 11.2u) * 1e9
let ok_ramp_ns = (t_ok_b - t_ramp) * 1e9
let ok_vbn_pct = in_at_ok / in_a * 100
let ok_vbir_pct = ir_at_ok / ir_a * 100
let ok_vbt_pct = it_at_ok / it_a * 100
let trip_fraction = (ok_vbn_pct lt ok_vbir_pct) * ok_vbn_pct / 100 + (ok_vbn_pct ge ok_vbir_pct) * ok_vbir_pct / 100
print ok_en_ns ok_ramp_ns ok_vbn_pct ok_vbir_pct ok_vbt_pct trip_fraction

let vbn_unit_ua = vbn_unit * 1e6
let vbir_unit_ua = vbir_unit * 1e6
let vbt_unit_ua = vbt_unit * 1e6
let last = length(time) - 1
let vbn_v = v(xdut_a.xcore.vbn)[last]
let kick_gate_v = v(xdut_a.xcore.xbias.sx)[last]
let kick_latch_v = v(xdut_a.xcore.xbias.sy)[last]
let vbir_v = v(xdut_a.xcore.vbir)[last]
let vbir_ratio = vbir_unit / i_rir
let rir_drop_ratio = v_rir / vdd_end
let ref_ratio = v_ref / v_t
let vbir_error_pct = (vbir_unit * v_rir / (v_ref * i_rir) - 1) * 100
print vbn_unit_ua vbt_unit_ua vbir_unit_ua vbir_error_pct vbir_ratio rir_drop_ratio ref_ratio vbn_v vbir_v kick_gate_v kick_latch_v

* slow ramp: the first bias_ok rise against the bias current
let ok_rel_s = v(xdut_a.bias_ok) - 0.5 * v(vdda)
meas tran t_06 when v(vdda)=0.6 cross=1
meas tran t_ok_s when ok_rel_s=0 rise=1 from=$&t_06 to=10.6u
meas tran in_at_ok_s find i(vpna) at=t_ok_s
meas tran ir_at_ok_s find i(vpia) at=t_ok_s
meas tran it_at_ok_s find i(vpta) at=t_ok_s
meas tran vdd_at_ok_s find v(vdda) at=t_ok_s
let trip_vbn_ramp = in_at_ok_s / in_s
let trip_vbir_ramp = ir_at_ok_s / ir_s
let trip_vbt_ramp = it_at_ok_s / it_s
let trip_fraction_ramp = (trip_vbn_ramp lt trip_vbir_ramp) * trip_vbn_ramp + (trip_vbn_ramp ge trip_vbir_ramp) * trip_vbir_ramp
print trip_vbn_ramp trip_vbir_ramp trip_vbt_ramp trip_fraction_ramp

* slow ramp record for the false-ready count
let vdd_slow = v(vdda)
let ready_slow = v(ready_a)
let vbn_slow = i(vpna)
let vbir_slow = i(vpia)
let vbt_slow = i(vpta)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd_slow ready_slow vbn_slow vbir_slow vbt_slow
.endc
.end
