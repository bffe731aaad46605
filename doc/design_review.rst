Design review
=============

The architecture was reviewed before any circuit existed, by readers who had no part in it and worked concrete cases through it. A second read of the architecture, a simulation of the first controller and a review of the changed architecture added R10 to R13. The two cases of a later review of the architecture are the same faults as R10 and R11 and are covered by their rows. The table keeps each failing case, its severity, the fix, and the test or run in this project that covers it, with its result. Figures are from the schematic unless a row says otherwise, and name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R1
     - A 9 to 20 fF unit cannot absorb about 27 fF of top-plate parasitic, which leaves a 1.7 LSB gain error at +0.9 of full scale.
     - breaks code_error
     - Unit at 1.25 times the worst-corner Cp as estimated before layout, termination one unit minus Cp. Once the preamp was drawn, sizing/cdac.py adds the extracted wiring on its input, weighted by how far each neighbouring net moves with a differential step (7.3 fF at tt), and the termination shrank from 20.0 to 12.7 fF at tt. Cp is now 65.5, 69.9 and 61.7 fF against a unit of 78, 90 and 67 fF at tt, ss_cold and ff_hot (`python3 sizing/cdac.py` after `make extract`).
     - tests/test_sizing.py (Cp below one unit at every corner): passes. converter_dc at -0.9 and +0.9 of full scale: codes 51 and 972 exact at tt, ss_cold and ff_hot, code_error 0 LSB (full sign-off run on a clean clone of commit 4f6d42f).
   * - R2
     - The trim search sees only the sign of the first decision, so it can leave a full step.
     - breaks code_error
     - Budget one full step; step held to 0.68 to 1.22 mV; comparator_trim measures both codes around zero and keeps the smaller.
     - tests/test_trim_search.py, offsets on both sides of a step: passes. converter_dc at ff_hot: code_error 0 LSB at ff_hot; comparator_trim leaves at most 0.95 mV over 20 samples there (full sign-off run on a clean clone of commit 4f6d42f).
   * - R3
     - A trim unit copied from a pair in moderate or strong inversion spreads the step by 1.9 to 2.5 over the corners.
     - risk to offset_trimmed
     - Pair in weak inversion, unit and tail from the same constant-gm bias. sizing/trim.py prints 0.91, 0.76 and 1.12 mV at tt, ss_cold and ff_hot.
     - comparator_trim, 20 samples at every corner: trimmed offset at most 0.99, 0.62 and 0.95 mV over 20 samples at tt, ss_cold and ff_hot (full sign-off run on a clean clone of commit 4f6d42f); steps without mismatch 0.875, 0.750 and 0.985 mV (`signoff sim signoff/nemwakesar.toml comparator_trim --samples 0` at each corner).
   * - R4
     - converter_dc had no block characterisation, so model_error_lsb had no value.
     - breaks model_agreement
     - converter_dc runs the model's characterisation code (benches/characterise.py, shared with model_sine) at its own corner, with the trim code its search found, then the model on the same eight inputs.
     - converter_dc prints model_error_lsb at every corner: 0 LSB at tt, ss_cold and ff_hot (full sign-off run on a clean clone of commit 64327da). The design notes (model offset) record why the comparator is characterised on its bias block.
   * - R5
     - A wake step to exactly half scale lands on a code transition.
     - breaks event_to_code
     - Step to the centre of code 768 (+601.2 mV), 1 ns after a falling edge.
     - tests/test_converter.py checks the centre of code 768. wake at every corner: 8.250 us at tt, ss_cold and ff_hot (`signoff sim signoff/nemwakesar.toml wake` on commit 8c5fcfb). The resized detector follows its input until its tails fire, 10 to 17 ns after the edge, so a step 1 ns after the edge is caught in the same cycle; a step after the tails have fired would wait one period more, about 8.75 us by the same count, which is not run (design notes: detector mismatch).
   * - R6
     - The open lvt sampler NMOS leaks the held top plate by up to 2.4 LSB at ff_hot.
     - risk to code_error
     - Hold droop budget of 0.1 LSB; sampler sized against droop at ff_hot and Ron at ss_cold together.
     - sizing/sampler.py: 0.027 mV over 4.75 us at ff_hot (budget 0.23 mV). converter_dc at ff_hot, -0.9 of full scale: code 51 exact at ff_hot, and dac_step's droop 0.026 mV there (full sign-off run on a clean clone of commit 4f6d42f). At the crossings, dac_step's droop is 0.026 mV at worst (ff at 105 C with 1.62 V) and converter_dc's codes are exact at all four (`make crossings` on a clean clone of commit 8e69db9, doc/crossings.md).
   * - R7
     - Ungated logic draws about 3.2 uA asleep, which takes the sleep total over 5 uA.
     - breaks sleep_total_ua
     - Latch-based clock gate for the SAR, output and frame registers (rtl/nemwakesar_ctrl.sv); the flow reports power from the routed netlist's own activity.
     - flow simulates its routed netlist in Icarus in each mode: the logic draws 1.85 uA asleep at ff_100C_1v95 and 3.48 uA active at tt_025C_1v80, and the goal sleep_total_ua is 4.41 uA against 5 (full sign-off run on a clean clone of commit 64327da). The first routed controller drew 2.75 uA asleep; 25 redundant registers went (design notes: logic sleep current).
   * - R8
     - Fixed detector cases only bracket a trip point, so trip_error_mv had no value.
     - breaks detector_spread
     - The detector bench bisects each trip point in the same ngspice session.
     - detector bench: every trip point bisected in the session of its sample; 54 mV sigma over 20 samples at tt (full sign-off run on a clean clone of commit 4f6d42f). An earlier run with a 100 mV bracket left two samples without a trip point; the bracket now widens to 620 mV.
   * - R9
     - Searches that restart ngspice for every step would take hours.
     - risk to CI
     - One ngspice session per sample (benches/session.py); the converter runs one transient with breakpoints, changing trim and inputs between frames.
     - .ci/run prints its wall time: 20 to 21 minutes on 8 cores for the whole of .ci/run (clean clones of commits 3f477fd, 6d40911 and 4f6d42f), and 28 to 36 minutes once the drawn core was extracted, the detector resized and the drawn cells got configurations of their own (clean clones of commits 919a6ab and 80514e0). With the model, the controller's benches, the flow and two more planted faults it takes 33 minutes (clean clone of commit 64327da).
   * - R10
     - A 4-input StrongARM moves its trip point when the thresholds' mean leaves the input common mode (th_lo 0.60 V, th_hi 0.64 V wakes near 65 mV, not 40 mV).
     - breaks detector_window
     - The band is subtracted by charge and a 2-input StrongARM decides at the reference's common mode. Four capacitors per comparator give both sides identical switch networks (design notes). The pins' mean must lie within 30 mV of the input common mode.
     - detector bench, both bands with the mean at vcm and 30 mV above and below, th_lo 0.60 V with th_hi 0.64 V among them: 0 wrong decisions at tt, ss_cold and ff_hot, worst trip error without mismatch 0.12, -0.82 and -0.20 mV with the resized detector (`signoff sim signoff/nemwakesar.toml detector --corner CORNER --samples 0` on commit 8c5fcfb, extracted core).
   * - R11
     - On entering sleep the arrays drain through the source and the pins show about 24 mV 250 ns later, which wakes the macro for nothing.
     - false wake
     - The controller ignores the first detector decision after the sampler closes. sizing/sampler.py prints 0.10 mV of pin residue 750 ns after closing at ss_cold (limit 2 mV).
     - detector bench frame case on the whole macro (+0.9 of full scale, input back in a 20 mV band before f15; the macro must wake once): the macro wakes once and sleeps again at tt, ss_cold and ff_hot (the same runs on commit 8c5fcfb).
   * - R12
     - The frame counter rests at phase 1 while asleep, so later frames track for five cycles.
     - risk to event_to_code
     - The counter loads phase 0 on any gated edge while asleep.
     - wake bench, second step after the macro has slept again, worse of the two: 8.250 us at every corner, the same for both steps (`signoff sim signoff/nemwakesar.toml wake` on commit 8c5fcfb; 8.750 us before the detector was resized, full sign-off run on a clean clone of commit 4f6d42f).
   * - R13
     - The detector bench had only the detector, so the frame case of R11 could not run.
     - test missing for R11
     - The detector bench lists every block among its cells.
     - signoff/nemwakesar.toml, bench detector.

Review of the built macro
-------------------------

A review of the landed macro gave R14 to R21, and a hand check of the changed architecture (sample-and-sum mode, two channels and these repairs) gave R22 to R26. Rows whose part is not built yet stand in signoff/pending under the part's name.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result
   * - R14
     - Cp leaves out the top-plate net inside a 512-unit array, about 95 fF, so the termination cannot absorb it once the array is drawn.
     - breaks code_error on the drawn array
     - Draw the arrays and size the termination from the extracted Cp.
     - Not built. signoff/pending, drawn_converter.
   * - R15
     - The sleep figure left out the clock route that the bench's ideal source charged and scaled none of the logic's Liberty figure to 105 C and 1.98 V, about 5.1 uA in all.
     - sleep total past 5 uA
     - The clock enters through the macro's own buffer on vddd (spice/clock_buffer.spice), and the sleep and active benches count vdda and vddd. flow.sleep_ua is the Liberty figure times the leakage ratio of the routed netlist's own cells between ff_100C_1v95 and 105 C at 1.98 V, which flow/run.py measures in ngspice from the kit's cell netlists and prints as an estimate (1.385; the single 1/0.15 pfet used before gave 1.26). The sleep current came down in the detector (tail cut after each decision, fewer phase gates), the latch and trim (PMOS off asleep at L = 0.25) and the controller (every register behind one clock gate) (design notes: sleep total at its honest worst case).
     - sleep.idd_ua 1.52 uA at ff_hot (vdda 1.12, vddd 0.40, extracted core) and flow.sleep_ua 1.60 uA, scaled from 1.15 uA, make sleep_total_ua 3.12 uA against 5, in the full run of commit e658781 in .ci/run. The split by block, clock running and stopped, is doc/sleep_breakdown.md from `make sleep-breakdown`.
   * - R16
     - comparator_trim kept the better of the code found and its neighbour, a procedure production does not have.
     - offset_trimmed measured on the wrong procedure
     - comparator_trim measures the offset at the code that the production search chose, the one procedure that converter_dc, wake and the model's characterisation use, and prints the step to the neighbouring code across zero (stretch row trim_step_at_zero).
     - On the built array the full runs of commits 22b03ed and 7e499bd gave offset_trimmed up to 2.15 mV at tt, a miss of the 2 mV row, and a step across zero up to 3.50 mV at the 15/16 carry (extracted core). The row stands in signoff/pending (R23).
   * - R17
     - The wake bench stepped 1 ns after a falling edge, which the transistor detector still catches in the same cycle, and left the trim at code 16.
     - event_to_code at its best case
     - The wake bench (benches/wake.py) runs the production trim search first, then finds on the macro's own latch waveforms, at its corner, when each side of the detector decides after a falling edge, and steps 5 ns after the deciding side's latch: from sleep, again after the macro has slept, and after the last awake f15 decision, which lands the event on the ignored edge. The wake run fails unless each step lies 0 to 10 ns after its side's decision. The figure is the worst step (design notes: wake step placed by a fixed delay, where the earlier 40 ns step came before the low side's decision at ss_cold). A code sooner than 5 us after its step is refused (design notes: wake stale code).
     - The third step is the worst at every corner: 9.223, 9.216 and 9.227 us at tt, ss_cold and ff_hot (the first two steps 8.705 to 8.727 us), every step 5.00 ns after its side's decision, in the full run of commit 1ed4fd7, 9.227 us the figure (extracted core). With the fixed 40 ns step the full run of commit 7e499bd had given 9.212 us.
   * - R18
     - The array's mismatch was held to need mf, and no run carried it, so the SNDR and DNL rested on ideal weights.
     - SNDR and DNL say nothing about matching
     - On the kit installed here cap_mim_m3_1 scales its mismatch with mult and ignores mf (design notes: MIM groups came out one unit each), so the groups keep m=N mult=N. Rows sndr_mismatch and dnl_mismatch_stretch run model_sine over ten fixed-seed samples at ss_cold, each characterised with its own mismatch and production trim code.
     - Ten samples gave 60.65 to 60.94 dB and a DNL of 0.30 LSB at worst, beside 60.78 dB and 0.25 LSB without mismatch, in the full run of commit 7e499bd (model).
   * - R19
     - Seven mutations of the measurement code survived every test.
     - a wrong figure could pass
     - Known-answer tests for each: noise over the gain, the offset's sign, each side's own Cp in the characterisation and the model (unequal p and n), the detector's signed worst trip error, the wake's worst step and its 1.5 LSB tolerance, and the supply current's sign. The capacitance tests also lost pytest.approx's absolute floor, which had let any femtofarad value pass, and the detector's trip search now requires both flags to have decided.
     - Each mutation was applied once to a scratch copy of commit 82180f5 and the whole pytest suite run on it: noise times the gain, the offset's sign, the model's and the characterisation's sides swapped, the wake's smaller delay and its doubled tolerance, the trip error's magnitude (in detector.py and in its helper) and the supply current's sign each failed at least one test (design notes: mutations of the measurement code, which name the tests). The doubled wake tolerance survived the first pass on commit 3a94aa1; commit 82180f5 added the tests that catch it.
   * - R20
     - The crossings predated two controller changes and did not measure model_agreement.
     - stale records
     - `make crossings` reruns them on the current design.
     - `make crossings` on a clean clone of commit 8e69db9, every bench at the four crossings: every row met. code_error 0 LSB at each; model_agreement 0 LSB at three and 1 LSB (the limit) at ff_hot with high passives; event_to_code 9.227 us at worst, with the wake's steps placed after the detector's decisions; sleep 2.64 uA at ff_hot with high passives; offset_trimmed 0.95 mV at worst over three samples at each; hold droop 0.026 mV at worst (doc/crossings.md). The runs before it, on commits 8804d20 and 22b03ed, gave the same figures except the wake's, which then stepped a fixed 40 ns after the edge (9.212 us).
   * - R21
     - Two Icarus d_cosim instances cannot share one ngspice run.
     - blocks two controllers in one top level
     - One wrapper for every controller of a top level.
     - Not built. signoff/pending, nemwakesar2.
   * - R22
     - A unit sized at 1.25 times a Cp that includes the array's net lands near 12 um, which leaves 38 mV on the pins 750 ns into sleep and draws 45 pC from vref.
     - breaks code_error or the R11 blanking
     - The sizing script solves the unit against Cp as a function of pitch before the array is drawn.
     - Not built. signoff/pending, drawn_converter.
   * - R23
     - The 15/16 carry of the trim spread to 3.5 mV at ff_hot, because bits 3 and 4 were one and two single devices.
     - risk to offset_trimmed
     - Tried: bit k built from 2^k copies of one 8-deep unit stack. It mends the carry but its units turn on 5 to 6 us after a wake, so the first frame would decide on the untrimmed offset. Then the same array with a kick into nt at every wake, made from ib inside the trim, guarded by new rows trim_wake and trim_wake_error. It meets them on the schematic and misses them on the extracted cell (0.9967 to 1.0177 against 0.99 to 1.01, up to 1.02 mean steps after short sleeps), because the drawn drains of the single units slew down at 2 nA. The stacked array also slows the comparator's transients by about 2.3 times (design notes: trim steps at the carries). Neither is taken, and the built array stays.
     - Open. With the production search alone the built array leaves 2.15 mV at tt (sample 19 of 20), 1.96 mV at ss_cold and 1.96 mV at ff_hot, with steps across zero up to 3.50 mV, in the full run of commit 22b03ed (extracted core). The full run of commit 7e499bd gives the same figures. The latch and trim netlists then changed for the sleep goal, which changed the order of their devices and with it the mismatch draw of the fixed seeds. The full run of commit e658781 gives offset_trimmed 1.13 mV at worst, which meets the row, and steps across zero up to 1.81 mV. The carry is not mended, so it stays open in signoff/pending as trim_carry_step, with three attempts recorded in the design notes.
   * - R24
     - The sample-and-sum logic adds about 1.0 uA asleep at 105 C.
     - sleep row past its limit once the mode lands
     - The sleep total comes down near 3.2 uA before the mode lands.
     - sleep_goal_ua, the project's goal on the sum of sleep.idd_ua and flow.sleep_ua at most 3.2 uA: 3.12 uA in the full run of commit e658781. The mode itself is not built (signoff/pending, sample_and_sum).
   * - R25
     - A burst opened only at a wake, so sum raised under cont never started one.
     - mode never starts
     - A burst opens at the first frame start with sum high and no burst open.
     - Not built. signoff/pending, sample_and_sum.
   * - R26
     - The two-channel CI would pass 45 minutes.
     - risk to CI
     - One frame offset per corner in CI, the 16 offsets in a make target.
     - Not built. signoff/pending, nemwakesar2.

Findings from the project's own runs
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - At ss_cold the sampler's on-resistance varied tenfold with the input, so a sine near Nyquist fell to 43.5 dB.
     - breaks sndr
     - Switch bodies follow the input while tracking. The model carries the tracking lag.
     - sampler_tracking, sndr_transistors, sndr_nyquist (design notes: sampler tracking error at ss_cold).
   * - S2
     - A trim code just below the 15/16 carry keeps nearly that step.
     - breaks offset_trimmed
     - Open (trim_carry_step).
     - comparator_trim at ff, -40 C, 1.98 V, one run outside CI: step 2.02 mV (design notes: trim steps at the carries).
