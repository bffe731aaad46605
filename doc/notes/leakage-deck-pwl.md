# Leakage deck with a clock edge folded onto the data edge

The first cell-leakage deck printed its source times with the general number format, which keeps six digits. At a 2 ms hold the edges 5 ns and 5.1 ns past the turn both printed as 0.002, ngspice warned that the PWL times did not increase, and the clock and data inputs fell together, so a register could end in either state.

Fix: the times are printed in full, and a test checks that every source's times increase and that the clock inputs rise after the data inputs and fall before them. The measurement windows also end 1% short of each turn.
