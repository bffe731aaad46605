* latch_decision: decision time of the latch for a small input of either sign, with the controller as its load

* SUPPLY AND CONTROLS
Vsupply vdda 0 {vdd}
Venable enable_source 0 {vdd}
Renable enable_source en 1k

* CLOCK
* High first, so the latch starts in reset; falling edges at 250, 750 and 1250 ns.
Vclock clock_source 0 PULSE(0 {vdd} 0 1n 1n 249n 500n)
Rclock clock_source clk 100

* INPUTS
* The preamp outputs sit 0.2 V below the supply behind its 0.8 MOhm loads, with 10 fF of preamp drain, trim
* switch and route on each. The difference is -20 mV at the first decision, which sets q low, then +4.68 mV and
* -4.68 mV, each applied in the reset phase before its decision: half an LSB (1.17 mV) at the comparator input
* after the preamp's gain of 4.
Vinput_p source_p 0 PWL(0 {vdd - 0.21} 510n {vdd - 0.21} 511n {vdd - 0.2 + 2.34m} 1010n {vdd - 0.2 + 2.34m} 1011n {vdd - 0.2 - 2.34m})
Vinput_n source_n 0 PWL(0 {vdd - 0.19} 510n {vdd - 0.19} 511n {vdd - 0.2 - 2.34m} 1010n {vdd - 0.2 - 2.34m} 1011n {vdd - 0.2 + 2.34m})
Rinput_p source_p inp 800k
Rinput_n source_n inn 800k
Cinput_p inp 0 10f
Cinput_n inn 0 10f

Xlatch inp inn clk en q qb vdda 0 latch

* LOAD
* The controller's input, a minimum inverter of the logic library, and 80 um of route to it.
XMload_n q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMload_p q_load q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire q 0 10f

.save v(clk) v(q)
.tran 0.05n 1.5u
.meas tran rise_time trig v(clk) val={vdd / 2} fall=2 targ v(q) val={vdd / 2} rise=1 td=500n
.meas tran fall_time trig v(clk) val={vdd / 2} fall=3 targ v(q) val={vdd / 2} fall=1 td=1000n
.meas tran decision_ns param='1e9 * max(rise_time, fall_time)'

.end
