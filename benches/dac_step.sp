* dac_step: sampler and both array sides with their drivers, one SAR-like sequence at +0.9 of full scale

.options reltol=1e-4 vntol=1e-7

* SUPPLY AND REFERENCE
Vsupply vdda 0 {vdd}
Vreference ref_source 0 {vref}
Rreference ref_source vref 50

* INPUT, +1.08 V DIFFERENTIAL ABOUT VCM
Vinput_p source_p 0 {vcm + 0.54}
Vinput_n source_n 0 {vcm - 0.54}
Rinput_p source_p in_p 1k
Rinput_n source_n in_n 1k

* SAMPLER, CLOSED AT R0 AND OPENED AT R6
Vsample sample_drive 0 PWL(0 0 1n {vdd} 3u {vdd} 3.001u 0)
Rsample sample_drive sample 1k  $ standard-cell output
Xsampler in_p in_n top_p top_n sample vdda 0 sampler

* ARRAYS
Xcdac_p top_p pb8u pb8d pb7u pb7d pb6u pb6d pb5u pb5d pb4u pb4d pb3u pb3d pb2u pb2d pb1u pb1d pb0d 0 cdac
Xcdac_n top_n nb8u nb8d nb7u nb7d nb6u nb6d nb5u nb5d nb4u nb4d nb3u nb3d nb2u nb2d nb1u nb1d nb0d 0 cdac

* COMPARATOR INPUT
* The preamp itself loads each top plate with its gate, Miller part and drawn wiring. The bias block's 1 uA feeds
* it, and the trim array at code 16 (16 units of 2 nA a side) and the latch input load its outputs.
Xpreamp top_p top_n out_p out_n ib vdda 0 preamp
Ibias ib 0 1u
Itrim_p out_p 0 32n
Itrim_n out_n 0 32n
Cload_p out_p 0 20f  $ trim drains and latch input
Cload_n out_n 0 20f  $ trim drains and latch input

* DAC CONTROLS
* At +0.9 of full scale every decision is high: the p side moves a dn half to vssa and the n side an up half to
* vref, weight 256 at r7, then 128, 64 and 32. The other groups keep their tracking levels.
Vidle_dn idle_dn_drive 0 0
Ridle_dn idle_dn_drive idle_dn 1k  $ standard-cell output
Vidle_up idle_up_drive 0 {vdd}
Ridle_up idle_up_drive idle_up 1k  $ standard-cell output
Vcdn_p8 cdn_p8_drive 0 PWL(0 0 3.5u 0 3501n {vdd})
Rcdn_p8 cdn_p8_drive cdn_p8 1k
Vcup_n8 cup_n8_drive 0 PWL(0 {vdd} 3.5u {vdd} 3501n 0)
Rcup_n8 cup_n8_drive cup_n8 1k
Vcdn_p7 cdn_p7_drive 0 PWL(0 0 4.0u 0 4001n {vdd})
Rcdn_p7 cdn_p7_drive cdn_p7 1k
Vcup_n7 cup_n7_drive 0 PWL(0 {vdd} 4.0u {vdd} 4001n 0)
Rcup_n7 cup_n7_drive cup_n7 1k
Vcdn_p6 cdn_p6_drive 0 PWL(0 0 4.5u 0 4501n {vdd})
Rcdn_p6 cdn_p6_drive cdn_p6 1k
Vcup_n6 cup_n6_drive 0 PWL(0 {vdd} 4.5u {vdd} 4501n 0)
Rcup_n6 cup_n6_drive cup_n6 1k
Vcdn_p5 cdn_p5_drive 0 PWL(0 0 5.0u 0 5001n {vdd})
Rcdn_p5 cdn_p5_drive cdn_p5 1k
Vcup_n5 cup_n5_drive 0 PWL(0 {vdd} 5.0u {vdd} 5001n 0)
Rcup_n5 cup_n5_drive cup_n5 1k

* DRIVERS, P SIDE
Xdriver_p8d cdn_p8 pb8d vref vdda 0 dac_driver
Xdriver_p8u idle_up pb8u vref vdda 0 dac_driver
Xdriver_p7d cdn_p7 pb7d vref vdda 0 dac_driver
Xdriver_p7u idle_up pb7u vref vdda 0 dac_driver
Xdriver_p6d cdn_p6 pb6d vref vdda 0 dac_driver
Xdriver_p6u idle_up pb6u vref vdda 0 dac_driver
Xdriver_p5d cdn_p5 pb5d vref vdda 0 dac_driver
Xdriver_p5u idle_up pb5u vref vdda 0 dac_driver
Xdriver_p4d idle_dn pb4d vref vdda 0 dac_driver
Xdriver_p4u idle_up pb4u vref vdda 0 dac_driver
Xdriver_p3d idle_dn pb3d vref vdda 0 dac_driver
Xdriver_p3u idle_up pb3u vref vdda 0 dac_driver
Xdriver_p2d idle_dn pb2d vref vdda 0 dac_driver
Xdriver_p2u idle_up pb2u vref vdda 0 dac_driver
Xdriver_p1d idle_dn pb1d vref vdda 0 dac_driver
Xdriver_p1u idle_up pb1u vref vdda 0 dac_driver
Xdriver_p0d idle_dn pb0d vref vdda 0 dac_driver

* DRIVERS, N SIDE
Xdriver_n8d idle_dn nb8d vref vdda 0 dac_driver
Xdriver_n8u cup_n8 nb8u vref vdda 0 dac_driver
Xdriver_n7d idle_dn nb7d vref vdda 0 dac_driver
Xdriver_n7u cup_n7 nb7u vref vdda 0 dac_driver
Xdriver_n6d idle_dn nb6d vref vdda 0 dac_driver
Xdriver_n6u cup_n6 nb6u vref vdda 0 dac_driver
Xdriver_n5d idle_dn nb5d vref vdda 0 dac_driver
Xdriver_n5u cup_n5 nb5u vref vdda 0 dac_driver
Xdriver_n4d idle_dn nb4d vref vdda 0 dac_driver
Xdriver_n4u idle_up nb4u vref vdda 0 dac_driver
Xdriver_n3d idle_dn nb3d vref vdda 0 dac_driver
Xdriver_n3u idle_up nb3u vref vdda 0 dac_driver
Xdriver_n2d idle_dn nb2d vref vdda 0 dac_driver
Xdriver_n2u idle_up nb2u vref vdda 0 dac_driver
Xdriver_n1d idle_dn nb1d vref vdda 0 dac_driver
Xdriver_n1u idle_up nb1u vref vdda 0 dac_driver
Xdriver_n0d idle_dn nb0d vref vdda 0 dac_driver

* The previous conversion left both top plates near vcm.
.ic v(top_p)={vcm} v(top_n)={vcm}

.control
save v(top_p) v(top_n) v(in_p) v(in_n) v(ref_source)
tran 1n 10.05u
let top = v(top_p) - v(top_n)
let pins = v(in_p) - v(in_n)

* END OF TRACKING
* A measure keeps about seven digits, so the difference is taken before it.
let tracking = top - pins
meas tran tracked find tracking at=2.99u
let track_error = tracked / 2.34m
echo "track_error_lsb = $&track_error"

* HELD SAMPLE, AFTER THE SAMPLER'S CHARGE INJECTION
meas tran pins_tracked find pins at=2.99u
meas tran top_held find top at=3.495u
let sampled_error = (top_held - pins_tracked) / 2.34m
echo "sampled_error_lsb = $&sampled_error"

* STEPS, READ 250 NS AFTER EACH EDGE
meas tran reference find v(ref_source) at=1u
let worst = 0
meas tran before_256 find top at=3495n
meas tran after_256 find top at=3750n
let error_256 = (before_256 - after_256 - reference * 256 / 512) / 2.34m
echo "step256_error_lsb = $&error_256"
if abs(error_256) > abs(worst)
  let worst = error_256
end
meas tran before_128 find top at=3995n
meas tran after_128 find top at=4250n
let error_128 = (before_128 - after_128 - reference * 128 / 512) / 2.34m
echo "step128_error_lsb = $&error_128"
if abs(error_128) > abs(worst)
  let worst = error_128
end
meas tran before_64 find top at=4495n
meas tran after_64 find top at=4750n
let error_64 = (before_64 - after_64 - reference * 64 / 512) / 2.34m
echo "step64_error_lsb = $&error_64"
if abs(error_64) > abs(worst)
  let worst = error_64
end
meas tran before_32 find top at=4995n
meas tran after_32 find top at=5250n
let error_32 = (before_32 - after_32 - reference * 32 / 512) / 2.34m
echo "step32_error_lsb = $&error_32"
if abs(error_32) > abs(worst)
  let worst = error_32
end
let worst_size = abs(worst)
echo "step_error_lsb = $&worst_size"

* SETTLING OF THE WEIGHT-256 STEP, 200 NS AGAINST 495 NS AFTER ITS EDGE
meas tran settle_early find top at=3700n
meas tran settle_late find top at=3995n
let settling = (settle_early - settle_late) / 2.34m
echo "settling_lsb = $&settling"

* HOLD, F10 TO 4.75 US LATER
meas tran hold_p_start find v(top_p) at=5.25u
meas tran hold_p_end find v(top_p) at=10u
meas tran hold_n_start find v(top_n) at=5.25u
meas tran hold_n_end find v(top_n) at=10u
let droop_p = abs(hold_p_end - hold_p_start) * 1e3
let droop_n = abs(hold_n_end - hold_n_start) * 1e3
let droop = droop_p
if droop_n > droop_p
  let droop = droop_n
end
let droop_differential = ((hold_p_end - hold_n_end) - (hold_p_start - hold_n_start)) * 1e3
echo "droop_mv = $&droop"
echo "droop_differential_mv = $&droop_differential"
.endc

.end
