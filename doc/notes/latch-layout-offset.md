# Drawn latch decided against its input

The first drawn latch passed DRC and LVS but decided the wrong way in latch_decision on the extracted netlist. At tt a -5 mV input at the latch gave q high, and later versions decided every input from -12 mV to +12 mV the same way.

Two causes were found, both in the routing of the StrongARM's inner nets.

- The clock-gate output ck ran beside x and dp, but not beside y and dn, in two channels. Magic found 1.9 fF from ck to x and 2.2 fF to dp against under 0.3 fF on the other side, so the clock edge that starts each evaluation reached one side of the latch only.
- Every net went to a spine left of the rows, so x and y carried about 40 fF of wire each, about twice the gate and junction load of their devices, and adjacent spines and tracks gave them 15 fF to each other. The pair then discharged dp and dn in about half a nanosecond, long before x and y had regenerated, and the outcome was set by a capacitance mismatch of about 3% between x and y (uneven track lengths, a spine farther from the ring, a supply track beside one net and a longer shield beside the other).

Fix, in layout/core.py:

- The StrongARM has two groups of its own (pfets, then nfets) between the clock and SR logic, and its devices start at the spine end of their rows. x, y, dp and dn span only these two groups.
- Both sides mirror each other in every row, channel and spine order, with an empty track or spine place between x, y, dp and dn. The cross-coupled nfets share no terminal, so their ABBA row has a dummy in the middle as well as at the ends.
- The two nets of a pair get tracks from the same spine position to the same end and stubs of the same length, and a supply net listed twice in a channel runs the whole channel on both of its tracks.
- The inp and inn spines are the ones nearest the ring, so no track crosses them.

After the fix Magic gives x 26.30 fF and y 26.32 fF, dp 19.1 fF and dn 18.7 fF, and 8 fF from x to y. With the latch_decision bench on the extracted layout (`signoff sim signoff/latch.toml latch_decision --corner CORNER`) the decision time at +-4.68 mV is 4.1 ns at tt, 10.2 ns at ss_cold and 2.7 ns at ff_hot. Runs of the same deck with other inputs put the drawn latch's offset between +0.6 and +2 mV at its own input at tt and ff_hot, a quarter of that at the comparator input, which the trim removes.
