nic stability bench
.include $ROOT/spice/la_chain.spice

.param vcm = {vdd - 0.4}
vdd vdd 0 {vdd}
vss vss 0 0

* enable, bias and output buffer
ven enable 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
ren enable en 100
xbias vdd vss en vbn vbir bias_ok la_bias
xbuf vdd vss outp4 outn4 outp outn vbn en la_outbuf
coutp outp 0 50f
coutn outn 0 50f

* tia model with a 500 mV differential kick from 400 ns to 500 ns
vsp sp 0 dc {vcm} pwl(0 {vcm} 400n {vcm} 401n {vcm + 0.25} 500n {vcm + 0.25} 501n {vcm})
vsn sn 0 dc {vcm} pwl(0 {vcm} 400n {vcm} 401n {vcm - 0.25} 500n {vcm - 0.25} 501n {vcm})
rtp sp inp 200
rtn sn inn 200
ctp inp 0 250f
ctn inn 0 250f

xchain vdd vss inp inn outp4 outn4 fbp fbn vbn vbir la_chain

* differential test current into each nic stage output
ip1 0 xchain.outp1 dc 0 ac 0
in1 0 xchain.outn1 dc 0 ac 0
ip2 0 xchain.outp2 dc 0 ac 0
in2 0 xchain.outn2 dc 0 ac 0
ip3 0 xchain.outp3 dc 0 ac 0
in3 0 xchain.outn3 dc 0 ac 0
ip4 0 outp4 dc 0 ac 0
in4 0 outn4 dc 0 ac 0

* nic copies held at the operating point of the stage outputs
vcp1 cp1 0 dc 0 ac 0
vcn1 cn1 0 dc 0 ac 0
xc1 vdd vss cp1 cn1 vbn la_nic k=0.8
vcp2 cp2 0 dc 0 ac 0
vcn2 cn2 0 dc 0 ac 0
xc2 vdd vss cp2 cn2 vbn la_nic k=0.64
vcp3 cp3 0 dc 0 ac 0
vcn3 cn3 0 dc 0 ac 0
xc3 vdd vss cp3 cn3 vbn la_nic k=0.512
vcp4 cp4 0 dc 0 ac 0
vcn4 cn4 0 dc 0 ac 0
xc4 vdd vss cp4 cn4 vbn la_nic k=0.4096

.control
set num_threads=1
echo "circuit: schematic"

* nic copies follow the operating point of the stage outputs
op

* gate bias of the nic capacitors over their threshold
let cap1 = (v(vdd) - v(xchain.xn1.sp) - @m.xchain.xn1.xm5.msky130_fd_pr__nfet_01v8[vth]) * 1e3
let cap2 = (v(vdd) - v(xchain.xn2.sp) - @m.xchain.xn2.xm5.msky130_fd_pr__nfet_01v8[vth]) * 1e3
let cap3 = (v(vdd) - v(xchain.xn3.sp) - @m.xchain.xn3.xm5.msky130_fd_pr__nfet_01v8[vth]) * 1e3
let cap4 = (v(vdd) - v(xchain.xn4.sp) - @m.xchain.xn4.xm5.msky130_fd_pr__nfet_01v8[vth]) * 1e3
compose caps values cap1 cap2 cap3 cap4
let cap_margin_mv = vecmin(caps)
print caps
print cap_margin_mv
setplot const
let worst = 0
let latched = 0
foreach s 1 2 3 4
  if $s < 4
    let p = op1.v(xchain.outp$s)
    let n = op1.v(xchain.outn$s)
  else
    let p = op1.v(outp4)
    let n = op1.v(outn4)
  end
  alter vcp$s dc = $&p
  alter vcn$s dc = $&n
end

* return ratio of each stage, y_rest = y_total - y_nic
foreach s 1 2 3 4
  alter ip$s acmag = 0.5
  alter in$s acmag = -0.5
  alter vcp$s acmag = 0.5
  alter vcn$s acmag = -0.5
  ac dec 40 10meg 50g
  if $s < 4
    let vd = v(xchain.outp$s) - v(xchain.outn$s)
  else
    let vd = v(outp4) - v(outn4)
  end
  let ynic = (i(vcn$s) - i(vcp$s)) / 2
  let ratio = mag(ynic / (0.5 / vd - ynic))
  let peak = vecmax(ratio)
  let low = ratio[0]
  echo "stage $s return ratio peak $&peak, $&low at 10 MHz"
  if peak > worst
    let const.worst = peak
  end
  alter ip$s acmag = 0
  alter in$s acmag = 0
  alter vcp$s acmag = 0
  alter vcn$s acmag = 0
end

* kick and release
tran 0.1n 600n 0 1n
foreach s 1 2 3 4
  if $s < 4
    let vd = v(xchain.outp$s) - v(xchain.outn$s)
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

let loop_gain = const.worst
let latched = const.latched
echo "loop_gain = $&loop_gain"
echo "latched = $&latched"
.endc
.end
