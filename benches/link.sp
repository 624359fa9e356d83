link: nic_la with its sequencer, wake-up then 2.5 Gb/s PRBS7
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice
.include $ROOT/build/benches/prbs7.spice

.param cm_shift=0
.include $ROOT/benches/link_body.spice
.end
