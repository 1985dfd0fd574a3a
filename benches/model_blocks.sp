madstep model blocks: main string, followers, sub-string and comparator, each alone
* Each block is driven by its own sources, as the model sees it. The bench command adds
* the kit header, the cell netlists and ibias_current ahead of this deck.
.include spice/madstep_comparator.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias_current}
Xbias vdd 0 ibias vbp madstep_bias

* MAIN STRING WITH ITS DECODER
* The buses are left open, as the follower gates leave them.
Vrefl_main refl_main_src 0 0.35
Rrefl_main refl_main_src refl_main 20
Vrefh_main refh_main_src 0 0.606
Rrefh_main refh_main_src refh_main 20
Vm3 m3_src 0 0
Vm4 m4_src 0 0
Vm5 m5_src 0 0
Vm6 m6_src 0 0
Vm7 m7_src 0 0
Rm3 m3_src m3 1k
Rm4 m4_src m4 1k
Rm5 m5_src m5 1k
Rm6 m6_src m6 1k
Rm7 m7_src m7 1k
Xdecode_main vdd 0 m3 m4 m5 m6 m7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_decode_main
Xmain vdd 0 refh_main refl_main bus_even bus_odd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_mainstring

* TAP FOLLOWERS
* Iload_* sink a test current for the closed-loop output resistance.
Vfollow_even follow_even_in 0 0.35
Vfollow_odd follow_odd_in 0 0.35
Xfollow_even vdd 0 vbp follow_even_in follow_even follow_even madstep_ota5t
Xfollow_odd vdd 0 vbp follow_odd_in follow_odd follow_odd madstep_ota5t
Iload_even follow_even 0 0
Iload_odd follow_odd 0 0

* SUB-STRING WITH ITS DECODER
Vsub_even sub_even 0 0.35
Vsub_odd sub_odd 0 0.358
Vsub_refl sub_refl 0 0.35
Vs0 s0_src 0 0
Vs1 s1_src 0 0
Vs2 s2_src 0 0
Vs3 s3_src 0 0
Rs0 s0_src s0 1k
Rs1 s1_src s1 1k
Rs2 s2_src s2 1k
Rs3 s3_src s3 1k
Xdecode_sub vdd 0 s0 s1 s2 s3
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_decode_sub
Xsub vdd 0 sub_refl sub_even sub_odd sub_vth
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_substring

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
echo "supply $&supply $&i(vdd) $&v(ibias)"

* MAIN STRING, ONE MAIN CODE AT A TIME
set main = 0
repeat 32
  set rest = $main
  set bit = 3
  repeat 5
    let level = ($rest - 2 * floor($rest / 2)) * $supply
    alter vm$bit dc = $&level
    let next = floor($rest / 2)
    set rest = $&next
    let next = $bit + 1
    set bit = $&next
  end
  op
  echo "main $main $&v(bus_even) $&v(bus_odd) $&v(refl_main) $&v(refh_main) $&i(vrefh_main)"
  destroy all
  let next = $main + 1
  set main = $&next
end

* FOLLOWERS AT BOTH ENDS OF THE RANGE, OPEN AND WITH 1 UA DRAWN
foreach level 0.35 0.606
  alter vfollow_even dc = $level
  alter vfollow_odd dc = $level
  alter iload_even dc = 0
  alter iload_odd dc = 0
  op
  echo "follower $level $&v(follow_even) $&v(follow_odd)"
  alter iload_even dc = 1u
  alter iload_odd dc = 1u
  op
  echo "follower_loaded $level $&v(follow_even) $&v(follow_odd)"
  destroy all
end
alter iload_even dc = 0
alter iload_odd dc = 0

* SUB-STRING NODES 0 TO 8
* Node k is sub code k with code3 low; node 8 is sub code 0 with code3 high.
set node = 0
repeat 9
  if $node < 8
    let sub = $node
    let upper = 0
  else
    let sub = 0
    let upper = $supply
  end
  set rest = $&sub
  set bit = 0
  repeat 3
    let level = ($rest - 2 * floor($rest / 2)) * $supply
    alter vs$bit dc = $&level
    let next = floor($rest / 2)
    set rest = $&next
    let next = $bit + 1
    set bit = $&next
  end
  alter vs3 dc = $&upper
  op
  echo "sub $node $&v(sub_vth) $&v(sub_even) $&v(sub_odd) $&i(vsub_even)"
  destroy all
  let next = $node + 1
  set node = $&next
end

* COMPARATOR TRIP POINTS AT BOTH ENDS OF THE RANGE
foreach level 0.35 0.606
  alter vcomp_th dc = $level
  let low = $level - 0.005
  let high = $level + 0.005
  dc vcomp_in $&low $&high 0.0001
  write comparator_dc_{$level}.raw v(comp_in) v(comp_th) v(comp_tot)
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
