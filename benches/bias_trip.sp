bias_trip: supply at which bias_ok rises on a slow supply ramp, la_bias alone with enable high

.param rate=1 trim=4

vdd vdd 0 pwl(0 0 100u {vdd} 110u {vdd})
vss vss 0 0
xbias vdd vss vdd vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

* unit probes at a typical tail drain, for the lines' current at the end of the ramp
vpd pd 0 0.6
xpn pd vbn pn 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xpi pd vbir pi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
vpn pn 0 0
vpi pi 0 0

* a transient ramp, not a dc sweep: the sweep through the detector's
* hysteresis read the trip 0.15 to 0.33 V low. A 20 us ramp lagged the trip
* by about 0.14 V at ss_cold. The supply is held at the end, so that a trip
* past the ramp still reads as a trip at vdd, with no margin.
.option method=gear

.control
set num_threads=1
save v(vdd) v(bias_ok) i(vpn) i(vpi)
tran 5n 110u 0 100n
let half = v(vdd) / 2
let start = 100e-6 * 0.3 / v(vdd)[length(v(vdd)) - 1]
meas tran trip_time when v(bias_ok)=half rise=1 from=$&start
meas tran trip_v find v(vdd) at=trip_time
let trip_margin_mv = (1.62 - trip_v) * 1e3
print trip_v trip_margin_mv
let last = length(v(vdd)) - 1
let vbn_unit_ua = i(vpn)[last] * 1e6
let vbir_unit_ua = i(vpi)[last] * 1e6
print vbn_unit_ua vbir_unit_ua
.endc
.end
