headroom: tail and sink margins of nic_la, full-swing input at the low end of the input common-mode range
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/la_chain_ref.spice
.include $ROOT/build/xschem/la_stage_in.spice
.include $ROOT/build/xschem/la_stage_nic.spice
.include $ROOT/build/xschem/la_nic.spice

.param rate=1 trim=4

vdd vdd 0 {vdd}
vcm cm 0 {vdd - 0.5}
vdata data 0 dc 0.3
xtia inp inn data 0 cm tia_model
ven en 0 {vdd}
xdut vdd 0 inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
.include $ROOT/benches/woken.spice
.include $ROOT/benches/range.spice
xrange vdd 0 rate_q trim_q_0 trim_q_1 trim_q_2 range_ties
cloadp outp 0 50f
cloadn outn 0 50f

* Reference chain from the leaf schematics, written by make from
* spice/la_chain.spice, on the same input and bias lines. The extracted chain's
* devices are renumbered, so V_DSAT comes from the reference device at the same
* gate voltage and V_DS from the chain's own node.
xref vdd 0 inp inn rout4p rout4n rfbp rfbn xdut.vbn xdut.vbt xdut.vbir rate_q xdut.rate_b la_chain_ref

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

* input and stage tails, then nic tails. The reference differs from the chain
* mainly at the input stage's outputs, which only the chain's feedback pair
* loads.
set nfet = "msky130_fd_pr__nfet_01v8"
let margin_mv = 1e9
let reference_offset_mv = 0
foreach stage in s1 s2 s3 s4
  let node = v({$chain}.x{$stage}{$sep}tail)
  let margin = (node - @m.xref.x{$stage}.xm3.{$nfet}[vdsat]) * 1e3
  let offset = abs(node - v(xref.x{$stage}.tail)) * 1e3
  echo "tail $stage margin $&margin mV, reference $&offset mV off"
  let margin_mv = margin * (margin lt margin_mv) + margin_mv * (margin ge margin_mv)
  let reference_offset_mv = offset * (offset gt reference_offset_mv) + reference_offset_mv * (offset le reference_offset_mv)
end
foreach stage n1 n2 n3 n4
  let node = v({$chain}.x{$stage}{$sep}sp)
  let margin = (node - @m.xref.x{$stage}.xm3.{$nfet}[vdsat]) * 1e3
  let offset = abs(node - v(xref.x{$stage}.sp)) * 1e3
  echo "tail $stage sp margin $&margin mV, reference $&offset mV off"
  let margin_mv = margin * (margin lt margin_mv) + margin_mv * (margin ge margin_mv)
  let reference_offset_mv = offset * (offset gt reference_offset_mv) + reference_offset_mv * (offset le reference_offset_mv)
  let node = v({$chain}.x{$stage}{$sep}sn)
  let margin = (node - @m.xref.x{$stage}.xm4.{$nfet}[vdsat]) * 1e3
  let offset = abs(node - v(xref.x{$stage}.sn)) * 1e3
  echo "tail $stage sn margin $&margin mV, reference $&offset mV off"
  let margin_mv = margin * (margin lt margin_mv) + margin_mv * (margin ge margin_mv)
  let reference_offset_mv = offset * (offset gt reference_offset_mv) + reference_offset_mv * (offset le reference_offset_mv)
end
print reference_offset_mv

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
