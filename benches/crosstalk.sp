madstep crosstalk: 100 fC on channel 0 alone, then on all four channels, behind the package
.include spice/madstep_array.spice

.param code0=25 code1=25 code2=25 code3=25
.include benches/supply.inc
.include benches/array_pins.inc

* PACKAGE
* The bench's ground is the outside of the package. Only vdd and vss pass through it, so the
* references, codes, enables and shaper sources all hold still while the die's rails bounce.
Rpkg_vdd vdd vdd_bond 0.5
Lpkg_vdd vdd_bond vdd_pin 2n
Rpkg_vss 0 vss_bond 0.5
Lpkg_vss vss_bond vss_pin 2n

* SHAPER PULSES
* Channel 0 alone at 0.2 us, all four at 0.9 us. The corners carry no mismatch and the four
* channels are identical, so channel 0's lone hit stands for the lone hit of every channel.
.include build/stimulus/crosstalk0.inc
.include build/stimulus/crosstalk1.inc
.include build/stimulus/crosstalk2.inc
.include build/stimulus/crosstalk3.inc
Rin0 in0_src in0 1k
Rin1 in1_src in1 1k
Rin2 in2_src in2 1k
Rin3 in3_src in3 1k
Ven en 0 {vdd}

Xarray vdd_pin vss_pin ibias vrefl vrefh
+ in0 code0_0 code0_1 code0_2 code0_3 code0_4 code0_5 code0_6 code0_7 en tot0
+ in1 code1_0 code1_1 code1_2 code1_3 code1_4 code1_5 code1_6 code1_7 en tot1
+ in2 code2_0 code2_1 code2_2 code2_3 code2_4 code2_5 code2_6 code2_7 en tot2
+ in3 code3_0 code3_1 code3_2 code3_3 code3_4 code3_5 code3_6 code3_7 en tot3
+ madstep_array

* TDC INPUTS
* The loads sit on the die, so their edges pass through the package too.
Xload0 tot0 vss_pin vss_pin vdd_pin vdd_pin load0 sky130_fd_sc_hd__inv_1
Xload1 tot1 vss_pin vss_pin vdd_pin vdd_pin load1 sky130_fd_sc_hd__inv_1
Xload2 tot2 vss_pin vss_pin vdd_pin vdd_pin load2 sky130_fd_sc_hd__inv_1
Xload3 tot3 vss_pin vss_pin vdd_pin vdd_pin load3 sky130_fd_sc_hd__inv_1

* The idle vth peaks for under 0.2 ns when channel 0 is hit or its output rises, and
* trtol=1 keeps that peak within a few percent of a run with 0.05 ns steps. The
* configuration selects KLU, which solves the four channels three times faster.
.options trtol=1

.control
set num_threads=1
op
set supply = $&v(vdd)
set target = 0.025

* CODE SEARCH
* As in the tot bench, on channel 0's vth, with every channel set to the same code.
set code = 25
set step = 0
set best = -1
set best_error = 1
set count = 0
while $count < 24
  set rest = $code
  set bit = 0
  repeat 8
    let level = ($rest - 2 * floor($rest / 2)) * $supply
    alter vc0_$bit dc = $&level
    alter vc1_$bit dc = $&level
    alter vc2_$bit dc = $&level
    alter vc3_$bit dc = $&level
    let next = floor($rest / 2)
    set rest = $&next
    let next = $bit + 1
    set bit = $&next
  end
  op
  let error = v(xarray.xch0.vth) - v(vrefl_src) - $target
  let size = abs(error)
  echo "crosstalk_search $code $&v(xarray.xch0.vth)"
  if size < $best_error
    set best = $code
    set best_error = $&size
  end
  if $step = 0
    if error > 0
      set step = -1
    else
      set step = 1
    end
  else
    let turned = error * $step
    if turned > 0
      destroy all
      break
    end
  end
  destroy all
  let next = $code + $step
  set code = $&next
  let next = $count + 1
  set count = $&next
end

* CHOSEN CODE
set rest = $best
set bit = 0
repeat 8
  let level = ($rest - 2 * floor($rest / 2)) * $supply
  alter vc0_$bit dc = $&level
  alter vc1_$bit dc = $&level
  alter vc2_$bit dc = $&level
  alter vc3_$bit dc = $&level
  let next = floor($rest / 2)
  set rest = $&next
  let next = $bit + 1
  set bit = $&next
end
op
echo "crosstalk_choice $best $&v(xarray.xch0.vth) $&v(xarray.xch1.vth) $&v(xarray.xch2.vth) $&v(xarray.xch3.vth)"

* IDLE POWER
* vdd, with ibias drawn from it, and both references, at the chosen code
let power = -(v(vdd) * i(vdd) + v(vrefh_src) * i(vrefh) + v(vrefl_src) * i(vrefl)) * 1e3
echo "power_mw = $&power"
destroy all

save v(vdd_pin) v(vss_pin) v(tot0) v(tot1) v(tot2) v(tot3) v(xarray.xch0.vth) v(xarray.xch1.vth) v(xarray.xch2.vth) v(xarray.xch3.vth)
tran 0.5n 1.5u 0 2n
write crosstalk.raw v(vdd_pin) v(vss_pin) v(tot0) v(tot1) v(tot2) v(tot3) v(xarray.xch0.vth) v(xarray.xch1.vth) v(xarray.xch2.vth) v(xarray.xch3.vth)
.endc
.end
