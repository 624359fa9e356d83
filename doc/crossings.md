# Crossings

The shortest bench of each block was run once outside CI at the crossings of process, supply,
temperature and passives that the specification's ranges allow and the CI corners leave out.
Slow and cold at 1.62 V is the CI corner ss_cold and is not repeated here.
This file is written by `make crossings` (crossings/table.py) from the runs of: ac, nic, loop, startup, headroom, wake, offset.

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| ff_hot_low | ff | 1.62 | 85 | low |
| ss_rc_low | ss | 1.62 | 85 | low |
| ff_rc_high | ff | 1.98 | -40 | high |

## ff_hot_low

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 33.4 | dB | met on the schematic |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.7824 | GHz | met on the schematic |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.7824 | GHz | met on the schematic (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 500.2 | ns | met on the schematic |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.58066 |  | met on the schematic |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met on the schematic |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 90.807 | deg | met on the schematic |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 166.77 | ns | met on the schematic |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met on the schematic |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | 39.485 | mV | missed on the schematic |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 262.27 | mV | met on the schematic |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met on the schematic |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 1009 |  | missed on the schematic |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.30198 | mV | met on the schematic |

## ss_rc_low

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 36.787 | dB | met on the schematic |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.6992 | GHz | met on the schematic |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.6992 | GHz | met on the schematic (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 560.4 | ns | met on the schematic |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.58364 |  | met on the schematic |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met on the schematic |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 89.544 | deg | met on the schematic |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 182.8 | ns | met on the schematic |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met on the schematic |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | -103.35 | mV | missed on the schematic |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 375.2 | mV | met on the schematic |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met on the schematic |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 475 |  | missed on the schematic |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.20944 | mV | met on the schematic |

## ff_rc_high

| Row | Limit | Figure | Unit | Status |
|---|---|---|---|---|
| differential gain at 100 MHz, TIA model of 200 ohm and 250 fF a side to 50 fF loads, extracted core | at least 28 | 40.043 | dB | met on the schematic |
| -3 dB frequency against the 100 MHz gain, same loads, extracted core | at least 1.6 | 2.4734 | GHz | met on the schematic |
| stretch goal for the -3 dB frequency | at least 2.2 | 2.4734 | GHz | met on the schematic (stretch) |
| enable to ready, with the output offset settled within 10% | at most 1000 | 520.2 | ns | met on the schematic |
| largest cross-coupled loop gain of any NIC stage, over frequency; must stay below unity | at most 1 | 0.59378 |  | met on the schematic |
| NIC stages that hold a state after a large differential kick | at most 0 | 0 |  | met on the schematic |
| phase margin of the offset-cancellation loop, worse of fast-settle and normal mode | at least 45 | 88.888 | deg | met on the schematic |
| enable, or supply ramp with enable high, to bias current within 10% of final | at most 300 | 133.05 | ns | met on the schematic |
| wake-up cases in which ready rises before the output offset is inside its 10% band for good | at most 0 | 0 |  | met on the schematic |
| least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode | at least 50 | 648.29 | mV | met on the schematic |
| least gate bias over threshold of any NIC capacitor, so that each stays in inversion | at least 150 | 96.48 | mV | missed on the schematic |
| 1 ns samples of a 1 us supply ramp with enable high, above 0.6 V of supply, in which ready is above 0.3 of the supply before both bias lines are within 10% of their final values | at most 0 | 0 |  | met on the schematic |
| the same count on a 10 us supply ramp, whole circuit | at most 0 | 1061 |  | missed on the schematic |
| input-referred residual offset with the offset loop closed, every mismatch sample | at most 1.5 | 0.1766 | mV | met on the schematic |

## Misses

- ff_hot_low: least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode (39.485 mV, at least 50)
- ff_hot_low: the same count on a 10 us supply ramp, whole circuit (1009 , at most 0)
- ss_rc_low: least V_DS - V_DSAT of any tail, buffer sink or feedback tail, 300 mV differential input at vdd - 0.5 V common mode (-103.35 mV, at least 50)
- ss_rc_low: the same count on a 10 us supply ramp, whole circuit (475 , at most 0)
- ff_rc_high: least gate bias over threshold of any NIC capacitor, so that each stays in inversion (96.48 mV, at least 150)
- ff_rc_high: the same count on a 10 us supply ramp, whole circuit (1061 , at most 0)
