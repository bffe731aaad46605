# Tap ring corners and neighbouring rings failed DRC

The first GDS from layout/core.py failed DRC (`signoff run signoff/latch.toml --only drc,lvs`).

- li.3, in Magic and KLayout alike: each side of a tap ring had its own li1 strip, inset 0.06 um from the tap, so the strips stopped 0.12 um short of each other at every corner. The vertical strips now run the full height of the ring and overlap the horizontal ones.
- psdm.1: two nfet groups were placed with 0.6 um between their rings, which left 0.35 um between their p+ implants against 0.38 um. Groups of the same kind are now 1.0 um apart, and an n-well group is 1.4 um (1.8 um between two n-well groups, for nwell spacing) from its neighbour.
