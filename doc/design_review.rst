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
     - sizing/sampler.py: 0.027 mV over 4.75 us at ff_hot (budget 0.23 mV). converter_dc at ff_hot, -0.9 of full scale: code 51 exact at ff_hot, and dac_step's droop 0.026 mV there (full sign-off run on a clean clone of commit 4f6d42f). The crossing runs are not done yet.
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
