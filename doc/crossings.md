# Crossings

The shortest bench of each block was run once outside CI at the crossings of process, supply,
temperature and passives that the specification's ranges allow and the CI corners leave out.
Slow and cold at 1.62 V is the CI corner ss_cold and is not repeated here.
As in CI, the NIC chain is its layout's extracted netlist and the other blocks are schematics.
This file is written by `make crossings` (crossings/table.py) from the runs of: ac, nic, loop, startup, headroom, wake, offset, bias_trip.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_rc_low | ss | 1.62 | 85 | low |
| ff_rc_high | ff | 1.98 | -40 | high |

## ff_hot_low

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 33.571 | dB | met |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.6535 | GHz | met |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.6535 | GHz | met (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 480.2 | ns | met |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.5803 |  | met |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 90.72 | deg | met |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 174.52 | ns | met |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | 36.494 | mV | missed |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 411.41 | mV | met |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 3390 |  | missed |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.41795 | mV | met |
| least margin of the supply at which bias_ok rises on a 100 us supply ramp held at its end, under 1.62 V, every mismatch sample | at least 50 | 705.06 | mV | met |

## ss_rc_low

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 36.681 | dB | met |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.5721 | GHz | met |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.5721 | GHz | met (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 540.4 | ns | met |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.58257 |  | met |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 89.341 | deg | met |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 193.06 | ns | met |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | -102.94 | mV | missed |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 507.63 | mV | met |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 2036 |  | missed |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.28815 | mV | met |
| least margin of the supply at which bias_ok rises on a 100 us supply ramp held at its end, under 1.62 V, every mismatch sample | at least 50 | 647.93 | mV | met |

## ff_rc_high

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 40.173 | dB | met |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.3993 | GHz | met |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.3993 | GHz | met (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 482 | ns | met |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.59415 |  | met |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 88.825 | deg | met |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 140.66 | ns | met |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | 649.17 | mV | met |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 255.7 | mV | met |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 1042 |  | missed |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.23022 | mV | met |
| least margin of the supply at which bias_ok rises on a 100 us supply ramp held at its end, under 1.62 V, every mismatch sample | at least 50 | 471.25 | mV | met |

## Misses

- ff_hot_low: least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode (36.494 mV, at least 50)
- ff_hot_low: the same count on a 10 us supply ramp, whole circuit (3390 , at most 0)
- ss_rc_low: least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode (-102.94 mV, at least 50)
- ss_rc_low: the same count on a 10 us supply ramp, whole circuit (2036 , at most 0)
- ff_rc_high: the same count on a 10 us supply ramp, whole circuit (1042 , at most 0)
