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

The per-corner figures of this version are written by `make signoff` to `build/signoff/nic_la/spec/table.md`, and CI prints them. The table that stood here was made on the schematic chain and no longer describes the circuit, so it was withdrawn. It will come back from a CI run once the open rows below are closed.

`signoff run signoff/la_chain.toml` passed (SIGNOFF PASS) with the chain alone at 2.53 to 3.30 GHz extracted. A whole `signoff run signoff/nic_la.toml` in the working tree with the extracted chain, before the offset loop was returned to its earlier design, met gain (38.9 dB worst), bandwidth (2.26 GHz worst, ss_hot), jitter, swing, function, offset, power, nic, loop, startup, headroom and the common-mode rows at every corner, and took 27 minutes with other simulations running beside it. Rows not met or not built are listed in `signoff/pending`, which CI prints. The most important open items are:

- ready during a supply ramp (false_ready_fast and false_ready_slow), where the sequencer's output floats at about 0.59·v(vdd) at low supply and the bias lines follow the supply.
- The offset loop under data (offset_under_data). A first design with gain after the filter met the loop's margin but slowed fast settle past the wake row, so it was not kept.
- The crossings table (`make crossings`, doc/crossings.md), which was not run on this circuit.

The operating-point benches (ac, ac_cm, offset, noise, headroom) instantiate the analog core, `la_core`, with the sequencer's fast output held low by a kit tie cell, as the woken sequencer holds it. The transient benches (link, link_cm, wake, power, startup) run the whole macro with the sequencer's transistors, with ready and bias_ok loaded by kit inverters and gear integration.

## Set-up

    make signoff
    make test

The first builds the netlists and the sequencer and runs `signoff run` on each configuration in `signoff/`. The second runs the eye and settling measurement tests. The project needs `signoff`, ngspice, xschem and Yosys on the path, with the SKY130 kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off.
