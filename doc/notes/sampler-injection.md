# Sampler charge injection

The first sampler NMOS (nfet_01v8_lvt, 6/0.5), sized from hold leakage alone, injected 0.8 mV of differential error when it opened at +0.9 of full scale. That is a third of an LSB out of the 0.40 LSB budget for weights, injection and settling.

Fix: the NMOS is 2.1/0.15. A short channel gives the least channel charge for a given conductance, and the PMOS (13.3/0.35) carries the conductance near 0.9 V at ss_cold, where the NMOS is nearly off. The dac_step bench (`signoff sim signoff/nemwakesar.toml dac_step` at each corner, schematic) now shows 0.09 to 0.29 LSB of injection error across the corners, and the hold droop at ff_hot is still 0.03 mV against a 0.23 mV budget.

The 0.8 mV of the first cut comes from the same dac_step bench at ff_hot, run while the block was designed.
