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

A short pulse into nt at every wake, made inside the trim from the rising bias current, is the way out that we would follow. A reference that stays on while asleep would cost about 0.46 uA of sleep current. Neither is built.

The built array stays. Measured at the code that the production search chose, it misses the binding row offset_trimmed: 2.15 mV at tt (sample 19 of 20), 1.96 mV at ss_cold and at ff_hot, in the full `.ci/run` on a clean clone of commit 22b03ed (extracted core). The row stands in signoff/pending with these two attempts. A third attempt would be the stacked array with a pulse into nt at every wake.
