# Detector energy per decision

Asleep, the detector's two StrongARMs decide on every falling edge of the 2 MHz clock. At ff_hot the detector drew 1.905 uA of the 2.592 uA analog sleep current at commit 33e8269 (design notes: sleep current by block), and nearly all of it was switched charge. We cut that charge without touching the input pair, the band capacitors, the cross-coupled devices or the switches that set the trip point and its spread. The detector still fires on every falling edge while enabled.

## Changes

- Tail cut. Each StrongARM's tail now passes through a switch that opens once that side has decided. Before, the weak tail kept pulling the pair's common source, both pair drains and the losing latch node to vssa for the rest of the half cycle, and the drain and output resets had to refill the pair's channel charge and those nodes in every cycle. Now they stop where they stand when the latch has decided, about 0.2 V at ss_cold and 0.45 V at ff_hot, and the resets refill less than half as much.
- Done latch. The cut is driven by a latch on each side (a NOR of the two output inverters and the latch's own output, cross-coupled with a NOR of that signal and a). Once set it holds the tail cut until reset. The high side's done signal still fires the low side's tail, as before.
- Output inverters. Each inverter's pull-down passes through a device that opens only while that inverter's own output is high (a minimum feedback inverter drives it) and a device that closes it in reset. The losing latch node, left part-way down by the cut, then draws no crowbar current, and the inverter that holds a low output keeps its pull-down.
- Tail device. The 0.5 / 4 um tail keeps its size and weak current, but its gate is tied to vdda and a minimum switch in series fires it. The firing phases no longer charge 17 fF of tail gate each.
- Firing delay. The two slow inverters are drawn at L = 2 um instead of 4 um. The firing delay after the input switches close falls from 11.8 to 2.7 ns at tt and from 17.3 to 4.0 ns at ss_cold (sizing/detector.py). The bottom plates still settle. The worst trip error without mismatch is now 0.35 to 0.66 mV over the three corners, against 0.12 to 0.82 mV before (results below, and the design notes (detector mismatch spread) for the old tt and ff_hot figures).
- Clock entry. A NOR of clk and a static inverse of en gives b1, and a follows one gate later. The clock inverter, the NAND and two chain stages are gone. As before, the top plates float first, the threshold switches open three gates later and the input switches close three gates after that. At the rising edge the input switches now open one gate, not three, before the threshold switches close. The decision is over by then, and the reset phase has 250 ns to settle both plates.
- Switch buffers. XBIP and XBTP are 0.42 / 0.25 um instead of 0.84 / 0.15 um. They only pull the PMOS switch gates up, which is not timing-critical, and at L = 0.15 they leaked 0.08 uA at ff_hot.

## Steps

Each step was measured in a scratch deck of the detector alone at ff_hot, driven like the sleep bench (inputs 5 mV inside a 20 mV band through 1 kOhm and 20 pF, clock at 2 MHz with 0.3 ns edges, mean over ten periods). The deck gives 1.906 uA for commit 33e8269, against 1.905 uA in the breakdown note. All figures are from the schematic.

| Step | Detector at ff_hot | Outcome |
|---|---|---|
| commit 33e8269 | 1.906 uA | |
| clock entry, L = 2 um delay, tail switch, buffers | 1.534 uA | kept |
| tail cut from the NOR of the output inverters | 2.238 uA | crowbar in the output inverters (design notes: detector output inverters in crowbar after the tail cut) |
| inverters' NMOS sources on the tail node | | stuck after the first decision (design notes: detector stuck in its decided state) |
| both pull-downs of a side opened by the cut | 1.023 uA | trip search stopped at ss_cold (design notes: detector trip search stopped on an undecided level at ss_cold) |
| done latch, commit f476c2a | 1.082 uA | both outputs of a side left floating with the clock stopped low (design notes: detector output drifting with the clock stopped low) |
| pull-down of each inverter opened by its own output, commit 4df1a20 | 1.107 uA | kept |

## Results

The figures below come from commit 4df1a20 unless a row says otherwise. The detector and the blocks other than preamp, trim and latch are schematics, and those three are the extracted core, as in every macro bench.

| Row | Corner | Commit 33e8269 | Commit 4df1a20 | Command |
|---|---|---|---|---|
| sleep.idd_ua | ff_hot | 2.592 uA | 1.7939 uA (vdda 1.3724, vddd 0.4214) | `timeout 2400 signoff sim signoff/nemwakesar.toml sleep --corner ff_hot -j 1 --out build/signoff/sleep7_ff` |
| detector.wrong_decisions | tt | not run | 0 | `timeout 2400 signoff sim signoff/nemwakesar.toml detector --corner tt --samples 0 -j 1 --out build/signoff/det7_tt` |
| detector.wrong_decisions | ss_cold | 0 | 0 | the same with `--corner ss_cold` |
| detector.wrong_decisions | ff_hot | not run | 0 | the same with `--corner ff_hot` |
| detector.trip_error_mv | tt, ss_cold, ff_hot | ss_cold -0.82 mV | 0.352, 0.664 and 0.352 mV | the same three runs |
| wake.event_to_code_us | tt, ss_cold, ff_hot | 9.216 to 9.227 us | 9.2322, 9.2292 and 9.2335 us | `timeout 2400 signoff sim signoff/nemwakesar.toml wake --corner ss_cold -j 1 --out build/signoff/wake7_ss_cold`, likewise tt and ff_hot |
| converter_dc.code_error_lsb | ss_cold, ff_hot | 0 | 0 and 0 LSB | `timeout 2400 signoff sim signoff/nemwakesar.toml converter_dc --corner ss_cold -j 1 --out build/signoff/cdc7_ss_cold`, likewise ff_hot |

The ss_cold detector run of commit 4df1a20 was started on a working tree whose detector netlist was identical to the commit, a few minutes before the commit was made (`--out build/signoff/det_v7_ss_cold`). In each detector run the frame case woke the macro exactly once. For commit 33e8269 we ran the sleep bench at ff_hot and the detector bench at ss_cold with the same commands. Its wake and converter_dc figures are those of the README, which were not rerun here.

The wake bench's own run that finds the detector's decisions now puts them at 14.42 and 23.10 ns at tt and 17.61 and 28.12 ns at ss_cold and 12.94 and 21.32 ns at ff_hot after the falling edge (high side, then low side). The wake phase note gave 23.57 and 32.58 ns at tt, 30.76 and 41.34 ns at ss_cold and 19.85 and 28.74 ns at ff_hot for the old detector. The shorter firing delay accounts for most of the difference.

The detector's supply split by device group, in copies of the sleep bench's run deck at ff_hot as in the design notes (sleep current by block). The clock is the bench's clock, or stops after 12 us low or high. The copies agree with the bench's total to 0.1 nA.

| Detector group | 33e8269, running | 4df1a20, running | 4df1a20, stopped low | 4df1a20, stopped high |
|---|---|---|---|---|
| clock entry and phase chain | 0.232 uA | 0.197 uA | 0.024 uA | 0.024 uA |
| firing-delay inverters | 0.127 uA | 0.069 uA | 0.000 uA | 0.000 uA |
| switch phase NORs and their buffers | 0.304 uA | 0.205 uA | 0.002 uA | 0.002 uA |
| tail NORs | 0.167 uA, with the high side's done NOR | 0.044 uA | 0.000 uA | 0.003 uA |
| done NORs and done latches | | 0.068 uA | 0.003 uA | 0.003 uA |
| latch reset NOR | 0.065 uA | 0.066 uA | 0.000 uA | 0.001 uA |
| high side: drain resets, output resets, cross-coupled PMOS, output inverters | 0.198, 0.183, 0.055 and 0.065 uA | 0.095, 0.039, 0.038 and 0.061 uA | 0.000, 0.004, -0.001 and 0.000 uA | 0.000, 0.000, 0.000 and 0.000 uA |
| low side, the same groups | about the same as the high side | 0.089, 0.038, 0.032 and 0.058 uA | 0.000, 0.004, -0.001 and 0.000 uA | 0.000, 0.000, 0.000 and 0.000 uA |
| SR latches, band switches, tail devices | 0.010 uA | 0.010 uA | 0.003 uA | 0.016 uA |
| detector | 1.905 uA | 1.107 uA | 0.037 uA | 0.049 uA |

The column for commit 33e8269 is the breakdown note's. With the clock stopped the old detector drew 0.143 uA (low) and 0.129 uA (high), mostly the leakage of XBIP and XBTP. The output inverters' figure now includes their feedback inverters.

The detector's mismatch spread at ss_cold, the corner with the largest trip error without mismatch, is 2.15 mV sigma over the 20 fixed-seed samples, with worst trip errors from -3.24 to +3.24 mV (`timeout 4000 signoff sim signoff/nemwakesar.toml detector --corner ss_cold --samples 20 -j 1 --out build/signoff/spread7_ss_cold` on commit 4df1a20). The README gives 2.33 mV at tt for the old detector. We ran neither the old detector at ss_cold nor the new one at tt, so the two figures are not a like-for-like comparison. The input pair, the cross-coupled devices, the band capacitors and their switches are unchanged, and the tail cut acts only after a side has decided.

## Not run

We did not run the detector's spread at tt or ff_hot, converter_dc at tt, the sleep bench at tt or ss_cold, or the whole CI. The detector bench at tt and ff_hot was not rerun on commit 33e8269. The detector has no layout, so every figure here is from its schematic. The scratch decks that gave the steps and the split are not part of the project.

## Open points

- The detector draws 1.107 uA, above the 1.0 uA we aimed for. The largest groups left are the switch phases (0.205 uA, sixteen switch gates sized against kickback, design notes: detector mismatch spread), the clock entry and phase chain (0.197 uA, of which the L = 2 um inverter's input on b6 is about a quarter), the done latches (0.068 uA) and the latch reset NOR (0.066 uA, the same logic as the input-switch NOR but kept apart so that neither edge slows).
- With the logic's share unchanged, the sleep total falls by 0.80 uA, from 4.92 to about 4.12 uA, still above the 3.2 uA goal.
- The wake figure grew slightly, to 9.2335 us at ff_hot against 9.227 us before. The bench steps its input 5 ns after each side's decision, and the decisions now come 7 to 13 ns earlier, so an event just missed waits longer for the next edge.
