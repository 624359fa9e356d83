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

## The chain had no supply grid

The first drawn chain fed all of its vdd current through one 0.6 um metal2 line from a label at its left end, about 23 ohm end to end, and returned vss through 0.29 um metal1 tap strips. Magic's resistance extraction of that layout (`make layout-drop`, chain alone at ss_hot) gave 32.3 dB and 1.86 GHz against 40.3 dB and 2.53 GHz with capacitance only, and an operating point of it showed vss 41 to 42 mV up at the tail sources and vdd 10 to 37 mV down at the load heads. The chain now has a vdd rail along its top edge and a vss rail along its bottom edge, each with metal4 pins at both ends, metal4 straps over every column from the rails to where the current enters, and the tail rows' tap strips doubled on metal2. The straps stop at the last tap or load head that they feed, because straps over the whole column height added about 0.6 fF to every output.

The rails are sized from the widths and lengths that the layout script prints (`rail` lines in build/layout/magic.log), the chain's current from the sum of its tails in the chain-alone bench (4.71 mA at ss_hot, 5.55 mA at ff_cold), the sheet resistances and the electromigration limits of the kit's technology LEF for the high-density cells (sky130_fd_sc_hd, nominal technology LEF, the layers' DCCURRENTDENSITY AVERAGE at Tj = 90 C): 0.125 ohm per square and 2.8 mA/um on met1 and met2, 0.047 ohm per square and 6.8 mA/um on met3 and met4, and 0.29 mA per via1 cut and 0.48 mA per via2 or via3 cut. Each drop is from the nearer port, with ports at both ends.

| Rail | Layer | Width (um) | Length (um) | Current, ss_hot / ff_cold | Worst drop, ss_hot / ff_cold | Density, ss_hot / ff_cold (limit) |
|---|---|---|---|---|---|---|
| vdd rail, top edge | met2, met3 and met4 | 2.8 each | 112.5 | 2.90 / 3.37 mA from one port | 0.50 / 0.58 mV | 0.44 / 0.51 mA/um on met3 and met4 (6.8), 0.16 / 0.19 on met2 (2.8) |
| vss rail, bottom edge | met3 and met4 | 2.8 each | 112.5 | 2.98 / 3.47 mA from one port | 0.58 / 0.67 mV | 0.53 / 0.62 mA/um (6.8) |
| vss strap, one per column | met4 | 2.0 | 27.6 | up to 1.31 / 1.50 mA | 0.52 / 0.60 mV | 0.65 / 0.75 mA/um (6.8) |
| via stack at a tail tap | via2 and via3, 8 cuts each | | | up to 1.17 / 1.37 mA | 0.99 / 1.17 mV | 0.15 / 0.17 mA per cut (0.48) |
| tail row tap strip | met1 0.29 and met2 0.90 | | 112.5 | up to 0.62 / 0.73 mA from one side | 0.26 / 0.30 mV | 0.52 / 0.61 mA/um (2.8) |
| load riser, one per segment | met1 | 1.21 (0.49 at the swing stage) | 0.6 to 3.2 | up to 0.33 / 0.38 mA | 0.33 / 0.38 mV with its via1 | 0.27 / 0.32 mA/um (2.8), 0.055 / 0.078 mA per via1 cut (0.29) |

The worst drop from a port to the farthest device is 0.83 / 1.00 mV on vdd and 2.34 / 2.74 mV on vss, inside the 5 mV budget, and the vss figure leaves out the metal3 vss columns in parallel with the straps. The tail nets' straps carry 1.94 / 2.28 mA/um against 2.8, and their via2 cuts 0.29 / 0.34 mA against 0.48. Each pair drain stripe still has one via1 cut, which carries 0.15 / 0.17 mA on average under data and up to 0.34 mA, over the 0.29 mA limit, if one side of a pair were held fully switched for good. The offset loop keeps the outputs balanced on average, so that case arises only with a held input.

With the grid, `make layout-drop` gave the chain alone at ss_hot 37.43 dB and 1.93 GHz with wire resistance extracted, against 40.32 dB and 2.49 GHz with capacitance only. With the lvt NIC capacitors (see "NIC capacitors at the fast crossing with resistors high") it gives 37.43 dB and 1.88 GHz against 40.32 dB and 2.43 GHz. An operating point of the resistance-extracted chain, run on the layout before its last change, which touched only the tail nets' vias, showed at most 2.1 mV on vss at the tail sources and 4.7 mV down on vdd at the load heads. The 2.9 dB that remain are not rail drop as far as that operating point shows. Magic places lumped resistances of about 120 to 600 ohm between each device terminal and its wiring, through diffusion and local interconnect that the contact rows shunt, and one tail finger shows 12 mV from that alone. This was not taken further, and no CI figure includes wire resistance.

## Loads fed from one side

Each stage's loads were drawn D R1 R2 D with their heads on one vdd line fed from its left end, and the input stage's two loads saw 2.54 mV of differential supply in the resistance-extracted operating point, about 1.6 mV referred to the input, which the offset loop removes only with no data. Each load is now two parallel segments of twice its value, drawn D R1 R2 R2 R1 D, and every segment is fed from the top rail by its own riser, which leaves 0.004 mV of differential supply at the input stage. The stage schematics carry the same two segments a side. The segments of the 2.85 um loads are 1.41 um wide, so area, capacitance and head resistance stay as before, and those of the swing stage stay at 0.69 um, the width of the bias replica.

## bias_ok at low supply

During a supply ramp with en high, the bias detector's nodes floated, and bias_ok followed the supply at up to 0.6·vdd before any bias existed. The detector's output node now has a long-channel pfet keeper (1 to 4% of the compared current) and a MIM capacitor to vdd, and bias_ok is the NOR of the two checks with a strong pull-down and a narrow pull-up. On the wake bench's 1 us ramp, bias_ok stays at or below 0.16·vdd above 0.6 V of supply at every corner (`signoff sim signoff/nic_la.toml wake`, schematic).

## Detector trip with no gain

With the mirror pair compared at a ratio of 0.9 and no cascodes, channel-length modulation left the comparison node at mid-supply, and bias_ok never rose at ss_cold or ss_hot. Cascodes gated from the rail now hold the mirror drains near their diodes' voltages, and a pull-down of about a tenth of the pair, switched in by bias_ok, adds hysteresis. The sizes of the compared mirrors are in "Detector sizing against mismatch".

Both compared currents follow the constant-gm core, so on an enable step the check passes once the vbn line has caught up with the core, not once the core has reached its final current. The trip therefore falls at very different fractions of the final current. With the resized detector, the startup bench prints 0.27 (tt), 0.85 (ss_cold), 0.40 (ss_hot) and 0.31 (ff_cold) on the enable step, and 0.49 to 0.86 of the final vbn current on the 10 us ramp (the clean-clone CI run of bd961d9, and `signoff sim` before it with the same figures). The earlier detector gave 0.70 to 0.92 in the CI run of 6d81d7a, and an earlier note gave 0.875 to 0.950, which no CI run repeated. The spread is set by how fast the core rises against the vbn line. At ss_cold the core's pfet mirrors are slow to turn on and the line keeps up, while at tt and ff_cold the line lags the core most while it rises. The sequencer's count after bias_ok covers the rest of the settling, and no wake-up case raises ready early (false_ready_fast is 0 at every corner).

## Keeper stack and the initial operating point

A stack of three long nfets as a keeper on the servo check's node made the transient's initial operating point fail at ss_cold with the supply at 0 V. That keeper was dropped, because the first check's keeper alone holds bias_ok low.

## ready at low supply

With bias_ok held at 0 V, the sequencer's ready output still sat at about 0.59·vdd on a supply ramp until its gates conducted (0.95 V at ss_cold, 0.7 V at tt on the 1 us ramp). The output follows a capacitive divider from the supply, so every sample that the wake bench's false-ready count flagged lay between 0.60 and 0.95 V of supply. la_bias now has a hold output, the inverse of bias_ok, which is high from about 0.5 V of supply, and a weak nfet_01v8_lvt (0.42/1) in nic_la pulls ready to vss while hold is high. It is off once bias_ok is high, so it never meets a driven-high ready. The wake bench counts no false-ready sample at any of the four corners (`signoff sim signoff/nic_la.toml wake`).

## Bias lines that follow the supply

vbir was proportional to the supply by design (I·R of 0.27·vdd), and the constant-gm current rose from 0.61 of its final value at 1.2 V to 0.93 at 1.62 V at tt, because the core's pfet mirrors at L = 1 ran near the edge of saturation below about 1.6 V. On the 10 us ramp both lines reached 10% of their final values only from about 1.56 V at tt and 1.69 to 1.8 V at ff_cold, while at ss_hot the detector must trip below 1.62 V. The pfet mirrors are now at L = 2 with the same W/L, and the vbir servo reads a fraction of an nfet diode's voltage instead of the supply. A supply check in the detector was tried as well and removed (see "Supply check against the resistor corner").

The attempts at the 10 us ramp, in order:

| Attempt | Result |
|---|---|
| pfet cascodes on the core mirrors, nfet cascode on MN2 | vbn 0.80 of final at 1.4 V at tt, worse, because the first pfet mirror left saturation at 0.45 V of overdrive |
| lvt core nfets | vbn current fell to 41 uA at tt and 22 uA at ss_cold, rejected |
| pfets four times wider, then L = 2 or 4 with the MN2 cascode | lines within 10% from 1.33 to 1.47 V (la_bias alone), too close to the trip |
| supply checks: nfet on the core's pfet gate, mirror replica, pfet diode | trips spread 1.57 to 1.72 V over the corners |
| degenerated lvt nfet on vdd/2, with L = 2 and the cascode in the whole circuit | no start-up at ss_cold, 489 to 736 ns elsewhere (see the next note) |
| the same check without the cascode, trip 1.58 V at ss_hot | false_ready_slow met at all four corners, but 10 mV of supply margin in the worst ss_hot mismatch sample |
| the same check four times larger, trip 1.49 V at ss_hot | 563 samples at ff_cold, and at ss with resistors low the check tripped above 1.62 V (see "Supply check against the resistor corner") |
| L = 2 mirrors and the diode-referenced vbir, no supply check (kept) | 972 samples at tt, 587 at ss_hot, 582 at ff_cold and 0 at ss_cold (`signoff sim signoff/nic_la.toml startup` at the four corners); bias_ok rises at 0.98 to 1.16 V of supply (bias_trip, tt and ff_cold, 20 samples) |

## Cascode in the constant-gm core stopped start-up

An nfet cascode on the core's MN2, biased from a diode, left the core dead after the enable step at ss_cold in the startup bench, and with the larger gate load of the L = 2 mirrors it slowed start-up to 489 to 736 ns at tt and ss_hot. The cascode was removed and the start-up kick devices were widened to 2/0.5, which gives 129 to 267 ns.

## Servo leak with enable low

After vbir's servo took its reference from an nfet diode, the power bench read 47 to 114 uA with enable low. The power-down pfet pulls the servo output vg to vdd, and with the diode off the reference input sat at 0 V, so the servo pair conducted backwards from vg through its off tail into the diode-connected load. The loads' sources now go to vss through an nfet switched by en, and la_bias alone draws 0.07 to 2.3 nA with enable low (tt, ss_hot, ff_cold).

## Supply check against the resistor corner

A supply check was added to the bias detector to hold bias_ok low until the supply was high enough for the bias lines to have settled at ff_cold: an lvt nfet with its gate on vdd/2, degenerated by a res_high_po that carried a fraction of the constant-gm current. Set to meet false_ready_slow at ff_cold (dc trip 1.58 V at ss_hot), twenty mismatch samples at ss_hot tripped between 1.50 and 1.66 V. With the devices four times larger in area and the trip lowered to 1.49 V at ss_hot, the samples spanned 1.41 to 1.56 V. The crossings then showed the flaw. The constant-gm current scales as 1/R², so the I·R term scales as 1/R, and at ss with resistors and capacitors low, 85 C and 1.62 V the check tripped at 1.69 to 1.87 V. bias_ok never rose there and the wake bench found no ready (`make crossings`, ss_rc_low). The check was removed, and the project row bias_trip_margin now holds the supply at which bias_ok rises at least 50 mV under 1.62 V in every mismatch sample. A check that can serve here needs a reference that follows neither the resistors nor the process, which la_bias does not have.

## Return-ratio reference against the extracted chain

The nic bench takes the NIC return ratio from a reference chain built from the leaf schematics and compares its stage outputs with the chain under test, so that a parameter that drifts between them shows. Against the extracted chain the outputs differ by 10.8 to 14.4 mV (both sides summed), because Magic extracts the loads as the kit's fixed-width res_high_po models. The guard was 1 mV and voided the figure, and it is now 25 mV, still well under the tens of millivolts that a wrong k moves a stage.

## Typed-in copies of the chain's sizes

The headroom bench held replica tails typed in as 48·k and 10·k·t, and the nic bench held its reference chain, its NIC copies and its capacitor replicas typed in the same way. Like the startup bench's old tail copy, these go stale at the first resize with no run failing. make now writes the reference chain, la_chain_ref, from spice/la_chain.spice itself. The headroom bench reads V_DSAT from the reference's tail devices against the extracted chain's node voltages (64.3 mV at ss_hot against 63.1 mV with the replicas held at the exact V_DS), the nic bench reads the capacitors' V_th from it, and each NIC copy of the nic bench must carry its reference NIC's tail current within 1% or no loop gain is printed (`signoff sim signoff/nic_la.toml nic headroom` at tt, ss_hot and ff_cold).

## Gain after the offset filter slowed fast settle

Gain was added after the offset loop's filter, with the RC grown by the same factor, to keep the loop gain high under limiting data. The loop bench gave a loop gain of 2770 and 68 deg of margin at ff_cold, but the wake row missed at tt, ss_hot and ff_cold (2349 ns at tt) and ready rose before the output offset settled, in a whole `signoff run signoff/nic_la.toml` with the extracted chain. The offset loop was returned to its earlier design, which meets the wake row (440 to 540 ns, `signoff sim signoff/nic_la.toml wake` at the four corners), and the offset under data stays open.

## Offset under data counted the raw offset twice

The offset_data bench measured the sensed mean under data against the idle mean with the loop's gates held at their closed-loop values. That idle mean still holds the closed-loop residual times the idle slope, so dividing by the data slope counted about raw/(1 + t_data) a second time. The data mean is now referred to zero input offset by taking out the idle mean divided by the slope reduction first.

## Raw-offset sweep under mismatch

The bench's open-loop dc sweep of the input offset (401 points) needed gmin stepping at every point and took 104 s of a 127 s run at ss_cold, too long for twenty mismatch samples at two corners and two inputs in CI. The raw offset is now found by Newton steps from the linear estimate that the closed-loop gate difference gives, and a run that finds no null stops with an error. The idle slope comes from a three-point dc sweep and the data windows from one 111 ns transient, about 35 s a run at ss_cold.

## The offset loop cannot null the offset under limiting data

Under PRBS7 the mean of the limited output at zero input offset is not zero. The pattern has 64 ones to 63 zeros, and the limited levels of a mismatch sample differ. Referred to the input through the data slope this is 0.03 to 5.7 mV at 40 mVppd and 1 to 45 mV at 300 mVppd over the twenty samples at ss_cold and ss_hot. A loop that nulls the sensed mean adds that shift in full as its gain grows and keeps the raw offset as its gain falls, so the worst sample can never be better than the smaller of the two. With the committed loop the worst sample leaves 5.6 and 14.0 mV at ss_cold and 5.2 and 15.5 mV at ss_hot (40 and 300 mVppd, `signoff sim signoff/nic_la.toml offset_data --samples 20`). Rescaling each sample's loop gain over these figures gives no better than 5.0 and 8.8 mV, and gain after the filter gave 4.6 mV at ss_cold and 40 mVppd. Even a linear sensing node keeps 1.18 mV of imbalance shift at 300 mVppd. The row stays open.

The model's long record (record_jitter and record_offset) missed for the same reason, with the residual offset setting up to 31 ps of pulse-width distortion at 40 mVppd. Two loop variants with about seven times the committed loop's gain were taken through the model's long record on copies of la_offset, and neither lowered the worst samples, because the mismatch of the swing stage's limited levels, not the loop gain, sets the residual. Those runs were not kept. A loop that nulls against the midpoint of the sensed high and low levels, rather than their mean, is the change that the model points to, and it is not built.

With the lvt NIC capacitors (see "NIC capacitors at the fast crossing with resistors high") the worst samples fell to 9.70 and 9.65 mV at 300 mVppd and 5.08 and 3.54 mV at 40 mVppd (ss_cold, ss_hot), record_offset to 6.5 mV, and record_jitter to 22.1 and 24.6 ps, which meets its 30 ps (clean-clone CI run of e2e4b4a). The limited levels of the NIC stages moved with the capacitors, and with them the shift of the sensed mean. That mechanism was not traced further. offset_data and record_offset still miss for the cause above.

## bias_ok trip read from a dc sweep

The bias_trip bench swept the supply in `dc` through the detector, whose pull-down adds hysteresis. The sweep needed gmin stepping at many points and ngspice's transient fallback at some, took 16 to 60 s a run (about 2600 s of CPU for the 80 runs in CI), and read the trip low. With no mismatch it gave 1.069, 1.113, 1.019 and 1.031 V at tt, ss_hot, ff_cold and ss_cold, where a 20 us supply ramp gives 1.215, 1.264, 1.281 and 1.365 V (`signoff sim signoff/nic_la.toml bias_trip --samples 0`, both decks). A 100 us ramp gives the same trip at tt and ss_hot and 1.228 V at ss_cold, so the 20 us ramp reads the cold trip about 0.14 V late, which only lowers the margin. The bench now runs a 100 us ramp held at its end, about 1.5 s a run in the CI run of 6d81d7a, and the bias_trip_margin row holds the trip read that way. On that ramp some ss_cold samples never trip (see "bias_ok never rises in some ss_cold samples").

## CI time of the transient benches

The clean-clone CI run took about 35 minutes, over its 30-minute aim. A whole `signoff run signoff/nic_la.toml` here took 32.8 minutes of wall time and 225 minutes of CPU, of which the link bench took about 4300 s (eight runs of 6 to 9 minutes), startup 2200 s, offset_data and bias_trip about 2700 s each and wake 1450 s. The bias_trip bench now runs a supply ramp (see "bias_ok trip read from a dc sweep"). The transient benches now use ngspice's KLU solver. At tt the link run at 40 mVppd took 305 s against 367 s and the wake and startup runs 628 s against 837 s of CPU, with every printed figure equal to the last digit (`signoff sim` with both decks). KLU is not used for .noise, which it breaks.

The CI run of 6d81d7a still took 1978 s, with 1783 s in the nic_la spec check and about 14,000 s of its CPU spread evenly over the eight cores. The largest shares were offset_data (80 runs, 3500 s), link (3300 s) and startup (2150 s). In the link bench the wake-up to 1.1 us takes 71 s of a 416 s run at tt, so the data window's 10 ps steps set its time, and it is left as it is. offset_data and model_record now run both input amplitudes in one run, so the operating point, the loop gain, the raw offset and the block simulations are found once per sample, and their rows hold the worse of the two amplitudes. offset_data's transients now step at up to 40 ps. At ss_cold with no mismatch this gives 0.895 and 2.487 mV of residual at 40 and 300 mVppd against 0.890 and 2.466 mV with 20 ps steps, in 67 s against 104 s for the two runs (`signoff sim signoff/nic_la.toml offset_data`, both decks). The loop_corner row now comes from a bench of its own, `model_loop`, which builds the model and prints the corner without the transistor eye, so the planted filter fault reruns about 18 s a corner instead of the model bench's two minutes. The clean-clone CI run of bd961d9, with these changes and the drawn supply grid, exited 0 in 1673 s, with 1587 s in the nic_la spec check and 26 s in its faults, against 1783 s and 142 s before. The clean-clone CI run of e2e4b4a, with the lvt NIC capacitors and no change to any bench's steps, took 719 s, with 657 s in the nic_la spec check, against 1610 s for the CI run of f0f57e0. Its transient runs, summed from their run folders' file times, took 1434 s for link, 1104 s for startup, 793 s for offset_data and 546 s for wake. The standard capacitors sat close to threshold, where their capacitance changes fastest with voltage, and that is the likely cause of the longer runs before, but it was not traced.

## Offset loop corner at ff_cold

The model bench fits the offset loop's return ratio and prints the closed loop's low-frequency corner. With 1.83 MOhm in the filter the corner was 0.86 MHz at tt and 1.17 MHz at ff_cold, over the 1 MHz at which a run of seven equal bits droops by 2%. The filter's normal-mode resistors are now 2.4 MOhm a side, which gives 0.46 to 0.91 MHz over the four corners (`signoff sim signoff/nic_la.toml model --at vin=0.04`). Fast settle shorts these resistors, so its corner and the wake-up are unchanged (wake 500 to 660 ns, `signoff sim signoff/nic_la.toml wake`), and the phase margin is 88.6 deg or more in both modes (loop bench). The project row loop_corner holds the corner at 1 MHz at every corner.

## NIC stages as plain second-order sections

A plain second-order section (gain, omega_n, Q) fitted to each NIC stage's response at the extracted chain's labelled nodes left 1.3 to 1.4 dB and 3.4 deg of fit error, because the stage's output overshoots and settles slowly. The model then gave 0.2 to 0.3 ps of jitter at 300 mVppd against 3.4 to 6.5 ps on the transistors, 6.2 ps apart at ss_hot. Each NIC stage is now the section times a pole-zero doublet, fitted from 100 MHz to 5 GHz, and the model's jitter is within 3.3 ps of the transistors' at every corner and input. The fit band matters: with its upper edge at 4, 7 and 10 GHz the worst error was 4.1, 4.0 and 6.8 ps. The model still reads low at 300 mVppd and high at 40 mVppd, because the transistors' large-signal NIC behaviour is not in it.

## Stage curves from a slow ramp

A dc sweep of the chain with the loop held open costs about 60 Newton iterations a point with la_offset and la_bias in the circuit, about 65 s at tt. The model bench takes each stage's static curve from a slow transient ramp instead, which agrees with the dc sweep within 0.03 mV in the steep region and within 0.75 mV at the swing stage, where the filter capacitor draws current through its resistors as the sensed output moves.

## bias_ok never rises in some ss_cold samples

With the supply ramp in place of the dc sweep, 4 of the 20 mismatch samples at ss_cold (samples 1, 2, 10 and 14) never raised bias_ok, on a 100 us ramp or on an enable step with the supply held at 1.62 V (`signoff sim signoff/nic_la.toml bias_trip --corner ss_cold,ss_hot`). The ratio check compared one nfet of W = 2, L = 0.5 on vbn with a pfet of W = 17.2 on vp, sized as 0.86 of a core unit by width alone. At ss_cold with no mismatch the two currents were 30.8 and 31.3 uA, a margin of 1.7% instead of 13%. The model gives a W = 2 single-finger nfet 15% less current per finger than the four-finger vbn diode beside it at the same bias, and the four-finger pfet of W = 17.2 less than its share of the core's W = 20 mirror, so neither copy matched its reference. The keeper's current then decided the samples. See "Detector sizing against mismatch" for the fix.

## Detector sizing against mismatch

Both checks in the detector are now sized by Pelgrom's law, sigma(dI/I) = A_I / sqrt(W L) for one device. A_I was read from 60 mismatch draws of single devices at their operating points at ss_cold: 4.1 %um for nfet_01v8 at L = 0.5, 5.0 %um at L = 1 and 6.0 %um for pfet_01v8_lvt at L = 2. The ratio check compares two vbn units (two W = 2 instances, 1.63 core units at ss_cold) with MDP1, five 5 um fingers of the core's mirror at L = 2 (1.23 core units), a ratio of 1.32:

| Ratio check | sigma |
|---|---|
| MDN1 and MDN1B against the vbn diode MN3 | 2.9% and 2.0% |
| MDP1 against MP3, both on vp | 0.84% and 0.48% |
| total | 3.7% |

Its margin is ln(1.32) = 27.8%, or 7.5 sigma. The servo check compares MDN2, a copy of the servo's load MLA, with MDP2, a pfet of W = 5.4 beside the servo's tail MT (W = 8), which passes while MLA carries less than 0.67 of that tail. At balance that is a ratio of 1.35:

| Servo check | sigma |
|---|---|
| MDN2 against MLA | 3.5% each |
| the split of the tail between MLA and MLB | 2.5% |
| MDP2 against the servo tail MT | 1.8% and 1.5% |
| total | 6.0% |

Its margin is ln(1.35) = 30%, or 5.0 sigma. The old servo check compared 0.23 of a core unit with 0.20 (about 2.5 sigma). A copy of the vbn diode itself (W = 8, four fingers) was tried first for the ratio check, with 13 of MP3's 16 fingers against it, which gave 7 sigma. Its pfet added 93 um² of gate to vp, which slowed the core enough that the bias settled in 346 ns at ss_cold against the 300 ns of the bias_startup row. The sizes in the table add 17 um² to vp. Bias settling is now 134 to 278 ns over the four corners, wake-up 480 to 660 ns, and false_ready_fast is 0 at every corner (`signoff sim signoff/nic_la.toml wake startup`).

Every one of 200 mismatch samples at ss_hot and 200 at ss_cold raises bias_ok on the 100 us ramp, at 0.80 to 0.95 V and 1.21 to 1.25 V of supply (`make bias-trip-tail`, which runs both corners). The 20 samples at each of the four corners give a least margin of 384 mV against the bias_trip_margin row's 50 mV.

## NIC capacitors at the fast crossing with resistors high

The NIC capacitors were nfet_01v8 devices with the gate on vdd and the channel on the NIC's source node. Their body is the substrate, so the source node's 1 V or so of source-to-body voltage raises V_th by about 0.3 V. At ff, 1.98 V and -40 C with resistors and capacitors high the constant-gm current is at its lowest against the loads, the stage outputs and the source nodes sit highest, and the nic bench gave 97 mV of gate bias over threshold against the nic_cap_bias row's 150 mV (`make crossings`, ff_rc_high). The capacitors are now nfet_01v8_lvt of the same size, drawn with the NIC pairs' lvt implant. The same bench gives 256 mV there and 443 mV at ss_hot, with the NIC return ratio unchanged to the third digit (0.594 at ff_rc_high, `signoff sim crossings/nic_la.toml nic --corner ff_rc_high` before and after). The bandwidth at ss_hot is 2.22 GHz (`signoff sim signoff/nic_la.toml ac --corner ss_hot`), against 2.29 GHz with the old capacitors in the CI run of bd961d9, because the capacitors are further into inversion.

## NIC tail headroom at the slow crossing with resistors low

At ss, 1.62 V and 85 C with resistors and capacitors low the headroom bench gives -103 mV on the tail of the NIC's off side in stages 1 to 3, -67 mV on a buffer sink and -4 mV on the input stage's tail (`make crossings`, ss_rc_low). With a 300 mV input the NIC in stage 1 holds its low output at 0.92 V and its on-side source at 0.61 V, and its off-side source sits 0.35 V lower, at 0.26 V, because the off side's tail current (239 uA) crosses the NIC resistor. The tails' V_DSAT there is 363 mV. Both the load drop and the tails' overdrive of a constant-gm bias scale as 1/(mu R), so this crossing, with low mobility and low resistors together, is where they meet. At ff, 1.62 V and 85 C with resistors low the same node is 36 mV above V_DSAT.

Each attempt below was simulated at ss_rc_low with the chain's schematic copy in the headroom bench, and at ss_hot with the extracted chain in the ac bench, on edited copies of the run folders. None was kept.

| Attempt | Least margin at ss_rc_low | Result |
|---|---|---|
| every nfet with its gate on vbn or vbir, with their diodes, at half its length (L = 0.25 instead of 0.5; the detector's L = 1 probe at 0.5) | -0.6 mV (NIC off-side tails, 0 to 24 mV), every other tail 72 mV or more | 39.0 dB and 2.18 GHz at ss_hot; 121 mV at ff_hot_low |
| the same devices twice as wide at L = 0.5 | -49 mV | 39.4 dB and 2.28 GHz at ss_hot; 94 mV at ff_hot_low |
| NIC resistor 1200, 1000 and 875 ohm at k = 1 instead of 1750 | -72, -66 and -67 mV (the buffer sink at the last two), NIC tails -48 and -28 mV at the last two | halving the resistor gained the NIC tails 77 mV, less than half of the 175 mV by which its drop fell |
| L = 0.25 lines with the 875 ohm NIC resistor | 69 mV, met | 44.3 dB and 1.22 GHz at ss_hot against the 1.6 GHz row, because the NIC's low-frequency gain grows while its high-frequency gain does not |

The row at this crossing needs tails whose overdrive does not grow with 1/(mu R), for example a bias that holds each stage's I·R drop to a replica, which changes the constant-gm bias that the specification names. crossing_headroom stays in the pending list with the figures of the committed design.

## Offset loop gain over the trim codes

With the offset loop's two tails on the trimmed line, the loop bench gave a loop gain of 2.2 at code 0 and ss_cold and 65 at code 7 and ss_hot in the low range (`signoff sim signoff/nic_la.toml loop --at rate=0`, trim 0 and 7). The chain's gain rises with f and both of the loop's own stages follow f as well, so the normal-mode corner at code 7 and ff_cold was 0.76 MHz against the low_loop_corner row's 0.5 MHz, while fast settle at code 0 and ss_cold had a time constant of 190 ns, too slow for the 16 clocks of fast settle. The loop's tails now sit on vbn, whose current the trim does not reach, so the loop gain spans the codes as the chain's gain alone does. A pfet, on only in the low range, shunts the gain stage after the filter with 450 ohm, and in fast settle in the low range two pfets in series short half of the 42 kOhm that fast settle keeps at 2.5 Gb/s. The loop bench then gives a normal-mode unity-gain frequency of 0.38 MHz at code 7 and ff_cold (the model's corner, the low_loop_corner row, is 0.39 MHz there) and a fast-settle unity-gain frequency of 3.9 MHz at code 0 and ss_cold, with phase margins of at least 84 degrees in both ranges (sign-off run of the working tree at fbf75b1).

A first attempt lowered the corner with a 10 MOhm poly segment in series with each side of the filter, shorted at 2.5 Gb/s. About 0.4 pF of distributed capacitance along each 10 mm segment put a pole below the loop's unity-gain frequency, and the phase margin fell to 55 to 62 degrees, so it was replaced by the shunt. The fast-settle resistance kept in both ranges fell from 167 to 42 kOhm at the same time, which raises the fast-settle unity-gain frequency at 2.5 Gb/s to 25 to 49 MHz with at least 84 degrees of margin (loop bench, sign-off run of the working tree at fbf75b1).

## A behavioural source with parameters

The link and power benches first chose the data pattern of the selected range with one behavioural source, `v = {rate} * v(data) + {1 - rate} * v(data_low)`. Its node read 1 V at the operating point with both patterns at 0 V, so the chain's input carried a 40 mV step before any data and the output limited at +0.47 V for the whole run (link bench at tt, 62 errors in 254 bits). Two linear controlled sources in series, with gains rate and 1 - rate, give 0 V at rest.

## Load switch capacitance from the model

The load switches were first sized from the model's 0.4 fF per um of off capacitance. Extracted, the input stage's off switch carried 32 fF, because its full metal1 stripes coupled 11 fF to the vdd sources beside them, and the pole of the switched segment fell to 3.7 GHz at tt against the 4 GHz that the low range needs. The switches are now drawn with local-interconnect stripes, metal1 only at the straps, and sized from the extracted capacitance for 4.2 GHz at ss_hot. The switched segments were first shortened by the schematic's on-resistance, 3750 ohm um over (W - 1.5 um). The extracted switches are 10 to 20% lower, 3500 ohm um over W, which left the 2.5 Gb/s loads 0.8 to 1.8% low, so the segments are now shortened by the extracted value.

| Stage | 2R (ohm) | Switch W (um) | Ron tt / ss_hot (ohm) | Switched segment (ohm) | C_off tt / ss_hot (fF) | Pole tt / ss_cold / ss_hot / ff_cold (GHz) |
|---|---|---|---|---|---|---|
| xin | 700 | 43.2 | 79.3 / 100.7 | 619 | 24.5 / 25.5 | 4.92 / 4.37 / 4.11 / 6.08 |
| xs1 | 833 | 34.1 | 102.3 / 130.1 | 730 | 20.5 / 21.4 | 4.96 / 4.41 / 4.14 / 6.13 |
| xs2 | 1041 | 24.5 | 144.0 / 183.5 | 897 | 16.5 / 17.1 | 4.99 / 4.44 / 4.16 / 6.17 |
| xs3 | 1301 | 17.3 | 202.6 / 257.8 | 1098 | 11.9 / 12.4 | 5.56 / 4.94 / 4.62 / 6.90 |
| xs4 | 2022 | 11.2 | 317.4 / 404.0 | 1707 | 8.4 / 8.7 | 5.07 / 4.56 / 4.28 / 6.20 |

Ron is the drop across the switch over its branch current at the operating point of the ac bench. C_off and the pole are from the head net's extracted capacitances with the switch off, its drain held at vdd - 0.35 V, and the pole is 1/(2 pi (R_fixed + R_switched) C_off). At tt each switched branch is within 0.3% of 2R. The resistance of the bare local-interconnect stripes is not in the capacitance-only extraction, and adds an estimated 10% to each switch's on-resistance, or about 0.5% to the 2.5 Gb/s loads.

## Switch placement in the NIC

Half of each NIC tail is switched at its gate: a pass gate takes vbn to the switched half's gate at 2.5 Gb/s and a pull-down holds it at vss in the low range, with a local inverter because la_nic receives only rate_q. A switch in the tail's source needed 50 to 100 um of width to hold its degeneration under 1 to 2%. The gate switch keeps the current exact, costs no headroom and adds nothing on the source nodes. The NIC resistor's switched segment is split in two with its lvt switch between them, so that both source nodes see the same parasitic.

## Layout of the switch rows

With L = 0.15 um and twelve fingers, the kit's generator puts gate pads at both ends of each load switch, so the switches' sources could not drop to their tap. They reach the vdd rail through a metal2 strap instead. The two NIC resistor lines, first 2.1 um apart, left a 0.83 um gap in the resistor implant, which Magic fills and KLayout then flagged as an implant strip under its 1.27 um minimum width. The lines are now 2.6 um apart.

## Rails with the switch rows

The chain is now 117.2 um wide and about 77 um tall (9172 um²). Scaled from the printed rail resistances and the currents of the rail table, the worst vss drop is about 2.42 mV at ss_hot and 2.83 mV at ff_cold, under 3 mV, and the switched branches' wiring drops 1.1 to 1.3 mV at under 1.1 mA/um. These are scaled figures, not a simulation. `make layout-drop` at ss_hot gives 40.83 dB and 2.403 GHz with capacitance only and 38.84 dB and 1.831 GHz with wire resistance too, against 40.32 dB and 2.43 GHz, and 37.43 dB and 1.88 GHz, before the switches.

## Setting registers in synthesis

The slang front end rejects a register with both an asynchronous set and an asynchronous clear, which the copies of rate and trim need in order to follow their pins in reset with no clock. The copies are kit scan flops with both, instantiated in the RTL, whose scan multiplexer serves as the load select, and the RTL is simulated on the kit's functional models.

## The routed sequencer in the transient benches

The first routed sequencer held 73 cells and 1192 transistors, about 4500 of the 9500 circuit equations of the link bench, and a link run at tt took about 730 s against 187 s with the 23-cell synthesised netlist of before. Twelve set-and-clear registers made most of it. The synchroniser's first stage now uses plain registers, which the running clock refreshes before anything reads them after a release, the copies serve as its second stage, and one change flag carries the restart. The flow no longer builds a clock tree below the gate, which drives all 17 registers directly with 0.81 ns of slew at ss and -40 C, and it maps to the smallest drive of each cell with no half adders. The routed block is now 51 cells and 750 transistors, and the sequencer alone simulates in 29.8 s against 60.9 s over 1.26 us. With the copies loaded from the first stage, two pin changes in a row restart the count once instead of twice, and the reference model follows that.

## Routed netlist in SPICE

OpenROAD's 6_final.v leaves out tap and fill cells and writes the ports in alphabetical order. flow/run_flow.py writes the netlist again from 6_final.odb, and flow/spice_netlist.py takes the port order explicitly, checks each cell's pins against the kit's .subckt lines, and lists the cells with no devices in a comment. It first read the kit's cell list without its continuation lines, so the scan flop lost its Q_N pin and ngspice stopped on an unknown subcircuit; the reader now joins continuation lines, and a test covers it. check_setup also flagged the setting synchroniser's first stages and the clock gate's GATE pin as unconstrained, although a maximum delay bounded them, so the four control inputs now have an input delay of 0 against clk.

## The trimmed line in la_bias

The first trim switched each copy of the core's mirror with a pfet in series with its drain. With its source near 1.1 V and its body on vdd, that pfet dropped 180 to 280 mV, and vbt at 2.5 Gb/s fell 0.7 to 1.8% below vbn. Each copy is now switched at its gate, by a pass gate to vp or a pull-up to vdd, which gives it exactly the core's V_GS. Minimum standard-threshold pass gates barely conducted with vp at 0.65 to 0.9 V at ss_cold, so vbt lagged vbn by 86 ns and bias settling read 490 ns. The pass gates, and the gate switch of the buffer's half sinks, are lvt devices of 1 um.

The vbt line first added 156 um² of gate on vp, and the start-up kick, held near 14 uA at ss_cold, then took 250 ns to pull vp down, so the bias settled in 399 ns against the bias_startup row's 300 ns. Doubling the kick devices gained only 30 ns. vbn and vbt are now each two core units, 18 fingers of 2.075 um at L = 2, on diodes of half their old width, which gives the same unit current at tt with half the gate, and bias settling is 280 ns at ss_cold. vbt takes 5 fingers always, 1, 2 and 4 by the trim bits and 6 more at 2.5 Gb/s, so f = (5 + code)/18 (trim bench: 0.28 to 0.67, steps of at most 0.057).

The net of one trim bit's enable first shared its name with an inner node of the detector's NOR, so xschem joined them and bias_ok sat at 0.44 V in the low range. The switch nets now have names of their own.

Doubling the replica resistance of the vbir servo alone moved the servo's output by about 0.12 V, and with a first-stage gain of about 8 that left an I·R error of +10.7% and 5% of overshoot at ff_cold in the low range. Half of the servo's replica pfet and of its vbir mirror are switched off in the low range as well, so its output and loop gain stay as at 2.5 Gb/s, and the error is +4.45% with 0.04% of overshoot (startup bench at rate 0).

## Wake-up at code 7

At code 7 in the low range the wake bench's output offset at the rise of bias_ok lies within 8 to 10 mV of its final value, so the 10% band that defines settling is under 1 mV wide, and the clock-period mean leaves it after ready has risen. The wake figure then follows settling: 704 ns at tt and 495 ns at ff_cold against 460 ns at code 4, within the low_wake row's 1000 ns (sign-off run of the working tree at fbf75b1, where the wake bench prints unsettled_at_ready = 1 for those two runs). The wake_order row is held at 2.5 Gb/s only. Halving the width of the fast-settle pfets of the low range, to cut their charge at release, left the tt case unchanged (705 ns), so it was not kept.

## Noise integration in the model bench

The model bench checks its own integral of the input-referred noise density against ngspice's total, within 2%. In the low range the density rises steeply toward 2 GHz, and at 20 points a decade ngspice's total read 7% above the model's, which stopped the model_loop runs of the low range. The model's integral was the same at 20, 40 and 100 points a decade, while ngspice's fell toward it (1.99, 1.92 and 1.88 against 1.86 x 10^-4 V at tt, code 7). At 400 points a decade the two agree within 0.6% at ss_hot and code 0, the worst case.

## CI time with the routed sequencer

The sign-off run of the working tree at fbf75b1 took 76 minutes, with the helpers' own runs sharing the machine. Its link runs took 860 to 990 s at 2.5 Gb/s and about 420 s in the low range, its wake runs several hundred seconds, and wake_change, with three macros over 2.8 us, the longest of all. Three causes add up: the low range doubles the whole-circuit transient runs, wake runs at three codes, and every whole-circuit bench now simulates the routed sequencer, which even at 750 transistors is about as large in the matrix as the analog core. CI no longer meets its 30-minute aim. A link run with 20 ps steps in the data window at 2.5 Gb/s took about 70% of the time of one with 10 ps steps but moved the jitter by 0.36 ps (1.58 against 1.22 ps at tt), so the 10 ps steps were kept.

## Range pins in the benches

Each bench takes the parameters rate and trim and ties the range inputs through kit tie cells. The tie cells were first chosen with ngspice's `.if` on the parameters, and every run then stopped on dozens of undefined kit parameters (the resistors' and capacitors' parameter sets). Each input is now wired to the high or the low output of its own tie cell by a 1 ohm link, with the link not taken at 1 Tohm, in one subcircuit, `range_ties`, that every bench uses.

At 400 points a decade ngspice's own total came out as NaN for one mismatch sample at ss_hot in the model_record bench (the clean-clone CI run of f9756e5), which stopped that run. The bench now integrates at 200 points a decade: for that sample ngspice's total is 0.09% from the model's, and at ss_hot and code 0 in the low range, the worst case seen, 1.2% (both from hand runs of the CI run's decks at 200 points a decade). The CI run of this change was not made here.
