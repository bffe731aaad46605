# Latch, trim and clock route asleep

The comparator's latch and the trim's code inverters had PMOS at L = 0.15 that sit off asleep with the full supply across them. We moved those devices to L = 0.25, redrew both cells, and moved the latch's clk spine away from its neighbours to take charge off the clock route. The clock buffer itself was left as it was, because its crowbar current turned out to be small.

## Changes

| Block | Device | Before | After | Off asleep because |
|---|---|---|---|---|
| trim | XMI0P to XMI4P | 0.84/0.15 | 0.42/0.25 | a code bit set to 1 |
| latch | XMC2P, clock NOR pull-up on enb | 1.68/0.15 | 3.36/0.25 | enb is high, and ck is low whenever clk is low |
| latch | XMB1P, XMB2P, buffers of x and y | 0.42/0.15 | 0.84/0.25 | x and y are held at vdda in reset |
| latch | XMQ2P, XMQ4P, SR NOR feedback | 0.84/0.15 | 0.84/0.25 | one of them has the other output high |

- The code inverters are static, so their PMOS went to minimum width.
- XMC2P is twice as wide as before so that the series pull-up, and with it the ck edge that starts each evaluation, stays as strong as it was.
- The buffers kept their drive at 0.84 um. At 0.42/0.25 they added 0.5 ns to the schematic's decision time at ss_cold, against 0.33 ns at 0.84/0.25.
- The SR feedback PMOS kept 0.84 um. At 1.68 um they gained only 0.1 ns on the schematic and would have loaded q and qb.
- The reset PMOS, the cross-coupled PMOS and XMC1P are on asleep or have no voltage across them, so they were not changed. XMEP is off only while the macro is awake.

In layout/core.py the clk spine and its gate tracks in both logic groups now have an empty place on each side. Magic's extraction gives clk 10.37 fF of wiring against 14.74 fF before. x and y grow from 26.36 to 26.96 fF each and stay matched to 0.02 fF. dp and dn keep their 0.44 fF difference.

## Sleep current

All figures are from `timeout 1800 signoff sim signoff/nemwakesar.toml sleep --corner ff_hot -j 1 --out build/signoff/NAME` (schematic, with the drawn core extracted).

| Commit | Change | sleep.idd_ua |
|---|---|---|
| 33e8269 | none, the starting point | 2.5920 uA |
| 865b93c | trim and latch devices | 2.3391 uA |
| 2df8deb | clk spine spacing | 2.3212 uA |

The split by block follows the method of the breakdown note (design notes: sleep current by block), on copies of the run decks of commits 33e8269 (before) and 2df8deb (after). Each copy was run with `timeout 900 ngspice -b run.sp`. These copies were made by hand. `make sleep-breakdown` now makes the same split with benches/sleep_breakdown.py.

| Block | Running, before | Running, after | Stopped low, before | Stopped low, after | Stopped high, before | Stopped high, after |
|---|---|---|---|---|---|---|
| clock buffer (vddd) | 0.4208 uA | 0.4034 uA | 0.0001 uA | 0.0001 uA | 0.0001 uA | 0.0001 uA |
| latch | 0.1807 uA | 0.0005 uA | 0.2601 uA | 0.0005 uA | 0.0958 uA | 0.0005 uA |
| trim | 0.0760 uA | 0.0003 uA | 0.0760 uA | 0.0003 uA | 0.0760 uA | 0.0003 uA |
| preamp | 0.0011 uA | 0.0011 uA | 0.0010 uA | 0.0010 uA | 0.0010 uA | 0.0010 uA |
| bias | 0.0101 uA | 0.0101 uA | 0.0101 uA | 0.0101 uA | 0.0101 uA | 0.0101 uA |
| detector | 1.9095 uA | 1.9093 uA | 0.1435 uA | 0.1435 uA | 0.1295 uA | 0.1295 uA |
| vdda total | 2.1777 uA | 1.9216 uA | 0.4910 uA | 0.1556 uA | 0.3128 uA | 0.1417 uA |

Note that the sleep bench sets the trim code to 16. With every bit set, the old inverters would have drawn about five times their 0.075 uA, by the same per-device leakage (an estimate, not simulated).

## Clock buffer

A deck of the buffer alone (not in the repository) drove 74 fF, the route estimate plus the latch's extracted clk wiring, and the clock inputs of the latch and the detector. It gave 0.417 uA from vddd at ff_hot with the pin's 1 ns edges, in line with the 0.4215 uA of the sleep bench. The first stage drew 0.077 uA, and 0.072 uA of that remained with 10 ps input edges, so the first stage's crowbar current is about 0.005 uA. Most of the rest that the breakdown note put down to crowbar current was the latch's clk wiring, 14.7 fF or about 0.058 uA at 1.98 V and 2 MHz.

The buffer's own charge is the gate of its output stage, about 15 fF, and much of that is the overlap capacitance, which scales with width. The width is set by the 0.5 ns edge at ss_cold. Two shorter output PMOS were tried in the same deck.

- pfet_01v8 at 6.06/0.2 gave 0.398 uA at ff_hot with a faster rise at ss_cold (0.345 against 0.362 ns). It leaks 0.42 nA per um at ff_hot with 1.98 V across it.
- pfet_01v8_hvt at 6.0/0.15, with the first stage's PMOS at 1.32/0.15, gave 0.3965 uA.

Either would save about 0.02 uA. Neither was taken, because the tables have no L = 0.2 and no hvt device, and the buffer's sizing script and its tests read the tables.

## Cost

Decision time on the extracted latch (`timeout 1800 signoff run signoff/latch.toml`, latch_decision, worse sign):

| Commit | tt | ss_cold | ff_hot |
|---|---|---|---|
| 33e8269 | 4.07 ns | 10.25 ns | 2.66 ns |
| 865b93c | 4.71 ns | 11.28 ns | 3.11 ns |
| 2df8deb | 4.78 ns | 11.44 ns | 3.14 ns |

The row allows 25 ns. Both cells pass sign-off on commit 2df8deb (DRC, LVS, decision_time, trim_step 0.977 mean steps), and trim_unit_drain_open is still caught.

The active bench (`timeout 1800 signoff sim signoff/nemwakesar.toml active --corner tt -j 1 --out build/signoff/active_core`, commit 2df8deb) gives idd_ua 7.1258 uA (vdda 6.7742, vddd 0.3516), against 7.1181 uA (vdda 6.7503, vddd 0.3677) on commit d2404f3. The larger clock NOR and buffers add charge on vdda, and the shorter clk wiring takes some off vddd.

## Converter

converter_dc was run on commit 2df8deb with `timeout 2400 signoff sim signoff/nemwakesar.toml converter_dc --corner CORNER -j 1 --out build/signoff/cdc_CORNER` (transistors, extracted core).

| Corner | Trim code | code_error_lsb | model_error_lsb | Offset after trim |
|---|---|---|---|---|
| ss_cold | 12 | 1 | 1 | 0.617 mV |
| ff_hot | 13 | 0 | 0 | 0.617 mV |

At ss_cold the +0.90 FS input gave code 971 against 972, where commit 33e8269 gave 972 with the same command (offset after trim 0.586 mV). Both rows are still met, but the result is worse than before and is listed as a miss. That input lies within 0.05 mV of the 971/972 transition in both versions, and the change moved the transition by less than 0.1 mV (design notes: one code low at ss_cold).

comparator_trim at tt over 20 samples (`timeout 2400 signoff sim signoff/nemwakesar.toml comparator_trim --corner tt --samples 20 -j 1 --out build/signoff/ctrim_tt`, commit e308942, the same circuit as 2df8deb) gave offset_trimmed from 0.13 to 0.96 mV and trim_step_at_zero up to 1.69 mV (2 samples over 1.22 mV). This should not be read as an improvement on the 2.15 mV of the previous runs. Magic lists the devices of the redrawn trim and latch in another order, and ngspice takes the kit's mismatch draws in netlist order, so the draws fall on other devices. The 20 samples are therefore a new draw of the same design space and can't be compared with the old ones sample by sample.

Two more benches were run on commit c286f53, whose circuits are those of 2df8deb.

| Bench | Command | Figure |
|---|---|---|
| wake | `timeout 1800 signoff sim signoff/nemwakesar.toml wake --corner tt -j 1 --out build/signoff/wake_core` | event_to_code_us 9.223, within the 9.216 to 9.227 us of the last full run |
| detector | `timeout 2400 signoff sim signoff/nemwakesar.toml detector --corner ss_cold --samples 0 -j 1 --out build/signoff/detector_core` | wrong_decisions 0, trip_error_mv -0.82, as before |

## Not done

- No change was made to the clock buffer (see above).
- comparator_trim was run at tt only. converter_dc was not run at tt, wake only at tt and detector only at ss_cold without mismatch.
