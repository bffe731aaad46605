# Sleep total at its honest worst case

The goal sleep_total_ua adds sleep.idd_ua at ff_hot to flow.sleep_ua. Once the clock came through the macro's own buffer and the logic's share was scaled to the row's corner, the total went past its 5 uA limit. Three changes brought it back under the limit. Later work on the detector, the latch, the trim and the controller took it under the project's own goal of 3.2 uA, which leaves room for the sample-and-sum logic.

## Counted honestly

- Analog: 2.9702 uA, vdda 2.5487 and vddd 0.4215 (`timeout 1200 signoff sim signoff/nemwakesar.toml sleep --corner ff_hot -j 1 --out build/signoff/sleep_check` on commit 7c4bd05). This is the schematic with the drawn core (preamp, trim, latch) extracted.
- Logic: 1.848 uA from the ff_100C_1v95 Liberty, times 1.2587, gives 2.3261 uA (`timeout 2400 signoff sim signoff/nemwakesar.toml flow -j 2 --out build/signoff/flow_check` on commit 8157251). The factor is the pfet's off-state leakage ratio between ff at 105 C and 1.98 V and ff at 100 C and 1.95 V. The nfet's ratio is 1.2406, and the flow takes the larger. The whole Liberty figure is scaled, including its 0.62 uA of internal and switching power, which would grow only with the supply. The scaled figure is an estimate.
- Total: 5.30 uA against 5.

## Fix

The sampler's gate driver and the detector's output inverters got PMOS at L = 0.25 (doc/notes/sleep-breakdown.md has the block figures). The sleep bench then gave 2.5920 uA, vdda 2.1706 and vddd 0.4215, on commit d2404f3 with the same command (`--out build/signoff/sleep_detector`). The total is 2.5920 + 2.3261 = 4.92 uA, inside the limit by 0.08 uA.

The blocks that were changed passed the benches that guard them.

| Bench | Corner | Command | Commit | Figure |
|---|---|---|---|---|
| converter_dc | ff_hot | `timeout 2400 signoff sim signoff/nemwakesar.toml converter_dc --corner ff_hot -j 1 --out build/signoff/cdc_check` | 4270a58 | code_error_lsb 0, model_error_lsb 0, trim code 13 |
| detector | ss_cold | `timeout 2400 signoff sim signoff/nemwakesar.toml detector --corner ss_cold --samples 0 -j 1 --out build/signoff/detector_nominal` | d2404f3 | wrong_decisions 0, trip_error_mv -0.82 |
| wake | tt | `timeout 1200 signoff sim signoff/nemwakesar.toml wake --corner tt -j 1 --out build/signoff/wake_check` | d2404f3 | event_to_code_us 8.2506 |
| active | tt | `timeout 1200 signoff sim signoff/nemwakesar.toml active --corner tt -j 1 --out build/signoff/active_final` | d2404f3 | idd_ua 7.1181 (vdda 6.7503, vddd 0.3677), iref_ua 5.4633 |

## Open at that point

The plan's 3.2 uA needs another 1.7 uA off the analog part, which leaves 0.87 uA for it. The detector alone switches about 1.75 uA, and the clock buffer's route costs 0.24 uA. No cheap change closes the gap. The detector's switched capacitance has to come down, as the last item of the breakdown note says, and the latch's and trim's leakage waits for their owners. Until then the sample-and-sum logic (about 1.0 uA scaled, R24) would take the total to about 5.9 uA.

## The sleep goal of 3.2 uA

The project's goal sleep_goal_ua (signoff/nemwakesar.toml) bounds the same sum as sleep_total_ua at 3.2 uA. The sample-and-sum logic will add about 1.0 uA at the row's corner, and 1 uA of margin should remain under the specification's 5 uA after it.

The scale factor changed first. flow/run.py now measures the leakage of the routed netlist's own cells in ngspice at both conditions, weighted by instance count (design notes: logic sleep current over its share). That factor is 1.3854 where the single pfet gave 1.2587, so the honest starting point was 2.592 + 1.848 x 1.389 = 5.16 uA, not 4.92 uA.

| Part | Change | Before | After | Run |
|---|---|---|---|---|
| controller | every register behind one clock gate that opens only for edges that can change a register, kit clock gate cell, fewer reset flops, low-leakage cell choices | 1.848 uA Liberty | 1.1544 uA Liberty, 1.5993 uA scaled | `timeout 3000 signoff sim signoff/nemwakesar.toml flow -j 2 --out build/signoff/flow_unbuf` on e5bc1fd |
| detector | tail cut after each side decides, fewer phase gates, shorter firing delay | 1.905 uA | 1.108 uA | `make sleep-breakdown` on ed9f82c |
| latch and trim | PMOS off asleep at L = 0.25 | 0.257 uA | 0.001 uA | the same |
| clock buffer | 4.4 fF less clk wiring in the latch | 0.421 uA | 0.403 uA | the same |

The sleep bench then gives 1.523 uA (schematic with the extracted core), and the total is 1.523 + 1.599 = 3.12 uA against the goal of 3.2 uA and the specification's 5 uA.

The changes cost little elsewhere, as their notes record. The latch decides 10 to 17% more slowly (11.44 ns at ss_cold against 25 ns), the detector's latches decide 7 to 13 ns earlier after the falling edge, and converter_dc at ss_cold gives code 971 for the +0.90 FS input, whose ideal and model code is 972 (design notes: one code low at ss_cold). That input's code_error and model_agreement are 1 LSB there, within their rows.
