# sis-nic-limiter datasheet

sis-nic-limiter is a power-gated limiting amplifier hard macro for the 2.5 Gb/s receive path of an optical link on SKY130. It is placed between an on-chip TIA and the CDR, takes the TIA's differential output DC-coupled, and drives the CDR's 50 fF inputs with a limited signal of at least 600 mVppd. Gain comes from five resistor-loaded NMOS pairs. The first has no NIC and is sized for a small input capacitance, and the four after it are inverse-scaled by 0.8 and carry a negative impedance converter (a cross-coupled pair with MOS capacitors and a parallel resistor) that cancels their output capacitance. A source-follower buffer drives the outputs. A DC offset-cancellation loop senses the last stage and injects a correction current at the input stage's outputs. A constant-gm bias with a constant-I·R branch for the swing stage feeds every tail, and a small synthesised sequencer holds the loop in fast settle after enable and then raises ready.

```
inp/inn -> la_stage_in -> 4 x (la_stage_nic + la_nic) -> la_outbuf -> outp/outn
               ^                                  |
               +------ la_offset (filter, Gm) <---+
en -> la_bias -> tails, bias_ok -> la_seq (clk) -> fast, ready
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Data from the TIA, DC-coupled, common mode vdd - 0.4 V (vdd - 0.5 V to vdd - 0.3 V) |
| outp, outn | output | Limited data to the CDR, 50 fF each |
| en | input | Enable, CMOS. Low turns off every tail and bias current, resets the sequencer and pulls both outputs to vdd |
| clk | input | 50 MHz clock for the sequencer. It may run or stop while en is low |
| ready | output | High once the offset loop has settled after en rises or after a range change, low while en is low |
| rate | input | CMOS, static in use. High selects the 2.5 Gb/s range, low the 1.25 Gb/s range |
| trim[2:0] | input | CMOS, static in use. Bias trim of the 1.25 Gb/s range, binary, code 4 nominal. Ignored in the 2.5 Gb/s range |
| vdd, vss | supply | 1.62 to 1.98 V |

rate and trim reach the analog core only through the sequencer, which synchronises them and holds registered copies that drive every range switch. While en is low the copies follow the pins, so each wake-up starts in the selected range. A change while the macro is running lowers ready, holds the offset loop in fast settle and moves the copies one clock later, and ready rises again after the normal count. The pins draw no current in power-down.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Source | TIA model, 200 ohm and 250 fF a side |
| Load | 50 fF a side |
| Data | 2.5 Gb/s NRZ (rate high) or 1.25 Gb/s NRZ (rate low), 40 to 300 mVppd differential |
| Clock | 50 MHz |

The kit states 1.95 V as the top of the range of its 1.8 V devices, and the specification's supply reaches 1.98 V. Every 1.8 V device that sees the full supply (the power-down switches, the always-on pfets, the ready clamp and every kit cell) is therefore simulated 30 mV beyond the models' stated range at the ff_cold corner, and the ff_cold figures below are marked as such.

## Characteristics

Every row of the specification and every project row is listed below at the four sign-off corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 85 C, high) and ff_cold (1.98 V, -40 C, low, beyond the kit's stated device range, see Operating conditions). Where a row has mismatch samples, the worst sample is given. The margin is the least distance to the limit over the corners, in the row's unit, and is negative for a row that is not met. In every transistor bench the NIC chain is its layout's extracted netlist (capacitance only), while the buffer, the offset loop and the bias are simulated from their schematics and the sequencer from its routed netlist of kit cells. The headroom and nic rows take device figures (V_DSAT, V_th) from a schematic copy of the chain held at the extracted chain's node voltages. Noise is an estimate from .noise, because ngspice's devices are silent in transient.

<!-- results: written by doc/results.py -->

The tables are from the clean-clone CI run of commit 0aa53c9, which took 4991 s on 8 cores with an empty HOME: la_chain SIGNOFF PASS, nic_la SIGNOFF OPEN with 51 of 54 spec items passed and each of its three failures (offset_data, false_ready_slow, record_offset) under its pending row, all three planted faults of nic_la and the layout fault of la_chain caught, 202 tests passed, so CI exited 0.

2.5 Gb/s range:

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Least margin | Circuit |
|---|---|---|---|---|---|---|---|---|
| gain |  | ≥ 28 dB | 39.22 | 39.09 | 39.45 | 39.59 | 11.09 | transistors, chain extracted |
| bandwidth |  | ≥ 1.6 GHz | 2.634 | 2.272 | 2.229 | 2.947 | 0.6293 | transistors, chain extracted |
| bandwidth_stretch (stretch) |  | ≥ 2.2 GHz | 2.634 | 2.272 | 2.229 | 2.947 | 0.0293 | transistors, chain extracted |
| noise_stretch (stretch) |  | ≤ 200 uV | 237.7 | 207.7 | 286 | 195 | -86 | transistors, chain extracted, .noise estimate |
| jitter_40 | vin=0.04 | ≤ 30 ps | 1.147 | 2.181 | 2.344 | 1.08 | 27.66 | transistors, chain extracted |
| jitter_300 | vin=0.3 | ≤ 30 ps | 3.195 | 5.438 | 5.798 | 1.471 | 24.2 | transistors, chain extracted |
| swing_40 | vin=0.04 | ≥ 600 mV | 946.6 | 815.9 | 909.7 | 955.1 | 215.9 | transistors, chain extracted |
| swing_300 | vin=0.3 | ≥ 600 mV | 945 | 814.2 | 907.7 | 953.9 | 214.2 | transistors, chain extracted |
| function_typical | vin=0.04 | ≤ 0 | 0 |  |  |  | 0 | transistors, chain extracted |
| function_typical | vin=0.3 | ≤ 0 | 0 |  |  |  | 0 | transistors, chain extracted |
| function | vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| function | vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| offset |  | ≤ 1.5 mV |  | 0.2723 | 0.2152 |  | 1.228 | transistors, chain extracted |
| wake |  | ≤ 1000 ns | 480.5 | 660.9 | 540.8 | 462.2 | 339.1 | transistors, chain extracted |
| power_active |  | ≤ 50 mW | 13.09 |  |  |  | 36.91 | transistors, chain extracted |
| power_down |  | ≤ 2 uA | 0.01117 |  |  |  | 1.989 | transistors, chain extracted |
| nic_loop_gain |  | ≤ 1 | 0.5826 | 0.5832 | 0.5865 | 0.5674 | 0.4135 | transistors, chain extracted |
| nic_latch |  | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| offset_loop_margin |  | ≥ 45 deg | 85 | 85.56 | 84.88 | 84.58 | 39.58 | transistors, chain extracted |
| bias_startup |  | ≤ 300 ns | 171 | 280.3 | 214.5 | 134.4 | 19.72 | transistors, chain extracted |
| model_jitter | vin=0.04 | ≤ 5 ps | 0.202 | 1.569 | 2.87 | 0.678 | 2.13 | model against transistors |
| model_jitter | vin=0.3 | ≤ 5 ps | 1.971 | 2.724 | 1.926 | 0.976 | 2.276 | model against transistors |
| sequencer_bench |  | ≤ 0 | 0 |  |  |  | 0 | RTL and gate netlist, Icarus |
| sequencer_slack_slow |  | ≥ 0 ns | 1.021 |  |  |  | 1.021 | routed layout, OpenROAD |
| sequencer_slack_fast |  | ≥ 0 ns | 0.3001 |  |  |  | 0.3001 | routed layout, OpenROAD |
| sequencer_route |  | ≤ 0 | 0 |  |  |  | 0 | routed layout, OpenROAD |
| wake_order |  | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| gain_cm | cm_shift=-0.1 | ≥ 28 dB | 39.17 | 39 | 39.31 | 39.54 | 11 | transistors, chain extracted |
| gain_cm | cm_shift=0.1 | ≥ 28 dB | 39.25 | 39.16 | 39.52 | 39.63 | 11.16 | transistors, chain extracted |
| bandwidth_cm | cm_shift=-0.1 | ≥ 1.6 GHz | 2.634 | 2.272 | 2.229 | 2.948 | 0.6291 | transistors, chain extracted |
| bandwidth_cm | cm_shift=0.1 | ≥ 1.6 GHz | 2.634 | 2.272 | 2.23 | 2.946 | 0.6296 | transistors, chain extracted |
| function_cm | cm_shift=-0.1 vin=0.04 | ≤ 0 |  | 0 |  |  | 0 | transistors, chain extracted |
| headroom |  | ≥ 50 mV | 299.3 | 226.6 | 64.03 | 568.3 | 14.03 | transistors, chain extracted |
| nic_cap_bias |  | ≥ 150 mV | 390.1 | 354.4 | 444.7 | 318.3 | 168.3 | transistors, chain extracted |
| offset_data |  | ≤ 1.5 mV |  | 9.834 | 11.01 |  | -9.511 | transistors, chain extracted |
| false_ready_fast |  | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| bias_trip_margin |  | ≥ 50 mV | 642.3 | 385.7 | 778.7 | 474.3 | 335.7 | transistors, la_bias schematic |
| false_ready_slow |  | ≤ 0 | 964 | 0 | 1465 | 199 | -1465 | transistors, chain extracted |
| loop_corner |  | ≤ 1 MHz | 0.6754 | 0.4959 | 0.5444 | 0.9227 | 0.0773 | model |
| record_jitter |  | ≤ 30 ps |  | 28.05 | 29.61 |  | 0.39 | model |
| record_offset |  | ≤ 1.5 mV |  | 7.319 | 9.238 |  | -7.738 | model |

1.25 Gb/s range and range switching:

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Least margin | Circuit |
|---|---|---|---|---|---|---|---|---|
| low_gain | rate=0 | ≥ 28 dB | 49.6 | 47.84 | 49.5 | 50 | 19.84 | transistors, chain extracted |
| low_bandwidth | rate=0 | ≥ 0.8 GHz | 1.337 | 1.102 | 1.074 | 1.609 | 0.2736 | transistors, chain extracted |
| low_bandwidth_stretch (stretch) | rate=0 | ≥ 1.1 GHz | 1.337 | 1.102 | 1.074 | 1.609 | -0.0264 | transistors, chain extracted |
| low_jitter | rate=0 vin=0.04 | ≤ 60 ps | 6.329 | 10.89 | 11.85 | 2.933 | 48.15 | transistors, chain extracted |
| low_jitter | rate=0 vin=0.3 | ≤ 60 ps | 12.1 | 15.78 | 18.09 | 5.799 | 41.91 | transistors, chain extracted |
| low_swing | rate=0 vin=0.04 | ≥ 600 mV | 947 | 798.3 | 905.4 | 960.5 | 198.3 | transistors, chain extracted |
| low_swing | rate=0 vin=0.3 | ≥ 600 mV | 946.2 | 797.7 | 904.3 | 960.2 | 197.7 | transistors, chain extracted |
| low_function | rate=0 vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| low_function | rate=0 vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| low_offset | rate=0 | ≤ 1.5 mV |  | 0.7136 | 0.309 |  | 0.7864 | transistors, chain extracted |
| low_wake | rate=0 trim=0 | ≤ 1000 ns | 460.5 | 620.9 | 500.8 | 442.2 | 379.1 | transistors, chain extracted |
| low_wake | rate=0 trim=4 | ≤ 1000 ns | 460.5 | 620.9 | 520.8 | 462.2 | 379.1 | transistors, chain extracted |
| low_wake | rate=0 trim=7 | ≤ 1000 ns | 704 | 640.9 | 520.8 | 495 | 296 | transistors, chain extracted |
| low_power_active | rate=0 | ≤ 7 mW | 6.758 |  |  |  | 0.2421 | transistors, chain extracted |
| low_power_down | rate=0 | ≤ 2 uA | 0.009568 |  |  |  | 1.99 | transistors, chain extracted |
| power_down_clocked | rate=0 | ≤ 2 uA | 0.3159 |  |  |  | 1.684 | transistors, chain extracted |
| power_down_clocked | rate=1 | ≤ 2 uA | 0.3175 |  |  |  | 1.682 | transistors, chain extracted |
| low_nic_loop_gain | rate=0 trim=0 | ≤ 1 | 0.5874 | 0.5864 | 0.591 | 0.5794 | 0.409 | transistors, chain extracted |
| low_nic_loop_gain | rate=0 trim=7 | ≤ 1 | 0.5632 | 0.5669 | 0.5706 | 0.5475 | 0.4294 | transistors, chain extracted |
| low_nic_latch | rate=0 trim=0 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| low_nic_latch | rate=0 trim=7 | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| low_loop_margin | rate=0 trim=0 | ≥ 45 deg | 95.65 | 98.37 | 94.65 | 96.02 | 49.65 | transistors, chain extracted |
| low_loop_margin | rate=0 trim=7 | ≥ 45 deg | 87.16 | 87.39 | 85.63 | 87.97 | 40.63 | transistors, chain extracted |
| low_headroom | rate=0 | ≥ 50 mV | 321.8 | 321.4 | 94.99 | 600.7 | 44.99 | transistors, chain extracted |
| low_noise_stretch (stretch) | rate=0 | ≤ 150 uV | 142.6 | 133.5 | 180.1 | 112.7 | -30.11 | transistors, chain extracted, .noise estimate |
| rate_change |  | ≤ 1000 ns | 490.5 | 490.9 | 490.8 | 490.4 | 509.1 | transistors, chain extracted |
| rate_change_order |  | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| trim_monotonic |  | ≤ 0 | 0 | 0 | 0 | 0 | 0 | transistors, chain extracted |
| trim_step |  | ≤ 0.06 | 0.05597 | 0.05681 | 0.05635 | 0.05627 | 0.003187 | transistors, chain extracted |
| trim_span |  | ≥ 0 | 0.02178 | 0.01728 | 0.02296 | 0.02211 | 0.01728 | transistors, chain extracted |
| low_loop_corner | rate=0 trim=0 | ≤ 0.5 MHz | 0.0975 | 0.0621 | 0.085 | 0.1236 | 0.3764 | model |
| low_loop_corner | rate=0 trim=4 | ≤ 0.5 MHz | 0.2383 | 0.1718 | 0.2316 | 0.2796 | 0.2204 | model |
| low_loop_corner | rate=0 trim=7 | ≤ 0.5 MHz | 0.3472 | 0.2697 | 0.3503 | 0.392 | 0.108 | model |
<!-- end of results -->

Rows that are not met, or whose parts are not built, are listed with their reasons in `signoff/pending` and under Limitations below.

## Gain and bandwidth

![Gain against frequency](plots/gain.png)

The NICs lift both the gain and the bandwidth. Without them (the same core with its NIC instances left out, schematic only) the gain is about 9 dB lower, because each NIC's parallel resistor also presents a negative resistance at DC, and the bandwidth at tt falls from 2.6 to 1.8 GHz (ac bench, `gain_nonic_db` and `bw_nonic_ghz`, in the clean-clone CI run of commit e2e4b4a). The offset loop sets the low-frequency corner (see Offset cancellation).

## Data path

![Eye at 40 mVppd](plots/eye.png)

The eye above is the corner with the most jitter at 40 mVppd, from the link bench. That bench holds the input idle until after ready, starts the data 1.1 us into the run and scores the second and third PRBS7 patterns after data starts, so the offset loop enters them from the state it settled to with no data; the jitter_40, jitter_300 and low_jitter rows are for that case. With data present during the wake-up, fast settle ends on the data's recent mean, so the jitter after ready depends on where in the pattern fast settle ends, and at small inputs it can be much larger than these rows give, until the normal-mode loop, whose gain falls under limiting data, removes the held error over microseconds.

![Model eye over the transistors'](plots/model_eye.png)

The Python model is fitted at each corner to block simulations of the extracted chain, the buffer and the loop (see the README's Model section). On the same two PRBS7 patterns from the settled loop it gives the jitter within the model_jitter row's 5 ps of the transistors at every corner and input. Over 100 patterns it gives an eye opening of 813 to 969 mVppd and a bit-error estimate below 10^-1000 at 40 mVppd, from the .noise estimate of the input-referred noise (198 to 289 uV rms to 2 GHz) (the clean-clone CI run of commit e2e4b4a).

## Power-down and wake-up

With en low every tail and bias current is off, the stage loads pull the follower gates to vdd and pfet pull-ups pull both outputs to vdd, so no follower conducts and the CDR sees both inputs high. The sequencer is held in reset, ready is low, and its clock is gated by en inside the macro through the kit's clock-gate cell, so the clock may run or stop. The power_down and power_down_clocked rows give the supply current in each case.

When en rises, the bias starts within the bias_startup row's time, bias_ok rises once the constant-gm current has passed its trip, and the sequencer releases its reset through a two-register synchroniser. It then holds the offset loop in fast settle (fast high) for 16 clocks and raises ready 2 clocks after fast falls. ready therefore rises on the 20th rising clock edge after bias_ok, and the wake row gives the time from en to ready with the output offset settled within 10%.

![Wake-up](plots/wake.png)

| Signal | Reset state | After release |
|---|---|---|
| fast | high | low after 18 clock edges (2 synchroniser edges and 16 counted) |
| ready | low | high 2 edges after fast falls |

## Supply ramp

bias_ok is held low by a weak keeper at any supply below its trip, and a weak clamp holds ready low while bias_ok is low, so ready stays low during a supply ramp with en high until the bias has started. The trip compares two currents that both follow the bias, so it is not a supply monitor. Over twenty mismatch samples, bias_ok rises at 0.96 to 0.98 V of supply at tt, 0.80 to 0.95 V at ss_hot, 1.22 to 1.24 V at ss_cold and 1.13 to 1.15 V at ff_cold on the bias_trip bench's 100 us ramp (`signoff sim signoff/nic_la.toml bias_trip` at the four corners). On the 10 us ramp of the startup bench this comes before the constant-gm current is within 10% of its final value, and the false_ready_slow row is not met (see Limitations). The specification promises nothing below 1.62 V. **Hold en low until the supply is inside its range.** Over the range the bias current changes as follows (bias_trip bench on its first 20 us ramp, `signoff sim signoff/nic_la.toml bias_trip --samples 0 --at vdd=1.62,1.8,1.98`, unit probe at a typical tail drain at the end of the ramp):

| Corner | vbn unit at 1.62 V (uA) | at 1.8 V | at 1.98 V | vbir unit at 1.62 V (uA) | at 1.8 V | at 1.98 V |
|---|---|---|---|---|---|---|
| tt | 46.5 | 48.8 | 50.6 | 41.7 | 43.1 | 45.5 |
| ss_hot | 44.8 | 47.1 | 48.9 | 36.6 | 38.1 | 40.4 |
| ss_cold | 29.6 | 31.0 | 32.2 | 36.0 | 36.7 | 37.4 |
| ff_cold | 45.5 | 47.7 | 49.5 | 48.4 | 49.7 | 51.8 |

## Offset cancellation

The loop senses the swing stage's outputs through an RC low-pass and a gain stage, and a feedback pair on the full vbn line injects the correction at the input stage's loads. The low-pass is 2.57 MOhm a side and 2.6 pF of MIM across the two sides, drawn as four 18 um units with their bottom plates alternating between the two sides. In fast settle all but 42 kOhm of each side is shorted at 2.5 Gb/s, and all but 21 kOhm in the 1.25 Gb/s range. In the 1.25 Gb/s range a switched 450 ohm shunt across the gain stage's loads cuts the loop gain, because the chain's gain is higher there. The loop bench gives a unity-gain frequency of 0.50 to 0.94 MHz in normal mode and 25 to 49 MHz in fast settle at 2.5 Gb/s, and 0.054 MHz (code 0, ss_cold) to 0.38 MHz (code 7, ff_cold) in normal mode and 3.9 to 31 MHz in fast settle in the 1.25 Gb/s range, with at least 84 degrees of phase margin everywhere. The model's low-frequency corner of the closed loop is the loop_corner and low_loop_corner rows' figure, so that a run of seven equal bits droops by under 2% in either range. The residual input offset with no data is the offset and low_offset rows' figure.

Under limiting data the loop sees only the timing of the crossings, and it nulls the mean of the limited output. PRBS7's one-bit imbalance and mismatch of the limited levels shift that mean, so the loop settles to a residual input offset of several millivolts (offset_data row, not met). What the CDR sees of it is the duty cycle and jitter of the settled output, which the model's long record gives (model_record rows).

## The 1.25 Gb/s range

With rate low every stage load doubles and the tails of the input stage, the first three NIC stages and the buffer's sinks take a fraction f of their 2.5 Gb/s current from the trimmed line, vbt, set by trim. The NIC tails stay at half their 2.5 Gb/s current whatever the code, and the swing stage's constant-I·R tail halves because its servo's replica resistance doubles. The bias core, the detector and start-up are those of the 2.5 Gb/s range. The fraction f at each code, the vbt unit current over its 2.5 Gb/s value from the trim bench, is:

| Corner | code 0 | code 1 | code 2 | code 3 | code 4 | code 5 | code 6 | code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 0.283 | 0.339 | 0.395 | 0.450 | 0.506 | 0.561 | 0.617 | 0.672 |
| ss_cold | 0.279 | 0.334 | 0.390 | 0.445 | 0.502 | 0.557 | 0.612 | 0.667 |
| ss_hot | 0.283 | 0.339 | 0.395 | 0.451 | 0.507 | 0.563 | 0.618 | 0.673 |
| ff_cold | 0.284 | 0.340 | 0.395 | 0.451 | 0.506 | 0.562 | 0.617 | 0.672 |

(trim bench, the clean-clone CI run of f9756e5)

A change of rate or trim while the macro runs lowers ready, holds the loop in fast settle and moves the range switches one clock later, and ready rises again after the normal count (rate_change row). Gain, bandwidth, power and jitter at each code are a later make target and are not in this datasheet yet.

## Layout

![la_chain layout](la_chain_layout.png)

The NIC chain, `la_chain`, is drawn by a Magic Tcl script with common-centroid input and NIC pairs with dummies and loads drawn as two segments a side (R1 R2 R2 R1 between dummies), with a row of load switches over the vdd rail and a row of NIC switches, and passes DRC and LVS (`signoff run signoff/la_chain.toml`). Rails with metal4 pins at both ends and metal4 straps over every column hold the drop to the farthest device under 3 mV at ss_hot and ff_cold. The figures in this datasheet use its capacitance-only extraction. With wire resistance extracted as well, the chain alone at 2.5 Gb/s gives 38.84 dB and 1.831 GHz at ss_hot against 40.83 dB and 2.403 GHz with capacitance only (`make layout-drop`, run on the chain with its switches). Part of that gap comes from the lumped terminal resistances of the extraction (see the design notes). The buffer, the offset loop, the bias and the sequencer are not drawn yet.

## Limitations

The following rows are not met in the clean-clone CI run of 0aa53c9 and are listed in `signoff/pending`:

- offset_data and record_offset: under limiting data the offset loop nulls the mean of the limited output, so the residual input offset is several millivolts (up to 11.0 mV in offset_data at ss_hot). No loop gain meets the 1.5 mV row. The jitter that this residual causes in the model's long record (record_jitter) is within its 30 ps, at up to 29.6 ps (ss_hot), a margin of 0.4 ps.
- false_ready_slow: on a 10 us supply ramp with en high, ready rises before the bias current is within 10% of its final value at tt, ss_hot and ff_cold. Hold en low until the supply is inside its range.
- The model's rows of the 1.25 Gb/s range (model agreement and the long record's jitter) are not built yet; the model is fitted at 2.5 Gb/s only, and low_loop_corner is the one model row of that range.
- The crossings in doc/crossings.md were run before the 1.25 Gb/s range was added and have not been rerun. They give tail headroom at ss with resistors and capacitors low (-103 mV against 50 mV) and at ff, 1.62 V, 85 C with resistors low (36.5 mV), and false_ready_slow at all three crossings. The headroom attempts are in the design notes.
- At code 7 in the 1.25 Gb/s range the wake-up's output offset at bias_ok lies close to its final value, so the 10% settling band is under 1 mV, and ready rises before the offset is inside it for good at tt and ff_cold (see the design notes). The low_wake figure includes that settling and is within its row.
- The figures use the chain's capacitance-only extraction. Its resistance extraction is run outside CI (`make layout-drop`, see Layout).
- The stretch rows: noise at 2.5 Gb/s is missed at three corners (286 uV at ss_hot), and the 1.25 Gb/s bandwidth of 1.1 GHz at ss_hot (1.074 GHz) and its noise of 150 uV at ss_hot (180 uV).
- The sequencer's fast corner is timed with the kit's 1.95 V Liberty, the nearest to 1.98 V.
- CI took 4991 s on 8 cores in the clean-clone run of 0aa53c9, over its 30-minute aim, mostly in the whole-circuit transient benches with the routed sequencer (see the design notes).
