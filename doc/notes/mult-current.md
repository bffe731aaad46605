# Preamp tail current 2.3 times too high

The preamp's mirrors were first written with the kit's `mult` on the MOSFETs. ngspice does not scale a kit transistor's current by `mult`; the kit uses it only in the mismatch term. The ratios came out wrong and the tail drew 2.3 times its design current.

Fix: every multiple device is a repeated instance with `mult=1`, which also gives each copy its own mismatch draw.

The factor of 2.3 was read from the preamp's tail current in a scratch transient of the comparator schematic at tt, made while the block was designed.
