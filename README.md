# sis-nic-limiter

sis-nic-limiter is a power-gated limiting amplifier hard macro on SKY130 for the receive path of an optical link, with a 2.5 Gb/s range and a 1.25 Gb/s range at about half the power. It sits between an on-chip TIA and the CDR. An input stage with no NIC drives four NIC gain stages, inverse-scaled by 0.8, and a source-follower buffer drives the 50 fF CDR input. A DC offset-cancellation loop senses the last stage, a constant-gm bias with a constant-I·R branch and a trimmed line feeds the tails, and a synthesised SystemVerilog sequencer raises ready once the loop has settled and carries the range pins to the analog core.

```
inp/inn -> la_stage_in -> 4 x (la_stage_nic + la_nic) -> la_outbuf -> outp/outn
               ^                                  |
               +------ la_offset (filter, Gm) <---+
en -> la_bias -> vbn, vbt, vbir, bias_ok
en, clk, bias_ok, rate, trim[2:0] -> la_seq -> fast, ready, rate_q, trim_q[2:0] -> la_core
```

| Pin | Direction | Description |
|---|---|---|
| inp, inn | input | Data from the TIA, DC-coupled, common mode vdd - 0.4 V (vdd - 0.5 to vdd - 0.3 V) |
| outp, outn | output | Limited data to the CDR, 50 fF each |
| en | input | Enable. Low turns off every tail and bias current, resets the sequencer, stops its clock and pulls both outputs to vdd |
| clk | input | 50 MHz sequencer clock, gated inside by en |
| ready | output | High once the offset loop has settled after en rises or after a range change |
| rate | input | High selects 2.5 Gb/s, low 1.25 Gb/s. Static in use |
| trim[2:0] | input | Bias trim of the 1.25 Gb/s range, binary, code 4 nominal. Static in use |
| vdd, vss | supply | 1.62 to 1.98 V, -40 to 85 C |

## Results

Every transistor figure below is simulated with the NIC chain extracted from its layout (capacitance only), the buffer, the offset loop and the bias from their schematics, and the sequencer from its routed netlist of kit cells. The operating-point benches (ac, ac_cm, offset, offset_data, noise, headroom, trim) instantiate the analog core, `la_core`, with the sequencer's outputs held by kit tie cells as the woken sequencer holds them. The transient benches (link, link_cm, wake, wake_change, power, startup) run the whole macro with the sequencer's transistors, with ready and bias_ok loaded by kit inverters and gear integration; the link benches hold the input idle until after ready, so their jitter is for data that starts after wake-up (data present during the wake-up can give more at small inputs; see the datasheet's Data path section). The rows model_jitter, loop_corner, low_loop_corner, record_jitter and record_offset come from the model, sequencer_bench from Icarus and the sequencer rows of the flow from OpenROAD. Where a row has mismatch samples, its worst sample is shown. Rows that are not met are listed in `signoff/pending`, which CI prints. The datasheet, `doc/datasheet.md`, gives the same rows with their margins.

<!-- results: written by doc/results.py -->

The tables are from the clean-clone CI run of commit 0aa53c9, which took 4991 s on 8 cores with an empty HOME: la_chain SIGNOFF PASS, nic_la SIGNOFF OPEN with 51 of 54 spec items passed and each of its three failures (offset_data, false_ready_slow, record_offset) under its pending row, all three planted faults of nic_la and the layout fault of la_chain caught, 202 tests passed, so CI exited 0.

2.5 Gb/s range:

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| gain |  | ≥ 28 dB | 39.22 | 39.09 | 39.45 | 39.59 | yes |
| bandwidth |  | ≥ 1.6 GHz | 2.634 | 2.272 | 2.229 | 2.947 | yes |
| bandwidth_stretch (stretch) |  | ≥ 2.2 GHz | 2.634 | 2.272 | 2.229 | 2.947 | yes |
| noise_stretch (stretch) |  | ≤ 200 uV | 237.7 | 207.7 | 286 | 195 | no |
| jitter_40 | vin=0.04 | ≤ 30 ps | 1.147 | 2.181 | 2.344 | 1.08 | yes |
| jitter_300 | vin=0.3 | ≤ 30 ps | 3.195 | 5.438 | 5.798 | 1.471 | yes |
| swing_40 | vin=0.04 | ≥ 600 mV | 946.6 | 815.9 | 909.7 | 955.1 | yes |
| swing_300 | vin=0.3 | ≥ 600 mV | 945 | 814.2 | 907.7 | 953.9 | yes |
| function_typical | vin=0.04 | ≤ 0 | 0 |  |  |  | yes |
| function_typical | vin=0.3 | ≤ 0 | 0 |  |  |  | yes |
| function | vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| function | vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset |  | ≤ 1.5 mV |  | 0.2723 (worst of 20 samples) | 0.2152 (worst of 20 samples) |  | yes |
| wake |  | ≤ 1000 ns | 480.5 | 660.9 | 540.8 | 462.2 | yes |
| power_active |  | ≤ 50 mW | 13.09 |  |  |  | yes |
| power_down |  | ≤ 2 uA | 0.01117 |  |  |  | yes |
| nic_loop_gain |  | ≤ 1 | 0.5826 | 0.5832 | 0.5865 | 0.5674 | yes |
| nic_latch |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset_loop_margin |  | ≥ 45 deg | 85 | 85.56 | 84.88 | 84.58 | yes |
| bias_startup |  | ≤ 300 ns | 171 | 280.3 | 214.5 | 134.4 | yes |
| model_jitter | vin=0.04 | ≤ 5 ps | 0.202 | 1.569 | 2.87 | 0.678 | yes |
| model_jitter | vin=0.3 | ≤ 5 ps | 1.971 | 2.724 | 1.926 | 0.976 | yes |
| sequencer_bench |  | ≤ 0 | 0 |  |  |  | yes |
| sequencer_slack_slow |  | ≥ 0 ns | 1.021 |  |  |  | yes |
| sequencer_slack_fast |  | ≥ 0 ns | 0.3001 |  |  |  | yes |
| sequencer_route |  | ≤ 0 | 0 |  |  |  | yes |
| wake_order |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| gain_cm | cm_shift=-0.1 | ≥ 28 dB | 39.17 | 39 | 39.31 | 39.54 | yes |
| gain_cm | cm_shift=0.1 | ≥ 28 dB | 39.25 | 39.16 | 39.52 | 39.63 | yes |
| bandwidth_cm | cm_shift=-0.1 | ≥ 1.6 GHz | 2.634 | 2.272 | 2.229 | 2.948 | yes |
| bandwidth_cm | cm_shift=0.1 | ≥ 1.6 GHz | 2.634 | 2.272 | 2.23 | 2.946 | yes |
| function_cm | cm_shift=-0.1 vin=0.04 | ≤ 0 |  | 0 |  |  | yes |
| headroom |  | ≥ 50 mV | 299.3 | 226.6 | 64.03 | 568.3 | yes |
| nic_cap_bias |  | ≥ 150 mV | 390.1 | 354.4 | 444.7 | 318.3 | yes |
| offset_data |  | ≤ 1.5 mV |  | 9.834 (worst of 20 samples) | 11.01 (worst of 20 samples) |  | no |
| false_ready_fast |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| bias_trip_margin |  | ≥ 50 mV | 642.3 (worst of 20 samples) | 385.7 (worst of 20 samples) | 778.7 (worst of 20 samples) | 474.3 (worst of 20 samples) | yes |
| false_ready_slow |  | ≤ 0 | 964 | 0 | 1465 | 199 | no |
| loop_corner |  | ≤ 1 MHz | 0.6754 | 0.4959 | 0.5444 | 0.9227 | yes |
| record_jitter |  | ≤ 30 ps |  | 28.05 (worst of 20 samples) | 29.61 (worst of 20 samples) |  | yes |
| record_offset |  | ≤ 1.5 mV |  | 7.319 (worst of 20 samples) | 9.238 (worst of 20 samples) |  | no |

1.25 Gb/s range and range switching:

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| low_gain | rate=0 | ≥ 28 dB | 49.6 | 47.84 | 49.5 | 50 | yes |
| low_bandwidth | rate=0 | ≥ 0.8 GHz | 1.337 | 1.102 | 1.074 | 1.609 | yes |
| low_bandwidth_stretch (stretch) | rate=0 | ≥ 1.1 GHz | 1.337 | 1.102 | 1.074 | 1.609 | no |
| low_jitter | rate=0 vin=0.04 | ≤ 60 ps | 6.329 | 10.89 | 11.85 | 2.933 | yes |
| low_jitter | rate=0 vin=0.3 | ≤ 60 ps | 12.1 | 15.78 | 18.09 | 5.799 | yes |
| low_swing | rate=0 vin=0.04 | ≥ 600 mV | 947 | 798.3 | 905.4 | 960.5 | yes |
| low_swing | rate=0 vin=0.3 | ≥ 600 mV | 946.2 | 797.7 | 904.3 | 960.2 | yes |
| low_function | rate=0 vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| low_function | rate=0 vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| low_offset | rate=0 | ≤ 1.5 mV |  | 0.7136 (worst of 20 samples) | 0.309 (worst of 20 samples) |  | yes |
| low_wake | rate=0 trim=0 | ≤ 1000 ns | 460.5 | 620.9 | 500.8 | 442.2 | yes |
| low_wake | rate=0 trim=4 | ≤ 1000 ns | 460.5 | 620.9 | 520.8 | 462.2 | yes |
| low_wake | rate=0 trim=7 | ≤ 1000 ns | 704 | 640.9 | 520.8 | 495 | yes |
| low_power_active | rate=0 | ≤ 7 mW | 6.758 |  |  |  | yes |
| low_power_down | rate=0 | ≤ 2 uA | 0.009568 |  |  |  | yes |
| power_down_clocked | rate=0 | ≤ 2 uA | 0.3159 |  |  |  | yes |
| power_down_clocked | rate=1 | ≤ 2 uA | 0.3175 |  |  |  | yes |
| low_nic_loop_gain | rate=0 trim=0 | ≤ 1 | 0.5874 | 0.5864 | 0.591 | 0.5794 | yes |
| low_nic_loop_gain | rate=0 trim=7 | ≤ 1 | 0.5632 | 0.5669 | 0.5706 | 0.5475 | yes |
| low_nic_latch | rate=0 trim=0 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| low_nic_latch | rate=0 trim=7 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| low_loop_margin | rate=0 trim=0 | ≥ 45 deg | 95.65 | 98.37 | 94.65 | 96.02 | yes |
| low_loop_margin | rate=0 trim=7 | ≥ 45 deg | 87.16 | 87.39 | 85.63 | 87.97 | yes |
| low_headroom | rate=0 | ≥ 50 mV | 321.8 | 321.4 | 94.99 | 600.7 | yes |
| low_noise_stretch (stretch) | rate=0 | ≤ 150 uV | 142.6 | 133.5 | 180.1 | 112.7 | no |
| rate_change |  | ≤ 1000 ns | 490.5 | 490.9 | 490.8 | 490.4 | yes |
| rate_change_order |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| trim_monotonic |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| trim_step |  | ≤ 0.06 | 0.05597 | 0.05681 | 0.05635 | 0.05627 | yes |
| trim_span |  | ≥ 0 | 0.02178 | 0.01728 | 0.02296 | 0.02211 | yes |
| low_loop_corner | rate=0 trim=0 | ≤ 0.5 MHz | 0.0975 | 0.0621 | 0.085 | 0.1236 | yes |
| low_loop_corner | rate=0 trim=4 | ≤ 0.5 MHz | 0.2383 | 0.1718 | 0.2316 | 0.2796 | yes |
| low_loop_corner | rate=0 trim=7 | ≤ 0.5 MHz | 0.3472 | 0.2697 | 0.3503 | 0.392 | yes |

Run time of each bench in that run, from its run folders' file times:

| Bench | Runs | Summed run time (s) | Longest run (s) |
|---|---|---|---|
| link | 16 | 9293 | 697 |
| wake | 16 | 8645 | 912 |
| wake_change | 4 | 4159 | 1532 |
| startup | 4 | 3832 | 1272 |
| power | 3 | 2432 | 1060 |
| offset_data | 40 | 1726 | 53 |
| model | 8 | 944 | 140 |
| model_record | 40 | 749 | 24 |
| link_cm | 1 | 486 | 486 |
| model_loop | 16 | 242 | 19 |
| trim | 4 | 195 | 61 |
| offset | 80 | 164 | 3 |
| nic | 12 | 130 | 16 |
| bias_trip | 80 | 96 | 2 |
| ac | 8 | 37 | 6 |
| loop | 12 | 33 | 4 |
| ac_cm | 8 | 32 | 5 |
| noise | 8 | 22 | 4 |
| headroom | 8 | 21 | 3 |
| sequencer | 1 | 15 | 15 |
| flow | 1 | 3 | 3 |
<!-- end of results -->

The crossings of process, supply, temperature and passives that CI leaves out are in doc/crossings.md (`make crossings`). They were run before the 1.25 Gb/s range was added and have not been run again since.

## The 1.25 Gb/s range

With rate low every stage load doubles, and the tails of the input stage, the first three NIC stages and the buffer's sinks take a fraction f of their 2.5 Gb/s current from a trimmed bias line, vbt, so that each stage keeps its I·R and its levels. f is set by trim in eight binary steps (the trim rows, trim bench). The swing stage's constant-I·R tail halves on its own because the replica resistor of its servo doubles. The NICs keep their tails on vbn at half their 2.5 Gb/s current, whatever the trim, and the bias_ok detector keeps comparing full vbn units, so start-up and the detector behave as at 2.5 Gb/s. Each stage's switched load segment is cut at its vdd head by a pfet sized for a pole of at least 4 GHz with its off capacitance, and is shortened by the switch's on-resistance so that the 2.5 Gb/s loads keep their values. In the offset loop a switched shunt cuts the gain after the filter, because the chain's gain is up to 16 dB higher in this range, and fast settle keeps half the resistance it keeps at 2.5 Gb/s, so that the lowest code still settles within the 16 clocks. The rows of this range are the project's own, with the limits of the architecture's table of the low-rate range.

rate and trim reach the analog core only through the sequencer. Its registered copies follow the pins while it is in reset, so each wake-up starts in the selected range, and a change while it runs lowers ready and raises fast one clock before the copies move, so that the levels never move while ready is high (wake_change bench, rows rate_change and rate_change_order).

## Layout

The NIC chain (the input stage, the four NIC stages and their NICs) is drawn as one cell, `la_chain`, by the Magic script `layout/la_chain.tcl` (`make layout`, picture by `make layout-png`). Its input pairs, tails and NIC pairs are common-centroid with dummies, and each stage's loads are two parallel segments a side drawn R1 R2 R2 R1 between dummies, each segment fed from the vdd rail by its own riser. The switched segments' risers pass through gaps in the n-tap of a row of load switches that lies over the vdd rail, and a row beside the NIC resistors holds the NIC's range switches and the inverter of its tail gates. A vdd rail near the top edge and a vss rail along the bottom edge, with metal4 pins at both ends, are joined by metal4 straps over every column, and the tail rows' tap strips are doubled on metal2. Every rail drops under 3 mV to the farthest device at ss_hot and ff_cold and stays under the kit's electromigration limit (doc/design_notes.md). Every port and probed inner net is labelled in the top cell. The cell is 117.2 by about 77 um. `make layout-drop` compares the chain extracted with wire resistance against the capacitance-only extraction that CI uses. `signoff/la_chain.toml` holds its DRC, LVS, capacitance extraction and two rows on the chain alone, with the TIA model in and the buffer's input capacitance out: its bandwidth at 2.5 Gb/s, at least 1.8 GHz, and in the 1.25 Gb/s range, at least 0.9 GHz. In `signoff/nic_la.toml` every bench simulates the extracted chain, while the buffer, the offset loop and the bias stay schematic and the sequencer is its routed netlist.

![la_chain layout](doc/la_chain_layout.png)

## Model

`nicla/model.py` is a behavioural model of the macro, fitted at each corner to block simulations of the transistors. The input network is the TIA model's 200 ohm and 250 fF with the input stage's own capacitance. Each stage is a static limiting curve, taken from a slow ramp of the chain with the offset loop held open, ahead of its linear dynamics, fitted to the AC response between the labelled nodes of the extracted chain (a single pole for the input stage and the buffer, a second-order section with a pole-zero doublet for each NIC stage). The offset loop is the feedback of its fitted return ratio. Input-referred noise comes from .noise and offset from the offset bench's method. The command bench `model` (`benches/model.py`) runs these simulations, one transistor eye of the chain, buffer and loop from their settled operating point, and the model on the same two PRBS7 patterns, and prints the difference in jitter, the model's eye over 100 patterns, its bit-error estimate and the loop's low-frequency corner. The bench `model_record` runs the model alone over 100 patterns at 40 and 300 mVppd with the loop settled under data from each mismatch sample's raw input offset, and `model_loop` prints only the loop's corner, for the loop_corner row.

## Sequencer

`rtl/la_seq.sv` gates its own clock with en through the kit's clock-gate cell, so nothing below the gate switches while en is low. Its reset is en and bias_ok together. In reset fast is high, ready is low, and rate_q and trim_q follow the pins with no clock, so the release moves none of them. After the release, passed through a two-register synchroniser, it holds the offset loop in fast settle for 16 clocks and raises ready 2 clocks after fast falls. rate and trim pass a two-register synchroniser of their own. On the edge after a new value reaches its output, ready falls and fast rises, the copies take the new value one edge later, and the count runs again as after a release. `make seq` takes the block through the stock OpenROAD flow (sky130hd, slow and fast corners, a 5% derate, 50 MHz) and writes `build/seq/la_seq.spice` from the routed netlist, which every whole-circuit bench simulates. The bench `sequencer` (`tb/run_sequencer.py`) runs seeded random sequences of en, bias_ok, rate and trim, glitches shorter than a clock included, against a cycle-accurate reference model in Icarus, and a reset test that starts the registers unknown with en high. Both run on the RTL and on the gate netlists with the kit's cell models. The bench `flow` (`flow/flow_bench.py`) times the routed result of that same build at both temperature ends of each corner.

## Set-up

    make signoff
    make test

The first builds the netlists, the sequencer through its flow and the chain's layout, and runs `signoff run` on each configuration in `signoff/`. The second runs the tests of the measurements, the model and the benches' readers. The project needs `signoff`, ngspice, xschem, Magic, Yosys, Icarus Verilog and the OpenROAD flow (`$FLOW_HOME`) on the path, with the SKY130 kit under `$PDK_ROOT`. `signoff` is the project's sign-off tool, and the last line of its run is the verdict: only SIGNOFF PASS is signed off.

`make datasheet-plots RUN=build/signoff/nic_la RUN_NAME="..."` draws the datasheet's plots into doc/plots/ from a finished sign-off run, and `python3 doc/results.py RUN "..." README.md doc/datasheet.md` writes the results tables.
