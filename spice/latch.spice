.subckt latch inp inn clk en q qb vdda vssa

* CLOCK GATE
XMEP enb en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ en inverter, static
XMEN enb en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en inverter, static
XMC1P c1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ clock NOR, series pull-up, drives tail and four reset gates
XMC2P ck enb c1 vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.25 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ clock NOR, series pull-up, off asleep with the clock low, so L = 0.25 and twice the width of XMC1P for the same ck edge
XMC1N ck clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clock NOR, clk pull-down, starts the reset within one gate delay
XMC2N ck enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clock NOR, enb pull-down, static

* STRONGARM
XMT tail ck vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail, strong inversion so the pair sees the whole preamp common mode
XM1 dp inp tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, W L = 2 um2, 3.4 mV sigma before the preamp gain
XM2 dn inn tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input pair, W L = 2 um2, 3.4 mV sigma before the preamp gain
XM3 x y dp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet, L = 0.5 because at minimum length its mismatch set the offset
XM4 y x dn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled nfet, L = 0.5 because at minimum length its mismatch set the offset
XM5 x y vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet, L = 0.5 because at minimum length its mismatch set the offset
XM6 y x vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pfet, L = 0.5 because at minimum length its mismatch set the offset
XMR1 dp ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of the pair drain, 250 ns to do it
XMR2 x ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of the output node, 250 ns to do it
XMR3 y ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of the output node, 250 ns to do it
XMR4 dn ck vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset of the pair drain, 250 ns to do it

* BUFFERS
XMB1P xb x vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer of x, off asleep, L = 0.25 and 0.84 um keep the threshold of 0.42/0.15
XMB1N xb x vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer of x, keeps the SR state off the StrongARM loads, low threshold
XMB2P yb y vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer of y, off asleep, L = 0.25 and 0.84 um keep the threshold of 0.42/0.15
XMB2N yb y vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer of y, keeps the SR state off the StrongARM loads, low threshold

* SR LATCH
XMQ1P sq yb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR NOR, two in series
XMQ2P q qb sq vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR NOR, two in series, off asleep when q is low, L = 0.25 against leakage
XMQ1N q yb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR NOR, set from yb
XMQ2N q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR NOR feedback
XMQ3P sqb xb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR NOR, two in series
XMQ4P qb q sqb vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ SR NOR, two in series, off asleep when q is high, L = 0.25 against leakage
XMQ3N qb xb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR NOR, set from xb
XMQ4N qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ SR NOR feedback

.ends latch
