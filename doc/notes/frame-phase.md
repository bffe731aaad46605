# Frames after the first tracked for five cycles

The frame counter runs on the gated clock, which stays open one edge past the frame so that valid can fall. That edge advanced the counter to phase 1, where it rested while asleep. Every wake after the first then tracked for five cycles, 2.5 us of bias settling instead of 3 us, and the frame lasted 15 cycles.

Fix: the counter loads phase 0 on any gated edge while the macro is asleep, so every frame starts from phase 0. The wake bench takes a second step after the macro has slept again and reports the worse of the two delays (8.750 us at tt, ss_cold and ff_hot from `signoff sim signoff/nemwakesar.toml wake`, schematic).
