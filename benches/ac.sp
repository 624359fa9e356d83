ac: gain, bandwidth, peaking and input capacitance of nic_la
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

.param cm_shift=0
.include $ROOT/benches/ac_body.spice
.end
