madstep equalise: trims of the four channels toward a 25 mV threshold at the global code
.include spice/madstep_array.spice

* The tot bench finds code 22 nearest 25 mV at tt (zero error +3.4 mV).
.param global=22
.param code0=global code1=global code2=global code3=global
.include benches/supply.inc
.include benches/array_pins.inc

* INPUTS
Vin0 s0 0 0.375
Vin1 s1 0 0.375
Vin2 s2 0 0.375
Vin3 s3 0 0.375
Rin0 s0 in0 1k
Rin1 s1 in1 1k
Rin2 s2 in2 1k
Rin3 s3 in3 1k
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
* Newton from scratch fails near a trip point, so gmin stepping starts at once.
option noopiter
op
let half = v(vdd) / 2
set supply = $&v(vdd)
set half = $&half
set global = 22
set target = 0.375

* SEARCH STATE
* Vectors in the const plot outlive the operating points. step is 0 until the
* first measurement at the predicted code, then -1 or +1 toward the target.
* low and high bracket each channel's trip point.
setplot const
let codes = vector(4) * 0 + $global
let step = vector(4) * 0
let done = vector(4) * 0
let best = vector(4) * 0 + $global
let best_error = vector(4) * 0 + 1
let best_signed = vector(4) * 0
let low = vector(4) * 0 + 0.353
let high = vector(4) * 0 + 0.398
let trip = vector(4) * 0

* A DC sweep point near the trip point takes 45 to 60 Newton iterations on the
* extracted array, so the trip points are found by bisection on operating
* points instead, each of which halves the bracket of all four channels.
set round = 0
while $round < 12
  foreach ch 0 1 2 3
    let code = codes[$ch]
    set rest = $&code
    set bit = 0
    repeat 8
      let level = ($rest - 2 * floor($rest / 2)) * $supply
      alter vc{$ch}_{$bit} dc = $&level
      let next = floor($rest / 2)
      set rest = $&next
      let next = $bit + 1
      set bit = $&next
    end
  end

  * BISECTION
  * 11 halvings take the 45 mV bracket of round 0 to about 20 uV, 9 the 6 mV
  * bracket of round 1 and 8 the 3 mV bracket of later rounds to about 12 uV.
  let first_low = low
  let first_high = high
  set halvings = 8
  if $round = 0
    set halvings = 11
  end
  if $round = 1
    set halvings = 9
  end
  set halving = 0
  while $halving < $halvings
    foreach ch 0 1 2 3
      let middle = (low[$ch] + high[$ch]) / 2
      alter vin{$ch} dc = $&middle
    end
    op
    foreach ch 0 1 2 3
      let middle = (low[$ch] + high[$ch]) / 2
      let fired = v(tot{$ch})
      if fired > $half
        let high[$ch] = middle
      else
        let low[$ch] = middle
      end
    end
    destroy all
    let next = $halving + 1
    set halving = $&next
  end
  foreach ch 0 1 2 3
    let trip[$ch] = (low[$ch] + high[$ch]) / 2
    let stuck = (low[$ch] = first_low[$ch]) + (high[$ch] = first_high[$ch])
    if stuck > 0
      echo "equalise_outside $round $ch"
    end
  end

  * NEXT CODES
  * Round 0 measures at the global code and predicts each trim from the
  * nominal LSB. Later rounds step one code at a time toward the target until
  * the error changes sign, and the nearer code of the last two is kept.
  set pending = 0
  foreach ch 0 1 2 3
    let error = trip[$ch] - $target
    let code = codes[$ch]
    echo "equalise_trip $round $ch $&code $&error"
    if $round = 0
      let trim = -floor(error / 0.001 + 0.5)
      if trim > 15
        let trim = 15
      end
      if trim < -16
        let trim = -16
      end
      let codes[$ch] = $global + trim
      let trip[$ch] = trip[$ch] + trim * 0.001
      set pending = 1
    else
      let size = abs(error)
      let kept = best_error[$ch]
      if size < kept
        let best[$ch] = code
        let best_error[$ch] = size
        let best_signed[$ch] = error
      end
      let finished = done[$ch]
      if finished = 0
        let direction = step[$ch]
        if direction = 0
          if error > 0
            let step[$ch] = -1
          else
            let step[$ch] = 1
          end
        else
          let turned = error * direction
          if turned > 0
            let done[$ch] = 1
          end
        end
        let trim = codes[$ch] + step[$ch] - $global
        if trim > 15
          let done[$ch] = 1
        end
        if trim < -16
          let done[$ch] = 1
        end
        let finished = done[$ch]
        if finished = 0
          let codes[$ch] = codes[$ch] + step[$ch]
          let trip[$ch] = trip[$ch] + step[$ch] * 0.001
          set pending = 1
        end
      end
    end
  end
  if $pending = 0
    break
  end

  * A trim of several codes can land (b-a)/8 per code off its prediction, up
  * to 2 mV for six codes, so round 1 gets the wider bracket.
  let reach = 0.0015
  if $round = 0
    let reach = 0.003
  end
  let low = trip - reach
  let high = trip + reach
  let next = $round + 1
  set round = $&next
end

* KEPT CODES
foreach ch 0 1 2 3
  let error = best_signed[$ch]
  let code = best[$ch]
  echo "equalise_kept $ch $&code $&error"
end
echo "equalise_rounds $round"
.endc
.end
