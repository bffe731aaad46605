# Mutations of the measurement code and the tests that catch them

The design review's R19 lists seven mutations of the measurement code that no test caught. Each was applied once to a scratch copy of the project, and the whole pytest suite was run on that copy (`python3 -m pytest -q tests`, after `make tables rtl extract`). The copy was a clone of commit 3a94aa1 with benches/wake.py and tests/test_wake.py taken from commit 82180f5, which gives the tree of 82180f5. The mutations were applied by exact string replacement; none of them is in the project.

## Result

| Mutation | File | Change | Tests that fail |
|---|---|---|---|
| noise multiplied by the gain | benches/characterise.py | `output_rms / gain` to `output_rms * gain` | test_characterise.py::test_noise_is_the_output_noise_over_the_gain |
| offset with its sign flipped | benches/characterise.py | `bench.offset_mv(...)` to `-bench.offset_mv(...)` in `offset` | test_characterise.py::test_offset_after_the_search_keeps_its_sign, test_offset_at_a_given_code_keeps_its_sign (both codes) |
| the model's n side on the p side's Cp gain | model/nemwakesar_model.sv | `parasitic_gain[N]` to `parasitic_gain[P]` in `top_n` | test_model.py::test_parasitic_shrinks_only_its_own_side (both sides) |
| the model's p side on the n side's Cp gain | model/nemwakesar_model.sv | `parasitic_gain[P]` to `parasitic_gain[N]` in `top_p` | test_model.py::test_parasitic_shrinks_only_its_own_side (both sides) |
| the characterisation reads the p side for both | benches/characterise.py | `side_parameters(charge, side)` to `side_parameters(charge, "p")` in `dac` | test_characterise.py::test_dac_keeps_each_side_own_parasitic (both orders), test_dac_without_a_source_fails |
| the wake takes the smaller delay | benches/wake.py | `max(delays)` to `min(delays)` in `worst_delay` | test_wake.py::test_worst_delay_is_the_longest_in_either_order |
| the detector prints the magnitude of its worst trip error | benches/detector.py | `trip.worst(errors)` to `abs(trip.worst(errors))` in the printed line | test_detector_bench.py::test_trip_error_is_the_signed_worst (two of its four cases), test_trip_points_beyond_the_window_cases |
| the same, in the helper that picks the worst | benches/trip.py | `max(errors, key=abs)` to `abs(max(errors, key=abs))` | the three above and test_trip.py::test_worst_keeps_the_sign_of_the_largest_magnitude |
| the wake's settling tolerance doubled | benches/wake.py | `TOLERANCE_LSB = 1.5` to `3.0` | test_wake.py::test_step_delays_hold_the_code_error_tolerance, test_tolerance_is_the_code_error_row |
| the supply current's sign flipped | benches/current_post.py | `return -waveforms.mean_over_last_periods(...)` to `return waveforms.mean_over_last_periods(...)` | test_current_post.py::test_known_currents, test_a_flipped_supply_sign_changes_the_figure, test_script_prints_the_sum_of_both_supplies |

Each mutated copy failed pytest, and the unmutated copy passed (298 tests).

## Failure found, and fix

On the first pass, on a clone of commit 3a94aa1, the doubled wake tolerance survived every test. tests/test_waveforms.py tested the tolerance of `waveforms.event_to_code` only where the test itself passed 1.5 LSB, and nothing read the wake bench's own constant. Commit 82180f5 moved the wake bench's step search into `wake.step_delays` and gave it known-answer tests. In a synthetic record each step's first code is 2 LSB from its target and the second is 1 LSB away, so the delay must be the second frame's. A test also compares the tolerance with the code_error row of the specification's limits. The other mutations failed the same tests on both passes.
