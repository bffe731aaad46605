# Detector mismatch spread of 54 mV

With 20 fixed-seed mismatch samples at tt, the worst trip error of each sample ranges from -93 to +96 mV, a sigma of 54 mV (full sign-off run on a clean clone of commit 4f6d42f, schematic; `signoff sim signoff/nemwakesar.toml detector --corner tt` on 163bd38 gave the same). Without mismatch the trip errors are within 0.12 mV at every corner. In the first full run the bench's bracket reached only 100 mV past each threshold, and two samples gave no trip point at all. The bracket now widens in doubling steps up to 620 mV.

Cause, as far as read from the sizing: the StrongARM pair is 1 x 1 um, and the band capacitors pass only about 0.43 of the pin voltage to it, so the pair's threshold mismatch is multiplied by more than two at the pins. The latch's cross-coupled devices and the kickback onto 20 fF floating plates add to it.

Not mended yet. The specification only reports this spread, but a detector that can miss a 20 mV band by tens of millivolts does not serve the product. Larger band capacitors, a larger pair and a longer channel in the regeneration devices are the first things to try in the corner and mismatch work, with the sleep current (1.32 uA of 5 uA at ff_hot) as the budget they draw on.
