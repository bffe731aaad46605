# Clock gate enable timed as a borrowing latch

Once every register moved behind the clock gate, its enable took the detector's flags and the host inputs. The flags arrive up to 200 ns after the falling edge, while the gate's latch is transparent. Timed as a plain latch, that path borrowed 201 ns and OpenSTA reported it with a slack of exactly 0, so the flow's setup_slack_ns read 0.0000 (`timeout 3000 signoff sim signoff/nemwakesar.toml flow -j 2 --out build/signoff/flow_gate` on commit 00bd89d). The real margin sat one stage later, at the gating check of the AND gate, 47.3 ns.

Fix: synthesis takes the kit's integrated clock gate (sky130_fd_sc_hd__dlclkp_1) in place of the latch and AND gate, and simulation keeps the behavioural latch. The kit's Liberty marks the cell as a gating cell, so the enable is checked against the rising edge and no time is borrowed. The same flow on the controller and flow settings of commit c1dd34d then reported 45.1 ns of setup slack (`--out build/signoff/flow_icg`).
