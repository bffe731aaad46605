.subckt bias pd ib_comp ib_spare vdda vssa

* CORE
XMN1 ng ng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, gm/ID near 20 at 1 uA
XMN2A pg ng rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, one of four units
XMN2B pg ng rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, one of four units
XMN2C pg ng rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, one of four units
XMN2D pg ng rs vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ K = 4, one of four units
XR1 rs vssa vssa sky130_fd_pr__res_high_po_0p35 l=56.24 mult=1 $ sets I_B = n Ut ln(K) / R, 57 kOhm at tt
XMP1 ng pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core mirror, L = 4 for matching at unequal Vds
XMP2 pg pg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core mirror, L = 4 for matching at unequal Vds

* OUTPUTS
XMN3 ib_comp ng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit, sinks I_B for ib_comp
XMN4 ib_spare ng vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the unit, sinks I_B for ib_spare

* START-UP
XMS1 s1 pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak start-up pull-up, off in power-down
XMS2 su ng s1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up pull-up, weaker once ng rises
XMS3 su ng vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, holds su low once the core runs at any corner
XMS4 pg su ng vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up kick from pg into ng
XMS5 su pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears su in power-down

* POWER-DOWN
XMI1 pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd inverter
XMI2 pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pd inverter
XMD1 ng pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ng to vssa in power-down, L = 0.5 for low leakage
XMD2 pg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pg to vdda in power-down, L = 0.5 for low leakage
XMD3 ib_comp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ib_comp to vdda in power-down, L = 0.5 for low leakage
XMD4 ib_spare pdb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ib_spare to vdda in power-down, L = 0.5 for low leakage

.ends bias
