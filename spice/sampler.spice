.subckt sampler in_p in_n top_p top_n sample vdda vssa

* GATE DRIVER
XDN1 sample_b sample vssa vssa sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ first inverter, drives both PMOS gates and the second inverter
XDP1 sample_b sample vdda vdda sky130_fd_pr__pfet_01v8 W=7.26 L=0.25 nf=1 mult=1 ad=2.1054 as=2.1054 pd=15.1 ps=15.1  $ first inverter, off asleep, L = 0.25 against leakage with the drive of 4 um at L = 0.15
XDN2 sample_on sample_b vssa vssa sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ second inverter, drives both NMOS gates
XDP2 sample_on sample_b vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second inverter, twice the NMOS
Cwire_sample_b sample_b vssa 8f  $ wire estimate, 100 um of met1 across both sides
Cwire_sample_on sample_on vssa 8f  $ wire estimate, 100 um of met1 across both sides

* Each switch's body follows the input while it tracks and goes to its rail while it holds, so neither threshold
* moves with the signal. The NMOS sits in an isolated p-well inside deep n-well on vdda. At hold entry sample falls
* first, then sample_b rises, then sample_on falls: each track tie opens before its hold tie closes, so the input
* is never shorted to a rail while the switch opens.

* P SIDE
XSNP top_p sample_on in_p pwell_p sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=2 mult=1 ad=0.9135 as=1.827 pd=6.88 ps=13.76  $ lvt NMOS, 338 Ohm at vcm at ss_cold, drain between the fingers
XSPP top_p sample_b in_p nwell_p sky130_fd_pr__pfet_01v8_lvt W=26.6 L=0.35 nf=4 mult=1 ad=3.857 as=5.7855 pd=27.76 ps=41.64  $ lvt PMOS, 1000 Ohm at 0.9 V at ss_cold, drains between the fingers
XTNP pwell_p sample in_p pwell_p sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ p-well to in while tracking, inside that well
XHNP pwell_p sample_b vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ p-well to vssa while holding
XTPP nwell_p sample_b in_p nwell_p sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ n-well to in while tracking, inside that well
XHPP nwell_p sample_on vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ n-well to vdda while holding, hvt because it is off for all of sleep
Cpwell_p pwell_p vdda 11f  $ estimate, 20 um2 of p-well to deep n-well at ss_cold
Cnwell_p nwell_p vssa 18f  $ estimate, 60 um2 of n-well to substrate at ss_cold

* N SIDE
XSNN top_n sample_on in_n pwell_n sky130_fd_pr__nfet_01v8_lvt W=6.3 L=0.15 nf=2 mult=1 ad=0.9135 as=1.827 pd=6.88 ps=13.76  $ as XSNP
XSPN top_n sample_b in_n nwell_n sky130_fd_pr__pfet_01v8_lvt W=26.6 L=0.35 nf=4 mult=1 ad=3.857 as=5.7855 pd=27.76 ps=41.64  $ as XSPP
XTNN pwell_n sample in_n pwell_n sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XTNP
XHNN pwell_n sample_b vssa vssa sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XHNP
XTPN nwell_n sample_b in_n nwell_n sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as XTPP
XHPN nwell_n sample_on vdda vdda sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as XHPP
Cpwell_n pwell_n vdda 11f  $ as Cpwell_p
Cnwell_n nwell_n vssa 18f  $ as Cnwell_p

.ends sampler
