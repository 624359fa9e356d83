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

Every transistor figure below is simulated with the NIC chain extracted from its layout (capacitance only), the buffer, the offset loop and the bias from their schematics, and the sequencer from its routed netlist of kit cells. The operating-point benches (ac, ac_cm, offset, offset_data, noise, headroom, trim) instantiate the analog core, `la_core`, with the sequencer's outputs held by kit tie cells as the woken sequencer holds them. The transient benches (link, link_cm, wake, wake_change, power, startup) run the whole macro with the sequencer's transistors, with ready and bias_ok loaded by kit inverters and gear integration. The rows model_jitter, loop_corner, low_loop_corner, record_jitter and record_offset come from the model, sequencer_bench from Icarus and the sequencer rows of the flow from OpenROAD. Where a row has mismatch samples, its worst sample is shown. Rows that are not met are listed in `signoff/pending`, which CI prints. The datasheet, `doc/datasheet.md`, gives the same rows with their margins.

<!-- results: written by doc/results.py -->

The table is from the clean-clone CI run of commit e2e4b4a, which took 719 s on 8 cores with an empty HOME: la_chain SIGNOFF PASS, nic_la SIGNOFF FAIL with 31 of 35 spec items passed, all four planted faults caught, 168 tests passed. Three of its four failures fall under pending rows (offset_data, false_ready_slow, record_offset). The fourth is the pending row record_jitter, under which nothing failed, so CI exited 1, and that row was then removed.

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| gain |  | ≥ 28 dB | 39.07 | 38.24 | 39.06 | 39.55 | yes |
| bandwidth |  | ≥ 1.6 GHz | 2.579 | 2.277 | 2.223 | 2.836 | yes |
| bandwidth_stretch (stretch) |  | ≥ 2.2 GHz | 2.579 | 2.277 | 2.223 | 2.836 | yes |
| noise_stretch (stretch) |  | ≤ 200 uV | 243 | 212.3 | 292 | 199.1 | no |
| jitter_40 | vin=0.04 | ≤ 30 ps | 1.099 | 2.509 | 2.543 | 1.026 | yes |
| jitter_300 | vin=0.3 | ≤ 30 ps | 3.443 | 5.862 | 6.25 | 1.594 | yes |
| swing_40 | vin=0.04 | ≥ 600 mV | 952.9 | 807.3 | 909.2 | 962.7 | yes |
| swing_300 | vin=0.3 | ≥ 600 mV | 951.6 | 806 | 907.6 | 961.6 | yes |
| function_typical | vin=0.04 | ≤ 0 | 0 |  |  |  | yes |
| function_typical | vin=0.3 | ≤ 0 | 0 |  |  |  | yes |
| function | vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| function | vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset |  | ≤ 1.5 mV |  | 0.2707 (worst of 20 samples) | 0.2081 (worst of 20 samples) |  | yes |
| wake |  | ≤ 1000 ns | 480.3 | 660.4 | 540.4 | 482 | yes |
| power_active |  | ≤ 50 mW | 13.06 |  |  |  | yes |
| power_down |  | ≤ 2 uA | 0.01007 |  |  |  | yes |
| nic_loop_gain |  | ≤ 1 | 0.5878 | 0.5878 | 0.5908 | 0.5727 | yes |
| nic_latch |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset_loop_margin |  | ≥ 45 deg | 88.86 | 89.32 | 88.63 | 88.97 | yes |
| bias_startup |  | ≤ 300 ns | 170.5 | 278 | 213.5 | 134.2 | yes |
| model_jitter | vin=0.04 | ≤ 5 ps | 0.414 | 1.2 | 2.551 | 0.608 | yes |
| model_jitter | vin=0.3 | ≤ 5 ps | 2.123 | 3.038 | 2.315 | 1.076 | yes |
| sequencer_bench |  | ≤ 0 | 0 |  |  |  | yes |
| sequencer_slack_slow |  | ≥ 0 ns | 0.6488 |  |  |  | yes |
| sequencer_slack_fast |  | ≥ 0 ns | 0.1956 |  |  |  | yes |
| sequencer_route |  | ≤ 0 | 0 |  |  |  | yes |
| wake_order |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| gain_cm | cm_shift=-0.1 | ≥ 28 dB | 39.03 | 38.14 | 38.92 | 39.5 | yes |
| gain_cm | cm_shift=0.1 | ≥ 28 dB | 39.1 | 38.3 | 39.13 | 39.58 | yes |
| bandwidth_cm | cm_shift=-0.1 | ≥ 1.6 GHz | 2.579 | 2.277 | 2.223 | 2.837 | yes |
| bandwidth_cm | cm_shift=0.1 | ≥ 1.6 GHz | 2.579 | 2.277 | 2.223 | 2.835 | yes |
| function_cm | cm_shift=-0.1 vin=0.04 | ≤ 0 |  | 0 |  |  | yes |
| headroom |  | ≥ 50 mV | 300.2 | 234.4 | 60.82 | 569.1 | yes |
| nic_cap_bias |  | ≥ 150 mV | 389.7 | 350.4 | 443.1 | 318 | yes |
| offset_data |  | ≤ 1.5 mV |  | 9.702 (worst of 20 samples) | 9.654 (worst of 20 samples) |  | no |
| false_ready_fast |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| bias_trip_margin |  | ≥ 50 mV | 638.1 (worst of 20 samples) | 383.9 (worst of 20 samples) | 673.6 (worst of 20 samples) | 471.5 (worst of 20 samples) | yes |
| false_ready_slow |  | ≤ 0 | 953 | 0 | 1428 | 563 | no |
| loop_corner |  | ≤ 1 MHz | 0.6673 | 0.4529 | 0.5275 | 0.9172 | yes |
| record_jitter |  | ≤ 30 ps |  | 22.13 (worst of 20 samples) | 24.63 (worst of 20 samples) |  | yes |
| record_offset |  | ≤ 1.5 mV |  | 6.009 (worst of 20 samples) | 6.487 (worst of 20 samples) |  | no |

Run time of each bench in that run, from its run folders' file times:

| Bench | Runs | Summed run time (s) | Longest run (s) |
|---|---|---|---|
| link | 8 | 1436 | 187 |
| startup | 4 | 1106 | 294 |
| offset_data | 40 | 796 | 24 |
| wake | 4 | 548 | 150 |
| model_record | 40 | 437 | 15 |
| model | 8 | 363 | 48 |
| link_cm | 1 | 161 | 161 |
| flow | 1 | 68 | 68 |
| power | 1 | 60 | 60 |
| bias_trip | 80 | 60 | 1 |
| offset | 40 | 44 | 2 |
| model_loop | 4 | 25 | 8 |
| nic | 4 | 16 | 5 |
| ac_cm | 8 | 13 | 2 |
| ac | 4 | 10 | 3 |
| headroom | 4 | 7 | 3 |
| noise | 4 | 5 | 2 |
| loop | 4 | 5 | 2 |
| sequencer | 1 | 4 | 4 |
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
