Design review findings
======================

The plan was reviewed against the specification before any circuit was drawn.
Each finding below is a failing case worked through the plan's own numbers. The
last column names the bench or run of this project that now covers it. Figures
that these runs print are in the README's results table, with the run that made
them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A 3 mA input stage with gain 2.4 presents 115 to 250 fF a side. Behind the
       TIA model's 200 ohm and 250 fF the input pole falls to 1.7 to 2.2 GHz, and
       the bandwidth row fails before any corner is applied.
     - serious
     - The input stage is sized from its input capacitance (about 1.2 mA, gain
       2.0, at most 50 fF a side) and the NIC stages are inverse-scaled from it
       by 0.8.
     - The ac bench prints ``cin_ff``, the input capacitance a side from the
       input admittance at 1.6 GHz, beside the bandwidth row.
   * - DR-2
     - Root-sum-square pole arithmetic hid the input stage's own output pole.
       The exact product of the budgeted poles gives 1.58 GHz at tt on the
       schematic.
     - serious
     - Bandwidth is budgeted as each block's loss at 1.6 GHz at the worst
       extracted corner, summed in dB below 3 dB. The NIC stages are tuned as
       second-order sections with Q of 0.6 to 0.8.
     - The bandwidth row at every corner, and the peaking that the ac bench
       prints.
   * - DR-3
     - A 0.25 mA NIC tail presents at most about 40 fF of negative capacitance
       at 6 GHz, no more than its own devices add, so the NIC stages cancel
       nothing.
     - serious
     - Each NIC's gm is sized from the capacitance to be cancelled plus its own,
       and R_C holds the DC loop gain at or below 0.5.
     - The nic bench (``loop_gain`` below one, ``latched`` zero) at every corner,
       ff_cold included.
   * - DR-4
     - Sensing after the source followers put the feedback pair's gates at 0.5 to
       0.6 V at 1.62 V, so the loop gain fell toward one and the filter's MOS
       capacitors left inversion.
     - serious
     - The loop senses the swing stage's outputs, its capacitors are held in
       inversion there, and the loop gain is budgeted at 12 at the lowest-gain
       corner.
     - The offset row with 20 mismatch samples at ss_cold and ss_hot, and the
       loop bench, which prints the feedback tail's ``tail_vds``.
   * - DR-5
     - A constant-gm bias holds gm·R but not I·R, which falls by about a quarter
       at -40 C. The swing at ss_cold drops to 490 to 560 mVppd.
     - serious
     - The swing stage takes a constant-I·R tail from a replica res_high_po
       branch in la_bias, held at 0.27·vdd.
     - The swing rows of the link bench at every corner.
   * - DR-6
     - With vdd ramping while en is high, the sequencer's registers power up at
       random, and for 8 of 32 counter states ready rises before the bias is up.
     - serious
     - Every register is reset while en or bias_ok is low, and bias_ok comes
       from a detector in la_bias.
     - The wake bench's supply-ramp case, and the sequencer bench's reset
       test, which starts the RTL and the gate netlist with unknown registers
       and en high and fails on any unknown output once reset is asserted
       (row sequencer_bench).
   * - DR-7
     - The long whole-circuit transients ran three times over, 30 to 55 minutes
       of CI on 8 cores against a 30-minute aim.
     - moderate
     - The model's transistor eye runs only the chain, buffer and loop from their
       settled operating point, the link bench measures two patterns, and each
       bench's CPU time is recorded.
     - The CI run's own time and the per-bench times in the README. The model
       bench's transistor eye starts from the settled operating point with no
       wake-up or sequencer, about 70 to 120 s a run, and its long record runs
       in the model alone.


Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Status
     - Fix or reason for none
     - Covered by
   * - R2-1
     - Once the last stage limits, the filter sees offset only as shifted crossings, and the loop gain falls by about 20 times.
     - out of reach
     - See C-6 and AR-2 below.
     - Project row offset_data, missed with three recorded attempts and listed
       in the pending list. The model's long record (model_record bench, 100
       PRBS7 patterns with the loop settled under data from each mismatch
       sample's raw offset) gives the residual offset and the jitter that it
       causes, rows record_offset and record_jitter.
   * - R2-2
     - The wake row can pass when ready rises before the offset settles.
     - handled
     - The wake bench also counts the cases unsettled at ready.
     - Project row wake_order, 0 at every corner.
   * - R2-3
     - NIC capacitors with their gate on the source node sit in depletion at ss_cold.
     - handled
     - Each capacitor has its gate on vdd and its source and drain on the NIC source node.
       It is an lvt device, because the body effect of a standard one left 97 mV at
       ff, 1.98 V, -40 C with resistors high.
     - Project row nic_cap_bias (nic bench, gate bias over threshold, at least 150 mV).
   * - R2-4
     - The NIC tails lower the swing stage's low output and take the buffer sink's headroom.
     - handled
     - See C-5 below.
     - Project row headroom at every corner, on the extracted chain.
   * - R2-5
     - The input common-mode range, vdd - 0.5 V to vdd - 0.3 V, is never simulated.
     - handled
     - The ac bench runs at both ends at every corner, and the link bench at vdd - 0.5 V at ss_cold.
     - Project rows gain_cm, bandwidth_cm, function_cm.


Review of the first circuit
---------------------------

The first whole circuit was reviewed against the specification after it met
every binding transistor row on the schematic. Each finding is a failing case
seen in a run of this project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C-1
     - On a clean clone every all-corner row that simulates nic_la ended in an
       error, because signoff reads la_seq's ports from a schematic that did not
       exist. A wildcard pending row over the spec check turned the errors into
       an open verdict, so CI was green with no gain or bandwidth measured.
     - serious
     - la_seq takes its synthesised netlist as its schematic, and every pending
       row names one row.
     - Every all-corner row in CI, measured at tt, ss_cold, ss_hot and ff_cold.
   * - C-2
     - During the wake bench's supply ramp, bias_ok and ready followed the supply
       at about 0.6·v(vdd) before the bias started (ready 0.50 V at a supply of
       0.84 V at ss_cold). A CDR on the same supply reads ready high.
     - serious
     - bias_ok has a weak keeper that holds it low at every supply, and its trip
       compares two currents that both scale with the bias (0.875 to 0.950 of
       the final current on the enable step). The sequencer's own ready
       output floated at about 0.59·v(vdd) below about 0.95 V of supply, so a
       weak nfet clamps ready to vss while la_bias's hold output (the inverse
       of bias_ok) is high. The bias lines follow the supply less (pfet mirrors
       at L = 2, vbir's servo on an nfet diode). A supply check in the
       detector was tried and removed, because its trip followed the resistor
       corner past 1.62 V.
     - Project rows false_ready_fast (wake bench, 1 us ramp), met at every
       corner, and false_ready_slow (startup bench, 10 us ramp), met at
       ss_cold only and listed as pending; project row bias_trip_margin.
   * - C-3
     - ready was unloaded and the wake bench integrated trapezoidally at a 1 ns
       step, so ready dipped to -0.25 V at its rising edge and rang by 65 mV.
     - moderate
     - ready and bias_ok drive a kit inverter's input in every bench, and the
       benches with logic edges use gear integration.
     - The wake, link, power and startup benches.
   * - C-4
     - The startup bench loaded la_bias with a typed-in copy of the tails'
       sizes, which goes stale at the first resize.
     - moderate
     - The startup bench loads la_bias with the real chain, buffer and offset
       loop.
     - The startup row at every corner.
   * - C-5
     - At ss_hot the swing stage's low output sat at 0.89 V, the buffer's low
       output at 0.17 V, and the NIC-4 tails and the buffer sinks were 103 and
       129 mV out of saturation.
     - serious
     - The stage levels count the NIC current (the swing stage's NIC tails
       are halved), the buffer uses wider nfet_01v8_lvt followers, and the
       feedback pair is set to the swing stage's levels.
     - Project row headroom at every corner. At ss, 1.62 V, 85 C with
       resistors low the NIC tails of stages 1 to 3 still miss (doc/crossings.md),
       listed in pending as crossing_headroom.
   * - C-6
     - The offset loop senses the swing stage, which limits under data. Worked
       at tt, the loop gain under 300 mVppd of data falls to 0.54 and a worst
       mismatch sample of 8.5 mV leaves 5.5 mV.
     - serious
     - None found. Under PRBS7 the mean of the limited output at zero input
       offset is itself shifted by the pattern's one-bit imbalance and by
       mismatch of the limited levels (0.03 to 45 mV referred to the input).
       A loop that nulls the mean adds that shift as its gain grows and keeps
       the raw offset as its gain falls. The committed loop, gain after the
       filter, and sensing at the first NIC stage were each run, and none
       meets the row (see the design notes).
     - Project row offset_data at ss_cold and ss_hot, 40 and 300 mVppd, 20
       samples: 9.70 and 9.65 mV worst with the committed loop (CI run of
       e2e4b4a), listed in the pending list with its three attempts.


Review of the plan's amendments
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - AR-1
     - A pull-down set to trip at 0.9 of the final current at ss_hot needs 1.6
       times the final current at ff_cold, so ready never rises there.
     - serious
     - The row judges ready, not bias_ok. A keeper sets bias_ok's default and
       the trip compares two currents that both scale with the bias.
     - The startup bench's ``trip_fraction``, the false-ready rows (see C-2)
       and bias_trip_margin, which holds the supply at which bias_ok rises
       50 mV under 1.62 V in every mismatch sample.
   * - AR-2
     - At 300 mVppd the loop gain under data falls to 0.54 and a worst sample
       of 8.5 mV leaves 5.5 mV.
     - serious
     - Gain after the filter with a larger RC and an earlier sensing node were
       both run and not kept (see C-6).
     - Project row offset_data, still missed and listed as pending.
   * - AR-3
     - Benches that read device parameters inside the chain fail once the
       chain is extracted, flat and renumbered.
     - serious
     - Every probed inner net is labelled in la_chain's top cell, and the
       headroom and nic benches take V_DSAT and V_th from the devices of a
       reference chain that make writes from spice/la_chain.spice, next to the
       extracted node voltages (see B-3). The NIC return ratio takes both
       admittances from that reference chain.
     - The headroom, nic_loop_gain, nic_latch and nic_cap_bias rows on the
       extracted chain at every corner.
   * - AR-4
     - A fault planted in a chain leaf's schematic breaks LVS or never reaches
       the extracted chain that the benches simulate.
     - moderate
     - The circuit faults are planted in la_outbuf and la_offset, which stay
       schematic. The layout fault is planted in the chain's layout script.
     - The faults entries of both configurations.
   * - AR-5
     - On a 10 us ramp the 20-clock count takes 70 mV of supply, and nothing
       read that run.
     - moderate
     - The startup bench runs the whole circuit on a 10 us ramp with the real
       loads.
     - Project row false_ready_slow, met at ss_cold and missed at tt, ss_hot
       and ff_cold (listed as pending).


Review of the benches
---------------------

The benches that judge the project rows were read again after the chain was
drawn. Each finding is a way in which a bench could pass a circuit that it
should fail.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B-1
     - The false-ready count was written twice, in Python for the wake bench
       and in ngspice's control language for the startup bench, so the two
       rows could count by different rules.
     - moderate
     - Both benches write their ramp waveform and count it with the one
       function in the wake bench's post script.
     - Project rows false_ready_fast and false_ready_slow.
   * - B-2
     - The false-ready count had no tests of its own, and a bias line that was
       still moving at the end of the record counted as settled if its last
       sample fell inside the band.
     - moderate
     - A line must stay inside its band for the whole averaging window at the
       end of the record, or the count fails.
     - tests/test_false_ready.py: a known count on a 1 ns grid, ready before
       the bias, two lines in both orders, and a moving line, a dead line and
       a supply that never rises, which must fail.
   * - B-3
     - The headroom bench typed in the chain's tail sizes for its replica
       devices, and the nic bench typed in its reference chain, NIC copies and
       capacitor replicas, the same stale-copy hazard as C-4.
     - moderate
     - make writes a reference chain from spice/la_chain.spice, and both benches
       read V_DSAT and V_th from its devices next to the extracted chain's
       node voltages. Each NIC copy must carry its reference NIC's tail current
       within 1%, or no loop gain is printed.
     - Project rows headroom and nic_cap_bias, and the nic_loop_gain row.


Review of the drawn chain
-------------------------

The landed design was read again after the chain was drawn and extracted,
and one copy of it was simulated with the drawn rails' resistance added.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DC-1
     - la_chain has no supply grid. About 3.9 mA reaches the stages through
       one 0.6 um metal2 line fed from its left end and returns through
       0.29 um metal1 tap strips. With the rails' resistance put into a copy
       of the extracted chain at ss_hot, gain fell from 38.9 to 33.7 dB,
       bandwidth from 2.33 to 2.19 GHz and the limited swing by about a
       fifth, at current densities far over the electromigration limit.
     - serious
     - Upper-metal straps over every column, edge rails and wide ports at
       both ends, each rail sized for at most 5 mV of drop and for the
       kit's electromigration limit at 85 C.
     - Drawn: edge rails with metal4 pins at both ends, metal4 straps
       over every column and doubled tap strips, each rail's drop and
       current density worked in the design notes (at most 2.7 mV, every
       rail under the kit's limit). ``make layout-drop`` compares the chain
       extracted with wire resistance against capacitance only, outside CI,
       which extracts capacitance only.
   * - DC-2
     - Each stage's loads are drawn D R1 R2 D and fed from one side. The
       input stage's loads see 2.7 mV of differential supply, about 1.6 mV
       referred to the input, which the loop removes only with no data.
     - moderate
     - Common-centroid load segments (R1 R2 R2 R1 with dummies), fed
       symmetrically.
     - Drawn as two segments a side, D R1 R2 R2 R1 D, each fed by its own
       riser. LVS of ``signoff/la_chain.toml`` holds the layout to the stage
       schematics' segments, and the resistance-extracted operating point
       leaves 0.004 mV of differential supply at the input stage.
   * - DC-3
     - The servo check in la_bias compares 0.23 of a core unit with 0.20
       through W = 2, L = 1 mirrors, about 2.5 sigma by Pelgrom's law. A
       sample beyond it never raises bias_ok, a tail of about 1% that
       twenty samples cannot show.
     - moderate
     - Size the check for at least 4.5 sigma and run 200 samples at ss_hot
       once outside CI.
     - Sized by Pelgrom's law with coefficients read from the kit's
       mismatch draws: the servo check now compares 1.35 times the servo
       load's share of its tail, 5.0 sigma, with the calculation beside the
       devices and in the design notes. ``make bias-trip-tail`` ran 200
       samples at ss_hot and 200 at ss_cold, and bias_ok rose in every one.
       The bias_trip_margin row covers twenty samples at each corner in CI.
   * - DC-4
     - Under limiting data the loop nulls the mean of the limited output,
       and PRBS7's one-bit imbalance alone needs about T_b/64 of edge shift,
       about 15 mV referred to the input at 300 mVppd whatever the loop
       gain. Gain after the filter cannot help.
     - serious
     - None in the loop. What the CDR sees of it is timing, so the model's
       long record with the loop settled under data is held to the jitter
       rows' 30 ps at ss_cold and ss_hot.
     - Project row offset_data, unmet with its three recorded attempts,
       and the model's long-record rows.
   * - DC-5
     - A detector whose two sides both follow the bias trips at 0.98 to
       1.16 V of supply, before the constant-gm current is within 10% of its
       final value on a 10 us ramp (about 1.3 to 1.5 V). A supply check
       built from the kit's resistors tracked the resistor corner past
       1.62 V.
     - moderate
     - None without a reference that follows neither the resistors nor the
       process. The datasheet tells the integrator to hold en low until the
       supply is inside its range.
     - Project row false_ready_slow, unmet with its recorded attempts, and
       the datasheet.
   * - DC-6
     - The design notes gave the bias_ok trip as 0.875 to 0.950 of the final
       current on the enable step. The CI run of 6d81d7a printed 0.70 to 0.92,
       and 0.62 to 0.89 on the 10 us ramp.
     - minor
     - The note now gives the figures of a named run and says what sets
       their spread (the core's rise against the vbn line).
     - The startup bench, which prints trip_fraction at every corner.
   * - DC-7
     - The bias_trip bench swept the supply in ``dc`` through a detector
       with hysteresis. 26 of its 80 runs needed ngspice's transient
       fallback, and the sweep read the trip 0.15 to 0.33 V low.
     - moderate
     - A 100 us supply ramp held at its end, with the same row.
     - Project row bias_trip_margin.
   * - DC-8
     - Found by the ramp of DC-7: in 4 of 20 samples at ss_cold bias_ok never
       rose, so ready never rose. The ratio check was sized by width alone,
       and the kit's model gives a single-finger nfet and a four-finger pfet
       of other widths currents far from their share, so its 13% margin was
       1.7% with no mismatch.
     - serious
     - The ratio is now 1.32 in the simulated currents at ss_cold, not in
       the widths, with devices large enough for 7.5 sigma and without so
       much gate on vp that the bias settles late.
     - Project row bias_trip_margin at every corner with twenty samples,
       and ``make bias-trip-tail`` (400 samples).


Review of the signed-off macro
------------------------------

The signed-off design was read again, netlists, routed sequencer and the CI
run's waveforms included, with five short decks at tt and ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SM-1
     - With en low and the clock left running the registers' clock stages
       drew 4.25 uA at tt against 0.0075 uA with the clock stopped, over the
       2 uA of power-down, and the routed clock tree adds about 10 uA more.
     - serious
     - la_seq gates its own clock with en through the kit's clock-gate cell,
       so that no register or tree buffer switches while en is low.
     - Project row power_down_clocked at tt in both ranges: 0.32 uA in
       each (the clean-clone CI run of f9756e5).
   * - SM-2
     - The benches simulated the synthesised netlist of 23 cells, while the
       routed block holds 34 with its clock tree and buffers, and nothing tied
       the two.
     - moderate
     - The stock flow runs at build time, and the benches simulate its
       routed netlist, taps, fillers and tree included, with the kit's cells.
       The flow bench reports on that same run.
     - Every whole-circuit bench (link, wake, wake_change, power, startup),
       and the flow rows.
   * - SM-3
     - The kit gives 1.95 V as the top of its 1.8 V devices' range and the
       specification's supply reaches 1.98 V, so every device that sees the
       full supply is simulated 30 mV beyond the models at ff_cold.
     - minor
     - The datasheet's operating conditions say so, and the ff_cold
       figures are marked.
     - The datasheet.
   * - SM-4
     - The offset filter's 36 by 36 um MIM is larger than the kit's
       generator draws, and one plate puts its whole parasitic on one node.
     - moderate
     - Four 18 um units in a common-centroid group with their bottom plates
       alternating between the two filter nodes.
     - The loop, wake and offset rows, all met in the clean-clone CI run of f9756e5; the block's LVS
       once it is drawn.


Review of the low-rate range
----------------------------

The plan of the 1.25 Gb/s range was read with the specification and the
existing design, and its cases were worked by hand from the design's files.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The bias_ok detector compares vbn units with core units. Trimming vbn
       to half would leave bias_ok low, so the sequencer would stay in reset
       and a rate step with en high would drop the macro into reset.
     - serious
     - A new line, vbt, takes the trim from binary-weighted copies of the
       core's mirror. vbn keeps its full current in both ranges and feeds
       the detector and the NIC tails.
     - Project rows low_wake at trim 0, 4 and 7 (442 to 704 ns) and
       rate_change (490 ns), in the clean-clone CI run of f9756e5, and the startup bench's trip
       fraction at rate 0.
   * - LR-2
     - With the switches on the pins, a rate step raises the input stage's
       gain while the correction voltage holds, so 1.46 mV of input offset
       returns and the output limits while ready is still high for 40 to
       60 ns.
     - serious
     - The sequencer's registered copies drive every switch. A change
       lowers ready and raises fast on one edge and moves the copies on the
       next.
     - Project rows rate_change and rate_change_order (rate down, rate up
       and trim 3 to 4, with ready high), and the sequencer bench's change
       cases.
   * - LR-3
     - A load switch sized for 2% of its segment has 67 to 100 fF of off
       capacitance, which with the switched segment makes a pole at 0.94 to
       1.45 GHz and leaves the low range at 0.4 to 0.6 GHz.
     - serious
     - Each switch is sized for a pole of its off capacitance with the
       switched segment at or above 4 GHz after extraction, and the
       switched segment is shortened by its on-resistance.
     - Project rows low_bandwidth (1.074 GHz at ss_hot, the least) and
       la_chain's chain_bandwidth_low on the drawn chain, and the 2.5 Gb/s
       bandwidth rows with the switches in place (2.229 GHz at ss_hot), in
       the clean-clone CI run of f9756e5.
   * - LR-4
     - The plan's power sum was 7.02 mW, over the 7 mW row, and a code 4
       at 0.53 gave 7.15 to 7.3 mW.
     - serious
     - The buffer's sinks move to vbt with half of each switched off, so
       the buffer carries f/2.
     - Project row low_power_active: 6.76 mW at tt (the clean-clone CI run of f9756e5).
   * - LR-5
     - The NIC's return ratio scales as 2 sqrt(f), 0.95 to 1.0 at code 7.
       The offset loop's gain spans about 12 to 1 over codes and corners, so
       an RC set at code 4 gives 1.2 MHz at code 7, and one set at code 7
       leaves 27% of the error at code 0 and ss_cold after 16 clocks.
     - moderate
     - The NIC tails stay on vbn at the rate's fixed half. The offset
       loop's tails stay on vbn, a switched shunt cuts the gain after its
       filter in the low range for the corner at code 7 and ff_cold, and
       fast settle there keeps half the resistance it keeps at 2.5 Gb/s.
     - Project rows low_nic_loop_gain (at most 0.59), low_nic_latch and
       low_loop_margin (at least 85.6 deg) at trim 0 and 7, and low_wake
       and low_loop_corner (at most 0.39 MHz) at trim 0, 4 and 7, in
       the clean-clone CI run of f9756e5.
