# MIM groups came out one unit each

The first array netlist wrote each binary group as one cap_mim_m3_1 with `mult=N`. An AC run of the array showed every group at one unit. The kit's subcircuit uses `mult` only to scale its mismatch sigma by the square root of the area; the value stays that of one capacitor.

Fix: each group carries `m=N mult=N`. `m` multiplies the value and `mult` sizes the group's single mismatch draw to its area. An AC run of one side on its schematic at tt, outside the project benches, gave 38.7 pF, against 37.5 pF from sizing/cdac.py for the array with Cp.
