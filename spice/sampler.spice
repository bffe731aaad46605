.subckt sampler in_p in_n top_p top_n sample vdda vssa

* GATE DRIVER
XDN1 sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ first inverter, drives both PMOS gates and the second inverter
XDP1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 W=3.63 L=0.25 nf=1 mult=1 ad=1.0527 as=1.0527 pd=7.84 ps=7.84  $ first inverter, off asleep, L = 0.25 against leakage with the drive of 2 um at L = 0.15
XDN2 sample_on sample_b vssa vssa sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ second inverter, drives both NMOS gates
XDP2 sample_on sample_b vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, twice the NMOS
Cwire_sample_b sample_b vssa 8f  $ wire estimate, 100 um of met1 across both sides
Cwire_sample_on sample_on vssa 8f  $ wire estimate, 100 um of met1 across both sides

* P SIDE
XSNP top_p sample_on in_p vssa sky130_fd_pr__nfet_01v8_lvt W=2.1 L=0.15 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ lvt NMOS, 1000 Ohm at vcm at ss_cold, L = 0.15 for the least injected charge
XSPP top_p sample_b in_p vdda sky130_fd_pr__pfet_01v8_lvt W=13.3 L=0.35 nf=1 mult=1 ad=3.857 as=3.857 pd=27.18 ps=27.18  $ lvt PMOS, 2000 Ohm at 0.9 V at ss_cold, where the NMOS is off

* N SIDE
XSNN top_n sample_on in_n vssa sky130_fd_pr__nfet_01v8_lvt W=2.1 L=0.15 nf=1 mult=1 ad=0.609 as=0.609 pd=4.78 ps=4.78  $ as XSNP
XSPN top_n sample_b in_n vdda sky130_fd_pr__pfet_01v8_lvt W=13.3 L=0.35 nf=1 mult=1 ad=3.857 as=3.857 pd=27.18 ps=27.18  $ as XSPP

.ends sampler
