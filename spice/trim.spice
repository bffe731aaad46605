.subckt trim outp outn t4 t3 t2 t1 t0 ib vdda vssa

* REFERENCE
XMP1A nt ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one ib diode unit, 1 of 2 for the 0.4 uA trim reference
XMP1B nt ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of one ib diode unit, 2 of 2 for the 0.4 uA trim reference
XMN1A nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 1 of 25 units at 16 nA
XMN1B nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 2 of 25 units at 16 nA
XMN1C nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 3 of 25 units at 16 nA
XMN1D nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 4 of 25 units at 16 nA
XMN1E nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 5 of 25 units at 16 nA
XMN1F nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 6 of 25 units at 16 nA
XMN1G nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 7 of 25 units at 16 nA
XMN1H nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 8 of 25 units at 16 nA
XMN1I nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 9 of 25 units at 16 nA
XMN1J nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 10 of 25 units at 16 nA
XMN1K nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 11 of 25 units at 16 nA
XMN1L nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 12 of 25 units at 16 nA
XMN1M nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 13 of 25 units at 16 nA
XMN1N nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 14 of 25 units at 16 nA
XMN1O nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 15 of 25 units at 16 nA
XMN1P nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 16 of 25 units at 16 nA
XMN1Q nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 17 of 25 units at 16 nA
XMN1R nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 18 of 25 units at 16 nA
XMN1S nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 19 of 25 units at 16 nA
XMN1T nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 20 of 25 units at 16 nA
XMN1U nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 21 of 25 units at 16 nA
XMN1V nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 22 of 25 units at 16 nA
XMN1W nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 23 of 25 units at 16 nA
XMN1X nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 24 of 25 units at 16 nA
XMN1Y nt nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ trim reference diode, 25 of 25 units at 16 nA

* UNITS
XMU0A u01 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 1 of 8 in series
XMU0B u02 nt u01 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 2 of 8 in series
XMU0C u03 nt u02 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 3 of 8 in series
XMU0D u04 nt u03 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 4 of 8 in series
XMU0E u05 nt u04 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 5 of 8 in series
XMU0F u06 nt u05 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 6 of 8 in series
XMU0G u07 nt u06 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 7 of 8 in series
XMU0H d0 nt u07 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0, 1 unit, 8 of 8 in series
XMU1A u11 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 units, 1 of 4 in series
XMU1B u12 nt u11 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 units, 2 of 4 in series
XMU1C u13 nt u12 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 units, 3 of 4 in series
XMU1D d1 nt u13 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1, 2 units, 4 of 4 in series
XMU2A u21 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 units, 1 of 2 in series
XMU2B d2 nt u21 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2, 4 units, 2 of 2 in series
XMUFA uf1 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 1 of 8 in series
XMUFB uf2 nt uf1 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 2 of 8 in series
XMUFC uf3 nt uf2 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 3 of 8 in series
XMUFD uf4 nt uf3 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 4 of 8 in series
XMUFE uf5 nt uf4 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 5 of 8 in series
XMUFF uf6 nt uf5 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 6 of 8 in series
XMUFG uf7 nt uf6 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 7 of 8 in series
XMUFH df nt uf7 vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed unit, 8 of 8 in series
XMU3 d3 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, 8 units, one reference unit
XMU4A d4 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4, 16 units, 1 of 2 reference units in parallel
XMU4B d4 nt vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 4, 16 units, 2 of 2 reference units in parallel

* STEERING
XMS4P outp t4b d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 4 to outp when t4 = 0, cascodes the unit
XMS4N outn t4 d4 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 4 to outn when t4 = 1, cascodes the unit
XMS3P outp t3b d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 3 to outp when t3 = 0, cascodes the unit
XMS3N outn t3 d3 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 3 to outn when t3 = 1, cascodes the unit
XMS2P outp t2b d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 2 to outp when t2 = 0, cascodes the unit
XMS2N outn t2 d2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 2 to outn when t2 = 1, cascodes the unit
XMS1P outp t1b d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 1 to outp when t1 = 0, cascodes the unit
XMS1N outn t1 d1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 1 to outn when t1 = 1, cascodes the unit
XMS0P outp t0b d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 0 to outp when t0 = 0, cascodes the unit
XMS0N outn t0 d0 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ steers bit 0 to outn when t0 = 1, cascodes the unit
XMSF outp vdda df vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, gives the fixed unit the same drain as the others

* CODE INVERTERS
XMI4P t4b t4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t4 inverter, static, L = 0.25 against leakage at ff_hot
XMI4N t4b t4 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t4 inverter, static
XMI3P t3b t3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t3 inverter, static, L = 0.25 against leakage at ff_hot
XMI3N t3b t3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t3 inverter, static
XMI2P t2b t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t2 inverter, static, L = 0.25 against leakage at ff_hot
XMI2N t2b t2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t2 inverter, static
XMI1P t1b t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 inverter, static, L = 0.25 against leakage at ff_hot
XMI1N t1b t1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t1 inverter, static
XMI0P t0b t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t0 inverter, static, L = 0.25 against leakage at ff_hot
XMI0N t0b t0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ t0 inverter, static

.ends trim
