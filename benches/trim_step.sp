* trim_step: the trim's differential output over all 32 codes, into the preamp loads, steps in units of the mean step

* SUPPLY
Vsupply vdda 0 {vdd}

* BIAS
* The preamp's ib diode, five 2 by 2 um pfet units, fed by a bench sink in place of the bias block.
XMdiode1 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode2 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode3 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode4 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdiode5 ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iib ib 0 1u

* CODE
* Logic drivers through 1 kOhm, each the bit of the swept code.
Vcode code 0 0
Bt4 t4_source 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bt3 t3_source 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bt2 t2_source 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bt1 t1_source 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bt0 t0_source 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Rt4 t4_source t4 1k
Rt3 t3_source t3 1k
Rt2 t2_source t2 1k
Rt1 t1_source t1 1k
Rt0 t0_source t0 1k

Xtrim outp outn t4 t3 t2 t1 t0 ib vdda 0 trim

* LOAD
* The preamp's 0.8 MOhm loads, with its pair balanced at 0.2 uA a side.
Rload_p vdda outp 800k
Rload_n vdda outn 800k
Ipair_p outp 0 0.2u
Ipair_n outn 0 0.2u

.control
dc Vcode 0 31 1
let output = v(outp) - v(outn)
let mean = (output[31] - output[0]) / 31
let ratio = (output[1, 31] - output[0, 30]) / mean
let mean_uv = mean * 1e6
let smallest = vecmin(ratio)
let largest = vecmax(ratio)
echo "mean_step_uv = $&mean_uv"
echo "smallest_step = $&smallest"
echo "largest_step = $&largest"
.endc

.end
