.subckt cdac top b8u b8d b7u b7d b6u b6d b5u b5d b4u b4d b3u b3d b2u b2d b1u b1d b0d vssa

* m multiplies the kit capacitor and mult scales its mismatch draw to the group's area, so each group is one
* instance with both set to its unit count. mult alone leaves the value at one unit.

* SWITCHED GROUPS
XC8U b8u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=128 m=128  $ up half of weight 256, 128 units of 1.25 Cp
XC8D b8d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=128 m=128  $ dn half of weight 256, 128 units of 1.25 Cp
XC7U b7u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=64 m=64  $ up half of weight 128, 64 units of 1.25 Cp
XC7D b7d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=64 m=64  $ dn half of weight 128, 64 units of 1.25 Cp
XC6U b6u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=32 m=32  $ up half of weight 64, 32 units of 1.25 Cp
XC6D b6d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=32 m=32  $ dn half of weight 64, 32 units of 1.25 Cp
XC5U b5u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=16 m=16  $ up half of weight 32, 16 units of 1.25 Cp
XC5D b5d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=16 m=16  $ dn half of weight 32, 16 units of 1.25 Cp
XC4U b4u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=8 m=8  $ up half of weight 16, 8 units of 1.25 Cp
XC4D b4d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=8 m=8  $ dn half of weight 16, 8 units of 1.25 Cp
XC3U b3u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=4 m=4  $ up half of weight 8, 4 units of 1.25 Cp
XC3D b3d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=4 m=4  $ dn half of weight 8, 4 units of 1.25 Cp
XC2U b2u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=2 m=2  $ up half of weight 4, 2 units of 1.25 Cp
XC2D b2d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=2 m=2  $ dn half of weight 4, 2 units of 1.25 Cp
XC1U b1u top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=1 m=1  $ up half of weight 2, 1 unit of 1.25 Cp
XC1D b1d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=1 m=1  $ dn half of weight 2, 1 unit of 1.25 Cp
XC0D b0d top sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 mult=1 m=1  $ weight 1, one unit of 1.25 Cp

* TERMINATION AND ROUTE
XCT vssa top sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 mult=1 m=1  $ termination, one unit minus Cp at tt, so array and Cp add up to 512 units
Cwire top vssa 10f  $ wire estimate, 250 um of met4 from the array to the comparator and sampler

.ends cdac
