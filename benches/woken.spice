* la_core with its sequencer in the woken state, for operating-point benches.
* clk is static there, so the registers would keep whichever state the solver
* reaches first (fast high in most runs). A kit tie cell holds fast low as the
* woken sequencer does, and a kit inverter loads bias_ok in place of the
* sequencer's input gate.
xwoken 0 0 vdd vdd woken_hi fast sky130_fd_sc_hd__conb_1
xokload bias_ok 0 0 vdd vdd bias_ok_b sky130_fd_sc_hd__inv_1
cw_fast fast 0 5f
cw_bias_ok bias_ok 0 5f
