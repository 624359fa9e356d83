nic stability bench
.include $ROOT/spice/la_chain.spice
.include $ROOT/build/benches/la_chain_ref.spice
.include $ROOT/build/xschem/la_stage_in.spice
.include $ROOT/build/xschem/la_stage_nic.spice
.include $ROOT/build/xschem/la_nic.spice

.param rate=1 trim=4

.param vcm = {vdd - 0.4}
vdd vdd 0 {vdd}
vss vss 0 0

* enable, bias and output buffers
ven enable 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
ren enable en 100
xbias vdd vss en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
xrate_b rate_q 0 0 vdd vdd rate_b sky130_fd_sc_hd__inv_1
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1
xbuf vdd vss outp4 outn4 outp outn vbt en rate_q la_outbuf
coutp outp 0 50f
coutn outn 0 50f

* tia model with a 500 mV differential kick from 400 ns to 500 ns
vsp sp 0 dc {vcm} pwl(0 {vcm} 400n {vcm} 401n {vcm + 0.25} 500n {vcm + 0.25} 501n {vcm})
vsn sn 0 dc {vcm} pwl(0 {vcm} 400n {vcm} 401n {vcm - 0.25} 500n {vcm - 0.25} 501n {vcm})
rtp sp inp 200
rtn sn inn 200
ctp inp 0 250f
ctn inn 0 250f

* the chain as built (schematic or extracted), for the latch test and the
* capacitor bias
xchain vdd vss inp inn outp4 outn4 fbp fbn vbn vbt vbir rate_q rate_b la_chain

* Reference chain from the leaf schematics, written by make from
* spice/la_chain.spice. The return ratio takes both admittances from it,
* because the extracted chain holds no la_nic to copy. Its operating point is
* compared with the chain's below.
rrp vcm_ref rinp 200
rrn vcm_ref rinn 200
crp rinp 0 250f
crn rinn 0 250f
vref vcm_ref 0 {vcm}
xref vdd vss rinp rinn r4p r4n rfbp rfbn vbn vbt vbir rate_q rate_b la_chain_ref
xrbuf vdd vss r4p r4n routp routn vbt en rate_q la_outbuf
crefp routp 0 50f
crefn routn 0 50f

* differential test current into each reference stage output
ip1 0 xref.outp1 dc 0 ac 0
in1 0 xref.outn1 dc 0 ac 0
ip2 0 xref.outp2 dc 0 ac 0
in2 0 xref.outn2 dc 0 ac 0
ip3 0 xref.outp3 dc 0 ac 0
in3 0 xref.outn3 dc 0 ac 0
ip4 0 r4p dc 0 ac 0
in4 0 r4n dc 0 ac 0

* nic copies held at the operating point of the reference stage outputs
vcp1 cp1 0 dc 0 ac 0
vcn1 cn1 0 dc 0 ac 0
xc1 vdd vss cp1 cn1 vbn rate_q la_nic k=0.8
vcp2 cp2 0 dc 0 ac 0
vcn2 cn2 0 dc 0 ac 0
xc2 vdd vss cp2 cn2 vbn rate_q la_nic k=0.64
vcp3 cp3 0 dc 0 ac 0
vcn3 cn3 0 dc 0 ac 0
xc3 vdd vss cp3 cn3 vbn rate_q la_nic k=0.512
vcp4 cp4 0 dc 0 ac 0
vcn4 cn4 0 dc 0 ac 0
xc4 vdd vss cp4 cn4 vbn rate_q la_nic k=0.4096 c=0.5 t=0.5

.control
set num_threads=1
echo "reference chain from the leaf schematics for the return ratio"

* the extracted chain flattens its inner nets (xn1.sp becomes xn1_sp);
* the schematic chain needs sep = "."
set chain = "xchain"
set sep = "_"

op

* reference against the chain, stage outputs at the operating point
let drift = abs(v(r4p) - v(outp4)) + abs(v(r4n) - v(outn4))
foreach s 1 2 3
  let step = abs(v(xref.outp{$s}) - v({$chain}.outp{$s})) + abs(v(xref.outn{$s}) - v({$chain}.outn{$s}))
  if step > drift
    let drift = step
  end
end
let reference_drift_mv = drift * 1e3
print reference_drift_mv
set drift_mv = "$&reference_drift_mv"

* capacitor bias over threshold: the chain's source nodes against V_th of the
* reference's capacitor devices
set nfet = "msky130_fd_pr__nfet_01v8"
set capfet = "msky130_fd_pr__nfet_01v8_lvt"
let cap_margin_mv = 1e9
foreach s 1 2 3 4
  let cap = (v(vdd) - v({$chain}.xn{$s}{$sep}sp) - @m.xref.xn{$s}.xm5.{$capfet}[vth]) * 1e3
  echo "nic $s p capacitor $&cap mV over threshold"
  let cap_margin_mv = cap * (cap lt cap_margin_mv) + cap_margin_mv * (cap ge cap_margin_mv)
  let cap = (v(vdd) - v({$chain}.xn{$s}{$sep}sn) - @m.xref.xn{$s}.xm6.{$capfet}[vth]) * 1e3
  echo "nic $s n capacitor $&cap mV over threshold"
  let cap_margin_mv = cap * (cap lt cap_margin_mv) + cap_margin_mv * (cap ge cap_margin_mv)
end
print cap_margin_mv

* nic copies follow the operating point of the reference stage outputs
setplot const
let worst = 0
let latched = 0
foreach s 1 2 3 4
  if $s < 4
    let p = op1.v(xref.outp{$s})
    let n = op1.v(xref.outn{$s})
  else
    let p = op1.v(r4p)
    let n = op1.v(r4n)
  end
  alter vcp{$s} dc = $&p
  alter vcn{$s} dc = $&n
end

* each copy must carry its reference nic's tail current, which a k or t that
* differs from la_chain's would change
op
let copy_error = 0
foreach s 1 2 3 4
  let error = abs(@m.xc{$s}.xm3.{$nfet}[id] / @m.xref.xn{$s}.xm3.{$nfet}[id] - 1)
  let copy_error = error * (error gt copy_error) + copy_error * (error le copy_error)
end
let copy_error_pct = copy_error * 100
print copy_error_pct
set copy_error_pct = "$&copy_error_pct"

* return ratio of each reference stage, y_rest = y_total - y_nic
foreach s 1 2 3 4
  alter ip{$s} acmag = 0.5
  alter in{$s} acmag = -0.5
  alter vcp{$s} acmag = 0.5
  alter vcn{$s} acmag = -0.5
  ac dec 40 10meg 50g
  if $s < 4
    let vd = v(xref.outp{$s}) - v(xref.outn{$s})
  else
    let vd = v(r4p) - v(r4n)
  end
  let ynic = (i(vcn{$s}) - i(vcp{$s})) / 2
  let ratio = mag(ynic / (0.5 / vd - ynic))
  let peak = vecmax(ratio)
  let low = ratio[0]
  echo "stage $s return ratio peak $&peak, $&low at 10 MHz"
  if peak > const.worst
    let const.worst = peak
  end
  alter ip{$s} acmag = 0
  alter in{$s} acmag = 0
  alter vcp{$s} acmag = 0
  alter vcn{$s} acmag = 0
end

* kick the chain itself and release
echo "circuit: chain as built for the latch test"
tran 0.1n 600n 0 1n
foreach s 1 2 3 4
  if $s < 4
    let vd = v({$chain}.outp{$s}) - v({$chain}.outn{$s})
  else
    let vd = v(outp4) - v(outn4)
  end
  meas tran held find vd at=495n
  meas tran left find vd at=600n
  let share = abs(left / held)
  echo "stage $s split after release $&share of swing"
  if share > 0.1
    let const.latched = const.latched + 1
  end
end

* the return ratio stands only while the reference matches the chain. The
* extracted loads take the kit's fixed-width res_high_po models and sit 7 to
* 15 mV (both sides summed) off the schematic's, while a layout that differs
* from la_chain moves a stage by tens of millivolts.
if $drift_mv < 25
  if $copy_error_pct < 1
    let loop_gain = const.worst
    echo "loop_gain = $&loop_gain"
  else
    echo "nic copies carry $copy_error_pct % other than the reference; no loop_gain"
  end
else
  echo "reference chain differs from la_chain by $drift_mv mV; no loop_gain"
end
let latched = const.latched
echo "latched = $&latched"
.endc
.end
