# Detector bench stopped at ss_cold on a model check

In the first full sign-off run the detector bench's frame case stopped at ss_cold with "Fatal: Pclm is not positive" for the bias start-up device (pfet_01v8, 0.42/20). The bench wrote a .spiceinit of its own into the run folder. That file hid the start-up file that signoff provides for every simulation, which sets `ngbehavior=hsa` and `ng_nomodcheck` for the kit, so ngspice checked the kit's binned parameters and refused a bin that the kit's own settings accept. converter_dc and wake, with the same netlist at the same corner, ran clean.

Fix: the bench writes no .spiceinit and takes the one that signoff provides, like every other bench.
