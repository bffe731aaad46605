# Detector read +20 mV beyond a 300 mV band as inside

With one capacitor per comparator input, as first drawn (th_hi to inp on one side, th_lo to inn on the other), the two bottom plates sit up to the band apart when the decision is made. The input switches then have different on-resistances, and the StrongARM's kickback dips the two top plates unequally: about 8 mV against a 9 mV signal at the 300 mV band, so a case 10 mV beyond the threshold decided wrong.

Fix: each comparator has four 3 x 3 um MIM capacitors. One top plate takes th_hi to inp and inn to th_lo; the other takes inp to inp and th_lo to th_lo, so both sides see identical switch networks and identical injection. The band is still subtracted by charge and one 2-input StrongARM decides at the reference's common mode, as the architecture requires. The gain from the pins to the pair falls to about 0.43, which raises the input-referred mismatch that detector_spread reports.

The 8 mV and 9 mV figures come from the detector bench (`signoff sim signoff/nemwakesar.toml detector --samples 0`) on the schematic at tt while the block was designed. The gain of 0.43 is printed by sizing/detector.py.
