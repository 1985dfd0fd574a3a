madstep preamp: systematic trip offset of the preamp alone

* SUPPLY AND BIAS
* One tail unit's diode from an ideal 10 uA, as the bias cell gives it.
Vdd vdd 0 {vdd}
Ibias vbp 0 10u
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* INPUTS
Vth vth 0 0.35
Vin in 0 0.35

Xpreamp vdd 0 vbp in vth out madstep_preamp

* TRIP
* in is swept across vth in 5 uV steps, and the trip is taken where out crosses mid-supply.
Emid mid 0 vdd 0 0.5

.control
set num_threads=1
dc vin 0.34 0.36 5u
meas dc trip find v(in) when v(out)=v(mid) cross=1
let offset = trip - 0.35
echo "trip_offset $&offset"
.endc
.end
