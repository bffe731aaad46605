.subckt preamp inp inn outp outn ib vdda vssa

* BIAS
XMP1A ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 1 of 5 units of I_B / 5, L = 2 for matching
XMP1B ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 2 of 5 units of I_B / 5, L = 2 for matching
XMP1C ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 3 of 5 units of I_B / 5, L = 2 for matching
XMP1D ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 4 of 5 units of I_B / 5, L = 2 for matching
XMP1E ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ib diode, 5 of 5 units of I_B / 5, L = 2 for matching
XMP2A nb ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one ib diode unit, 1 of 2 for the 0.4 uA tail reference
XMP2B nb ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one ib diode unit, 2 of 2 for the 0.4 uA tail reference
XMN1 nb nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail reference diode, 50 nA/um
XMN2 tail nb vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, copy of XMN1, weak inversion so 0.1 V of drain is enough at ss_cold

* PAIR
XMN3 outn inp tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, lvt for tail headroom at ss_cold, W L = 8 um2 for 2.7 mV sigma
XMN4 outp inn tail vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair, lvt for tail headroom at ss_cold, W L = 8 um2 for 2.7 mV sigma

* LOADS
XRPA vdda rp1 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRPB rp1 rp2 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRPC rp2 rp3 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRPD rp3 outp vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRNA vdda rn1 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRNB rn1 rn2 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRNC rn2 rn3 vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4
XRND rn3 outn vssa sky130_fd_pr__res_high_po_0p35 l=215 mult=1 $ load piece, four in series for 0.8 MOhm, gain near 4

.ends preamp
