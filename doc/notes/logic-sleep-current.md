# Logic sleep current over its share

The first routed controller drew 2.75 uA asleep at ff_100C_1v95 (`signoff sim signoff/nemwakesar.toml flow` on the controller and flow settings of commit f52abb6, power from the routed netlist's own activity), against the 2.4 uA that the analog part's 2.57 uA at ff_hot leaves of the 5 uA goal. The stock flow settings, tried before that commit and not kept, gave 5.65 uA.

Where the 2.75 uA went, from the flow's power report:
- leakage of 67 registers, 1.28 uA (the plan had counted 33)
- leakage of the other cells, 0.68 uA, hold-repair delay cells included
- the seven registers that stay clocked while asleep, 0.35 uA
- the ungated part of the clock tree, 0.32 uA
- the clock-gate latch, 0.05 uA

Two fixes, both kept:
- Flow settings. The ports get no buffers, and the clock tree is built from small buffers with no dummy loads and no latency balancing, so only three buffers toggle while asleep. That took 5.65 uA to 2.75 uA.
- Redundant registers. The up-half controls were always the inverse of the other side's dn controls, and the result register always equalled cdn_p. The controller now derives cup_p and cup_n from cdn_n and cdn_p, and loads dout from cdn_p. A lockstep Icarus comparison of the old and new controller over 200,000 random cycles (reset and en toggled, 5283 frames) gave no mismatch. The routed controller then draws 1.85 uA asleep and 3.48 uA active (the same bench on commit 16cebe3, and again in the full run of commit 64327da), with no routing violation, 45.3 ns of setup slack and 0.12 ns of hold slack at the worse corner.
