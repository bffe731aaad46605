* bias_startup: release from power-down, and start-up after a supply ramp

* SUPPLIES
Vsupply vdda 0 {vdd}
Vramp vramp 0 PWL(0 0 10u {vdd})
Rramp vramp vdda_ramp 1

* RELEASE FROM POWER-DOWN
Vpd pd_drive 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_drive pd 1k
Xrelease pd rel_comp rel_spare vdda 0 bias
Vrel_comp rel_comp_load rel_comp 0
Vrel_spare rel_spare_load rel_spare 0
* The preamp's ib diode is stood in for by a diode-connected pfet_01v8 of its size.
XLrel_comp rel_comp_load rel_comp_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLrel_spare rel_spare_load rel_spare_load vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Crel_comp rel_comp 0 50f $ wire estimate, 300 um route to the comparator
Crel_spare rel_spare 0 50f $ wire estimate, 300 um route

* SUPPLY RAMP
Xramp 0 ramp_comp ramp_spare vdda_ramp 0 bias
Vramp_comp ramp_comp_load ramp_comp 0
Vramp_spare ramp_spare_load ramp_spare 0
XLramp_comp ramp_comp_load ramp_comp_load vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLramp_spare ramp_spare_load ramp_spare_load vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cramp_comp ramp_comp 0 50f $ wire estimate, 300 um route
Cramp_spare ramp_spare 0 50f $ wire estimate, 300 um route

.control
save i(Vrel_comp) i(Vrel_spare) i(Vramp_comp) i(Vramp_spare) i(Vsupply)
tran 5n 33u

* RELEASE AT 1 US
meas tran rel_comp_early find i(Vrel_comp) at=4u
meas tran rel_comp_late find i(Vrel_comp) at=24u
meas tran rel_spare_early find i(Vrel_spare) at=4u
meas tran rel_spare_late find i(Vrel_spare) at=24u

* RAMP ENDS AT 10 US
meas tran ramp_comp_early find i(Vramp_comp) at=13u
meas tran ramp_comp_late find i(Vramp_comp) at=33u
meas tran ramp_spare_early find i(Vramp_spare) at=13u
meas tran ramp_spare_late find i(Vramp_spare) at=33u

* OFF AND ON SUPPLY CURRENT OF THE RELEASED BLOCK
meas tran supply_off avg i(Vsupply) from=0.5u to=0.9u
meas tran supply_on avg i(Vsupply) from=20u to=24u

let ratio_rel_comp = rel_comp_early / rel_comp_late
let ratio_rel_spare = rel_spare_early / rel_spare_late
let ratio_ramp_comp = ramp_comp_early / ramp_comp_late
let ratio_ramp_spare = ramp_spare_early / ramp_spare_late
let settled_ua = rel_comp_late * 1e6
let off_na = -supply_off * 1e9
let on_ua = -supply_on * 1e6
echo "start_ratio = $&ratio_rel_comp"
echo "start_ratio = $&ratio_rel_spare"
echo "start_ratio = $&ratio_ramp_comp"
echo "start_ratio = $&ratio_ramp_spare"
echo "ib_ua = $&settled_ua"
echo "off_supply_na = $&off_na"
echo "on_supply_ua = $&on_ua"
.endc

.end
