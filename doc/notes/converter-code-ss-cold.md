# One code low at ss_cold

After the latch's PMOS that sit off asleep went to L = 0.25 (design notes: latch, trim and clock route asleep), converter_dc at ss_cold gave code 971 for the +0.90 FS input, whose ideal and model code is 972. The seven other inputs were exact, and so were all eight at ff_hot. code_error and model_agreement are still met at 1 LSB.

| Commit | Change | Code at +0.90 FS | Offset after trim |
|---|---|---|---|
| 33e8269 | none | 972 | 0.586 mV |
| 865b93c | trim and latch devices | 971 | 0.617 mV |
| 2df8deb | clk spine spacing as well | 971 | 0.617 mV |

Each row comes from `timeout 2400 signoff sim signoff/nemwakesar.toml converter_dc --corner ss_cold -j 1` on a clean tree of that commit, with the trim search choosing code 12 every time. The device change alone is enough, so the clk spacing is not the cause.

The input sits at the centre of code 972, so bit 2 is decided on a residue of half an LSB (1.17 mV), less the 0.6 mV of offset that the trim leaves. To see how near that input lies to the 971/972 transition, we moved it in steps around the centre, trim code 12, in the converter's own Macro session (benches/converter.py) on the same extracted netlists at ss_cold. The script that did this is not in the repository.

| Input from the centre of 972 | 33e8269 | 2df8deb |
|---|---|---|
| -0.40 and -0.20 mV | 971 | 971 |
| -0.15, -0.10 and -0.05 mV | 971 | not run |
| 0 | 972 | 971 |
| +0.05 mV and above, to +0.80 mV | 972 | 972 |

In both versions the transition lies within 0.05 mV of the code centre, so the case was already on the edge before the change. The latch change moved it up by less than 0.1 mV, which fits the 0.03 mV shift of the static offset after trim. The flip therefore comes from a test point that sits on the transition, not from a comparator that got much worse. The transistors put the transition about 0.55 mV above where the static offset alone would put it, in both versions, and the model does not show this. That is where the real question lies, and it was not traced here.

The latch alone was also checked. Extracted, at ss_cold and through its bench's 800 kOhm sources, it was given a 20 mV decision of the opposite sign before each test input. The old and the new latch both decided +0.5, +1, +2 and +4.68 mV and every negative input correctly, and both got +0.25 mV wrong. No memory of the previous decision shows at that resolution, which is 0.06 mV at the comparator input.

No fix was made. The code stays listed as a miss against the previous figure of 0 LSB at every corner.
