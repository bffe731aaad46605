# Detector output inverters in crowbar after the tail cut

The first version of the tail cut opened each StrongARM's tail once the NOR of its two output inverters saw a decision. The losing latch node then stopped where the tail node stood at that moment, 0.44 V on the high side and 0.56 V on the low side at ff_hot, and stayed there for the rest of the half cycle. At ff_hot the output inverter's NMOS is partly on at that level while its PMOS is fully on, so the two inverters drew 0.56 and 0.75 uA and the detector rose to 2.24 uA, against 1.53 uA without the cut.

Fix: each output inverter's pull-down passes through a device that opens once that inverter's output is high, and another that closes it again in reset (gate a). The inverter then holds its high output through its PMOS alone and draws no crowbar current.

The figures come from a scratch deck of the detector alone at ff_hot (clock at 2 MHz with 0.3 ns edges, inputs 5 mV inside a 20 mV band, mean over ten periods), on the schematic, while the block was redesigned. That deck reproduces the 1.906 uA that the sleep breakdown note gives for commit 33e8269.
