bias_trip: supply at which bias_ok rises, la_bias alone with enable high
vdd vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vdd vbn vbir bias_ok hold la_bias
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
dc vdd 0 2.0 2m
let half = v(vdd) / 2
meas dc trip_v when v(bias_ok)=half rise=1 from=0.3
let trip_margin_mv = (1.62 - trip_v) * 1e3
print trip_v trip_margin_mv
.endc
.end
