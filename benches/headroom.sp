headroom: tail and sink margins of nic_la, full-swing input at the low end of the input common-mode range
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.5}
vdata data 0 dc 0.3
xtia inp inn data 0 cm tia_model
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok la_core
.include $ROOT/benches/woken.spice
cloadp outp 0 50f
cloadn outn 0 50f

* replicas of the chain's tails with la_chain's sizes, gates on the same bias
* line; their drains are set to the chain's tail and nic source nodes after the
* first operating point, so only nets of the chain are read
.subckt tail_replica d g w=1 nf=1
xm d g 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W={w} nf={nf} ad={int((nf+1)/2)*w/nf*0.29}
+ as={int((nf+2)/2)*w/nf*0.29} pd={2*int((nf+1)/2)*(w/nf + 0.29)} ps={2*int((nf+2)/2)*(w/nf + 0.29)}
.ends tail_replica

vrinput rinput 0 0
xrinput rinput xdut.vbn tail_replica w=48 nf=8
vrs1 rs1 0 0
xrs1 rs1 xdut.vbn tail_replica w={48*0.8} nf=8
vrs2 rs2 0 0
xrs2 rs2 xdut.vbn tail_replica w={48*0.64} nf=8
vrs3 rs3 0 0
xrs3 rs3 xdut.vbn tail_replica w={48*0.512} nf=8
vrs4 rs4 0 0
xrs4 rs4 xdut.vbir tail_replica w={48*0.4096} nf=8

vrn1p rn1p 0 0
xrn1p rn1p xdut.vbn tail_replica w={10*0.8} nf=2
vrn1n rn1n 0 0
xrn1n rn1n xdut.vbn tail_replica w={10*0.8} nf=2
vrn2p rn2p 0 0
xrn2p rn2p xdut.vbn tail_replica w={10*0.64} nf=2
vrn2n rn2n 0 0
xrn2n rn2n xdut.vbn tail_replica w={10*0.64} nf=2
vrn3p rn3p 0 0
xrn3p rn3p xdut.vbn tail_replica w={10*0.512} nf=2
vrn3n rn3n 0 0
xrn3n rn3n xdut.vbn tail_replica w={10*0.512} nf=2
vrn4p rn4p 0 0
xrn4p rn4p xdut.vbn tail_replica w={10*0.4096*0.5} nf=2
vrn4n rn4n 0 0
xrn4n rn4n xdut.vbn tail_replica w={10*0.4096*0.5} nf=2

.control
set num_threads=1

* the extracted chain flattens its inner nets (xs1.tail becomes xs1_tail);
* the schematic chain needs sep = "."
set chain = "xdut.xchain"
set sep = "_"

op
let out4_low_v = min(v(xdut.out4p), v(xdut.out4n))
let out_low_v = min(v(outp), v(outn))
print out4_low_v out_low_v

* replica drains onto the chain's nodes
let node = v({$chain}.xin{$sep}tail)
alter vrinput dc = $&node
foreach s 1 2 3 4
  let node = v({$chain}.xs{$s}{$sep}tail)
  alter vrs{$s} dc = $&node
  let node = v({$chain}.xn{$s}{$sep}sp)
  alter vrn{$s}p dc = $&node
  let node = v({$chain}.xn{$s}{$sep}sn)
  alter vrn{$s}n dc = $&node
end
op

* chain tails and nic tails
let margin_mv = 1e9
foreach tail input s1 s2 s3 s4 n1p n1n n2p n2n n3p n3n n4p n4n
  let margin = (v(r{$tail}) - @m.xr{$tail}.xm.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
  echo "tail $tail margin $&margin mV"
  if margin < margin_mv
    let margin_mv = margin
  end
end

* buffer sinks and offset loop tails, read directly
let sink_p = (v(outp) - @m.xdut.xbuf.xmsp.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let sink_n = (v(outn) - @m.xdut.xbuf.xmsn.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let gain_tail = (v(xdut.xoffset.ga) - @m.xdut.xoffset.xmgt.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let feedback_tail = (v(xdut.xoffset.fa) - @m.xdut.xoffset.xmft.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
print sink_p sink_n gain_tail feedback_tail
compose margins values margin_mv sink_p sink_n gain_tail feedback_tail
let margin_mv = vecmin(margins)
print margin_mv
.endc
.end
