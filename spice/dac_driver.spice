.subckt dac_driver ctl out vref vdda vssa
XMP out ctl vref vdda sky130_fd_pr__pfet_01v8_lvt W=6.5 L=0.35 nf=1 mult=1 ad=1.885 as=1.885 pd=13.58 ps=13.58  $ pull-up to vref, settles 128 units to 0.1 LSB in 200 ns at ss_cold, margin 2
XMN out ctl vssa vssa sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ pull-down, same settling with the full supply on its gate, margin 2
.ends dac_driver
