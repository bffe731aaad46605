# Logic sleep current over its share

The first routed controller drew 2.75 uA asleep at ff_100C_1v95 (`signoff sim signoff/nemwakesar.toml flow` on the controller and flow settings of commit f52abb6, power from the routed netlist's own activity), against the 2.4 uA that the analog part's 2.57 uA at ff_hot leaves of the 5 uA goal. The stock flow settings, tried before that commit and not kept, gave 5.65 uA.

Where the 2.75 uA went, from the flow's power report:
- leakage of 67 registers, 1.28 uA (the plan had counted 33)
- leakage of the other cells, 0.68 uA, hold-repair delay cells included
- the seven registers that stay clocked while asleep, 0.35 uA
- the ungated part of the clock tree, 0.32 uA
- the clock-gate latch, 0.05 uA

Two fixes, both kept:
- Flow settings. The ports get no buffers, and the clock tree is built from small buffers with no dummy loads and no latency balancing, so only three buffers toggle while asleep. That took 5.65 uA to 2.75 uA.
- Redundant registers. The up-half controls were always the inverse of the other side's dn controls, and the result register always equalled cdn_p. The controller now derives cup_p and cup_n from cdn_n and cdn_p, and loads dout from cdn_p. A lockstep Icarus comparison of the old and new controller over 200,000 random cycles (reset and en toggled, 5283 frames) gave no mismatch. The routed controller then draws 1.85 uA asleep and 3.48 uA active (the same bench on commit 16cebe3, and again in the full run of commit 64327da), with no routing violation, 45.3 ns of setup slack and 0.12 ns of hold slack at the worse corner.

## Clock stopped at the gate

On commit 33e8269 the routed controller drew 1.848 uA asleep at ff_100C_1v95, of which 0.62 uA was internal and switching power: seven registers (reset_sync, enabled, awake, blank, cause) and three clock buffers toggled at every edge. None of those registers changes while the controller sleeps without events, so we moved every register behind the one clock gate and gave the gate an enable that is true only for an edge that can change some register:
- the synchroniser's release (reset_n low)
- a change of en
- a running frame, or its valid edge
- with enabled high, the edge that arms the detector, cont, or a detector flag

Extra edges are harmless because phase is 0 whenever awake is low. The sample-and-sum registers can sit behind the same gate, and any of them that must change while asleep adds its own term to the enable. Asleep without events the clock now stops at the gate, and only the gate's own clock pin toggles (0.031 uA of internal power).

Synthesis takes the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) and simulation keeps the equivalent latch and AND gate. A plain latch was timed as borrowing, because the detector's flags reach the enable late in the low phase (design notes: clock gate enable timed as a borrowing latch).

The leakage came down in smaller steps:
- blank is stored inverted as armed, so that it sleeps at 1 on a reset flop, the flop's least leaky state in the Liberty
- phase and cause lost their resets (dfxtp and edfxtp in place of dfrtp). The wake edge and every edge of a reset return phase to 0, and no port sees phase while awake or enabled is low. cause is loaded at every wake before a frame can pass it on.
- inverters map to clkinvlp_2 and no logic cell is stronger than drive 2 (flow/config.mk)
- no adder cells, and ABC's fanout buffers are removed before placement, with timing-driven placement off
- the clock tree is built on the gated net alone, and the port drives the gate directly

## Scaling to the sleep row

The flow used to scale the Liberty figure by the off-state ratio of a 1/0.15 pfet_01v8 (1.2587). The cells use pfet_01v8_hvt and nfet_01v8 in stacks, so flow/run.py now measures the cells themselves. It holds one instance of every cell type of the routed netlist in ngspice (ff models, the kit's sky130_fd_sc_hd netlists), each on its own ammeter, first with every input high and then with every input low. Data inputs rise before clock inputs and fall after them, so registers and latches end each step in a known state. Each cell's leakage is the mean of its two states. The ratio is the instance-weighted sum at 105 C and 1.98 V over that at 100 C and 1.95 V. The holds are 0.5 ms, and holds of 0.2, 2 and 10 ms gave the same ratio to within 2e-4 on the baseline netlist.

Run by hand on the routed netlist of commit 33e8269, the deck gives 1.3885, so the old controller's honest figure was 1.848 x 1.3885 = 2.566 uA rather than 2.326 uA. The whole Liberty figure is still scaled, internal power included, which is conservative.

Note that ngspice puts the cells' leakage at 0.044 uA at ff, 100 C and 1.95 V, against 1.123 uA from the ff_100C_1v95 Liberty for the same netlist. The Liberty figure stays the one that counts, and the ngspice figure is printed beside it.

## Figures

Every run is `timeout 3000 signoff sim signoff/nemwakesar.toml flow -j 2 --out build/signoff/NAME`, routed netlist with Liberty power and Icarus activity.

| Run (NAME) | Commit | sleep_liberty_ua | Scale | sleep_ua | active_ua | Setup slack, ns | Hold slack, ns | Route violations |
|---|---|---|---|---|---|---|---|---|
| flow_base | 33e8269 | 1.8480 | 1.2587 (1/0.15 pfet) | 2.3261 | 3.4801 | 45.300 | 0.1187 | 0 |
| flow_gate | 00bd89d | 1.4107 | 1.2587 (1/0.15 pfet) | 1.7757 | 3.4773 | 0.000 (borrowing) | 0.1379 | 0 |
| flow_unbuf | e5bc1fd | 1.1544 | 1.3854 (own cells) | 1.5993 | 3.3203 | 45.275 | 0.1163 | 0 |

On e5bc1fd the sleep figure splits into 0.742 uA sequential, 0.338 uA combinational and 0.074 uA clock, or 1.123 uA leakage and 0.031 uA internal power. The 42 registers leak about 0.74 uA of it.

## Behaviour

The ports and their cycle behaviour are those of commit 33e8269:
- `make lockstep` runs the controller against the copy from 33e8269 over 200,000 random cycles of 500 ns, with en, cont, the decisions and asynchronous resets at random times, and compares every port six times a cycle. On the controller of 8e8616b (unchanged since) it gave 0 mismatches in 8196 frames, 3140 wakes, 90 resets and 186 disables, and seeds 2 to 4 gave 0 as well. The same bench compiled with SYNTHESIS, that is with the kit's gate model, also gave 0. It catches a controller whose frame counter ignores enabled (216 mismatches) and one whose gate misses the synchroniser's release (342).
- `signoff sim signoff/nemwakesar.toml fsm_bench` and `fsm_reset` on e5bc1fd: failures 0, unknown_outputs 0.
- tests/faults/sar_register_bit_off.patch, with its hunk moved to the new line numbers, applied to a scratch copy of e5bc1fd's tree gave 39 fsm_bench failures.
- pytest on e5bc1fd: 318 passed.

The transistor-level benches that drive the controller through its d_cosim wrapper were not rerun, because the controller's ports behave exactly as before.

## Weighed and not taken

- Deriving cdn_n from phase and cdn_p would save nine registers, about 0.17 uA in the Liberty. At a decision of 1, the group's cdn_p and its decided flag change on the same edge, and at the frame's end they fall together, so cdn_n could glitch high and move a bottom plate. The registers stay.
- ABC's area script and clkbuf_4 in the gated tree, each tried on an uncommitted tree between c1dd34d and 8e8616b (runs flow_area and flow_buf4), gave 1.3158 uA and 1.2822 uA against 1.2737 uA for the speed script and clkbuf_2 (run flow_icg). The area script brought in bufinv_8 and buf_6 cells.
- A second gate for dout and the event outputs would save their enable logic, but the skew to cdn_p at the frame's last edge would need hold buffers on nine bits.
