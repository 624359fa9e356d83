offset loop return ratio, broken at the feedback pair gates
.include $ROOT/spice/la_chain.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vfast fast 0 0

* tia model, no differential input
vcm cm 0 {vdd-0.4}
rtp cm inp 200
rtn cm inn 200
ctp inp 0 250f
ctn inn 0 250f

xchain vdd vss inp inn senp senn fbp fbn vbn vbt vbir rate_q rate_b la_chain
xbuf vdd vss senp senn outp outn vbt en rate_q la_outbuf
cload_p outp 0 50f
cload_n outn 0 50f
xloop vdd vss senp senn lpp lpn gp gn fbp fbn vbn fast rate_q la_offset
xbias vdd vss en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xrate_b rate_q 0 0 vdd vdd rate_b sky130_fd_sc_hd__inv_1

* loop break: closed at dc, differential test signal through the capacitors
lbreak_p lpp gp 1e9
lbreak_n lpn gn 1e9
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac -0.5
cinj_p test_p gp 1
cinj_n test_n gn 1

.control
set num_threads=1
save lpp lpn gp gn xloop.fa

op
let tail_vds = v(xloop.fa)
let tail_vdsat = @m.xloop.xmft.msky130_fd_pr__nfet_01v8[vdsat]
print tail_vds tail_vdsat

* normal mode
ac dec 20 1 1e10
let ratio = -(v(lpp)-v(lpn))/(v(gp)-v(gn))
let ratio_db = db(ratio)
let ratio_deg = 180/pi*cph(ratio)
meas ac t_normal_db find ratio_db at=10
meas ac ugf_normal when ratio_db=0
meas ac phase_normal find ratio_deg at=ugf_normal
let loop_gain_normal = 10^(t_normal_db/20)
let ugf_normal_mhz = ugf_normal/1e6
let pm_normal_deg = 180 + phase_normal
print loop_gain_normal ugf_normal_mhz pm_normal_deg

* fast settle
let vsup = @vdd[dc]
alter vfast dc = $&vsup
ac dec 20 1 1e10
let ratio = -(v(lpp)-v(lpn))/(v(gp)-v(gn))
let ratio_db = db(ratio)
let ratio_deg = 180/pi*cph(ratio)
meas ac t_fast_db find ratio_db at=10
meas ac ugf_fast when ratio_db=0
meas ac phase_fast find ratio_deg at=ugf_fast
let loop_gain_fast = 10^(t_fast_db/20)
let ugf_fast_mhz = ugf_fast/1e6
let pm_fast_deg = 180 + phase_fast
print loop_gain_fast ugf_fast_mhz pm_fast_deg

let pm_deg = pm_fast_deg
if ac1.pm_normal_deg < pm_fast_deg
  let pm_deg = ac1.pm_normal_deg
end
print pm_deg
.endc
.end
