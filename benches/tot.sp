madstep tot: shaper pulses from 2 to 100 fC at a 25 mV threshold, the last one masked
.include spice/madstep_channel.spice

.param code=25
.include benches/supply.inc
.include benches/code_pins.inc

* SHAPER PULSES
* 2, 5, 10, 20, 30, 40, 50 and 100 fC at 0.5 us and every 1 us after, then
* 100 fC at 8.5 us with en low
.include build/stimulus/tot.inc
Rin in_src in 1k
Ven en_src 0 PWL(0 {vdd} 8.2u {vdd} 8.201u 0)
Ren en_src en 1k

Xchannel vdd 0 ibias vrefl vrefh in code0 code1 code2 code3 code4 code5 code6 code7 en tot madstep_channel
Xload tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
set supply = $&v(vdd)
set target = 0.025

* CODE SEARCH
* The DAC's zero and gain errors move code 25 off 25 mV by a few LSB, so the
* code is walked from 25 toward the target until the error changes sign, and
* the nearer of the last two codes is kept. The walk is limited to 24 codes.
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
    alter vc$bit dc = $&level
    let next = floor($rest / 2)
    set rest = $&next
    let next = $bit + 1
    set bit = $&next
  end
  op
  let error = v(xchannel.vth) - v(vrefl_src) - $target
  let size = abs(error)
  echo "tot_search $code $&v(xchannel.vth)"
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
  alter vc$bit dc = $&level
  let next = floor($rest / 2)
  set rest = $&next
  let next = $bit + 1
  set bit = $&next
end
op
echo "tot_choice $best $&v(xchannel.vth)"
destroy all

save v(in) v(tot) v(xchannel.vth)
tran 0.5n 9.4u
write tot.raw v(in) v(tot) v(xchannel.vth)
.endc
.end
