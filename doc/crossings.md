# Crossings

We run each block's shortest bench once at the crossings that the specification's ranges allow,
outside CI, with `make crossings`. This file is written by crossings/run.py from
the tables that `signoff sim` leaves, and each result names the command that made it. The drawn preamp,
trim and latch are simulated extracted, every other block as its schematic. A row marked not measured has
no figure there.

| Corner | Devices, temperature, supply, passives |
|---|---|
| ss_cold_high_supply | ss devices, -40 C, 1.98 V, high resistors and capacitors |
| ff_hot_low_supply | ff devices, 105 C, 1.62 V, low resistors and capacitors |
| ss_cold_low_passives | ss devices, -40 C, 1.62 V, low resistors and capacitors |
| ff_hot_high_passives | ff devices, 105 C, 1.98 V, high resistors and capacitors |

| Bench | Block | Corner | Row | Limit | Worst | Status |
|---|---|---|---|---|---|---|
| preamp_gain | preamp | ss_cold_high_supply | differential gain at vcm with 1 uA into ib; at 3 or more the latch's 3.4 mV sigma adds under 1.14 mV to the pair's 2.73 mV, so the comparator stays under the 3 mV sigma that the trim range covers | at least 3 | 5.0071  | met |
| preamp_gain | preamp | ff_hot_low_supply | differential gain at vcm with 1 uA into ib; at 3 or more the latch's 3.4 mV sigma adds under 1.14 mV to the pair's 2.73 mV, so the comparator stays under the 3 mV sigma that the trim range covers | at least 3 | 3.2121  | met |
| preamp_gain | preamp | ss_cold_low_passives | differential gain at vcm with 1 uA into ib; at 3 or more the latch's 3.4 mV sigma adds under 1.14 mV to the pair's 2.73 mV, so the comparator stays under the 3 mV sigma that the trim range covers | at least 3 | 3.7378  | met |
| preamp_gain | preamp | ff_hot_high_passives | differential gain at vcm with 1 uA into ib; at 3 or more the latch's 3.4 mV sigma adds under 1.14 mV to the pair's 2.73 mV, so the comparator stays under the 3 mV sigma that the trim range covers | at least 3 | 4.2721  | met |
| trim_step | trim | ss_cold_high_supply | smallest of the 31 steps of the differential output over codes 0 to 31, into the preamp loads, over the mean step; positive keeps the codes monotonic for the successive-approximation trim search, and the other half step is left for unit mismatch, which this row does not simulate | at least 0.5 | 0.94011 mean steps | met |
| trim_step | trim | ff_hot_low_supply | smallest of the 31 steps of the differential output over codes 0 to 31, into the preamp loads, over the mean step; positive keeps the codes monotonic for the successive-approximation trim search, and the other half step is left for unit mismatch, which this row does not simulate | at least 0.5 | 0.78675 mean steps | met |
| trim_step | trim | ss_cold_low_passives | smallest of the 31 steps of the differential output over codes 0 to 31, into the preamp loads, over the mean step; positive keeps the codes monotonic for the successive-approximation trim search, and the other half step is left for unit mismatch, which this row does not simulate | at least 0.5 | 0.98806 mean steps | met |
| trim_step | trim | ff_hot_high_passives | smallest of the 31 steps of the differential output over codes 0 to 31, into the preamp loads, over the mean step; positive keeps the codes monotonic for the successive-approximation trim search, and the other half step is left for unit mismatch, which this row does not simulate | at least 0.5 | 0.99377 mean steps | met |
| latch_decision | latch | ss_cold_high_supply | falling clock to q crossing half the supply, worse sign of +-4.68 mV at the latch (half an LSB at the comparator input after the preamp gain of 4), inputs through the preamp's 0.8 MOhm loads, q loaded by the controller's input; a tenth of the 250 ns that each comparator output has before the controller samples it | at most 25 | 4.0485 ns | met |
| latch_decision | latch | ff_hot_low_supply | falling clock to q crossing half the supply, worse sign of +-4.68 mV at the latch (half an LSB at the comparator input after the preamp gain of 4), inputs through the preamp's 0.8 MOhm loads, q loaded by the controller's input; a tenth of the 250 ns that each comparator output has before the controller samples it | at most 25 | 3.9002 ns | met |
| latch_decision | latch | ss_cold_low_passives | falling clock to q crossing half the supply, worse sign of +-4.68 mV at the latch (half an LSB at the comparator input after the preamp gain of 4), inputs through the preamp's 0.8 MOhm loads, q loaded by the controller's input; a tenth of the 250 ns that each comparator output has before the controller samples it | at most 25 | 10.248 ns | met |
| latch_decision | latch | ff_hot_high_passives | falling clock to q crossing half the supply, worse sign of +-4.68 mV at the latch (half an LSB at the comparator input after the preamp gain of 4), inputs through the preamp's 0.8 MOhm loads, q loaded by the controller's input; a tenth of the 250 ns that each comparator output has before the controller samples it | at most 25 | 2.6558 ns | met |
| bias_startup | bias | ss_cold_high_supply | bias current 3 us after release from its off state, and after a supply ramp, over its DC operating point | at least 0.98, at most 1.02 | 0.99324  | met on the schematic |
| bias_startup | bias | ff_hot_low_supply | bias current 3 us after release from its off state, and after a supply ramp, over its DC operating point | at least 0.98, at most 1.02 | 0.9997  | met on the schematic |
| bias_startup | bias | ss_cold_low_passives | bias current 3 us after release from its off state, and after a supply ramp, over its DC operating point | at least 0.98, at most 1.02 | 1.0052  | met on the schematic |
| bias_startup | bias | ff_hot_high_passives | bias current 3 us after release from its off state, and after a supply ramp, over its DC operating point | at least 0.98, at most 1.02 | 1.0002  | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ss_cold_high_supply | differential top-plate step of the weight-256 group against vref times its weight over 512, Cp and termination included | at most 0.4 | 0.20598 LSB | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ss_cold_high_supply | top-plate change over 4.75 us of hold | at most 0.23 | 0.0001 mV | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ff_hot_low_supply | differential top-plate step of the weight-256 group against vref times its weight over 512, Cp and termination included | at most 0.4 | 0.1456 LSB | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ff_hot_low_supply | top-plate change over 4.75 us of hold | at most 0.23 | 0.0261 mV | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ss_cold_low_passives | differential top-plate step of the weight-256 group against vref times its weight over 512, Cp and termination included | at most 0.4 | 0.1403 LSB | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ss_cold_low_passives | top-plate change over 4.75 us of hold | at most 0.23 | 0.0001 mV | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ff_hot_high_passives | differential top-plate step of the weight-256 group against vref times its weight over 512, Cp and termination included | at most 0.4 | 0.20966 LSB | met on the schematic |
| dac_step | cdac, dac_driver, sampler | ff_hot_high_passives | top-plate change over 4.75 us of hold | at most 0.23 | 0.0196 mV | met on the schematic |
| comparator_trim | preamp, trim, latch | ss_cold_high_supply | \|comparator input offset\| after a trim search made for each sample at each corner | at most 2 | 0.6016 mV | met |
| comparator_trim | preamp, trim, latch | ss_cold_high_supply | stretch: \|comparator input offset\| after trim | at most 1 | 0.6016 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_high_supply | reported: \|comparator input offset\| with the trim at its middle code | no limit | 5.1172 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_high_supply | reported: \|offset change\| when the code found at 27 C is held at the corner's temperature | no limit | 0.6562 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_high_supply | reported: trim step between the code that the production search chose and its neighbour across zero, with mismatch | at most 1.22 | 0.7656 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_low_supply | \|comparator input offset\| after a trim search made for each sample at each corner | at most 2 | 0.9453 mV | met |
| comparator_trim | preamp, trim, latch | ff_hot_low_supply | stretch: \|comparator input offset\| after trim | at most 1 | 0.9453 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_low_supply | reported: \|comparator input offset\| with the trim at its middle code | no limit | 5.8984 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_low_supply | reported: \|offset change\| when the code found at 27 C is held at the corner's temperature | no limit | 1.125 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_low_supply | reported: trim step between the code that the production search chose and its neighbour across zero, with mismatch | at most 1.22 | 1.1562 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_low_passives | \|comparator input offset\| after a trim search made for each sample at each corner | at most 2 | 0.9453 mV | met |
| comparator_trim | preamp, trim, latch | ss_cold_low_passives | stretch: \|comparator input offset\| after trim | at most 1 | 0.9453 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_low_passives | reported: \|comparator input offset\| with the trim at its middle code | no limit | 5.3672 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_low_passives | reported: \|offset change\| when the code found at 27 C is held at the corner's temperature | no limit | 0.6875 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ss_cold_low_passives | reported: trim step between the code that the production search chose and its neighbour across zero, with mismatch | at most 1.22 | 1.0781 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_high_passives | \|comparator input offset\| after a trim search made for each sample at each corner | at most 2 | 0.6016 mV | met |
| comparator_trim | preamp, trim, latch | ff_hot_high_passives | stretch: \|comparator input offset\| after trim | at most 1 | 0.6016 mV | met (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_high_passives | reported: \|comparator input offset\| with the trim at its middle code | no limit | 5.4922 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_high_passives | reported: \|offset change\| when the code found at 27 C is held at the corner's temperature | no limit | 0.9844 mV | measured (stretch) |
| comparator_trim | preamp, trim, latch | ff_hot_high_passives | reported: trim step between the code that the production search chose and its neighbour across zero, with mismatch | at most 1.22 | 1.1094 mV | met (stretch) |
| detector | detector | ss_cold_high_supply | of the cases 10 mV beyond each threshold (must wake) and 10 mV inside it (must stay asleep), without mismatch | at most 0 | 0  | met on the schematic |
| detector | detector | ff_hot_low_supply | of the cases 10 mV beyond each threshold (must wake) and 10 mV inside it (must stay asleep), without mismatch | at most 0 | 0  | met on the schematic |
| detector | detector | ss_cold_low_passives | of the cases 10 mV beyond each threshold (must wake) and 10 mV inside it (must stay asleep), without mismatch | at most 0 | 0  | met on the schematic |
| detector | detector | ff_hot_high_passives | of the cases 10 mV beyond each threshold (must wake) and 10 mV inside it (must stay asleep), without mismatch | at most 0 | 0  | met on the schematic |
| sleep | whole macro asleep | ss_cold_high_supply | supply current of the analog blocks asleep, clock running, detector active; the logic's share is added in the goal sleep_total_ua | at most 5 | 1.9248 uA | met on the schematic |
| sleep | whole macro asleep | ff_hot_low_supply | supply current of the analog blocks asleep, clock running, detector active; the logic's share is added in the goal sleep_total_ua | at most 5 | 2.0107 uA | met on the schematic |
| sleep | whole macro asleep | ss_cold_low_passives | supply current of the analog blocks asleep, clock running, detector active; the logic's share is added in the goal sleep_total_ua | at most 5 | 1.5754 uA | met on the schematic |
| sleep | whole macro asleep | ff_hot_high_passives | supply current of the analog blocks asleep, clock running, detector active; the logic's share is added in the goal sleep_total_ua | at most 5 | 2.6365 uA | met on the schematic |
| wake | whole macro | ss_cold_high_supply | from an input step out of the band, with the macro asleep, to the first code that is within the code-error row | at most 10 | 9.2273 us | met on the schematic |
| wake | whole macro | ff_hot_low_supply | from an input step out of the band, with the macro asleep, to the first code that is within the code-error row | at most 10 | 9.218 us | met on the schematic |
| wake | whole macro | ss_cold_low_passives | from an input step out of the band, with the macro asleep, to the first code that is within the code-error row | at most 10 | 9.2159 us | met on the schematic |
| wake | whole macro | ff_hot_high_passives | from an input step out of the band, with the macro asleep, to the first code that is within the code-error row | at most 10 | 9.2268 us | met on the schematic |
| converter_dc | whole macro | ss_cold_high_supply | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ss_cold_high_supply | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ss_cold_high_supply | worst \|model code - transistor code\| on the eight DC inputs of the code-error row | at most 1 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_low_supply | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_low_supply | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_low_supply | worst \|model code - transistor code\| on the eight DC inputs of the code-error row | at most 1 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ss_cold_low_passives | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ss_cold_low_passives | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ss_cold_low_passives | worst \|model code - transistor code\| on the eight DC inputs of the code-error row | at most 1 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_high_passives | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_high_passives | worst \|code - ideal code\| over eight DC differential inputs within 90% of full scale, after trim, gain uncorrected | at most 1.5 | 0 LSB | met on the schematic |
| converter_dc | whole macro | ff_hot_high_passives | worst \|model code - transistor code\| on the eight DC inputs of the code-error row | at most 1 | 1 LSB | met on the schematic |

## Commands

- `signoff sim -j 2 crossings/preamp.toml preamp_gain --corner ss_cold_high_supply --out build/crossings/preamp_gain.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/preamp.toml preamp_gain --corner ff_hot_low_supply --out build/crossings/preamp_gain.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/preamp.toml preamp_gain --corner ss_cold_low_passives --out build/crossings/preamp_gain.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/preamp.toml preamp_gain --corner ff_hot_high_passives --out build/crossings/preamp_gain.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/trim.toml trim_step --corner ss_cold_high_supply --out build/crossings/trim_step.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/trim.toml trim_step --corner ff_hot_low_supply --out build/crossings/trim_step.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/trim.toml trim_step --corner ss_cold_low_passives --out build/crossings/trim_step.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/trim.toml trim_step --corner ff_hot_high_passives --out build/crossings/trim_step.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/latch.toml latch_decision --corner ss_cold_high_supply --out build/crossings/latch_decision.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/latch.toml latch_decision --corner ff_hot_low_supply --out build/crossings/latch_decision.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/latch.toml latch_decision --corner ss_cold_low_passives --out build/crossings/latch_decision.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/latch.toml latch_decision --corner ff_hot_high_passives --out build/crossings/latch_decision.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml bias_startup --corner ss_cold_high_supply --out build/crossings/bias_startup.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml bias_startup --corner ff_hot_low_supply --out build/crossings/bias_startup.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml bias_startup --corner ss_cold_low_passives --out build/crossings/bias_startup.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml bias_startup --corner ff_hot_high_passives --out build/crossings/bias_startup.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml dac_step --corner ss_cold_high_supply --out build/crossings/dac_step.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml dac_step --corner ff_hot_low_supply --out build/crossings/dac_step.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml dac_step --corner ss_cold_low_passives --out build/crossings/dac_step.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml dac_step --corner ff_hot_high_passives --out build/crossings/dac_step.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml comparator_trim --corner ss_cold_high_supply --out build/crossings/comparator_trim.ss_cold_high_supply --samples 3` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml comparator_trim --corner ff_hot_low_supply --out build/crossings/comparator_trim.ff_hot_low_supply --samples 3` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml comparator_trim --corner ss_cold_low_passives --out build/crossings/comparator_trim.ss_cold_low_passives --samples 3` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml comparator_trim --corner ff_hot_high_passives --out build/crossings/comparator_trim.ff_hot_high_passives --samples 3` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml detector --corner ss_cold_high_supply --out build/crossings/detector.ss_cold_high_supply --samples 0` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml detector --corner ff_hot_low_supply --out build/crossings/detector.ff_hot_low_supply --samples 0` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml detector --corner ss_cold_low_passives --out build/crossings/detector.ss_cold_low_passives --samples 0` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml detector --corner ff_hot_high_passives --out build/crossings/detector.ff_hot_high_passives --samples 0` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml sleep --corner ss_cold_high_supply --out build/crossings/sleep.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml sleep --corner ff_hot_low_supply --out build/crossings/sleep.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml sleep --corner ss_cold_low_passives --out build/crossings/sleep.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml sleep --corner ff_hot_high_passives --out build/crossings/sleep.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml wake --corner ss_cold_high_supply --out build/crossings/wake.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml wake --corner ff_hot_low_supply --out build/crossings/wake.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml wake --corner ss_cold_low_passives --out build/crossings/wake.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml wake --corner ff_hot_high_passives --out build/crossings/wake.ff_hot_high_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml converter_dc --corner ss_cold_high_supply --out build/crossings/converter_dc.ss_cold_high_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml converter_dc --corner ff_hot_low_supply --out build/crossings/converter_dc.ff_hot_low_supply` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml converter_dc --corner ss_cold_low_passives --out build/crossings/converter_dc.ss_cold_low_passives` on commit 8e69db9: exit 0
- `signoff sim -j 2 crossings/nemwakesar.toml converter_dc --corner ff_hot_high_passives --out build/crossings/converter_dc.ff_hot_high_passives` on commit 8e69db9: exit 0
