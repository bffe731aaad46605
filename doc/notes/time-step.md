# Latch decisions that followed the time step

Two blocks decided differently with the simulator's step. The SAR comparator moved its trip point by up to 2 mV between a 2 ns and a 0.3 ns step limit under Gear integration. In the whole macro asleep, with the input at the common mode inside a 20 mV band, both detector comparators fired together at random falling edges with the default tolerances and a 1 to 5 ns step limit, and the macro woke for nothing. Close-up waveforms showed the StrongARM's kickback on its floating band capacitors being integrated in 0.2 to 0.3 ns steps while the pair's drains fall in about 100 ps.

Fix: every simulation runs with trapezoidal integration, reltol=1e-4 and trtol=1, set once in the sign-off configuration. In whole-macro runs on the schematic at tt, made outside the project benches while this was traced, the asleep macro then stays asleep over 23 us at a 5 ns step limit, the same result as a 0.2 ns step limit with default tolerances, in a fifth of the time. The detector's own bench keeps a 0.1 ns step limit for its short cases.

The kickback itself is large against a 10 mV margin: about 90 mV common and several mV differential on 20 fF plates. The band capacitors later grew from 20 to about 75 fF to bring the detector's mismatch spread down, which also cuts the kickback (design notes: detector mismatch).
