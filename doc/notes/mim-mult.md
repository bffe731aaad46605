# MIM groups came out one unit each

The first array netlist wrote each binary group as one cap_mim_m3_1 with `mult=N`. An AC run of the array showed every group at one unit. The kit's subcircuit uses `mult` only to scale its mismatch sigma by the square root of the area; the value stays that of one capacitor.

Fix: each group carries `m=N mult=N`. `m` multiplies the value and `mult` sizes the group's single mismatch draw to its area. An AC run of one side on its schematic at tt, outside the project benches, gave 38.7 pF, against 37.5 pF from sizing/cdac.py for the array with Cp.

## mf or mult

A later review held that the kit's cap_mim_m3_1 scales its mismatch with `mf` and not with `mult`, so that every group would need `mf=N`. The kit installed here does not. Its subcircuit in libs.tech/combined/continuous/models_capacitors.spice divides the mismatch sigma by the square root of w times l times `mult` and never reads `mf`. We checked this with an AC run of one 6.1 um group of 128 units at tt with mismatch on, seeds 1 to 5, outside the project benches:

| Instance | 128-unit group over its nominal 10.0 pF |
|---|---|
| `mult=128 m=128` | within 0.006% over the five seeds |
| `mf=128 m=128` | within 0.12%, the same draws as `mult=1` |
| `mult=1 m=128` | within 0.12% |

So `mult=N` gives the group the spread of N independent units, and the array keeps it. The model's rows over array mismatch (sndr_mismatch and dnl_mismatch_stretch) draw it at ss_cold.
