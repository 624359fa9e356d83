# Design notes

## Offset filter lagged the supply ramp

With the filter capacitors as nfets from each filter node to vss, the wake bench's supply-ramp case missed the wake row at tt (1364 ns) and ready rose with the output offset unsettled. The filter nodes charge to vdd - 0.3 V through 2 MOhm, so on a 1 us ramp their common mode lagged, the gain stage after the filter stayed off, and the filter wound up a large differential that the loop then removed only slowly under limiting. The two capacitors were replaced by one MIM capacitor across the two filter nodes (2.6 pF, the same differential time constant). The common mode now follows the outputs at once, and the ramp case settles before ready (wake bench at tt: 440 ns, no case unsettled at ready).

## Link bench time step

With a 10 ps maximum step for the whole run, the link bench took over 5 minutes a run, most of it in the idle wake-up. A 1 ns maximum step alone left the step to the truncation-error control in the data window and gave 7.7 ps of jitter against 1.0 ps. A 12.5 GHz sine into a 10 fF capacitor from the first bit on holds the step near 10 ps only in the data window. The run at tt takes about 75 s and agrees with the 10 ps run to 0.05 ps of jitter and 0.1 ps of latency.

## Buffer sink headroom

With a 300 mV input at the low end of the common-mode range, the headroom bench at tt gives the buffer's sink on the low side 10.6 mV above V_DSAT. The swing stage's NIC tails draw through its loads and move its low output to 1.0 V, so the follower's source sits at 0.26 V. Followers of twice the width raise the margin to 59 mV but cut the bandwidth from 2.07 to 1.89 GHz, so they were not kept. The row stays open until the swing stage's levels are set with the NIC current counted.
