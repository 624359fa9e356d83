* nic_la: limiting amplifier macro, top level

.subckt nic_la vdd vss inp inn outp outn en clk ready
xchain vdd vss inp inn out4p out4n fbp fbn vbn vbir la_chain
xbuf vdd vss out4p out4n outp outn vbn en la_outbuf
xoffset vdd vss out4p out4n lpp lpn lpp lpn fbp fbn vbn fast la_offset
xbias vdd vss en vbn vbir bias_ok la_bias
xseq clk en bias_ok fast ready vdd vss la_seq

* estimated wire loads between blocks
cw_out4p out4p vss 3f
cw_out4n out4n vss 3f
cw_fbp fbp vss 4f
cw_fbn fbn vss 4f
cw_vbn vbn vss 20f
cw_vbir vbir vss 5f
cw_fast fast vss 5f
.ends nic_la
