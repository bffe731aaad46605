# Trim steps at the bit-3 and bit-4 carries

With the drawn core extracted, comparator_trim at ff_hot gave a trimmed offset of up to 1.54 mV over 20 samples (`signoff sim signoff/nemwakesar.toml comparator_trim --corner ff_hot` on the tree of commit e7824dd). The binding limit of 2 mV holds, but the 1 mV stretch row does not. In that sample the search ended between codes 15 and 16, whose offsets were +1.96 and -1.54 mV, a step of 3.5 mV against a mean step of about 1 mV.

The same runs show the carries as the large steps at every corner. Over the 60 samples the steps between the two codes around zero were 0.6 to 1.3 mV, except at the 15/16 carry (1.14, 2.81 and 1.98 mV at tt, 2.50 and 1.75 mV at ss_cold, 3.50 and 1.19 mV at ff_hot) and once at the 7/8 carry (2.03 mV at ff_hot). Without mismatch the trim_step bench gives 0.98 to 1.14 mean steps at every code, so the spread comes from mismatch. Bit 4 is two 1 x 2 um units in parallel and bit 3 is one, so a threshold sigma of about 3.5 mV in weak inversion moves each by about 10% of its current. That is about one step at the 15/16 carry.

## Attempts

1. Units of 3 x 6 um in place of 1 x 2 um, the same W/L with nine times the area. The trim_step bench on the extracted cell failed at every corner, with the smallest step at 0.18 to 0.43 mean steps (`signoff run signoff/trim.toml`). A DC sweep of the same extracted netlist with other unit sizes gave smallest steps of 0.98 (1 x 2), 0.66 (1.5 x 3), 0.54 (2 x 4) and 0.34 (3 x 6 and 4 x 8), always at the 7/8 and 15/16 carries. The series stacks of bits 0 to 2 carry more than their share once the unit is longer than 2 um, so the carries shrink. We went back to 1 x 2 um units.

2. Bit k built from 2^k copies of one unit, each an 8-deep series stack of the 1 x 2 um segment that the reference diode is made of (248 unit segments, the reference unchanged), drawn as a common-centroid array of stacks with one ring of dummy stacks. The trim cell grew from about 71 x 53 um to 110 x 88 um. On the extracted cell trim.toml ended SIGNOFF PASS (DRC, LVS, trim_step 0.98 mean steps at worst at every corner, the planted fault caught). With 20 mismatch samples on the extracted core the production search left at most 0.93 mV at ff_hot and 0.70 mV at ss_cold, and the step across zero was at most 1.27 and 0.91 mV (`signoff sim signoff/nemwakesar.toml comparator_trim --corner CORNER`, on the tree of the trim-units branch at commit f35335c merged with commit 6f64820). The carry was mended. The array was not taken, because its units turn on too slowly after a wake (below).

## Why the stacked array was not taken

While the macro sleeps the trim reference nt and every stack's inner nodes sit near vssa. When the bias starts, nt rises by about 0.45 V within 1.5 us and pulls the inner nodes, whose capacitance is mostly the channels of their own segments, up to about 0.2 V. Each node then drains through the segments below it at a few nA, so a stack carries almost nothing for about 3 us. A scratch transient of the trim_step fixture with the bias stepped on and the code at 0 gave the differential output at these fractions of its settled value (outside the project benches, schematic):

| Corner | Array | At f6, 3.25 us after the bias starts | At f15, 7.75 us | Within 1% after |
|---|---|---|---|---|
| tt | built | 99.8% | 100.0% | 2.7 us |
| tt | 2^k stacks | 0.0% | 99.98% | 5.7 us |
| ss_cold | built | 99.9% | 100.0% | 2.6 us |
| ss_cold | 2^k stacks | 0.0% | 99.99% | 5.4 us |
| ff_hot | built | 99.8% | 100.0% | 2.7 us |
| ff_hot | 2^k stacks | 11% | 99.97% | 5.8 us |

In the first frame after a wake the early decisions would then see the untrimmed offset, up to about 10 mV (4 LSB), and an input within that distance of bit 9's or bit 8's threshold would give a wrong first code. No bench shows it yet: converter_dc and comparator_trim start from an operating point, and the wake bench's code 768 would come out at most 1 LSB low. The built array has the same stacks only at bits 0 to 2 and the fixed unit, 7 of its 32 units.

Larger single units do not escape it. A unit of eight times the segment's area on nt, with the 0.4 uA reference, puts about 5 pF on nt and needs several microseconds to charge it. Scratch netlists of the stacked array at tt, outside the project benches, gave these fractions at the first decision:

| Change | At f6 |
|---|---|
| stacks 4 or 2 deep | no better |
| reference of 0.8, 1.6 or 3.2 uA | 78 to 96% |
| an ideal 5 uA pulse into nt for 200 ns at the wake | 99.3%, within 1% 3.1 us after the bias starts |

A short pulse into nt at every wake, made inside the trim from the rising bias current, is the way out that we would follow. A reference that stays on while asleep would cost about 0.46 uA of sleep current. The pulse is attempt 3 below.

The built array stays. Measured at the code that the production search chose, it misses the binding row offset_trimmed: 2.15 mV at tt (sample 19 of 20), 1.96 mV at ss_cold and at ff_hot, in the full `.ci/run` on a clean clone of commit 22b03ed (extracted core). The row stands in signoff/pending with these two attempts and the third below. The full run of commit 7e499bd gives the same figures.

## Attempt 3: the stacked array with a kick into nt at every wake

The commits of this attempt are on the branch trim-kick (eb8b293 to fec21ac), on top of attempt 2 merged with main (64ae8a2). Main keeps the built array.

The stacked array of attempt 2 is kept, and a kick into nt is added inside the trim, made from ib alone, with the port list unchanged (sizing/trim.py, section WAKE KICK). It works as follows:

- A source of six pfet fingers (4/0.5, W/L of 48 ib diode units) on ib drives node k, and the switch XMKS (nfet 1/0.5, gate s) passes it into nt.
- s is pulled up by one copy of an ib diode unit (0.2 uA) and down by 19 segments of the reference diode on nt (0.3 uA once nt has settled, a ratio of 1.52 by construction). The kick therefore ends 14 to 22 mV below the settled nt, and no current through the kick can hold nt anywhere else.
- The inverter of s (sb) rises when the kick ends and pushes a fixed charge into nt through XMKQ, a 7.5/8 pfet in accumulation in its own well on nt. The overshoot of nt drains the stacks' inner nodes, which a kick that stops below the settled level does not do (94% at f6 with an ideal 5 uA source ended 30 mV below).
- The keeper XMKH (pfet 0.42/10, source ib, gate nt) holds s at vdda asleep, so every node has a defined state and nothing carries current. Once awake it is off.
- Once the kick has ended, s sits at vssa and the switch 0.4 V below nt, and the reference alone sets nt (the settled nt is the same to 0.01 mV with and without the kick).

The inverter is drawn at L = 1 because at L = 0.15 its pfet leaked 76 nA asleep at ff_hot. In the bench fixture without the bias block's power-down pull-up on ib, the keeper let the sleeping state settle half on (ib 1.33 V, nt 0.27 V at ff_hot), so the trim_wake fixture carries that pull-up, as the bias block does.

### Bench and rows

benches/trim_wake.sp steps a bench sink of 1 uA into the preamp's ib diode at 1 us from the sleeping state of the operating point, stops it at 21, 41.5 and 64.5 us, and starts it again after sleeps of 0.5, 3 and 10 us. It runs codes 0 and 31 through the whole sequence and the carry pair 15 and 16 through the first wake. Two rows in signoff/trim.toml guard it at every corner:

| Row | Figure | Limit |
|---|---|---|
| trim_wake | output at f6 (3.25 us after the bias starts) over its settled value, after the long sleep, codes 0 and 31 | 0.99 to 1.01 |
| trim_wake_error | distance from the settled output at f6 in mean steps: the 15/16 step after the long sleep, codes 0 and 31 after each short sleep | 0.25 |

1% at code 0 is 0.16 mean steps, and a quarter step is 0.13 LSB at the largest step of 1.22 mV. Both fit in the 0.33 LSB left over by the DC code-error budget. Since every frame starts with a wake, the error applies to every conversion.

The first version of the deck (commit 61e6cc9) judged the carry pair as a fraction of its own step. That is a small difference of two large outputs, so on the extracted cell it read 0.80, 0.88 and 0.89 for errors of 0.20, 0.12 and 0.11 mean steps. It is now judged in mean steps (commit e021bfd).

### Figures

`signoff sim signoff/trim.toml trim_wake --corner tt,ss_cold,ff_hot --schematic -j 3` and `signoff run signoff/trim.toml`, both on the tree of commit e021bfd:

| Corner | trim_wake, schematic | trim_wake, extracted | trim_wake_error, schematic | trim_wake_error, extracted |
|---|---|---|---|---|
| tt | 1.0007, 1.0007 | 0.9967, 1.0151 | 0.14 | 0.50 (0.5 us sleep) |
| ss_cold | 0.9998, 0.9998 | 1.0009, 1.0116 | 0.09 | 1.02 (3 us sleep) |
| ff_hot | 1.0052, 1.0052 | 1.0069, 1.0177 | 0.20 | 0.38 (0.5 us sleep) |

The two trim_wake values are codes 0 and 31. On the extracted cell the rest of that run passed: DRC zero, LVS match, trim_step at 0.979 mean steps at worst, and the planted fault trim_unit_drain_open caught (its patch still applies unchanged). The verdict was SIGNOFF OPEN, with trim_wake and trim_wake_error pending. The trim cell grew from about 110 x 88 um to 112 x 117 um.

### Why it fails on the extracted cell

The schematic gives the steering switches' sources (d0 to d4, df) only their junctions. Drawn, each drain carries its met2 track and spine across the array (df and d0 about 20 to 30 fF, d4 about 0.2 pF with its coupling to d3). Asleep no unit conducts, so the switches, which cascode the units, let their sources rise to 1.30 to 1.36 V at tt. Awake at 2 nA a unit they sit at 1.08 (d4) to 1.17 V (d0, df). At the wake nt's rise first lifts them to about 1.5 V, and a single unit then slews its drain down at 2 nA. At f6 df was still 10 mV high at tt, so the fixed unit and bit 0 carry too little there. The fixed unit alone shifts codes 0 and 31 in opposite directions, which matches 0.997 and 1.015. The drains settle quickly only from below, where the switch conducts exponentially more than the unit.

A scratch run of the extracted netlist at tt, outside the project benches, added a second inverter (sbb, falling when the kick ends) and ideal capacitors from sbb to each drain of about 0.4 times its capacitance (80 fF on d4 down to 8 fF on df). The drains then settled by 1.7 us, and code 0 read 1.007 at f6, with the remaining error from the kick capacitor, which was sized on the schematic. That is the next step that we would follow: a push of every drain below its awake level when the kick ends, with coupling capacitors that scale with each drain's drawn capacitance, and the kick capacitor sized again on the extracted cell.

### Other findings on the way

These are scratch runs of the schematic, outside the project benches:

- A fixed overshoot charge cannot suit every sleep. After a 0.5 us sleep at ff_hot the kick overshoots (1.012 at f6, 0.20 mean steps), while in an earlier variant without the keeper a 6 um capacitor left ss_cold at 0.989 after a long sleep. The kick capacitor's window for the long sleep alone was 6.5 to 9.8 um wide at L = 8.
- With the bias block in place of the bench sink, the long-sleep wake gave 1.001 at tt, 1.011 at ss_cold and 1.000 at ff_hot. ss_cold was the most sensitive case (0.974 to 1.018 over small changes of the kick), because the stacks there release abruptly.
- A deeper end of the kick (sense ratios of 4 and 6) and a weaker keeper were both worse.
- Without the kick, a 10 us sleep already leaves 93% at f6 at ff_hot, so the stacked array needs help after short sleeps as well.

### Simulation time

The stacked array also makes every bench that holds the comparator slower, because ngspice spends most of a transient evaluating devices and the array adds about 250 of them. One 1 us comparator_trim transient at tt (sample 1, scratch deck built from the bench's own, extracted cells) took 2.66 s of analysis with the stacked array of attempt 2 against 1.17 s with the built array, at about the same number of time points (797 and 827 accepted). `signoff sim signoff/nemwakesar.toml comparator_trim --corner tt --samples 2 -j 2` on commit 64ae8a2 took 226 s, and the production trim search of converter_dc at tt there took 10 minutes against about 3.5 minutes on main (wake at tt on commit 04c2887, whose search is the same). The full `.ci/run` would grow by roughly 200 CPU minutes, from about 25 minutes to about 50 on 8 cores. Any array built from 2^k stacks of the 2 nA unit has to pay for this, so a fourth attempt should reach the carry's matching with fewer devices, for example bits 3 and 4 built from series-parallel groups of the segment, which average four or nine segments each.

### Not run

Attempt 3 missed its stop point on the extracted cell, so comparator_trim at the three corners, converter_dc and wake were not run on it. The kick is off at every operating point, so it leaves the DC trim of attempt 2 in place (trim_step is unchanged at 0.979 mean steps at worst, extracted). offset_trimmed on the production procedure at tt has not been measured with the stacked array. The built array of main stays, and offset_trimmed stays pending.

## A new draw of the same seeds

For the sleep goal the trim's code inverters and several latch PMOS moved to L = 0.25, and both cells were redrawn (design notes: latch, trim and clock route asleep). Their extracted netlists list the devices in another order, so the fixed seeds now draw different mismatch. In the full run of commit e658781, offset_trimmed is 0.96, 0.70 and 1.13 mV at worst at tt, ss_cold and ff_hot, and the step across zero reaches 1.81 mV (6 of 60 samples over 1.22 mV). The carry itself is not changed. In the earlier draw, sample 19 at tt kept 2.15 mV next to a step of that size. The carry stays open in signoff/pending (trim_carry_step) rather than under the offset row, because signoff asks for a pending row to be removed once nothing fails under it, and nothing fails under offset_trimmed on the present draw.

## The row is unmet for parts just below the carry

The search keeps a bit only where the first decision stays 0. A part whose threshold at code 16 lies a little below zero therefore ends at code 15 and keeps nearly the whole 15/16 step. Wherever that step can exceed 2 mV, offset_trimmed is unmet for such parts, whatever one draw of the fixed seeds shows.

comparator_trim covers tt, ss_cold and ff_hot only, and the specification's corners include ff devices at -40 C and 1.98 V. The finding came from a scratch run of the front end at that corner with low resistors and capacitors, outside the project's benches. That run had the sampler, both arrays with their DAC drivers, the biased comparator with the extracted preamp, trim and latch, the inputs shorted at 0.6 V through 1 kOhm each, vref at 1.2 V through 50 Ohm, and a 2 MHz clock with 1 ns edges. The production search ran on 20 mismatch samples. One sample ended at code 15 with +3.30 mV (-0.06 mV at code 16, a step of 3.36 mV). The other 19 samples there, and 20 at each of tt, ss_cold, ff_hot and four more crossings, kept 1.68 mV at worst. On the same part the old and new samplers set the threshold within 0.011 mV, so the miss comes from the carry and not from the sampler's repair. That run is not kept in the project and was not repeated here. Its deck orders the devices differently from comparator_trim, so its draw differs.

The project's own comparator_trim bench was run at the same corner, on the tree of commit 437ee78, with a configuration that includes signoff/nemwakesar.toml and adds one corner (process ff, vdd 1.98, temp -40, res and cap low): `signoff sim CONFIG comparator_trim --corner ff_cold_high_supply -j 8` (20 samples, extracted core, 3 min 46 s on 8 cores). Every sample kept at most 0.74 mV. The step across zero reached 2.02 mV, in sample 9 at the 15/16 carry (+0.32 and -1.70 mV), with 2 of 20 over 1.22 mV. A part of that draw whose code-16 threshold lay just below zero would keep more than 2 mV. The row is therefore printed as unmet in the README and the datasheet for parts whose code lands just below the carry. The fix remains a trim without the carry step (attempts above).
