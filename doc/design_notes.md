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

## Vias lost in the chain's GDS

The first whole chain passed Magic's own DRC but failed LVS on the swing stage's NIC cross pair, which was open in the GDS. Each via box was rounded to the grid edge by edge, which left some cuts at 0.255 um, and Magic writes no cut for those into the GDS. The layout script now snaps each via's centre to the grid and draws the box around it, so every cut keeps its full size.

## Gate pads under the metal1 minimum area

With L of 0.15 um and two fingers, the kit's generator alternates the gate contacts between top and bottom, and the pad left unused is 0.067 um², under the metal1 minimum area of 0.083 um². The top fingers are joined by a poly bar and the spare pad is enlarged.

## NIC tails too narrow for their straps

After the swing stage's NIC tails were halved, their 0.51 um fingers could not hold three metal2 straps. Sources on vss now drop straight to the substrate tap below the row, and the script draws fewer, wider fingers where a device's body cannot hold its straps.

## Output coupling in the first chain layout

The first whole layout gave the chain alone 2.71 GHz at tt against 3.81 GHz on the schematic, with 7.8 fF between outp2 and outn2. The gate tracks were spaced at 0.9 um, the two outputs' straps were kept apart, and the vdd column was placed between the two output columns, which brought the chain to 2.96 GHz (`signoff run signoff/la_chain.toml`, chain_ac at tt).

## bias_ok at low supply

During a supply ramp with en high, the bias detector's nodes floated, and bias_ok followed the supply at up to 0.6·vdd before any bias existed. The detector's output node now has a long-channel pfet keeper (1 to 4% of the compared current) and a MIM capacitor to vdd, and bias_ok is the NOR of the two checks with a strong pull-down and a narrow pull-up. On the wake bench's 1 us ramp, bias_ok stays at or below 0.16·vdd above 0.6 V of supply at every corner (`signoff sim signoff/nic_la.toml wake`, schematic).

## Detector trip with no gain

With the mirror pair compared at a ratio of 0.9 and no cascodes, channel-length modulation left the comparison node at mid-supply, and bias_ok never rose at ss_cold or ss_hot. Cascodes gated from the rail now hold the mirror drains near their diodes' voltages, one vbn unit is compared with 0.86 of a core unit, and a pull-down of 0.1 unit switched in by bias_ok adds hysteresis. The startup bench prints the trip at 0.875 to 0.950 of the final current on the enable step.

## Keeper stack and the initial operating point

A stack of three long nfets as a keeper on the servo check's node made the transient's initial operating point fail at ss_cold with the supply at 0 V. That keeper was dropped, because the first check's keeper alone holds bias_ok low.

## ready at low supply

With bias_ok held at 0 V, the sequencer's ready output still sits at about 0.59·vdd on a supply ramp until its gates conduct (0.95 V at ss_cold, 0.7 V at tt on the 1 us ramp). The output follows a capacitive divider from the supply, so every sample that the wake bench's false-ready count flags lies between 0.60 and 0.95 V of supply. A weak nfet from ready to vss, gated by the detector's node that sits near vdd until vbn is up, gave a count of 0 at tt, ss_cold and ff_cold with a stand-in gate. It needs a new la_bias port and is not built yet, so the false_ready_fast row stays pending.

## Bias lines that follow the supply

vbir is proportional to the supply by design (I·R of 0.27·vdd), and the constant-gm current itself rises from 0.61 of its final value at 1.2 V to 0.93 at 1.62 V at tt. On the 10 us ramp both lines reach 10% of their final values only from about 1.56 V at tt and 1.69 to 1.8 V at ff_cold, while at ss_hot the detector must trip below 1.62 V. No trip fixed against the bias current can wait for the first and still fire at the second, so the false_ready_slow row stays pending until the constant-gm line is made flat against supply or the detector also checks the supply.

## Return-ratio reference against the extracted chain

The nic bench takes the NIC return ratio from a reference chain built from the leaf schematics and compares its stage outputs with the chain under test, so that a parameter that drifts between them shows. Against the extracted chain the outputs differ by 10.8 to 14.4 mV (both sides summed), because Magic extracts the loads as the kit's fixed-width res_high_po models. The guard was 1 mV and voided the figure, and it is now 25 mV, still well under the tens of millivolts that a wrong k moves a stage.

## Gain after the offset filter slowed fast settle

Gain was added after the offset loop's filter, with the RC grown by the same factor, to keep the loop gain high under limiting data. The loop bench gave a loop gain of 2770 and 68 deg of margin at ff_cold, but the wake row missed at tt, ss_hot and ff_cold (2349 ns at tt) and ready rose before the output offset settled, in a whole `signoff run signoff/nic_la.toml` with the extracted chain. The offset loop was returned to its earlier design, which meets the wake row (440 to 540 ns, `signoff sim signoff/nic_la.toml wake` at the four corners), and the offset under data stays open.
