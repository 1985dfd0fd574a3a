madstep output: tot edges into the TDC input, from 1 ns input ramps

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* INPUT
* The preamp's second stage gives a slow edge; 1 ns ramps stand in for it.
Vin in 0 PWL(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0)

* TDC INPUT
* tot drives the TDC at the edge of the channel: about 20 fF of route, the wire
* estimate that the schematic carried, and a few fF of the TDC's input gates.
Ctdc tot 0 25f

Xout vdd 0 in en tot madstep_output

.control
set num_threads=1
op
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)
set low = $&low
set high = $&high
tran 2p 22n
meas tran rise_time trig v(tot) val=$low rise=1 targ v(tot) val=$high rise=1
meas tran fall_time trig v(tot) val=$high fall=1 targ v(tot) val=$low fall=1
echo "tot_edges $&rise_time $&fall_time"
.endc
.end
