.subckt clock_buffer clk clk_int vddd vssd
XMN1 clk_b clk vssd vssd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first inverter, drives the output stage with a 0.5 ns edge at ss_cold, margin 2
XMP1 clk_b clk vddd vddd sky130_fd_pr__pfet_01v8 w=1.67 l=0.25 nf=1 mult=1 ad=0.4843 as=0.4843 pd=3.92 ps=3.92 $ first inverter, L = 0.25 against leakage at ff_hot, same edge
XMN2 clk_int clk_b vssd vssd sky130_fd_pr__nfet_01v8 w=1.01 l=0.15 nf=1 mult=1 ad=0.2929 as=0.2929 pd=2.6 ps=2.6 $ output, 60 fF of route and the clock gates with a 0.5 ns edge at ss_cold, margin 2
XMP2 clk_int clk_b vddd vddd sky130_fd_pr__pfet_01v8 w=7.57 l=0.25 nf=1 mult=1 ad=2.1953 as=2.1953 pd=15.72 ps=15.72 $ output, L = 0.25 against leakage at ff_hot, same edge
Cwire_clk_b clk_b vssd 1f $ wire estimate, between the two stages
.ends clock_buffer
