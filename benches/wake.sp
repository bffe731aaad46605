* wake: event to first code from sleep, twice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/nemwakesar.spice
.include $ROOT/benches/fixture.spice

* STIMULUS
* Each step leaves the 20 mV band for the centre of code 768 (+601.2 mV) 1 ns after a falling clock edge, so the
* detector waits a full half cycle. The input returns into the band while the macro is still awake, and the
* second step comes once it has slept again.
vinp inp_source 0 pwl(0 {vcm} 20.001u {vcm} 20.002u {vcm + 0.3006} 30.001u {vcm + 0.3006} 30.002u {vcm}
+ 50.001u {vcm} 50.002u {vcm + 0.3006})
vinn inn_source 0 pwl(0 {vcm} 20.001u {vcm} 20.002u {vcm - 0.3006} 30.001u {vcm - 0.3006} 30.002u {vcm}
+ 50.001u {vcm} 50.002u {vcm - 0.3006})
vth_hi th_hi 0 {vcm + 0.01}
vth_lo th_lo 0 {vcm - 0.01}
vrst_n rst_n 0 pwl(0 0 1.2u 0 1.201u {vdd})
ven en 0 {vdd}
vcont cont 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

.control
save v(inp_source) v(inn_source) v(valid) v(awake) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
tran 5n 62u
let differential = v(inp_source) - v(inn_source)
set wr_singlescale
set wr_vecnames
wrdata wake.txt differential v(valid) v(awake) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.endc

.end
