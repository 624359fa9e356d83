* nic_la: limiting amplifier macro, top level

* analog core; the sequencer drives fast and reads bias_ok
.subckt la_core vdd vss inp inn outp outn en fast bias_ok hold
xchain vdd vss inp inn out4p out4n fbp fbn vbn vbir la_chain
xbuf vdd vss out4p out4n outp outn vbn en la_outbuf
xoffset vdd vss out4p out4n lpp lpn lpp lpn fbp fbn vbn fast la_offset
xbias vdd vss en vbn vbir bias_ok hold la_bias

* estimated wire loads between blocks
cw_out4p out4p vss 3f
cw_out4n out4n vss 3f
cw_fbp fbp vss 4f
cw_fbn fbn vss 4f
cw_vbn vbn vss 20f
cw_vbir vbir vss 5f
.ends la_core

.subckt nic_la vdd vss inp inn outp outn en clk ready
xcore vdd vss inp inn outp outn en fast bias_ok hold la_core
xseq clk en bias_ok fast ready vdd vss la_seq
* weak clamp: holds the sequencer's ready low until its gates conduct; off
* once bias_ok is high, so it never meets a driven-high ready
xclamp ready hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
cw_fast fast vss 5f
cw_bias_ok bias_ok vss 5f
.ends nic_la
