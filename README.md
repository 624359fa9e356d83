# sis-nic-limiter

sis-nic-limiter is a power-gated limiting amplifier hard macro on SKY130 for the 2.5 Gb/s receive path of an optical link. It sits between an on-chip TIA and the CDR. An input stage with no NIC drives four NIC gain stages, inverse-scaled by 0.8, and a source-follower buffer drives the 50 fF CDR input. A DC offset-cancellation loop senses the last stage, a constant-gm bias with a constant-I·R branch feeds the tails, and a synthesised SystemVerilog sequencer raises ready once the loop has settled.

```
inp/inn -> la_stage_in -> 4 x (la_stage_nic + la_nic) -> la_outbuf -> outp/outn
               ^                                  |
               +------ la_offset (filter, Gm) <---+
en -> la_bias -> tails, bias_ok -> la_seq (clk) -> fast, ready
```

## Results

Every figure below is from the schematic at tt (1.8 V, 27 C), each from `signoff sim signoff/nic_la.toml BENCH --corner tt` on the bench named. The other corners have not been run on this circuit yet, and nothing here is signed off.

| Row | Figure | Limit | Bench |
|---|---|---|---|
| gain | 39.3 dB | at least 28 dB | ac |
| bandwidth | 2.07 GHz | at least 1.6 GHz | ac |
| input capacitance | 46.5 fF a side | budget 50 fF | ac |
| jitter_40, jitter_300 | 1.04 ps, 0.99 ps | at most 30 ps | link |
| swing_40, swing_300 | 1218 mVppd, 1217 mVppd | at least 600 mVppd | link |
| function_typical | 0 errors at 40 and 300 mVppd | 0 | link |
| offset (20 samples at tt) | 0.27 mV | at most 1.5 mV | offset |
| wake | 440 ns | at most 1000 ns | wake |
| power_active | 15.9 mW | at most 50 mW | power |
| power_down | 0.14 uA | at most 2 uA | power |
| nic_loop_gain | 0.64 | below 1 | nic |
| nic_latch | 0 | 0 | nic |
| offset_loop_margin | 88.8 deg | at least 45 deg | loop |
| bias_startup | 54 ns | at most 300 ns | startup |
| noise_stretch | 252 uV | at most 200 uV (stretch) | noise |
| headroom (project row) | 10.6 mV | at least 50 mV | headroom |

Rows not met or not built are listed in `signoff/pending`.

## Set-up

    make signoff
    make test

The first builds the netlists and the sequencer and runs `signoff run` on each configuration in `signoff/`. The second runs the eye and settling measurement tests. The project needs `signoff`, ngspice, xschem and Yosys on the path, with the SKY130 kit under `$PDK_ROOT`. Only SIGNOFF PASS is signed off.
