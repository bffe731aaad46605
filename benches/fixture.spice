* SUPPLIES AND REFERENCE
vdda_supply vdda 0 {vdd}
vddd_supply vddd 0 {vdd}
vref_supply vref_source 0 {vref}
rref vref_source vref 50

* INPUTS AND CLOCK
* The deck drives inp_source, inn_source, th_hi, th_lo, rst_n, en, cont and trim4 to trim0.
rinp inp_source inp 1k
rinn inn_source inn 1k
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)

* MACRO
xmacro vdda 0 vddd 0 vref inp inn th_hi th_lo clk rst_n en cont trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid awake evt_hi evt_lo nemwakesar
.model nemwakesar_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nemwakesar_ctrl"]

* OUTPUT LOADS
* each output drives one standard-cell input and 50 um of route
cdout9 dout9 0 5f
cdout8 dout8 0 5f
cdout7 dout7 0 5f
cdout6 dout6 0 5f
cdout5 dout5 0 5f
cdout4 dout4 0 5f
cdout3 dout3 0 5f
cdout2 dout2 0 5f
cdout1 dout1 0 5f
cdout0 dout0 0 5f
cvalid valid 0 5f
cawake awake 0 5f
cevt_hi evt_hi 0 5f
cevt_lo evt_lo 0 5f
