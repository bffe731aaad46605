# Synthesis stalled in the flow

In the same run the flow bench stopped at its 1200 s limit inside synthesis. Yosys (0.69) sat in a pipe read and its yosys-abc child in a poll on its input, both idle, after "Extracting gate netlist" of the generic synth's ABC step. The same flow had finished in about 2 minutes in every run before, the release run included, so the stall is intermittent. The flow's runner also killed only make on its time-out, and left Yosys, ABC and tee running.

Fix, in flow/run.py:
- Every tool runs in a process group of its own, and a time-out kills the whole group.
- Synthesis runs as its own make step with a 300 s limit (it takes about 10 s). A stalled synthesis is cleaned (make clean_synth) and started again, three attempts at most, after which the bench fails. The attempts are printed in the bench's output.
