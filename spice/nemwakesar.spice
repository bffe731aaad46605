.subckt nemwakesar vdda vssa vddd vssd vref inp inn th_hi th_lo clk rst_n en cont trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 valid awake evt_hi evt_lo

* SAMPLER AND ARRAY
xsampler inp inn top_p top_n sample vdda vssa sampler
xcdac_p top_p bp8u bp8d bp7u bp7d bp6u bp6d bp5u bp5d bp4u bp4d bp3u bp3d bp2u bp2d bp1u bp1d bp0d vssa cdac
xcdac_n top_n bn8u bn8d bn7u bn7d bn6u bn6d bn5u bn5d bn4u bn4d bn3u bn3d bn2u bn2d bn1u bn1d bn0d vssa cdac

* DAC DRIVERS, P SIDE
xdrv_p8d cdn_p8 bp8d vref vdda vssa dac_driver
xdrv_p7d cdn_p7 bp7d vref vdda vssa dac_driver
xdrv_p6d cdn_p6 bp6d vref vdda vssa dac_driver
xdrv_p5d cdn_p5 bp5d vref vdda vssa dac_driver
xdrv_p4d cdn_p4 bp4d vref vdda vssa dac_driver
xdrv_p3d cdn_p3 bp3d vref vdda vssa dac_driver
xdrv_p2d cdn_p2 bp2d vref vdda vssa dac_driver
xdrv_p1d cdn_p1 bp1d vref vdda vssa dac_driver
xdrv_p0d cdn_p0 bp0d vref vdda vssa dac_driver
xdrv_p8u cup_p8 bp8u vref vdda vssa dac_driver
xdrv_p7u cup_p7 bp7u vref vdda vssa dac_driver
xdrv_p6u cup_p6 bp6u vref vdda vssa dac_driver
xdrv_p5u cup_p5 bp5u vref vdda vssa dac_driver
xdrv_p4u cup_p4 bp4u vref vdda vssa dac_driver
xdrv_p3u cup_p3 bp3u vref vdda vssa dac_driver
xdrv_p2u cup_p2 bp2u vref vdda vssa dac_driver
xdrv_p1u cup_p1 bp1u vref vdda vssa dac_driver

* DAC DRIVERS, N SIDE
xdrv_n8d cdn_n8 bn8d vref vdda vssa dac_driver
xdrv_n7d cdn_n7 bn7d vref vdda vssa dac_driver
xdrv_n6d cdn_n6 bn6d vref vdda vssa dac_driver
xdrv_n5d cdn_n5 bn5d vref vdda vssa dac_driver
xdrv_n4d cdn_n4 bn4d vref vdda vssa dac_driver
xdrv_n3d cdn_n3 bn3d vref vdda vssa dac_driver
xdrv_n2d cdn_n2 bn2d vref vdda vssa dac_driver
xdrv_n1d cdn_n1 bn1d vref vdda vssa dac_driver
xdrv_n0d cdn_n0 bn0d vref vdda vssa dac_driver
xdrv_n8u cup_n8 bn8u vref vdda vssa dac_driver
xdrv_n7u cup_n7 bn7u vref vdda vssa dac_driver
xdrv_n6u cup_n6 bn6u vref vdda vssa dac_driver
xdrv_n5u cup_n5 bn5u vref vdda vssa dac_driver
xdrv_n4u cup_n4 bn4u vref vdda vssa dac_driver
xdrv_n3u cup_n3 bn3u vref vdda vssa dac_driver
xdrv_n2u cup_n2 bn2u vref vdda vssa dac_driver
xdrv_n1u cup_n1 bn1u vref vdda vssa dac_driver

* CLOCK
* Every clocked block and the controller take the buffered clock, so its route is charged from vddd.
xclock_buffer clk clk_int vddd vssd clock_buffer

* COMPARATOR, BIAS AND DETECTOR
xcomparator top_p top_n clk_int comp_en cmp cmp_b trim4 trim3 trim2 trim1 trim0 ib_comp vdda vssa comparator
xbias bias_pd ib_comp ib_spare vdda vssa bias
xdetector inp inn th_hi th_lo clk_int det_en evt_hi_raw evt_lo_raw vref vdda vssa detector

* The spare bias output waits for the second channel; a diode keeps its node defined.
xspare_load ib_spare ib_spare vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ like the comparator's ib diode
cclk_wire clk_int vssa 60f  $ estimate: 500 um of clock route to comparator, detector and controller
cevt_wire evt_hi_raw vssa 10f  $ estimate: 80 um from detector to controller
cevl_wire evt_lo_raw vssa 10f  $ estimate: 80 um from detector to controller
ccmp_wire cmp vssa 10f  $ estimate: 80 um from comparator to controller

* CONTROLLER
* Icarus runs rtl/nemwakesar_ctrl_cosim.sv through d_cosim; the model card nemwakesar_ctrl comes from the bench,
* which knows where the compiled controller lies.
abridge_in [evt_lo_raw evt_hi_raw cmp cont en rst_n clk_int] [d_evt_lo d_evt_hi d_cmp d_cont d_en d_rst_n d_clk] nemwakesar_logic_in
actrl [d_evt_lo d_evt_hi d_cmp d_cont d_en d_rst_n d_clk]
+ [d_cup_n2 d_cup_n1 d_cup_p8 d_cup_p7 d_cup_p6 d_cup_p5 d_cup_p4 d_cup_p3 d_cup_p2 d_cup_p1
+ d_cdn_n8 d_cdn_n7 d_cdn_n6 d_cdn_n5 d_cdn_n4 d_cdn_n3 d_cdn_n2 d_cdn_n1 d_cdn_n0
+ d_cdn_p8 d_cdn_p7 d_cdn_p6 d_cdn_p5 d_cdn_p4 d_cdn_p3 d_cdn_p2 d_cdn_p1 d_cdn_p0 d_det_en d_comp_en d_bias_pd d_sample
+ d_evt_lo_out d_evt_hi_out d_awake d_valid d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0
+ d_cup_n8 d_cup_n7 d_cup_n6 d_cup_n5 d_cup_n4 d_cup_n3] nemwakesar_ctrl
abridge_out [d_cup_n8 d_cup_n7 d_cup_n6 d_cup_n5 d_cup_n4 d_cup_n3 d_cup_n2 d_cup_n1
+ d_cup_p8 d_cup_p7 d_cup_p6 d_cup_p5 d_cup_p4 d_cup_p3 d_cup_p2 d_cup_p1
+ d_cdn_n8 d_cdn_n7 d_cdn_n6 d_cdn_n5 d_cdn_n4 d_cdn_n3 d_cdn_n2 d_cdn_n1 d_cdn_n0
+ d_cdn_p8 d_cdn_p7 d_cdn_p6 d_cdn_p5 d_cdn_p4 d_cdn_p3 d_cdn_p2 d_cdn_p1 d_cdn_p0
+ d_det_en d_comp_en d_bias_pd d_sample d_evt_lo_out d_evt_hi_out d_awake d_valid
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [cup_n8 cup_n7 cup_n6 cup_n5 cup_n4 cup_n3 cup_n2 cup_n1
+ cup_p8 cup_p7 cup_p6 cup_p5 cup_p4 cup_p3 cup_p2 cup_p1
+ cdn_n8 cdn_n7 cdn_n6 cdn_n5 cdn_n4 cdn_n3 cdn_n2 cdn_n1 cdn_n0
+ cdn_p8 cdn_p7 cdn_p6 cdn_p5 cdn_p4 cdn_p3 cdn_p2 cdn_p1 cdn_p0
+ det_en comp_en bias_pd sample evt_lo evt_hi awake valid
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] nemwakesar_logic_out

* LOGIC BRIDGES
* Thresholds at mid supply; outputs switch in 200 ps like a small standard cell into its local load.
.model nemwakesar_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model nemwakesar_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p

.ends nemwakesar
