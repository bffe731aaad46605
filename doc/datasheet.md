# nemwakesar datasheet

nemwakesar is a 10-bit, 125 kS/s differential SAR ADC hard macro in SKY130 that sleeps until its input leaves a band. It is meant for piezoelectric vibration and impact sensors behind a charge amplifier. While asleep, the sampler tracks the input, the bias is off, and a clocked window detector compares the input with the band set by two threshold pins on every falling clock edge. An input outside the band wakes the bias, the converter takes one 16-cycle frame, and the macro returns to sleep unless the input is still outside the band or continuous mode is selected. The first valid code arrives within 10 us of an event.

Each input is sampled through a transmission gate whose switches' bodies follow the input while it tracks, so neither threshold moves with the signal and the tracking lag stays nearly constant over the swing. The converter is a top-plate-sampled, binary-weighted capacitor DAC of 511 cap_mim_m3_1 units a side, switched so that the comparator's common mode stays at the input's. The comparator is a resistively loaded preamplifier in weak inversion with a 5-bit current-steering offset trim, driving a StrongARM latch. A beta multiplier with start-up and power-down biases it. The clock enters through the macro's own buffer on vddd. The event detector holds the band on small capacitors and compares it with the input by charge, in two StrongARM comparators that decide 250 ns away from every DAC and sampler edge. One SystemVerilog controller runs the frame, the SAR register and the wake sequence, with its frame and SAR registers behind a latch-based clock gate while asleep.

## Block diagram

```
             th_hi th_lo                                 clk rst_n en cont
                 |   |                                          |
   inp ----+---[ detector ]--- evt_hi, evt_lo -------->+--------+--------+
   inn --+-|---[ 2 x StrongARM, band by charge ]       |    controller   |--> dout[9:0], valid,
         | |                                           |  frame, SAR,    |    awake, evt_hi, evt_lo
         | +--[ sampler ]-- top_p --[ cdac p ]--+      |  wake, clock    |
         +----[ sampler ]-- top_n --[ cdac n ]--|--+   |  gate           |
                               ^                |  |   +--+---------+----+
                               |  dac drivers x 34 |      |         |
                               +---- vref ------+  |   cdn/cup   bias_pd, sample,
                                                   |              comp_en, det_en
                       trim[4:0] -->[ preamp + trim ]--[ latch ]--> cmp
                                         ^
                                    [ bias ] (beta multiplier, off while asleep)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply |
| vddd, vssd | supply | logic supply |
| vref | input | 1.2 V reference, returned to vssa |
| inp, inn | input | differential input, plus or minus 1.2 V about a 0.6 V common mode |
| th_hi, th_lo | input | the band is abs(inp - inn) < V(th_hi) - V(th_lo), source impedance up to 1 kOhm |
| clk | input | 2 MHz conversion clock |
| rst_n | input | reset, asserted asynchronously, released on the second rising edge |
| en | input | 0 turns everything off: sampler open, detector stopped, bias off |
| cont | input | 1 converts every frame, 0 converts only after an event |
| trim[4:0] | input | comparator trim code from the production trim search, offset binary, 16 is zero |
| dout[9:0] | output | offset binary, 0 is minus full scale |
| valid | output | high for one clock cycle when dout is new |
| awake | output | high while the bias is on |
| evt_hi, evt_lo | output | the side of the band that started the frame, held with dout |

en and cont are sampled on the rising clock edge and must be synchronous to clk.

## Operating conditions

| Parameter | Range |
|---|---|
| supply, vdda and vddd | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| process corners judged | tt at 1.8 V and 27 C; ss, high resistors and capacitors, 1.62 V, -40 C (ss_cold); ff, low resistors and capacitors, 1.98 V, 105 C (ff_hot) |
| reference | 1.2 V, source impedance up to 50 Ohm |
| input | plus or minus 1.2 V differential about 0.6 V, source impedance up to 1 kOhm |
| band, V(th_hi) - V(th_lo) | 20 to 300 mV, the pins' mean within 30 mV of the input common mode, source impedance up to 1 kOhm |
| clock | 2 MHz, 1 ns edges |

## Timing

Every frame is 16 clock cycles. DAC switches and the sampler move on rising edges r0 to r15, and the SAR comparator and the detector decide on falling edges f0 to f15.

| Edge | Action |
|---|---|
| r0 | bias on, DAC reset, sampler tracking, detector held in reset |
| r6 | sampler opens |
| f6 | first decision (bit 9), on the held input |
| r7 to r15 | DAC groups of weight 256 down to 1 move after each decision |
| f7 to f15 | decisions of bits 8 to 0 |
| r0 of the next frame | dout, evt_hi and evt_lo load, valid high for one cycle |

| Event to first code, worst case | Time |
|---|---|
| wait for the detector's falling edge | 0.50 us |
| the wake is registered at the next rising edge | 0.25 us |
| tracking while the bias starts, 6 cycles | 3.00 us |
| ten decisions and the output, 10 cycles | 5.00 us |
| total | 8.75 us |
| an event at the ignored detector edge just after entering sleep | 9.25 us |

On entering sleep the sampler closes onto the input, and the held arrays drain through the source impedance, so the detector's decision at the first falling edge after that is ignored. The transistor detector follows its input until its latches decide, the high side 12.9 to 17.6 ns and the low side 21.3 to 28.1 ns after a falling edge over the corners. The wake bench finds both instants on the macro's own waveform at each corner and steps 5 ns after the deciding side's latch: from sleep, again after the macro has slept, and after the last awake decision, which puts the event on the ignored edge. The transistors give 8.72 to 8.73 us for the first two steps and 9.229, 9.232 and 9.234 us for the third at ss_cold, tt and ff_hot, with the trim at the production code (schematic blocks with the extracted core, in the full run of commit d774716; the decision times come from the same run). The model gives 8.75 us for a step 1 ns after a falling edge, which its detector waits a full half cycle to see (model at ss_cold, in the full run of commit 102b462).

## Production trim

With inp and inn shorted at the common mode and cont high, the trim search sets trim[4:0] one bit at a time from the top, keeping a bit where the first decision of the frame stays 0. It takes five frames and leaves at most one trim step of offset. The trim's sizing puts the mean step at 0.76 to 1.12 mV over the corners (`python3 sizing/trim.py`, an estimate from the schematic's devices). With mismatch the step across zero at the 15/16 carry reaches 1.81 mV in the full run of commit d774716, and the parts of that draw keep at most 1.13 mV after trim (comparator_trim over 20 samples at each corner, extracted core). An earlier draw of the same seeds, before the latch and trim netlists changed, gave steps up to 3.50 mV and a part with 2.15 mV after trim (full run of commit 1ed4fd7; design notes: trim steps at the carries). The chosen code is written to trim[4:0].

## Performance

Source says whether a figure comes from the transistors with schematic blocks, from the extracted core (preamp, trim and latch from their layouts, inside the whole converter), from the real-number model, or from the logic. Every figure below comes from the full `signoff run signoff/nemwakesar.toml` in `.ci/run` on a clean clone of commit d774716, unless its row names another run. That run ended SIGNOFF PASS, as did the runs of the preamp, trim and latch configurations. The model's parameters are characterised in the same run, at the same corner, by the bench that uses them.

### Binding rows

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| code_error_typical | 0 LSB on all eight inputs, trim code 13 | at most 1.5 LSB | tt | transistors, extracted core |
| code_error | 0 LSB at tt and ss_cold, 1 LSB at ff_hot, where -0.90 and -0.60 FS give 50 and 203 against 51 and 204, from the sampler's injection (design notes: sampler tracking error at ss_cold); trim codes 13, 12 and 13 | at most 1.5 LSB | tt, ss_cold, ff_hot | transistors, extracted core |
| event_to_code | 9.234 us at ff_hot, the worst of three steps at the production trim code, each 5 ns after its side's detector decision (9.229 to 9.234 us over the corners) | at most 10 us | tt, ss_cold, ff_hot | transistors, extracted core |
| detector_window | 0 wrong decisions of 29 cases at every corner | 0 | tt, ss_cold, ff_hot | transistors, extracted core |
| active_current | 6.78 uA, analog blocks and clock buffer at 125 kS/s (vdda 6.43, vddd 0.35) | at most 150 uA | tt | transistors, extracted core |
| sleep_current | 1.52 uA, analog blocks and clock buffer asleep, clock running (vdda 1.12, vddd 0.40) | at most 5 uA | ff_hot | transistors, extracted core |
| bias_startup | 0.996 to 1.000 of the settled current, 3 us after release and after a supply ramp | 0.98 to 1.02 | tt, ss_cold, ff_hot | transistors (schematic) |
| offset_trimmed | Unmet for parts whose production code lands just below the 15/16 carry, which keep up to that step after trim (2.15 mV at tt in the earlier draw of the fixed seeds, full run of commit 22b03ed), and such a part fails the row at ff, -40 C and 1.98 V, where the step across zero reaches 2.02 mV (comparator_trim over 20 samples at that corner, added outside CI, on commit 437ee78; design notes: trim steps at the carries; signoff/pending, trim_carry_step). The present draw's 60 samples keep 1.13 mV (0.96, 0.70 and 1.13 mV at tt, ss_cold and ff_hot) | at most 2 mV | tt, ss_cold, ff_hot, 20 samples each | extracted core |
| model_agreement | 0 LSB at tt and ss_cold, 1 LSB at ff_hot, where the model does not carry the sampler's injection | at most 1 LSB | tt, ss_cold, ff_hot | model against transistors |
| sndr | 60.7 dB (9.79 bits) at 12.24 kHz (401 cycles in 4096 samples) and 59.5 dB at 58.4 kHz (1913 cycles), -0.5 dBFS | at least 56 dB | ss_cold | model, sampler tracking from its on-resistance at the corner |
| fsm_bench | 0 failures | 0 | none (logic) | logic around the model |
| fsm_reset | 0 unknown outputs | 0 | none (logic) | logic, Icarus |
| route_violations | 0 | 0 | slow and fast Liberty | routed logic |
| setup_slack | 45.3 ns | at least 0 ns | ss_n40C_1v60 and ff_100C_1v95, 5% derate | routed logic |
| hold_slack | 0.116 ns | at least 0 ns | ss_n40C_1v60 and ff_100C_1v95, 5% derate | routed logic |

### Stretch and reported rows

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| dnl_stretch | 0.30 LSB | at most 0.5 LSB | ss_cold | model |
| offset_trimmed_stretch | 1.13 mV, missed (1 sample of 60 over 1 mV) | at most 1 mV | tt, ss_cold, ff_hot | extracted core |
| offset_untrimmed | 9.90 mV worst of 60 samples | reported | tt, ss_cold, ff_hot | extracted core |
| offset_drift | 1.52 mV worst of 40 samples, code held from 27 C | reported | ss_cold, ff_hot | extracted core |
| detector_spread | 1.81 mV sigma of each sample's worst trip error | reported | tt, 20 samples | transistors, extracted core |
| reference_current | 5.46 uA from the bench reference | reported | tt | transistors, extracted core |
| logic_active_current | 3.32 uA | reported | tt_025C_1v80 | routed logic, Icarus activity |
| logic_sleep_current | 1.60 uA, estimate: 1.15 uA at ff_100C_1v95 scaled to 105 C and 1.98 V by 1.385, the leakage ratio of the routed netlist's own cells measured in ngspice | reported | ff_100C_1v95, scaled to ff_hot | routed logic, Icarus activity |

### Goals

| Goal | Figure | Limit |
|---|---|---|
| active_total_ua, analog plus logic | 10.10 uA | at most 150 uA |
| sleep_total_ua, analog plus logic | 3.12 uA, with the clock buffer counted and the logic scaled to 105 C | at most 5 uA |
| sleep_goal_ua, the project's own goal on the same sum | 3.12 uA | at most 3.2 uA |

### Rows of the project's own

| Row | Figure | Limit | Corner | Source |
|---|---|---|---|---|
| dac_step, weight-256 step against vref times 256/512 | 0.20 LSB | at most 0.4 LSB | tt, ss_cold, ff_hot | transistors, extracted preamp as load |
| hold_droop, held top plate over 4.75 us | 0.074 mV | at most 0.23 mV | ff_hot | transistors, extracted preamp as load |
| sndr_mismatch, the sndr row at 12.24 kHz over ten mismatch samples | 60.54 dB at worst (60.54 to 60.79, nominal 60.67) | at least 56 dB | ss_cold, 10 samples | model |
| sndr_nyquist, -0.5 dBFS at 58.4 kHz (1913 cycles in 4096 samples) | 59.49 dB (59.34 to 59.62 over the ten mismatch samples) | at least 56 dB | ss_cold | model, sampler tracking from its on-resistance at the corner |
| sndr_transistors, -0.5 dBFS at 58.6 kHz (15 cycles in 32 frames), production trim code 12 | 60.36 dB | at least 56 dB | ss_cold | transistors, extracted core |
| sampler_tracking, held samples of sampler and arrays alone at 58.6 kHz, the project's own SNDR budget line for the sampler | 65.4 dB at ss_cold (77.8 at tt, 80.4 at ff_hot) | at least 62 dB | tt, ss_cold, ff_hot | transistors, extracted preamp as load |
| dnl_mismatch_stretch | 0.35 LSB at worst (0.25 to 0.35, nominal 0.30) | at most 0.5 LSB | ss_cold, 10 samples | model |
| trim_step_at_zero, stretch: step from the production code to its neighbour across zero | 1.81 mV at ss_cold and ff_hot (1.69 at tt), missed, 6 samples of 60 over 1.22 mV | at most 1.22 mV | tt, ss_cold, ff_hot, 20 samples each | extracted core |

The model's parameters at each corner, from converter_dc's characterisation with the trim code its search found:

| Corner | Trim code | Offset after trim | Noise, estimate from .noise | Bias ready after release | Unit | Cp, p and n | Parasitic gain |
|---|---|---|---|---|---|---|---|
| tt | 13 | 0.227 mV | 0.305 mV | 0.250 us | 78.12 fF | 55.49 and 56.53 fF | 0.998613 |
| ss_cold | 12 | 0.617 mV | 0.277 mV | 0.378 us | 89.78 fF | 55.23 and 56.14 fF | 0.998798 |
| ff_hot | 13 | 0.617 mV | 0.335 mV | 0.246 us | 67.43 fF | 55.74 and 56.86 fF | 0.998386 |

The sampler's on-resistance, swept in the same characterisation with 1 mV across each closed side, runs from 0.111 kOhm at 0 V to 0.503 kOhm at 0.9 V at ss_cold (0.117 to 0.249 kOhm at tt, 0.122 to 0.181 kOhm at ff_hot), and the model tracks each top plate through it and the bench's 1 kOhm source.

The comparator noise is an estimate from .noise of the preamp and trim, integrated over the preamp's output bandwidth and divided by its gain, with the latch in reset. ngspice has no periodic noise analysis, so the latch's own noise is not included.

### Release

The current design has not been run with `--release`, which the parts listed in signoff/pending as not built yet would keep from passing. `signoff run signoff/nemwakesar.toml --release` on a clean clone of commit f12398a, before the trim was measured on the production procedure alone, ended SIGNOFF PASS with nothing open (spec, goals, faults and lock passed; 38 minutes on 8 cores). The planted faults caught there are bias_startup_open (bias_startup fails), cdac_group_short (sndr falls to 51.35 dB) and sar_register_bit_off (fsm_bench fails). The fourth, trim_unit_drain_open, is caught by the trim cell's LVS in its own configuration. The one stretch row it leaves missed, offset_trimmed_stretch at ff_hot, gates nothing. Its cause is a step of about 3.5 mV at the trim code's 15 to 16 carry under mismatch, and it is recorded in the design notes (trim carry step). The commits after f12398a change the model's offset characterisation, the model's testbenches, the way the command benches reach the compiled controller, and the flow's temporary folder and time-outs (design notes: model offset, cosim path case, flow synthesis stall). The full run of commit 64327da above covers them.

## Sleep current

Asleep at ff, 105 C and 1.98 V, with the clock running and the detector deciding on every falling edge, the macro draws the following (full run of commit d774716, unless a line names another run).

| View | Figure | Source |
|---|---|---|
| the signed-off rows as measured: sleep_current plus the logic's figure from the flow's ff_100C_1v95 Liberty | 1.52 + 1.15 = 2.68 uA | transistors with the extracted core, and routed logic with Icarus activity |
| at the row's own 105 C and 1.98 V: the logic's figure scaled by 1.385, the leakage ratio of its own cells measured in ngspice, an estimate. sleep_total_ua (at most 5 uA) and the project's sleep_goal_ua (at most 3.2 uA) are judged on this sum | 1.52 + 1.60 = 3.12 uA | the same, with the ratio from the flow's ngspice runs |
| by block, analog part | detector 1.108, clock buffer 0.403, bias 0.010, preamp 0.001 uA; latch, trim, sampler and DAC drivers under 0.001 uA each | `make sleep-breakdown` on commit ed9f82c (doc/sleep_breakdown.md), transistors with the extracted core |

With the clock stopped the analog part draws 0.049 uA (clock low) or 0.061 uA (clock high), in the same record. The detector's trip points spread by 1.81 mV sigma over 20 mismatch samples at tt (detector_spread, same full run), beside 2.33 mV before its switched charge was cut (full run of commit 1ed4fd7). The goal of 3.2 uA leaves room for the sample-and-sum logic, about 1.0 uA at the row's corner, with 1 uA of margin under the specification's 5 uA.

## Curves

Each plot is drawn by doc/figures.py (`make figures`) from the run folders of the full run of commit d774716.

![Code error against input at each corner](code_error.png)

Code error on the eight DC inputs at tt, ss_cold and ff_hot, transistors with the extracted core, after the production trim search.

![Event to first code](event_to_code.png)

The wake bench's third step at tt, transistors with the extracted core: the input leaves a 20 mV band for the centre of code 768 5 ns after the high side's last awake decision, the macro sleeps, ignores its next detector decision, and valid rises with code 768 9.23 us after the step.

![Model spectrum](model_spectrum.png)

The model at ss_cold, on a -0.5 dBFS sine of 401 cycles in 4096 samples (12.24 kHz), with the sampler's tracking.

![Model DNL](model_dnl.png)

The model at ss_cold, from a code-density ramp of 20 samples a code.

## Layout

The preamp, trim array and latch are drawn by one gdstk script. Their input pairs, load resistors and trim units are common-centroid with dummies, inside guard rings. The table gives each cell's area and its own configuration's row, from `signoff run` of signoff/preamp.toml, signoff/trim.toml and signoff/latch.toml in the same full run. Each has zero DRC errors in the kit's KLayout deck and in Magic, and an LVS match.

| Cell | Row | Figure | Limit | Corners | Area | Extracted wiring |
|---|---|---|---|---|---|---|
| preamp | preamp_gain | 4.08, 4.91 and 3.24 at tt, ss_cold and ff_hot | at least 3 | tt, ss_cold, ff_hot | 7162 um2 | 77 fF |
| trim | trim_step, smallest of the 31 steps | 0.977 mean steps at worst | at least 0.5 | tt, ss_cold, ff_hot | 3773 um2 | 322 fF |
| latch | decision_time at 4.68 mV | 11.44 ns at ss_cold (4.78 at tt, 3.14 at ff_hot) | at most 25 ns | tt, ss_cold, ff_hot | 1934 um2 | 251 fF |

![Core layout](core_layout.png)
