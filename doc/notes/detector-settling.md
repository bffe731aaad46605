# Detector bottom plates unsettled at ss_cold

At 1.62 V and -40 C the lvt input switches are nearly off at mid-rail, and the StrongARM fired 1.4 ns after the plates moved. The detector bench, run on the schematic at ss_cold while the block was designed, put the trip point 8.9 mV off.

Fix: the firing delay comes from inverters with 4 um channels, 12 ns at tt and about 18 ns at ss_cold, well inside the half cycle. The crowbar current of those slow edges costs about 0.15 uA at ff_hot.

The detector bench also limits the time step to 0.1 ns. With a 1 ns limit the first decision of a case could come out wrong in simulation.

The firing delays are printed by sizing/detector.py. The 0.15 uA was read from a scratch transient of the detector schematic at ff_hot.
