# Wake bench took the previous frame's code

The wake bench now steps at the worst phases, one of them 40 ns after the f15 decision of an awake frame. The first cut sent all three steps to the centre of code 768. At tt the third step then reported 0.211 us: the valid edge 0.21 us after the step carried the frame before it, whose sample had been taken 5 us earlier at the same input (`signoff sim signoff/nemwakesar.toml wake --corner tt` on the tree of commit 6f64820 with the bench's first cut, schematic blocks and extracted core).

Fix, both kept:
- The second step goes to the centre of code 256 instead, so the frame just before the third step holds another code.
- The bench refuses a delay shorter than 5 us, the time from the sampler opening at r6 to valid at the next r0, because no code that comes sooner can hold its step.

With both, the three steps gave 8.711, 8.711 and 9.211 us at tt and at ss_cold (same command at each corner, on the tree of the commit that brought this note).
