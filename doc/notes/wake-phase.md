# Wake step placed by a fixed delay, not by the detector's decision

The wake bench stepped its input 40 ns after a falling clock edge at every corner. It relied on a figure of 10 to 17 ns for the detector's tails to fire. But the detector samples its input when its latches decide, which comes later than the tails firing, and the low side's latch decides only after the high side's has. A short run of the macro asleep, with the latch outputs saved, gave these decision times after the falling edge (`signoff sim signoff/nemwakesar.toml wake --corner C` on commit 966ff11, schematic blocks with the extracted core):

| Corner | High side | Low side |
|---|---|---|
| tt | 23.57 ns | 32.58 ns |
| ss_cold | 30.76 ns | 41.34 ns |
| ff_hot | 19.85 ns | 28.74 ns |

So at ss_cold the step down came 1.3 ns before the low side had decided. Everywhere else it came 8 to 20 ns after the decision, which makes the event-to-code figure shorter than the worst an event can see by that much. The 10 to 17 ns came from the detector mismatch note. It timed the tails, not the latches.

## Fix

The wake bench (commit 966ff11) first runs the macro asleep to 3.1 us at its corner and with the production trim code. It reads from the latches' own waveforms the time at which each side's outputs part by half the supply after the falling edge at 3.0 us. It then puts each step 5 ns after its own side's decision: a step up after the high side, a step down after the low side. In the wake run it saves the same latch nodes and fails unless each step comes after its side's latest decision and no more than 10 ns later. This costs 10 to 20 s a corner (10 s at tt in the CI run of commit 1ed4fd7).

With this placement the three corners gave every step 5.00 ns after its side's decision. The figures were:

| Corner | Step from sleep | Step after sleeping again | Step at the ignored edge |
|---|---|---|---|
| tt | 8.723 us | 8.714 us | 9.223 us |
| ss_cold | 8.716 us | 8.705 us | 9.216 us |
| ff_hot | 8.727 us | 8.718 us | 9.227 us |

The same command as above made these runs. The row's figure is the worst step, 9.227 us at ff_hot, where the 40 ns step had given 9.211 us.
