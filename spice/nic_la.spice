* nic_la: limiting amplifier macro, top level

* analog core; the sequencer drives fast and the range switches and reads bias_ok
.subckt la_core vdd vss inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2
xchain vdd vss inp inn out4p out4n fbp fbn vbn vbt vbir rate_q rate_b la_chain
xbuf vdd vss out4p out4n outp outn vbt en rate_q la_outbuf
xoffset vdd vss out4p out4n lpp lpn lpp lpn fbp fbn vbn fast rate_q la_offset
xbias vdd vss en vbn vbir bias_ok hold vbt rate_q trim_q_0 trim_q_1 trim_q_2 la_bias

* the load switches' gates at 2.5 Gb/s
xrate_b rate_q vss vss vdd vdd rate_b sky130_fd_sc_hd__inv_1

* estimated wire loads between blocks
cw_out4p out4p vss 3f
cw_out4n out4n vss 3f
cw_fbp fbp vss 4f
cw_fbn fbn vss 4f
cw_vbn vbn vss 20f
cw_vbt vbt vss 20f
cw_vbir vbir vss 5f
cw_rate_q rate_q vss 10f
cw_rate_b rate_b vss 10f
.ends la_core

.subckt nic_la vdd vss inp inn outp outn en clk ready rate trim_0 trim_1 trim_2
xcore vdd vss inp inn outp outn en fast bias_ok hold rate_q trim_q_0 trim_q_1 trim_q_2 la_core
xseq clk en bias_ok rate trim_0 trim_1 trim_2 fast ready rate_q trim_q_0 trim_q_1 trim_q_2 vdd vss la_seq
* weak clamp: holds the sequencer's ready low until its gates conduct; off
* once bias_ok is high, so it never meets a driven-high ready
xclamp ready hold vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
cw_fast fast vss 5f
cw_bias_ok bias_ok vss 5f
.ends nic_la
