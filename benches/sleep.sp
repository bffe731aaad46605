* sleep: current of both supplies asleep, clock running, detector deciding every cycle
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/nemwakesar.spice
.include $ROOT/benches/fixture.spice

* STIMULUS
vinp inp_source 0 {vcm + 0.005}
vinn inn_source 0 {vcm - 0.005}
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
save v(clk) v(awake) i(vdda_supply) i(vddd_supply) i(vref_supply)
tran 5n 30u
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(clk) v(awake) i(vdda_supply) i(vddd_supply) i(vref_supply)
.endc

.end
