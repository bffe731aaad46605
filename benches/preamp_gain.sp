* preamp_gain: small-signal differential gain of the preamp at the input common mode, trim at code 16

* SUPPLY AND BIAS
Vsupply vdda 0 {vdd}
* The bias block sinks I_B from the ib diode.
Ibias ib 0 1u

* INPUTS AT VCM
Vinput_p source_p 0 dc {vcm} ac 0.5
Vinput_n source_n 0 dc {vcm} ac 0.5 180
Rinput_p source_p inp 1k
Rinput_n source_n inn 1k

Xpreamp inp inn outp outn ib vdda 0 preamp

* TRIM AND LATCH
* The trim array at code 16 sinks 16 units of 2 nA from each load; its cascoded outputs add no conductance.
Itrim_p outp 0 32n
Itrim_n outn 0 32n
Cload_p outp 0 20f $ latch input 19.5 fF with trim drains
Cload_n outn 0 20f $ latch input 19.5 fF with trim drains

.control
save v(outp) v(outn) i(Vsupply)
op
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ua = -i(Vsupply) * 1e6
echo "out_cm_v = $&out_cm_v"
echo "supply_ua = $&supply_ua"
ac dec 20 1k 1g
let differential = mag(v(outp) - v(outn))
meas ac gain find differential at=1k
let half_power = gain / sqrt(2)
meas ac bandwidth_hz when differential=half_power fall=1
let bandwidth_mhz = bandwidth_hz / 1e6
echo "bandwidth_mhz = $&bandwidth_mhz"
.endc

.end
