# sis-nic-limiter

sis-nic-limiter is a power-gated limiting amplifier hard macro on SKY130 for the 2.5 Gb/s receive path of an optical link. It sits between an on-chip TIA and the CDR. An input stage with no NIC drives four NIC gain stages, inverse-scaled by 0.8, and a source-follower buffer drives the 50 fF CDR input. A DC offset-cancellation loop senses the last stage, a constant-gm bias with a constant-I·R branch feeds the tails, and a synthesised SystemVerilog sequencer raises ready once the loop has settled.

```
inp/inn -> la_stage_in -> 4 x (la_stage_nic + la_nic) -> la_outbuf -> outp/outn
               ^                                  |
               +------ la_offset (filter, Gm) <---+
en -> la_bias -> tails, bias_ok -> la_seq (clk) -> fast, ready
```

## Layout

The NIC chain (the input stage, the four NIC stages and their NICs) is drawn as one cell, `la_chain`, by the Magic script `layout/la_chain.tcl` (`make layout`, picture by `make layout-png`). Its input pairs, tails and NIC pairs are common-centroid with dummies, its loads are interleaved between dummy resistors, and every port and probed inner net is labelled in the top cell. `signoff/la_chain.toml` holds its DRC, LVS, capacitance extraction and one row on the chain alone (bandwidth with the TIA model in and the buffer's input capacitance out, at least 1.8 GHz). In `signoff/nic_la.toml` every bench simulates the extracted chain, while the buffer, the offset loop, the bias and the sequencer stay schematic.

![la_chain layout](doc/la_chain_layout.png)

## Model

`nicla/model.py` is a behavioural model of the macro, fitted at each corner to block simulations of the transistors. The input network is the TIA model's 200 ohm and 250 fF with the input stage's own capacitance. Each stage is a static limiting curve, taken from a slow ramp of the chain with the offset loop held open, ahead of its linear dynamics, fitted to the AC response between the labelled nodes of the extracted chain (a single pole for the input stage and the buffer, a second-order section with a pole-zero doublet for each NIC stage). The offset loop is the feedback of its fitted return ratio. Input-referred noise comes from .noise and offset from the offset bench's method. The command bench `model` (`benches/model.py`) runs these simulations, one transistor eye of the chain, buffer and loop from their settled operating point, and the model on the same two PRBS7 patterns, and prints the difference in jitter, the model's eye over 100 patterns, its bit-error estimate and the loop's low-frequency corner. The bench `model_record` runs the model alone over 100 patterns with the loop settled under data from each mismatch sample's raw input offset.

## Sequencer

`rtl/la_seq.sv` holds the offset loop in fast settle for 16 clocks after the reset is released and raises ready 2 clocks later. Its reset is en and bias_ok together, released through a two-register synchroniser. The bench `sequencer` (`tb/run_sequencer.py`) runs seeded random sequences of en and bias_ok, glitches shorter than a clock included, against a cycle-accurate reference model in Icarus, and a reset test that starts the registers unknown with en high. Both run on the RTL and on the gate netlist with the kit's cell models. The bench `flow` (`flow/flow_bench.py`, `make flow`) takes the sequencer through the stock OpenROAD flow (sky130hd, slow and fast corners, a 5% derate, 50 MHz) and times the routed result at both temperature ends of each corner.

## Results

Every transistor figure below is simulated with the NIC chain extracted from its layout (capacitance only) and with the buffer, the offset loop, the bias and the sequencer from their schematics. The operating-point benches (ac, ac_cm, offset, offset_data, noise, headroom) instantiate the analog core, `la_core`, with the sequencer's fast output held low by a kit tie cell, as the woken sequencer holds it. The transient benches (link, link_cm, wake, power, startup) run the whole macro with the sequencer's transistors, with ready and bias_ok loaded by kit inverters and gear integration. The rows model_jitter, loop_corner, record_jitter and record_offset come from the model, sequencer_bench from Icarus and the sequencer rows of the flow from OpenROAD. Where a row has mismatch samples, its worst sample is shown. Rows that are not met are listed in `signoff/pending`, which CI prints. The datasheet, `doc/datasheet.md`, gives the same rows with their margins.

<!-- results: written by doc/results.py -->

From the clean-clone CI run of commit 9a5611d (`.ci/run` with an empty HOME on 8 cores, exit 0, 2125 s, over the 30-minute aim; nic_la ended SIGNOFF OPEN with 24 of 31 spec items passed and every failure under a pending row, la_chain SIGNOFF PASS, both planted faults caught, 38 tests passed). The next commit changed only the bias_trip bench's sweep start, a row's reason and these documents.

| Row | Condition | Limit | tt | ss_cold | ss_hot | ff_cold | Met |
|---|---|---|---|---|---|---|---|
| gain |  | ≥ 28 dB | 39.04 | 38.39 | 39.08 | 39.51 | yes |
| bandwidth |  | ≥ 1.6 GHz | 2.698 | 2.374 | 2.328 | 2.952 | yes |
| bandwidth_stretch (stretch) |  | ≥ 2.2 GHz | 2.698 | 2.374 | 2.328 | 2.952 | yes |
| noise_stretch (stretch) |  | ≤ 200 uV | 242.7 | 211.7 | 291.2 | 199.1 | no |
| jitter_40 | vin=0.04 | ≤ 30 ps | 1.192 | 2.724 | 2.753 | 1.061 | yes |
| jitter_300 | vin=0.3 | ≤ 30 ps | 3.662 | 6.212 | 6.686 | 1.647 | yes |
| swing_40 | vin=0.04 | ≥ 600 mV | 952.8 | 811.1 | 903.1 | 972 | yes |
| swing_300 | vin=0.3 | ≥ 600 mV | 951.7 | 809.8 | 901.6 | 971.1 | yes |
| function_typical | vin=0.04 | ≤ 0 | 0 |  |  |  | yes |
| function_typical | vin=0.3 | ≤ 0 | 0 |  |  |  | yes |
| function | vin=0.04 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| function | vin=0.3 | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset |  | ≤ 1.5 mV |  | 0.2177 (worst of 20 samples) | 0.1555 (worst of 20 samples) |  | yes |
| wake |  | ≤ 1000 ns | 520.3 | 660.4 | 580.4 | 500.2 | yes |
| power_active |  | ≤ 50 mW | 13.02 |  |  |  | yes |
| power_down |  | ≤ 2 uA | 0.007451 |  |  |  | yes |
| nic_loop_gain |  | ≤ 1 | 0.5885 | 0.5887 | 0.5916 | 0.573 | yes |
| nic_latch |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| offset_loop_margin |  | ≥ 45 deg | 88.88 | 89.28 | 88.65 | 88.99 | yes |
| bias_startup |  | ≤ 300 ns | 161.5 | 263.8 | 202.8 | 127.9 | yes |
| model_jitter |  | ≤ 5 ps | not measured |  |  |  | no |
| sequencer_bench |  | ≤ 0 | not measured |  |  |  | no |
| sequencer_slack_slow |  | ≥ 0 ns | not measured |  |  |  | no |
| sequencer_slack_fast |  | ≥ 0 ns | not measured |  |  |  | no |
| sequencer_route |  | ≤ 0 | not measured |  |  |  | no |
| wake_order |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| gain_cm | cm_shift=-0.1 | ≥ 28 dB | 39 | 38.3 | 38.94 | 39.46 | yes |
| gain_cm | cm_shift=0.1 | ≥ 28 dB | 39.07 | 38.46 | 39.15 | 39.55 | yes |
| bandwidth_cm | cm_shift=-0.1 | ≥ 1.6 GHz | 2.698 | 2.374 | 2.327 | 2.953 | yes |
| bandwidth_cm | cm_shift=0.1 | ≥ 1.6 GHz | 2.698 | 2.374 | 2.328 | 2.951 | yes |
| function_cm | cm_shift=-0.1 vin=0.04 | ≤ 0 |  | 0 |  |  | yes |
| headroom |  | ≥ 50 mV | 300.7 | 233.1 | 60.51 | 564.4 | yes |
| nic_cap_bias |  | ≥ 150 mV | 245.3 | 221 | 306.6 | 167.3 | yes |
| offset_data | vin=0.04 | ≤ 1.5 mV |  | 5.664 (worst of 20 samples) | 5.269 (worst of 20 samples) |  | no |
| offset_data | vin=0.3 | ≤ 1.5 mV |  | 13.87 (worst of 20 samples) | 15.5 (worst of 20 samples) |  | no |
| false_ready_fast |  | ≤ 0 | 0 | 0 | 0 | 0 | yes |
| bias_trip_margin |  | ≥ 50 mV | 463 (worst of 20 samples) | 503 (worst of 20 samples) | 427 (worst of 20 samples) | 531 (worst of 20 samples) | yes |
| false_ready_slow |  | ≤ 0 | 972 | 0 | 587 | 582 | no |
<!-- end of results -->

The crossings of process, supply, temperature and passives that CI leaves out are in doc/crossings.md (`make crossings`).

## Set-up

    make signoff
    make test

The first builds the netlists, the sequencer and the chain's layout and runs `signoff run` on each configuration in `signoff/`. The second runs the tests of the measurements, the model and the benches' readers. The project needs `signoff`, ngspice, xschem, Magic, Yosys, Icarus Verilog and the OpenROAD flow (`$FLOW_HOME`) on the path, with the SKY130 kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off.

`make datasheet-plots RUN=build/signoff/nic_la RUN_NAME="..."` draws the datasheet's plots into doc/plots/ from a finished sign-off run, and `python3 doc/results.py RUN "..." README.md doc/datasheet.md` writes the results tables.
