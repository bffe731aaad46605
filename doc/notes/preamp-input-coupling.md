# Preamp inputs loaded unequally by the routing

In the first clean layout the inn gates were contacted above the pair and their stubs crossed both output tracks, while the inp gates were contacted below. The extracted netlist (`signoff extract signoff/preamp.toml preamp`) gave 2.04 fF from inn to outp against 0.48 fF from inp to outn, and 3.52 fF from inp to tail against 0.49 fF from inn to tail. The gate-to-drain part sees the preamp's gain of about 4, so the two top plates would have carried parasitics some 7 fF apart.

Fix: both inputs leave below the pair on their own tracks, and every drain and the tail leave above it, with the tail track between the two output tracks. The load strips are ordered P N N P N P P N, so that the array mirrored about its middle swaps the sides. The extraction now gives 0.42 and 0.46 fF for inp to outn and inn to outp, 4.6 and 4.7 fF in all on inp and inn, and 1.91 and 1.86 fF from outn and outp to tail.
