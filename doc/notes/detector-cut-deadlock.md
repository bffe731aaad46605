# Detector stuck in its decided state

To avoid the output inverters' crowbar current after the tail cut, their NMOS sources were first tied to the tail node instead of vssa. In reset the tail is off and the tail node rises through the input pair, so the inverters could not pull their outputs low. Both outputs stayed near 1.9 V at ff_hot, the NOR of the outputs held the tail cut, and the StrongARM never fired again. A scratch transient of the detector alone at ff_hot showed both sides frozen from the first cycle.

Fix: the inverters' NMOS sources go back to vssa through a pull-down that closes in reset (gate a), as in the design notes (detector output inverters in crowbar after the tail cut).
