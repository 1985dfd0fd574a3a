madstep array power: four idle channels at code 25
.include spice/madstep_array.spice

.param code0=25 code1=25 code2=25 code3=25
.include benches/supply.inc
.include benches/array_pins.inc

* INPUTS AT THE BASELINE
Vin in_src 0 0.35
Rin0 in_src in0 1k
Rin1 in_src in1 1k
Rin2 in_src in2 1k
Rin3 in_src in3 1k
Ven en 0 {vdd}

Xarray vdd 0 ibias vrefl vrefh
+ in0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 en tot0
+ in1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 en tot1
+ in2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 en tot2
+ in3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 en tot3
+ madstep_array
Xload0 tot0 0 0 vdd vdd load0 sky130_fd_sc_hd__inv_1
Xload1 tot1 0 0 vdd vdd load1 sky130_fd_sc_hd__inv_1
Xload2 tot2 0 0 vdd vdd load2 sky130_fd_sc_hd__inv_1
Xload3 tot3 0 0 vdd vdd load3 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vdd) i(vdd) v(vrefh_src) i(vrefh) v(vrefl_src) i(vrefl)
tran 1n 2u
write power.raw v(vdd) i(vdd) v(vrefh_src) i(vrefh) v(vrefl_src) i(vrefl)
.endc
.end
