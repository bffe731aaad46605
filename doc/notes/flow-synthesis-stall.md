# Synthesis stalled in the flow

In the full runs in `.ci/run` on clean clones of commits c09649a and 996285f, the flow bench never got past synthesis. Yosys (0.69) sat in a pipe read and its yosys-abc child in a select on its input, both idle, after "Extracting gate netlist" of the generic synth's ABC step. The flow's runner also killed only make on its time-out, and left Yosys, ABC and tee running. The same flow finished in about 2 minutes under `signoff sim` and in the release run, and a restart of the stalled synthesis stalled again three times in a row.

Cause: the runner set TMPDIR to a folder inside its run folder, a long path, so that nothing would be written outside it. With a long TMPDIR, Yosys and ABC wait on each other; signoff sets TMPDIR to /tmp for its own tools for the same reason. Why only the CI runs were hit was not found.

Fix, in flow/run.py:
- TMPDIR is /tmp for the flow's tools. Yosys removes its ABC folders there when it is done.
- Every tool runs in a process group of its own, and a time-out kills the whole group, so a stall fails the bench without leaving processes behind.
