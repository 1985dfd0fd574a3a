madstep model amplifiers: bias, both tap followers and the comparator, each alone
* The bench command adds the kit header, the cell netlists and ibias_current ahead of this deck.
.include spice/madstep_comparator.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_current}
Xbias vdd 0 ibias vbp madstep_bias

* TAP FOLLOWERS
* Iload_* sink a test current for the closed-loop output resistance. The load
* capacitors return to a 0.35 V source, as they return to vrefl in the DAC.
Vfollow_ref follow_ref 0 0.35
Vfollow_even follow_even_in 0 0.35
Vfollow_odd follow_odd_in 0 0.35
Xfollow_even vdd 0 vbp follow_even_in follow_even follow_even follow_ref madstep_ota5t
Xfollow_odd vdd 0 vbp follow_odd_in follow_odd follow_odd follow_ref madstep_ota5t
Iload_even follow_even 0 0
Iload_odd follow_odd 0 0

* COMPARATOR
* The threshold comes through 25 kOhm, the sub-string's middle source resistance, and the
* sub-string's 2 pF holds it, so the input pair's kick is as large as in the channel.
Vcomp_th comp_th_src 0 0.35
Rcomp_th comp_th_src comp_th 25k
Ccomp_th comp_th 0 2p
Vcomp_in comp_in_src 0 dc 0.3 PWL(0 0.3 1u 0.3)
Rcomp_in comp_in_src comp_in 1k
Vcomp_en comp_en_src 0 {vdd}
Rcomp_en comp_en_src comp_en 1k
Xcomparator vdd 0 vbp comp_in comp_th comp_en comp_tot madstep_comparator
Xload comp_tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
echo "supply $&supply $&i(vdd) $&v(ibias)"

* FOLLOWERS AT BOTH ENDS OF THE RANGE, OPEN AND WITH 1 UA DRAWN
* Fields: level, then each output less its input.
foreach level 0.35 0.606
  alter vfollow_even dc = $level
  alter vfollow_odd dc = $level
  alter iload_even dc = 0
  alter iload_odd dc = 0
  op
  let even = v(follow_even) - v(follow_even_in)
  let odd = v(follow_odd) - v(follow_odd_in)
  echo "follower $level $&even $&odd"
  alter iload_even dc = 1u
  alter iload_odd dc = 1u
  op
  let even = v(follow_even) - v(follow_even_in)
  let odd = v(follow_odd) - v(follow_odd_in)
  echo "follower_loaded $level $&even $&odd"
  destroy all
end
alter iload_even dc = 0
alter iload_odd dc = 0

* COMPARATOR TRIP POINTS AT BOTH ENDS OF THE RANGE
* The output goes rail to rail within 0.1 mV, so a 2 uV sweep follows the coarse one.
foreach level 0.35 0.606
  alter vcomp_th dc = $level
  let low = $level - 0.01
  let high = $level + 0.01
  dc vcomp_in $&low $&high 0.0001
  let coarse = -1
  meas dc coarse when v(comp_tot)=$half rise=1
  echo "comparator_coarse $level $&coarse"
  if coarse > 0
    let low = coarse - 0.0001
    let high = coarse + 0.0001
    dc vcomp_in $&low $&high 0.000002
    write comparator_dc_{$level}.raw v(comp_in) v(comp_th) v(comp_tot)
  end
  destroy all
end

* COMPARATOR DELAY, 20 MV OVERDRIVE
* From 20 mV under the threshold to 20 mV over it and back, with 0.5 ns edges.
foreach level 0.35 0.606
  alter vcomp_th dc = $level
  let low = $level - 0.02
  let high = $level + 0.02
  alter @vcomp_in[pwl] = [ 0 $&low 100n $&low 100.5n $&high 300n $&high 300.5n $&low 500n $&low ]
  tran 0.2n 500n
  write comparator_tran_{$level}.raw v(comp_in) v(comp_th) v(comp_tot)
  destroy all
end
.endc
.end
