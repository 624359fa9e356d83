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
     - The wake bench's supply-ramp case. The sequencer's own bench with a start
       from unknown registers is not built yet and is listed as pending.
   * - DR-7
     - The long whole-circuit transients ran three times over, 30 to 55 minutes
       of CI on 8 cores against a 30-minute aim.
     - moderate
     - The model's transistor eye runs only the chain, buffer and loop from their
       settled operating point, the link bench measures two patterns, and each
       bench's CPU time is recorded.
     - The CI run's own time and the per-bench times in the README. The model
       bench is not built yet.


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
     - open
     - Not fixed yet. No bench measures the loop under data.
     - Listed as offset_under_data in the pending list.
   * - R2-2
     - The wake row can pass when ready rises before the offset settles.
     - handled
     - The wake bench also counts the cases unsettled at ready.
     - Project row wake_order, 0 at every corner.
   * - R2-3
     - NIC capacitors with their gate on the source node sit in depletion at ss_cold.
     - handled
     - Each capacitor has its gate on vdd and its source and drain on the NIC source node.
     - Project row nic_cap_bias (nic bench, gate bias over threshold, at least 150 mV).
   * - R2-4
     - The NIC tails lower the swing stage's low output and take the buffer sink's headroom.
     - open
     - Not fixed yet (see the design notes).
     - Project row headroom, -129.2 mV at ss_hot against 50 mV, listed as pending.
   * - R2-5
     - The input common-mode range, vdd - 0.5 V to vdd - 0.3 V, is never simulated.
     - handled
     - The ac bench runs at both ends at every corner, and the link bench at vdd - 0.5 V at ss_cold.
     - Project rows gain_cm, bandwidth_cm, function_cm.
