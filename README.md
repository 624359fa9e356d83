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

## Results

Every figure below is simulated with the NIC chain extracted from its layout (capacitance only) and with the buffer, the offset loop, the bias and the sequencer from their schematics. The operating-point benches (ac, ac_cm, offset, offset_data, noise, headroom) instantiate the analog core, `la_core`, with the sequencer's fast output held low by a kit tie cell, as the woken sequencer holds it. The transient benches (link, link_cm, wake, power, startup) run the whole macro with the sequencer's transistors, with ready and bias_ok loaded by kit inverters and gear integration. Where a row has mismatch samples, its worst sample is shown. Rows that are not met or not built are listed in `signoff/pending`, which CI prints. The rows of the Python model and the sequencer's own bench and flow are not built yet.

<!-- results: written by doc/results.py -->
<!-- end of results -->

The crossings of process, supply, temperature and passives that CI leaves out are in doc/crossings.md (`make crossings`).

## Set-up

    make signoff
    make test

The first builds the netlists, the sequencer and the chain's layout and runs `signoff run` on each configuration in `signoff/`. The second runs the tests of the eye, settling and false-ready measurements. The project needs `signoff`, ngspice, xschem, Magic and Yosys on the path, with the SKY130 kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off.
