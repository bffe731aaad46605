# Bias outputs sourced instead of sinking

The first bias cut took its outputs from PMOS drains, which source current. The comparator takes its bias into a diode-connected PMOS of its own, so nothing flowed and the preamp and trim were off.

Fix: the outputs are NMOS copies of the beta multiplier's unit device, which sink I_B from the consumer's diode. PMOS pull-ups take both outputs to vdda in power-down, so the consumers' mirrors are off for certain while asleep. The bias_startup bench now loads each output with a diode-connected pfet_01v8 (w 2, l 1) in place of the comparator's input.
