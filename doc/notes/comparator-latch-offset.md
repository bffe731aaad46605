# Comparator decisions that depended on the previous one

With no mismatch the first comparator showed 8 to 14 mV of offset that followed the last decision. Its NAND SR latch hung directly on the StrongARM nodes and loaded them unequally, depending on the state it held.

Fix: inverter buffers on both StrongARM nodes, then a NOR SR latch. The latch's cross-coupled pairs also moved from minimum length to L = 0.5 um, because at minimum length they dominated the untrimmed offset (about 5 mV rms).

The trim bench first reported zero drift, because `reset` restores the deck's own `.temp`. The bench now changes temperature with `option temp` alone.

The 8 to 14 mV and 5 mV figures come from the comparator_trim bench (`signoff sim signoff/nemwakesar.toml comparator_trim`) on the schematic at tt while the block was designed.
