* TIA model: open-circuit differential source behind 200 ohm and 250 fF a side
* data is the differential open-circuit voltage divided by gain; noisy=0 makes
* the source resistors noiseless for the noise bench
.subckt tia_model outp outn data vss cm gain=1 noisy=1
ep srcp cm data vss {gain/2}
en srcn cm data vss {-gain/2}
rp srcp outp 200 noisy={noisy}
rn srcn outn 200 noisy={noisy}
cp outp vss 250f
cn outn vss 250f
.ends tia_model
