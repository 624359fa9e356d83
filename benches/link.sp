link: nic_la with its sequencer, wake-up then PRBS7 at the selected rate
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4
.param cm_shift=0
.include $ROOT/benches/link_body.spice
.end
