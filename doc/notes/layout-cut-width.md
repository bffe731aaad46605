# Contact cuts one grid step narrow

When the latch's clock-gate PMOS XMC2P was redrawn at 3.36/0.25, the first GDS failed DRC in `timeout 1800 signoff run signoff/latch.toml`: licon.3 in KLayout and licon.1 in Magic, two n-tap cuts of 0.165 um against 0.17 um in the vertical sides of the StrongARM's PMOS ring.

The taller clock-gate row moved every group below it by an amount that put the centre of those cuts half a grid step (2.5 nm) off the 5 nm grid. layout/core.py snapped both edges of each cut on its own, and Python rounds halves to the even step, so the two edges went in opposite directions. Earlier layouts passed only because no cut centre had landed on a half step.

Fix, in `cuts()` in layout/core.py: the left and bottom edges of each cut are snapped and the size is added to them, so every cut is exactly 0.17 um. The same run then passed DRC and LVS on commit 865b93c, and `timeout 1800 signoff run signoff/trim.toml` still passed with the fix on commit 2df8deb.
