* range inputs from the rate and trim parameters. Each input is wired to the
* high or low output of its own kit tie cell; the link not taken is 1 Tohm,
* because ngspice's .if upsets the kit's parameter sets.
.param trim_bit0 = {trim - 2 * floor(trim / 2)}
.param trim_bit1 = {floor(trim / 2) - 2 * floor(trim / 4)}
.param trim_bit2 = {floor(trim / 4) - 2 * floor(trim / 8)}

.subckt range_ties vdd vss rate trim_0 trim_1 trim_2
xtie_rate vss vss vdd vdd rate_hi rate_lo sky130_fd_sc_hd__conb_1
rhi_rate rate_hi rate {rate == 1 ? 1 : 1e12}
rlo_rate rate_lo rate {rate == 1 ? 1e12 : 1}
xtie_trim0 vss vss vdd vdd trim0_hi trim0_lo sky130_fd_sc_hd__conb_1
rhi_trim0 trim0_hi trim_0 {trim_bit0 == 1 ? 1 : 1e12}
rlo_trim0 trim0_lo trim_0 {trim_bit0 == 1 ? 1e12 : 1}
xtie_trim1 vss vss vdd vdd trim1_hi trim1_lo sky130_fd_sc_hd__conb_1
rhi_trim1 trim1_hi trim_1 {trim_bit1 == 1 ? 1 : 1e12}
rlo_trim1 trim1_lo trim_1 {trim_bit1 == 1 ? 1e12 : 1}
xtie_trim2 vss vss vdd vdd trim2_hi trim2_lo sky130_fd_sc_hd__conb_1
rhi_trim2 trim2_hi trim_2 {trim_bit2 == 1 ? 1 : 1e12}
rlo_trim2 trim2_lo trim_2 {trim_bit2 == 1 ? 1e12 : 1}
.ends range_ties
