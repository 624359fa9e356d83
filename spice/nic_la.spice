* nic_la: limiting amplifier macro, top level

* analog core; the sequencer drives fast and reads bias_ok
.subckt la_core vdd vss inp inn outp outn en fast bias_ok
xchain vdd vss inp inn out4p out4n fbp fbn vbn vbir la_chain
xbuf vdd vss out4p out4n outp outn vbn en la_outbuf
xoffset vdd vss out4p out4n lpp lpn lpp lpn fbp fbn vbn fast la_offset
xbias vdd vss en vbn vbir bias_ok la_bias

* estimated wire loads between blocks
cw_out4p out4p vss 3f
cw_out4n out4n vss 3f
cw_fbp fbp vss 4f
cw_fbn fbn vss 4f
cw_vbn vbn vss 20f
cw_vbir vbir vss 5f
.ends la_core

.subckt nic_la vdd vss inp inn outp outn en clk ready
xcore vdd vss inp inn outp outn en fast bias_ok la_core
xseq clk en bias_ok fast ready vdd vss la_seq
cw_fast fast vss 5f
cw_bias_ok bias_ok vss 5f
.ends nic_la
