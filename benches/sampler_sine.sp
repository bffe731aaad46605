* sampler_sine: sampler and both arrays with their drivers, a -0.5 dBFS sine at 15 cycles in 32 frames (58.6 kHz)

.options reltol=1e-4 vntol=1e-7

* SUPPLY AND REFERENCE
Vsupply vdda 0 {vdd}
Vreference ref_source 0 {vref}
Rreference ref_source vref 50

* INPUT, 0.5664 V A PIN FOR -0.5 DBFS, 0.1 RAD OF PHASE
Vinput_p source_p 0 SIN({vcm} 0.566437 58593.750000 0 0 5.7296)
Vinput_n source_n 0 SIN({vcm} -0.566437 58593.750000 0 0 5.7296)
Rinput_p source_p in_p 1k
Rinput_n source_n in_n 1k

* SAMPLER, CLOSED AT R0 AND OPENED AT R6 OF EVERY 8 US FRAME
Vsample sample_drive 0 PULSE(0 {vdd} 0 1n 1n 3u 8u)
Rsample sample_drive sample 1k  $ standard-cell output
Xsampler in_p in_n top_p top_n sample vdda 0 sampler

* ARRAYS
Xcdac_p top_p pb8u pb8d pb7u pb7d pb6u pb6d pb5u pb5d pb4u pb4d pb3u pb3d pb2u pb2d pb1u pb1d pb0d 0 cdac
Xcdac_n top_n nb8u nb8d nb7u nb7d nb6u nb6d nb5u nb5d nb4u nb4d nb3u nb3d nb2u nb2d nb1u nb1d nb0d 0 cdac

* COMPARATOR INPUT
* The preamp loads each top plate as in the dac_step bench, fed by 1 uA and the trim array at code 16.
Xpreamp top_p top_n out_p out_n ib vdda 0 preamp
Ibias ib 0 1u
Itrim_p out_p 0 32n
Itrim_n out_n 0 32n
Cload_p out_p 0 20f
Cload_n out_n 0 20f

* DRIVERS AT THEIR TRACKING LEVELS
* No step is taken, so the held differential is the sample itself, with the sampler's tracking and injection.
Vidle_dn idle_dn_drive 0 0
Ridle_dn idle_dn_drive idle_dn 1k  $ standard-cell output
Vidle_up idle_up_drive 0 {vdd}
Ridle_up idle_up_drive idle_up 1k  $ standard-cell output
Xdriver_p8d idle_dn pb8d vref vdda 0 dac_driver
Xdriver_p8u idle_up pb8u vref vdda 0 dac_driver
Xdriver_p7d idle_dn pb7d vref vdda 0 dac_driver
Xdriver_p7u idle_up pb7u vref vdda 0 dac_driver
Xdriver_p6d idle_dn pb6d vref vdda 0 dac_driver
Xdriver_p6u idle_up pb6u vref vdda 0 dac_driver
Xdriver_p5d idle_dn pb5d vref vdda 0 dac_driver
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
Xdriver_n8d idle_dn nb8d vref vdda 0 dac_driver
Xdriver_n8u idle_up nb8u vref vdda 0 dac_driver
Xdriver_n7d idle_dn nb7d vref vdda 0 dac_driver
Xdriver_n7u idle_up nb7u vref vdda 0 dac_driver
Xdriver_n6d idle_dn nb6d vref vdda 0 dac_driver
Xdriver_n6u idle_up nb6u vref vdda 0 dac_driver
Xdriver_n5d idle_dn nb5d vref vdda 0 dac_driver
Xdriver_n5u idle_up nb5u vref vdda 0 dac_driver
Xdriver_n4d idle_dn nb4d vref vdda 0 dac_driver
Xdriver_n4u idle_up nb4u vref vdda 0 dac_driver
Xdriver_n3d idle_dn nb3d vref vdda 0 dac_driver
Xdriver_n3u idle_up nb3u vref vdda 0 dac_driver
Xdriver_n2d idle_dn nb2d vref vdda 0 dac_driver
Xdriver_n2u idle_up nb2u vref vdda 0 dac_driver
Xdriver_n1d idle_dn nb1d vref vdda 0 dac_driver
Xdriver_n1u idle_up nb1u vref vdda 0 dac_driver
Xdriver_n0d idle_dn nb0d vref vdda 0 dac_driver

.control
save v(top_p) v(top_n) v(sample)
tran 5n 264u
let held = v(top_p) - v(top_n)
set wr_singlescale
set wr_vecnames
wrdata held.txt held v(sample)
.endc
.end
