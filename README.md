# nemwakesar

nemwakesar is a 10-bit, 125 kS/s differential SAR ADC hard macro in SKY130 that sleeps until its input leaves a band. It digitises piezoelectric vibration and impact sensors behind a charge amplifier. While asleep, the sampler tracks the input, the bias is off, and a clocked window detector compares the input against the band set by the threshold pins on every falling clock edge. When the input leaves the band, the macro wakes its bias, converts one 16-cycle frame and goes back to sleep, unless the input is still outside the band or continuous mode is selected. The first valid code arrives within 10 us of an event.

Every analog block is hand-written SPICE on the kit's devices, sized by Python scripts from gm/ID and delay tables that ngspice sweeps of the kit devices produce. The controller is one SystemVerilog FSM, run inside ngspice through d_cosim and Icarus. A real-number SystemVerilog model (model/) runs that same controller in its loop. It takes its DAC weights, top-plate parasitic, the sampler's on-resistance, comparator offset and noise, and bias start-up from block simulations made at the bench's own corner, and it carries the records too long for transistors: the SNDR and the DNL. The controller also goes through the kit's stock OpenROAD flow on sky130hd (flow/), whose routed netlist gives the logic's timing and, simulated in Icarus, its share of the supply current.

The comparator core (preamp, trim array and latch) is drawn by one gdstk script, layout/core.py. The input pairs, load resistors and trim units are common-centroid with dummies, inside guard rings. Each drawn cell is held to zero DRC errors and an LVS match in a configuration of its own, and every bench of the converter simulates the three extracted netlists. The other blocks are simulated as schematics with junction areas and estimated wire loads. doc/core_layout.png shows the three cells (drawn by `make plots` from the GDS files).

```
             th_hi th_lo                                 clk rst_n en cont
                 |   |                                          |
   inp ----+---[ detector ]--- evt_hi, evt_lo -------->+--------+--------+
   inn --+-|---[ 2 x StrongARM, band by charge ]       |    ctrl (FSM)   |--> dout[9:0], valid,
         | |                                           |  frame, SAR,    |    awake, evt_hi, evt_lo
         | +--[ sampler ]-- top_p --[ cdac p ]--+      |  wake, clock    |
         +----[ sampler ]-- top_n --[ cdac n ]--|--+   |  gate           |
                               ^                |  |   +--+---------+----+
                               |  dac_driver x 34  |      |         |
                               +---- vref ------+  |   cdn/cup   bias_pd, sample,
                                                   |              comp_en, det_en
                       trim[4:0] -->[ preamp + trim ]--[ latch ]--> cmp
                                         ^
                                    [ bias ] (beta multiplier, off while asleep)
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog, 1.62 to 1.98 V |
| vddd, vssd | supply | logic, same range |
| vref | input | 1.2 V reference, returned to vssa |
| inp, inn | input | differential input, plus or minus 1.2 V about 0.6 V, source impedance up to 1 kOhm |
| th_hi, th_lo | input | band: abs(inp - inn) < V(th_hi) - V(th_lo), 20 to 300 mV; the pins' mean must lie within 30 mV of the inputs' common mode; source impedance up to 1 kOhm |
| clk | input | 2 MHz |
| rst_n | input | asynchronous assert, synchronous release |
| en | input | 0 turns everything off, sampler open, detector stopped |
| cont | input | 1 converts every frame, 0 is event-woken |
| trim[4:0] | input | comparator trim code from the production trim search, offset binary, 16 is zero |
| dout[9:0] | output | offset binary, 0 is minus full scale |
| valid | output | high for one cycle when dout is new |
| awake | output | high while the bias is on |
| evt_hi, evt_lo | output | which side of the band woke the macro, held with dout |

## Results

doc/datasheet.md holds the full datasheet: ports, operating conditions, timing, every row with its corner and source, and the main curves. Its tables are repeated here. Every figure comes from the full `signoff run signoff/nemwakesar.toml` in `.ci/run` on a clean clone of commit d774716, unless a line names another run. That run ended SIGNOFF PASS, as did the runs of the preamp, trim and latch configurations. signoff/pending lists the parts of the plan not built yet (the sample-and-sum mode, the drawn arrays, drivers and sampler, and the two-channel macro) and the trim's carry step, which leaves offset_trimmed unmet for parts whose code lands just below the carry. The preamp, trim array and latch are simulated from their extracted layouts in every bench that holds them (source "extracted core"), every other block from its schematic.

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

### Sleep current

The sleep row sits at ff, 105 C and 1.98 V, with the clock running and the detector deciding on every falling edge.

| View | Figure | Source |
|---|---|---|
| sleep_current plus the logic's figure from the flow's ff_100C_1v95 Liberty, as measured | 1.52 + 1.15 = 2.68 uA | transistors with the extracted core, routed logic |
| the same at 105 C and 1.98 V, the logic scaled by its own cells' leakage ratio of 1.385 (an estimate); sleep_total_ua and sleep_goal_ua are judged on this sum | 1.52 + 1.60 = 3.12 uA | the same |
| by block, analog part | detector 1.108, clock buffer 0.403, bias 0.010 uA, the rest under 0.002 uA | transistors with the extracted core, `make sleep-breakdown` on commit ed9f82c (doc/sleep_breakdown.md) |

The detector's spread (detector_spread above) is 1.81 mV sigma at tt over 20 samples, against 2.33 mV before its switched charge was cut (full run of commit 1ed4fd7), both transistors with the extracted core.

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

### Drawn cells

| Cell | Row | Figure | Limit | Corners | Area | Extracted wiring |
|---|---|---|---|---|---|---|
| preamp | preamp_gain | 4.08, 4.91 and 3.24 at tt, ss_cold and ff_hot | at least 3 | tt, ss_cold, ff_hot | 7162 um2 | 77 fF |
| trim | trim_step, smallest of the 31 steps | 0.977 mean steps at worst | at least 0.5 | tt, ss_cold, ff_hot | 3773 um2 | 322 fF |
| latch | decision_time at 4.68 mV | 11.44 ns at ss_cold (4.78 at tt, 3.14 at ff_hot) | at most 25 ns | tt, ss_cold, ff_hot | 1934 um2 | 251 fF |

`signoff run signoff/nemwakesar.toml --release` on a clean clone of commit f12398a, before offset_trimmed was measured on the production trim procedure alone, ended SIGNOFF PASS with nothing open. The current design has not been run with `--release`, which the parts listed in signoff/pending as not built yet would keep from passing. Four planted faults are caught: bias_startup_open (the start-up device's drain left unconnected) fails bias_startup, cdac_group_short (each half of the weight-256 group one unit short) takes the model's SNDR at ss_cold to 51.33 dB (full run of commit d774716), sar_register_bit_off (each decision written one bit low) fails fsm_bench with 39 failures, and trim_unit_drain_open (one trim unit's drain left open in the layout) fails the trim cell's LVS. The crossings of the specification's ranges are recorded in doc/crossings.md, from `make crossings` on a clean clone of commit 8e69db9: every row met there, with model_agreement at its 1 LSB limit at ff, 105 C, 1.98 V and high passives, and event_to_code 9.227 us at worst. That run predates the changes to the detector, latch, trim and controller made for the sleep goal, and the crossings were not rerun after them.

## Using it

`make run` converts the eight DC inputs at typical after the production trim search, then characterises the blocks and runs the model on the same inputs. `make figures` draws the datasheet's curves from the run folders of the last `signoff run signoff/nemwakesar.toml`. `make layout` writes the core's GDS files to build/gds. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make sleep-breakdown` runs the sleep bench at ff_hot and splits its current by block with the clock running and stopped, outside CI, and writes doc/sleep_breakdown.md. `make lockstep` compares the controller with an earlier commit's over 200,000 random cycles. `make test` runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending. Both do their own set-up (device tables, the compiled controller) on a fresh machine; `.ci/run` also installs the packages they use.

### Run times

`.ci/run` on a clean clone of commit d774716 took 5496 s on 8 cores, with an empty HOME, on a machine that was otherwise idle but for one simulation in its last 12 minutes. This misses the 30-minute aim. converter_sine sets the wall time: it started 36 minutes into the run and took 52 minutes at ss_cold, against its own limit of 60 minutes. The rest of the sign-off takes about as long as before, because its benches run at three corners and its comparator and detector rows over 20 mismatch samples each. The longest benches were timed with `signoff sim signoff/nemwakesar.toml BENCH` on an otherwise idle 8-core machine, one core a run:

| Bench | Time | Limit | Run |
|---|---|---|---|
| converter_dc | 493 s | 40 min | `--corner tt --samples 0 -j 1`, four benches side by side, commit 04c2887 |
| wake | 390 s, and about 10 s more since commit 966ff11 for its run that finds the detector's decisions (10 s at tt in the CI run of 1ed4fd7) | 30 min | the same |
| detector, without mismatch | 348 s | 30 min | the same |
| flow | 76 s | 30 min | the same |
| detector, one mismatch sample | 89 to 99 s | 30 min | `--corner tt -j 5`, commit ac73a3f |
| comparator_trim, one mismatch sample | 79 s on average | 20 min | `--corner ss_cold -j 5`, commit 5613884 |
| model_sine, one sample | 101 to 111 s, of which about 20 s for each of its two sines | 10 min | the CI run of d774716, eight runs side by side |
| converter_sine | 52 min | 60 min | the CI run of d774716, alone for most of its run; 54 min with `--corner ss_cold -j 1` beside seven other runs on the sampler of f7c913c |
| sampler_sine | 50 s at ss_cold, 52 s at tt | 30 min | the CI run of d774716, eight runs side by side |

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

Other tools it needs: ngspice 45 with its Icarus shim for d_cosim, Icarus Verilog, Magic, Netgen and KLayout (which `signoff` calls for DRC, LVS and extraction), the OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD, the SKY130 kit under $PDK_ROOT, Python 3 with NumPy, gdstk, pytest and matplotlib (for `make figures`).

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a block, the comparator (preamp, trim and latch) and the top level |
| sizing/ | the device sweeps and one sizing script a block |
| rtl/ | the controller and its d_cosim wrapper |
| model/ | the real-number model, its Python runner, the controller's self-checking bench and reset test |
| flow/ | the OpenROAD configuration of the controller and its one script |
| layout/ | the gdstk script that draws preamp, trim and latch |
| benches/ | ngspice decks, the command benches and their measurement scripts |
| signoff/ | the configurations (the macro, and one for each drawn cell), the locked limits copy and the pending list |
| crossings/ | the crossing corners and their runner, outside CI |
| tests/ | pytest for the measurement scripts, the trim search, the sizing, the model and the flow's report parsers; tests/faults/ holds the planted faults |
| doc/ | datasheet and its plot script, design review table, design notes |
