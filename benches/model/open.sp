model open: offset loop return ratio, raw input offset and dc transfer of every stage
.include "@header@"
.include "@netlist@"
.include "@root@/benches/tia_model.spice"

.param rate=@rate@ trim=@trim@

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vfast fast 0 0

* tia model, differential input from voff alone
vcm cm 0 {vdd - 0.4}
voff doff 0 dc 0 pwl(0 0 1 0)
xtia inp inn doff 0 cm tia_model

xchain vdd vss inp inn senp senn fbp fbn vbn vbt vbir rate_q rate_b la_chain
xbuf vdd vss senp senn outp outn vbt en rate_q la_outbuf
cload_p outp 0 50f
cload_n outn 0 50f
xloop vdd vss senp senn lpp lpn gp gn fbp fbn vbn fast rate_q la_offset
xbias vdd vss en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
.include "@root@/benches/range.spice"
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xrate_b rate_q 0 0 vdd vdd rate_b sky130_fd_sc_hd__inv_1
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1

* loop break: closed at dc through rbreak and lbreak for the operating point,
* driven through cinj for the return ratio, then opened by rbreak with the
* gates held by vhold_p and its mirror ehold_n about vhcm
rbreak_p lpp mp 1
rbreak_n lpn mn 1
lbreak_p mp gp 1e9
lbreak_n mn gn 1e9
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac -0.5
cinj_p test_p gp 1
cinj_n test_n gn 1
rhold_p gp hold_p 1e12
rhold_n gn hold_n 1e12
vhold_p hold_p 0 dc 0 pwl(0 0 1 0)
vhcm hcm 0 dc 0
ehold_n hold_n hcm hold_p hcm -1

.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save inp inn fbp fbn xchain.outp1 xchain.outn1 xchain.outp2 xchain.outn2 xchain.outp3 xchain.outn3 senp senn outp outn lpp lpn gp gn

* closed loop at rest
op
let gate_p = v(gp)
let gate_cm = (v(gp) + v(gn)) / 2
let closed_gate = v(gp) - v(gn)
let closed_sense = v(senp) - v(senn)
print gate_cm closed_gate closed_sense
set gate_p = "$&gate_p"
set gate_cm = "$&gate_cm"
set closed_gate = "$&closed_gate"
set closed_sense = "$&closed_sense"

* return ratio, normal mode, and the sensed output per volt at the gates
ac dec 20 1 1e10
let ratio = -(v(lpp) - v(lpn)) / (v(gp) - v(gn))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop.dat ratio_re ratio_im
let slope_ac = real((v(senp) - v(senn)) / (v(gp) - v(gn)))
let slope_gate = slope_ac[0]
set slope_gate = "$&slope_gate"

* loop open with the gates held at their closed-loop values, where the sensed
* output is near its null and the input slope is that of the linear chain;
* cinj would hold the gates in a transient
alter rbreak_p = 1e12
alter rbreak_n = 1e12
alter cinj_p = 1e-18
alter cinj_n = 1e-18
alter rhold_p = 1
alter rhold_n = 1
alter vhcm dc = $gate_cm
alter vhold_p dc = $gate_p
dc voff -0.1m 0.1m 0.1m
let sense = v(senp) - v(senn)
let slope = (sense[2] - sense[0]) / 0.2m
let null_v = -($closed_sense - ($slope_gate) * ($closed_gate)) / slope
set slope = "$&slope"
set null_v = "$&null_v"

* raw input offset: both gates at their common mode, the input that nulls the
* sensed output by newton steps from the linear estimate, at most 2 mV a step
* so that a saturated start cannot throw it off
alter vhold_p dc = $gate_cm
repeat 20
  alter voff dc = $null_v
  op
  let sense = v(senp) - v(senn)
  let change = -sense / $slope
  if change > 2m
    let change = 2m
  end
  if change < -2m
    let change = -2m
  end
  let null_v = ($null_v) + change
  set null_v = "$&null_v"
  set null_error = "$&sense"
  if abs(sense) < 10u
    break
  end
end
let null_v = $null_v
let null_error = $null_error
print null_v null_error

* every stage's transfer, swept in a slow transient about the null, since a dc
* sweep of this circuit takes about 60 newton iterations a point under the
* kit's compatibility mode. The ramp slows to 0.05 mV/ns over +-12 mV, where
* the chain's lag refers to a few microvolts at the input. The filter's
* capacitor draws through its resistors while the sensed output moves, which
* shifts the swing stage's curve by less than 1 mV. From 852 ns the input
* rests at the null and the gate difference is swept instead.
let v0 = ($null_v) - 0.3
let v1 = ($null_v) - 0.06
let v2 = ($null_v) - 0.012
let v4 = ($null_v) + 0.012
let v5 = ($null_v) + 0.06
let v6 = ($null_v) + 0.3
let gate_lo = $gate_cm - 0.3
let gate_hi = $gate_cm + 0.3
set v0 = "$&v0"
set v1 = "$&v1"
set v2 = "$&v2"
set v4 = "$&v4"
set v5 = "$&v5"
set v6 = "$&v6"
set gate_lo = "$&gate_lo"
set gate_hi = "$&gate_hi"
alter @voff[pwl] = [ 0 $v0 80n $v1 176n $v2 656n $v4 752n $v5 832n $v6 842n $null_v 1152n $null_v ]
alter @vhold_p[pwl] = [ 0 $gate_cm 842n $gate_cm 852n $gate_lo 1152n $gate_hi ]
tran 2n 1152n 0 2n
let vin_d = v(inp) - v(inn)
let fb = v(fbp) - v(fbn)
let x1 = v(xchain.outp1) - v(xchain.outn1)
let x2 = v(xchain.outp2) - v(xchain.outn2)
let x3 = v(xchain.outp3) - v(xchain.outn3)
let x4 = v(senp) - v(senn)
let xo = v(outp) - v(outn)
let gate = v(gp) - v(gn)
wrdata sweep.dat vin_d fb x1 x2 x3 x4 xo gate
.endc
.end
