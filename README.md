# nemwakesar

nemwakesar is a 10-bit, 125 kS/s differential SAR ADC hard macro in SKY130 that sleeps until its input leaves a band. It digitises piezoelectric vibration and impact sensors behind a charge amplifier. While asleep, the sampler tracks the input, the bias is off, and a clocked window detector compares the input against the band set by the threshold pins on every falling clock edge. When the input leaves the band, the macro wakes its bias, converts one 16-cycle frame and goes back to sleep, unless the input is still outside the band or continuous mode is selected. The first valid code arrives within 10 us of an event.

Every analog block is hand-written SPICE on the kit's devices, sized by Python scripts from gm/ID and delay tables that ngspice sweeps of the kit devices produce. The controller is one SystemVerilog FSM, run inside ngspice through d_cosim and Icarus.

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
| th_hi, th_lo | input | band: abs(inp - inn) < V(th_hi) - V(th_lo), 20 to 300 mV; the pins' mean must lie within 30 mV of the inputs' common mode |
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

The preamp, trim array and latch are simulated from their extracted layouts in every bench that holds them (source "extracted core"), every other block from its schematic. The full figures come from `signoff run signoff/nemwakesar.toml` in `.ci/run` on a clean clone of commit 919a6ab (36 minutes on 8 cores). Commit 8c5fcfb then kept the detector in reset while the sampler opens, which moved the rows marked 8c5fcfb. Those come from `signoff sim signoff/nemwakesar.toml BENCH --corner CORNER` on that commit. The full run in `.ci/run` on a clean clone of commit 80514e0 (28 minutes on 8 cores) gave the same figure for every row below. The model, the controller's benches and the flow are not built yet, so their rows stand in signoff/pending.

| Row | Figure | Limit | Corner | Source | Run |
|---|---|---|---|---|---|
| code_error_typical | 0 LSB | at most 1.5 | tt | schematic, extracted core | converter_dc on 8c5fcfb, after the production trim search (code 13) |
| code_error | 0 LSB at each corner | at most 1.5 | tt, ss_cold, ff_hot | schematic, extracted core | converter_dc on 8c5fcfb |
| event_to_code | 8.250 us (worse of two steps) | at most 10 | tt, ss_cold, ff_hot | schematic, extracted core | wake on 8c5fcfb |
| detector_window | 0 wrong of 29 cases; worst trip error without mismatch 0.12, -0.82 and -0.20 mV | 0 | tt, ss_cold, ff_hot | schematic, extracted core | detector on 8c5fcfb, 28 window cases and the frame case on the whole macro |
| detector_spread (reported) | 2.32 mV sigma of each sample's worst trip error (-4.3 to +4.0 mV) | none | tt, 20 samples | schematic, extracted core | detector, full run of 919a6ab |
| active_current | 6.76 uA | at most 150 | tt | schematic, extracted core | active on 8c5fcfb |
| reference_current (reported) | 5.46 uA | none | tt | schematic, extracted core | active on 8c5fcfb |
| sleep_current | 2.57 uA | at most 5 | ff_hot | schematic, extracted core | sleep, full run of 919a6ab |
| bias_startup | 0.996 to 1.000 | 0.98 to 1.02 | tt, ss_cold, ff_hot | schematic | bias_startup, release and supply ramp, full run of 919a6ab |
| offset_trimmed | 1.54 mV worst of 60 samples (0.66, 0.57 and 1.54 mV at tt, ss_cold and ff_hot) | at most 2 | tt, ss_cold, ff_hot | extracted core | comparator_trim, full run of 919a6ab |
| offset_trimmed_stretch | 1.54 mV, missed at ff_hot (design notes: trim carry step) | at most 1 | tt, ss_cold, ff_hot | extracted core | comparator_trim, full run of 919a6ab |
| offset_untrimmed (reported) | 9.26 mV worst of 60 samples | none | tt, ss_cold, ff_hot | extracted core | comparator_trim, full run of 919a6ab |
| offset_drift (reported) | 1.42 mV worst of 40 samples | none | ss_cold, ff_hot | extracted core | comparator_trim, full run of 919a6ab |
| model_agreement | not built yet | at most 1 LSB | every corner | model | pending |
| sndr | not built yet | at least 56 dB | ss_cold | model | pending |
| dnl_stretch | not built yet | at most 0.5 LSB | ss_cold | model | pending |
| fsm_bench, fsm_reset | not built yet | 0 | none | logic | pending |
| route_violations, setup_slack, hold_slack | not built yet | 0, at least 0 ns | slow and fast Liberty | flow | pending |
| goals active_total_ua, sleep_total_ua | not computed, the logic's share comes from the flow | 150 uA, 5 uA | tt, ff_hot | flow | pending |
| dac_step (own row) | 0.20 LSB worst | at most 0.4 | tt, ss_cold, ff_hot | schematic, extracted preamp as load | dac_step, full run of 919a6ab |
| hold_droop (own row) | 0.026 mV | at most 0.23 | ff_hot | schematic, extracted preamp as load | dac_step, full run of 919a6ab |

Each drawn cell also passes its own configuration, with zero DRC errors in the kit's KLayout deck and in Magic, and an LVS match (full run of 919a6ab):

| Cell | Row | Figure | Limit | Corners | Area | Extracted wiring |
|---|---|---|---|---|---|---|
| preamp | preamp_gain | 4.08, 4.91 and 3.24 at tt, ss_cold and ff_hot | at least 3 | tt, ss_cold, ff_hot | 7162 um2 | 77 fF |
| trim | trim_step, smallest of the 31 steps | 0.977 mean steps at worst | at least 0.5 | tt, ss_cold, ff_hot | 3773 um2 | 322 fF |
| latch | decision_time at 4.68 mV | 10.25 ns at ss_cold (4.07 at tt, 2.66 at ff_hot) | at most 25 ns | tt, ss_cold, ff_hot | 1751 um2 | 243 fF |

The last line of the full run was SIGNOFF OPEN for nemwakesar (everything that failed is listed in signoff/pending) and SIGNOFF PASS for preamp, trim and latch. Two planted faults are caught there: the bias start-up device left unconnected fails bias_startup, and one trim unit's drain left open fails the trim cell's LVS. The crossings of the specification's ranges are recorded in doc/crossings.md.

The detector's mismatch spread came down from 54 to 2.3 mV sigma at tt once both top plates of each comparator were driven and its pair and regeneration devices grew (design notes: detector mismatch). The price is sleep current: 2.6 uA at ff_hot against 1.3 uA before, which leaves 2.4 uA of the 5 uA goal to the logic.

## Using it

`make run` converts the eight DC inputs at typical after the production trim search and prints the codes. `make layout` writes the core's GDS files to build/gds. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make test` runs the pytest suite, then `signoff run` on every configuration in signoff/, then prints signoff/pending. Both do their own set-up (device tables, the compiled controller) on a fresh machine; `.ci/run` also installs the packages they use.

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its reason.

Other tools it needs: ngspice 45 with its Icarus shim for d_cosim, Icarus Verilog, Magic, Netgen and KLayout (which `signoff` calls for DRC, LVS and extraction), the SKY130 kit under $PDK_ROOT, Python 3 with NumPy, gdstk and pytest.

## Layout of the repository

| Folder | Holds |
|---|---|
| spice/ | one subcircuit a block, the comparator (preamp, trim and latch) and the top level |
| sizing/ | the device sweeps and one sizing script a block |
| rtl/ | the controller and its d_cosim wrapper |
| layout/ | the gdstk script that draws preamp, trim and latch |
| benches/ | ngspice decks, the command benches and their measurement scripts |
| signoff/ | the configurations (the macro, and one for each drawn cell), the locked limits copy and the pending list |
| crossings/ | the crossing corners and their runner, outside CI |
| tests/ | pytest for the measurement scripts, the trim search and the sizing; tests/faults/ holds the planted faults |
| doc/ | design review table and design notes |
