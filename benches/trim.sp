trim: the low range's bias trim, vbt against its 2.5 Gb/s value at the eight codes, la_bias with its real load
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.4}
vdata data 0 0
ven en 0 {vdd}
vpd pd 0 0.6

* one analog core in the woken state, with unit probes on vbt and vbn at a
* typical tail drain
.subckt trim_case vdd en cm data pd probe_t probe_n rate trim_0 trim_1 trim_2
xtia inp inn data 0 cm tia_model
xcore vdd 0 inp inn outp outn en fast bias_ok hold rate trim_0 trim_1 trim_2 la_core
xwoken 0 0 vdd vdd woken_hi fast sky130_fd_sc_hd__conb_1
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1
cw_fast fast 0 5f
cw_bias_ok bias_ok 0 5f
cloadp outp 0 50f
cloadn outn 0 50f
xprobe_t pd xcore.vbt probe_t 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xprobe_n pd xcore.vbn probe_n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends trim_case

* the eight low-range codes and 2.5 Gb/s, each from its own tie cell
xtie_c0 0 0 vdd vdd hi_c0 lo_c0 sky130_fd_sc_hd__conb_1
xcase_c0 vdd en cm data pd pt_c0 pn_c0 lo_c0 lo_c0 lo_c0 lo_c0 trim_case
xtie_c1 0 0 vdd vdd hi_c1 lo_c1 sky130_fd_sc_hd__conb_1
xcase_c1 vdd en cm data pd pt_c1 pn_c1 lo_c1 hi_c1 lo_c1 lo_c1 trim_case
xtie_c2 0 0 vdd vdd hi_c2 lo_c2 sky130_fd_sc_hd__conb_1
xcase_c2 vdd en cm data pd pt_c2 pn_c2 lo_c2 lo_c2 hi_c2 lo_c2 trim_case
xtie_c3 0 0 vdd vdd hi_c3 lo_c3 sky130_fd_sc_hd__conb_1
xcase_c3 vdd en cm data pd pt_c3 pn_c3 lo_c3 hi_c3 hi_c3 lo_c3 trim_case
xtie_c4 0 0 vdd vdd hi_c4 lo_c4 sky130_fd_sc_hd__conb_1
xcase_c4 vdd en cm data pd pt_c4 pn_c4 lo_c4 lo_c4 lo_c4 hi_c4 trim_case
xtie_c5 0 0 vdd vdd hi_c5 lo_c5 sky130_fd_sc_hd__conb_1
xcase_c5 vdd en cm data pd pt_c5 pn_c5 lo_c5 hi_c5 lo_c5 hi_c5 trim_case
xtie_c6 0 0 vdd vdd hi_c6 lo_c6 sky130_fd_sc_hd__conb_1
xcase_c6 vdd en cm data pd pt_c6 pn_c6 lo_c6 lo_c6 hi_c6 hi_c6 trim_case
xtie_c7 0 0 vdd vdd hi_c7 lo_c7 sky130_fd_sc_hd__conb_1
xcase_c7 vdd en cm data pd pt_c7 pn_c7 lo_c7 hi_c7 hi_c7 hi_c7 trim_case
xtie_high 0 0 vdd vdd hi_high lo_high sky130_fd_sc_hd__conb_1
xcase_high vdd en cm data pd pt_high pn_high hi_high lo_high lo_high hi_high trim_case

vpt_c0 pt_c0 0 0
vpt_c1 pt_c1 0 0
vpt_c2 pt_c2 0 0
vpt_c3 pt_c3 0 0
vpt_c4 pt_c4 0 0
vpt_c5 pt_c5 0 0
vpt_c6 pt_c6 0 0
vpt_c7 pt_c7 0 0
vpt_high pt_high 0 0
vpn_c0 pn_c0 0 0
vpn_c1 pn_c1 0 0
vpn_c2 pn_c2 0 0
vpn_c3 pn_c3 0 0
vpn_c4 pn_c4 0 0
vpn_c5 pn_c5 0 0
vpn_c6 pn_c6 0 0
vpn_c7 pn_c7 0 0
vpn_high pn_high 0 0

.control
set num_threads=1
op

* every case must sit at one core operating point: vbn follows neither the
* range nor the trim, so a case whose vbn unit is off by 1% or more did not
* start or found another operating point, and no figure is printed
let unit_n = i(vpn_high)
let spread = vector(8)
let spread[0] = abs(i(vpn_c0) / unit_n - 1)
let spread[1] = abs(i(vpn_c1) / unit_n - 1)
let spread[2] = abs(i(vpn_c2) / unit_n - 1)
let spread[3] = abs(i(vpn_c3) / unit_n - 1)
let spread[4] = abs(i(vpn_c4) / unit_n - 1)
let spread[5] = abs(i(vpn_c5) / unit_n - 1)
let spread[6] = abs(i(vpn_c6) / unit_n - 1)
let spread[7] = abs(i(vpn_c7) / unit_n - 1)
let worst_n = vecmax(spread)
let unit_n_ua = unit_n * 1e6
let unit_t_ua = i(vpt_high) * 1e6
echo "units at 2.5 Gb/s: vbn $&unit_n_ua uA, vbt $&unit_t_ua uA; vbn spread over the cases $&worst_n"

if worst_n ge 0.01 or unit_n_ua lt 5
  echo "trim: error: the cases do not share one bias operating point, no figure printed"
else
  let unit_t = i(vpt_high)
  let f = vector(8)
  let f[0] = i(vpt_c0) / unit_t
  let f[1] = i(vpt_c1) / unit_t
  let f[2] = i(vpt_c2) / unit_t
  let f[3] = i(vpt_c3) / unit_t
  let f[4] = i(vpt_c4) / unit_t
  let f[5] = i(vpt_c5) / unit_t
  let f[6] = i(vpt_c6) / unit_t
  let f[7] = i(vpt_c7) / unit_t
  let f_0 = f[0]
  let f_1 = f[1]
  let f_2 = f[2]
  let f_3 = f[3]
  let f_4 = f[4]
  let f_5 = f[5]
  let f_6 = f[6]
  let f_7 = f[7]
  print f_0 f_1 f_2 f_3 f_4 f_5 f_6 f_7

  * steps between neighbouring codes, and the span: code 0 at most 0.35,
  * code 7 at least 0.65
  let step = f[1,7] - f[0,6]
  let steps_down = mean(step lt 0) * length(step)
  let step_max = vecmax(abs(step))
  let ends = vector(2)
  let ends[0] = 0.35 - f[0]
  let ends[1] = f[7] - 0.65
  let span_margin = vecmin(ends)
  print steps_down step_max span_margin
end
.endc
.end
