madstep decap: capacitance of the supply decoupling at the corner's vdd
.include spice/madstep_decap.spice

Vdd vdd 0 {vdd} ac 1
Xdecap vdd 0 madstep_decap

.control
set num_threads=1
ac dec 10 1meg 1g
let capacitance = -imag(i(vdd)) / (2 * pi * frequency) * 1e12
meas ac decap_pf find capacitance at=1meg
meas ac decap_300mhz_pf find capacitance at=300meg
.endc
.end
