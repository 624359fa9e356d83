ac_cm: nic_la small-signal response with the input common mode moved by cm_shift
.include $ROOT/spice/la_chain.spice
.include $ROOT/spice/nic_la.spice
.include $ROOT/benches/tia_model.spice

.param rate=1 trim=4

.include $ROOT/benches/ac_body.spice

.end
