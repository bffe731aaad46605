# Controller hung at time zero under d_cosim

The first d_cosim wrapper put all 52 controller outputs on one port. ngspice-45's Icarus shim mishandles a port wider than 32 bits: the simulation stops at time zero with no message once a low-word bit above bit 19 goes high.

Fix: the wrapper splits the outputs into a 32-bit and a 20-bit port, listed one after the other in the instance's output bracket. The input vector is 7 bits.
