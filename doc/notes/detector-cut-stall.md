# Detector trip search stopped on an undecided level at ss_cold

With the tail cut driven straight from the NOR of the output inverters, the detector bench at ss_cold stopped in its trip search with "0.339 V is no logic level at a 1.62 V supply" (`signoff sim signoff/nemwakesar.toml detector --corner ss_cold --samples 0` on an uncommitted working tree, schematic). The window cases had all passed. The bisection had come within a fraction of a millivolt of the trip of the 20 mV band with the thresholds' mean 30 mV up.

Cause: near the trip, both latch nodes fall together before they part. The first output inverter to move pulled the NOR part-way down, which partly closed the tail and slowed the node that drove it. That loop could settle with the tail half on and the SR latch's input between levels, and at ss_cold the L = 0.25 PMOS of the inverters (threshold 1.02 V) is too weak to finish the swing.

Fix: a done latch on each side, a NOR of the two outputs and the latch itself cross-coupled with a NOR of that signal and a. Once set, it holds the tail fully cut, and it is cleared in reset. The same bench then passed at ss_cold with a worst trip error of 0.664 mV. A scratch deck at ss_cold with the input 0.001 to 0.04 mV past the high threshold gave valid levels on both flags 60 ns after the edge.
