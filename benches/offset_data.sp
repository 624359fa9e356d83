offset_data: offset loop gain and residual input offset under PRBS7 data, loop broken at the feedback pair gates
.include $ROOT/spice/la_chain.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/prbs7.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vfast fast 0 0

* tia model: prbs7 plus a differential offset; the control block sets the
* amplitude
vcm cm 0 {vdd - 0.4}
edata dsum doff data 0 0.3
voff doff 0 dc 0
xtia inp inn dsum 0 cm tia_model

xchain vdd vss inp inn senp senn fbp fbn vbn vbt vbir rate_q rate_b la_chain
xbuf vdd vss senp senn outp outn vbt en rate_q la_outbuf
cload_p outp 0 50f
cload_n outn 0 50f
xloop vdd vss senp senn lpp lpn gp gn fbp fbn vbn fast rate_q la_offset
xbias vdd vss en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xrate_b rate_q 0 0 vdd vdd rate_b sky130_fd_sc_hd__inv_1
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

* loop break: closed for the operating point, then the gates are held by
* vhold at their closed-loop values (slopes, data) or at their common mode
* (raw offset)
rbreak_p lpp gp 1
rbreak_n lpn gn 1
rhold_p gp hold_p 1e12
rhold_n gn hold_n 1e12
vhold_p hold_p 0 dc 0 ac 0
vhold_n hold_n 0 dc 0 ac 0

.control
set num_threads=1
save senp senn lpp lpn gp gn

op
let gate_p = v(gp)
let gate_n = v(gn)
let gate_cm = (gate_p + gate_n) / 2
set gate_p = "$&gate_p"
set gate_n = "$&gate_n"
set gate_cm = "$&gate_cm"
alter rbreak_p = 1e12
alter rbreak_n = 1e12
alter rhold_p = 1
alter rhold_n = 1
alter vhold_p dc = $gate_p
alter vhold_n dc = $gate_n

* idle loop gain, normal mode
alter vhold_p acmag = 0.5
alter vhold_n acmag = -0.5
ac lin 1 10 10
let t_idle = -real((v(lpp) - v(lpn)) / (v(gp) - v(gn)))
let slope_gate = real((v(senp) - v(senn)) / (v(gp) - v(gn)))
set t_idle = "$&t_idle"
set slope_gate = "$&slope_gate"
alter vhold_p acmag = 0
alter vhold_n acmag = 0

* idle slope of the sensed output per volt of input offset
dc voff -0.1m 0.1m 0.1m
let vd = v(senp) - v(senn)
let slope_idle = (vd[2] - vd[0]) / 0.2m
let idle_mean = (vd[2] + vd[0]) / 2
let gate_diff = $gate_p - $gate_n
let null_guess = -(vd[1] - ($slope_gate) * gate_diff) / slope_idle
set slope_idle = "$&slope_idle"
set idle_mean = "$&idle_mean"
set null_v = "$&null_guess"

* data from 0.5 ns, offset +2 mV for the first measured pattern and -2 mV
* for the second; each window is one whole pattern after the chain has settled.
* Steps of up to 40 ps read the window means within 1% of 20 ps steps.
let bits = @vdata[coeffs]
let index = vector(length(bits))
let even = 1 - (index - 2 * floor(index / 2))
let shifted = bits - 1.0995u * even
alter @vdata[pwl] = shifted
alter @voff[pwl] = [ 0 2m 55.5n 2m 55.6n -2m 200n -2m ]

* both amplitudes in one run, so that the operating point, the loop gain and
* the raw offset below are found once
foreach amplitude 40 300
  alter @edata[gain] = $amplitude * 1m
  tran 40p 111.4n 0 40p
  let vd = v(senp) - v(senn)
* a failed measure keeps the last amplitude's value, so none is left to keep
  unlet data_high data_low
  meas tran data_high avg vd from=4.5n to=55.3n
  meas tran data_low avg vd from=60.6n to=111.4n
  let slope_data = (data_high - data_low) / 4m
  let reduction = $slope_idle / slope_data
  let t_data = $t_idle / reduction

* input offset that the closed loop adds under data to null the sensed mean;
* pattern imbalance and mismatch of the limited levels set it. The windows sit
* around the idle closed-loop offset, idle_mean / slope_idle, which is taken
* out so that the raw offset is not counted twice.
  let data_mean = (data_high + data_low) / 2 - $idle_mean / reduction
  let shift = -data_mean / slope_data
  let shift_mv = shift * t_data / (1 + t_data) * 1e3
  set t_data_$amplitude = "$&t_data"
  set shift_mv_$amplitude = "$&shift_mv"
  print slope_data reduction data_mean
end

* raw input offset: both gates at their common mode, the input offset that
* nulls the sensed output found by newton steps from the linear estimate; a
* dc sweep costs over a minute at ss_cold, with gmin stepping at every point
alter vhold_p dc = $gate_cm
alter vhold_n dc = $gate_cm
repeat 8
  alter voff dc = $null_v
  op
  let vd = v(senp) - v(senn)
  let null_v = ($null_v) - vd / $slope_idle
  set null_v = "$&null_v"
  set null_error = "$&vd"
  if abs(vd) < 10u
    break
  end
end
if abs($null_error) > 100u
  echo "error: no null of the sensed output found, last $null_error V"
  quit 1
end
let raw_mv = -$null_v * 1e3
let t_idle = $t_idle
let t_data_40 = $t_data_40
let t_data_300 = $t_data_300
let shift_40_mv = $shift_mv_40
let shift_300_mv = $shift_mv_300
let residual_40_mv = abs(raw_mv) / (1 + t_data_40) + abs(shift_40_mv)
let residual_300_mv = abs(raw_mv) / (1 + t_data_300) + abs(shift_300_mv)
let residual_mv = (residual_40_mv gt residual_300_mv) * residual_40_mv + (residual_40_mv le residual_300_mv) * residual_300_mv
print t_idle t_data_40 t_data_300 raw_mv shift_40_mv shift_300_mv residual_40_mv residual_300_mv residual_mv
.endc
.end
