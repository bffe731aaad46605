# Detector output drifting with the clock stopped low

In commit f476c2a both output inverters of a side opened their pull-downs together, driven by the side's done signal. The inverter whose output was low then held it only by charge. With the clock running this lasts 250 ns. With the clock stopped low, the copy of the sleep bench's run deck described in the design notes (sleep current by block) showed that output rising from 0.06 V at 12.4 us to 0.49 V at 29 us at ff_hot. The SR latch's NOR gates then drew 0.19 uA, the detector 0.222 uA instead of 0.143 uA, and the node was heading for the SR latch's threshold, where it would have changed evt_hi without a clock edge.

Fix (commit 4df1a20): each output inverter has a minimum feedback inverter, and the pull-down opens only while that inverter's own output is high. The inverter holding a low output keeps its pull-down, so no output of the detector floats in the decision phase.
