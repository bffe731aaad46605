# Trim steps at the bit-3 and bit-4 carries

With the drawn core extracted, comparator_trim at ff_hot gave a trimmed offset of up to 1.54 mV over 20 samples (`signoff sim signoff/nemwakesar.toml comparator_trim --corner ff_hot` on the tree of commit e7824dd). The binding limit of 2 mV holds, but the 1 mV stretch row does not. In that sample the search ended between codes 15 and 16, whose offsets were +1.96 and -1.54 mV, a step of 3.5 mV against a mean step of about 1 mV.

The same runs show the carries as the large steps at every corner. Over the 60 samples the steps between the two codes around zero were 0.6 to 1.3 mV, except at the 15/16 carry (1.14, 2.81 and 1.98 mV at tt, 2.50 and 1.75 mV at ss_cold, 3.50 and 1.19 mV at ff_hot) and once at the 7/8 carry (2.03 mV at ff_hot). Without mismatch the trim_step bench gives 0.98 to 1.14 mean steps at every code, so the spread comes from mismatch. Bit 4 is two 1 x 2 um units in parallel and bit 3 is one, so a threshold sigma of about 3.5 mV in weak inversion moves each by about 10% of its current. That is about one step at the 15/16 carry.

## Attempts

1. Units of 3 x 6 um in place of 1 x 2 um, the same W/L with nine times the area. The trim_step bench on the extracted cell failed at every corner, with the smallest step at 0.18 to 0.43 mean steps (`signoff run signoff/trim.toml`). A DC sweep of the same extracted netlist with other unit sizes gave smallest steps of 0.98 (1 x 2), 0.66 (1.5 x 3), 0.54 (2 x 4) and 0.34 (3 x 6 and 4 x 8), always at the 7/8 and 15/16 carries. The series stacks of bits 0 to 2 carry more than their share once the unit is longer than 2 um, so the carries shrink. We went back to 1 x 2 um units.

Units built as series-parallel groups of the same 1 x 2 um device might keep the stacks' ratio and add area, at four times the device count for half the spread. That was not tried. A segmented (unary) top of the trim is the other way out. Neither is built. The binding row offset_trimmed holds at every corner on the extracted core, and the stretch row stays missed at ff_hot.
