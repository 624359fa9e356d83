# sis-nic-limiter

sis-nic-limiter is a power-gated limiting amplifier hard macro on SKY130 for the 2.5 Gb/s receive path of an optical link. It sits between an on-chip TIA and the CDR. An input stage with no NIC drives four NIC gain stages, inverse-scaled by 0.8, and a source-follower buffer drives the 50 fF CDR input. A DC offset-cancellation loop senses the last stage, a constant-gm bias with a constant-I·R branch feeds the tails, and a synthesised SystemVerilog sequencer raises ready once the loop has settled.

```
inp/inn -> la_stage_in -> 4 x (la_stage_nic + la_nic) -> la_outbuf -> outp/outn
               ^                                  |
               +------ la_offset (filter, Gm) <---+
en -> la_bias -> tails, bias_ok -> la_seq (clk) -> fast, ready
```

## Results

Every figure below comes from the schematic with estimated wire loads, from `.ci/run` on a clean clone of this version on 8 cores, which took 9 minutes in all. No layout is drawn yet, so none of them is from an extracted netlist, and nothing here is signed off. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with resistors and capacitors high at ss and low at ff.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| gain | at least 28 dB | 39.0 | 38.0 | 39.1 | 39.6 | ac |
| bandwidth | at least 1.6 GHz | 2.22 | 2.22 | 2.11 | 2.26 | ac |
| bandwidth (stretch) | at least 2.2 GHz | 2.22 | 2.22 | 2.11, missed | 2.26 | ac |
| jitter_40 | at most 30 ps | 1.04 | 0.96 | 1.06 | 1.23 | link |
| jitter_300 | at most 30 ps | 0.99 | 0.83 | 0.92 | 1.02 | link |
| swing_40 | at least 600 mVppd | 1218 | 1033 | 1059 | 1386 | link |
| swing_300 | at least 600 mVppd | 1217 | 1034 | 1056 | 1385 | link |
| function, function_typical | 0 errors | 0 | 0 | 0 | 0 | link |
| offset, worst of 20 samples | at most 1.5 mV | | 0.34 | 0.27 | | offset |
| wake | at most 1000 ns | 440 | 520 | 460 | 440 | wake |
| power_active | at most 50 mW | 15.9 | | | | power |
| power_down | at most 2 uA | 0.006 | | | | power |
| nic_loop_gain | below 1 | 0.64 | 0.64 | 0.65 | 0.61 | nic |
| nic_latch | 0 | 0 | 0 | 0 | 0 | nic |
| offset_loop_margin | at least 45 deg | 88.8 | 89.4 | 88.5 | 88.8 | loop |
| bias_startup | at most 300 ns | 54 | 132 | 80 | 104 | startup |
| noise (stretch, .noise estimate) | at most 200 uV | 252, missed | 220, missed | 300, missed | 208, missed | noise |

The project's own rows are held at the same corners.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| wake_order (ready before the offset settles) | 0 | 0 | 0 | 0 | 0 | wake |
| gain_cm, worse end of vdd - 0.5 to vdd - 0.3 V | at least 28 dB | 39.0 | 37.9 | 39.0 | 39.5 | ac_cm |
| bandwidth_cm, worse end | at least 1.6 GHz | 2.22 | 2.22 | 2.11 | 2.25 | ac_cm |
| function_cm, 40 mVppd at vdd - 0.5 V | 0 errors | | 0 | | | link_cm |
| headroom | at least 50 mV | 10.6, missed | 35.2, missed | -129.2, missed | 206.8 | headroom |
| nic_cap_bias | at least 150 mV | 437 | 271 | 530 | 272 | nic |

The input capacitance that the ac bench prints is 45.4 to 46.5 fF a side against the 50 fF budget, and no corner shows gain peaking above the 100 MHz value. Rows not met or not built are listed in `signoff/pending`, which CI prints.

The operating-point benches (ac, ac_cm, offset, noise, headroom) instantiate the analog core, `la_core`, with the sequencer's fast output held low by a kit tie cell, as the woken sequencer holds it. With a held clock the sequencer's registers would otherwise keep whichever state the solver finds, which was fast settle in most runs. The transient benches (link, link_cm, wake, power) run the whole macro with the sequencer's transistors.

The longest benches in that run, with every core busy, were link (5.0 minutes a run), wake (4.0 minutes), link_cm (3.4 minutes) and power (2.1 minutes). Every other bench ran in under 20 s.

## Set-up

    make signoff
    make test

The first builds the netlists and the sequencer and runs `signoff run` on each configuration in `signoff/`. The second runs the eye and settling measurement tests. The project needs `signoff`, ngspice, xschem and Yosys on the path, with the SKY130 kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off.
