# Preamp dummies kept as devices in LVS

The input pair and the tail mirror were first drawn as two w = 4 fingers a device in an A B B A row, with a dummy gate at each end on the shared diffusion. The end diffusions of that row are drains (outn in the pair, nb in the mirror), so each dummy had its source and drain on one net and its gate on vssa. LVS drops a dummy only when its drain, gate and source are all on one net, so `signoff extract signoff/preamp.toml preamp` reported one nfet_01v8 and one nfet_01v8_lvt too many and left nb unmatched.

Tying the dummy gates to the drain net would have passed, but it puts two dummy gates of about 34 fF each (a hand estimate from the gate area) on outn and none on outp.

Fix: each device is four w = 2 fingers in the order A A B B B B A A. The row then ends on a source (tail in the pair, vssa in the mirror), and the dummies sit wholly on that net. They are dropped from LVS, the outputs carry no extra gate, and every active finger still has diffusion on both sides.
