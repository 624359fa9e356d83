# Design notes

## Offset filter lagged the supply ramp

With the filter capacitors as nfets from each filter node to vss, the wake bench's supply-ramp case missed the wake row at tt (1364 ns) and ready rose with the output offset unsettled. The filter nodes charge to vdd - 0.3 V through 2 MOhm, so on a 1 us ramp their common mode lagged, the gain stage after the filter stayed off, and the filter wound up a large differential that the loop then removed only slowly under limiting. The two capacitors were replaced by one MIM capacitor across the two filter nodes (2.6 pF, the same differential time constant). The common mode now follows the outputs at once, and the ramp case settles before ready (wake bench at tt: 440 ns, no case unsettled at ready).

## Link bench time step

With a 10 ps maximum step for the whole run, the link bench took over 5 minutes a run, most of it in the idle wake-up. A 1 ns maximum step alone left the step to the truncation-error control in the data window and gave 7.7 ps of jitter against 1.0 ps. A 12.5 GHz sine into a 10 fF capacitor from the first bit on holds the step near 10 ps only in the data window. The run at tt takes about 75 s and agrees with the 10 ps run to 0.05 ps of jitter and 0.1 ps of latency.

## Buffer sink headroom

With a 300 mV input at the low end of the common-mode range, the headroom bench at tt gives the buffer's sink on the low side 10.6 mV above V_DSAT. The swing stage's NIC tails draw through its loads and move its low output to 1.0 V, so the follower's source sits at 0.26 V. Followers of twice the width raise the margin to 59 mV but cut the bandwidth from 2.07 to 1.89 GHz, so they were not kept. The row stays open until the swing stage's levels are set with the NIC current counted.

## Sequencer netlist without a schematic

On a clean clone every all-corner row that simulates nic_la ended in an error, because la_seq had only a `netlist` key. signoff reads each cell's ports from its `schematic` while it checks a bench's supplies, even where `netlist` is set, and the `[library]` schematic pattern pointed at an xschem netlist that la_seq does not have. A pending row over the whole spec check hid the errors, so CI passed with no gain or bandwidth measured. la_seq now gives its synthesised netlist as its schematic too, and each pending row names one row, so a met row fails CI when it is missed.

## Operating-point benches in fast settle

The ac, offset, noise and headroom benches hold clk still, so the sequencer's registers kept whichever state the operating-point solver reached first. In most runs that was fast high, so the offset loop sat in fast settle while gain and bandwidth were measured, and at ss_cold the ac and ac_cm benches disagreed (2.09 GHz against 2.22 GHz) because one run landed with fast low. At tt, `signoff sim signoff/nic_la.toml ac --corner tt` gave 39.32 dB and 2.08 GHz in fast settle and 39.01 dB and 2.22 GHz in normal mode. The loop adds about 0.3 dB of gain near 100 MHz in fast settle, which lowers the -3 dB point measured against it.

Nodesets on the registers' storage nodes did not hold. They are only applied in the first Newton pass, and the high-gain offset loop made that pass fail in most mismatch samples and at ff_cold, after which gmin stepping discarded them. The top level is now split into the analog core, la_core, and the sequencer. The operating-point benches instantiate la_core with fast held low by a kit tie cell, as the woken sequencer holds it, and with bias_ok loaded by a kit inverter. The transient benches (link, wake, power) still run the whole nic_la with the sequencer's transistors.

## Power bench time step

The power bench ran its 4.3 us transient with a 100 ps step limit, so the power-down part, where nothing moves, cost as much as the data window. It took 365 s in the CI run, the longest of any bench. With a 1 ns limit the truncation-error control still follows the data edges, and `signoff sim signoff/nic_la.toml power --corner tt` gives the same active power (15.876 mW) and power-down current (6.2 nA) in 68 s.
