# Detector hysteresis from its SR latch

A NAND SR latch hung directly on the StrongARM's output nodes loaded them unequally, depending on the state it held. The detector then showed hysteresis and decided wrong at 20 mV below the lower threshold.

Fix: one inverter on each StrongARM node, then a NOR SR latch, so both nodes see the same load whatever the held state.

The wrong decision was seen in the detector bench (`signoff sim signoff/nemwakesar.toml detector --samples 0`) on the schematic at tt while the block was designed.
