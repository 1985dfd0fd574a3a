madstep stability: loop gain of each tap follower with its real load
.include spice/madstep_comparator.spice

.param code=0
.include benches/supply.inc
.include benches/code_pins.inc

* INPUT AT THE BASELINE
Vin in_src 0 0.35
Rin in_src in 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* DAC WITH OPEN FOLLOWER LOOPS
* The wiring of madstep_dac, with a probe between each follower output and its
* inverting input. The input pair's gate capacitance is large, so the loop gain
* comes from a voltage and a current injection together (Middlebrook).
Xbias vdd 0 ibias vbp madstep_bias
Xdecode_main vdd 0 code3 code4 code5 code6 code7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_decode_main
Xdecode_sub vdd 0 code0 code1 code2 code3
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_decode_sub
Xmain vdd 0 vrefh vrefl bus_even bus_odd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_mainstring
Xfollow_even vdd 0 vbp bus_even loop_even top_even vrefl madstep_ota5t
Xfollow_odd vdd 0 vbp bus_odd loop_odd top_odd vrefl madstep_ota5t
Vprobe_even loop_even top_even dc 0 ac 0
Vprobe_odd loop_odd top_odd dc 0 ac 0
Iprobe_even 0 loop_even dc 0 ac 0
Iprobe_odd 0 loop_odd dc 0 ac 0
Xsub vdd 0 vrefl top_even top_odd vth
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_substring
Xcomparator vdd 0 vbp in vth en tot madstep_comparator
Xload tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
* codes 0 and 8 put the hold capacitor on one follower, 4 puts it mid-string
foreach code 0 4 8 255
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
  foreach side even odd
    alter vprobe_$side acmag = 1
    ac dec 20 1k 10g
    write stability_{$code}_{$side}_v.raw v(top_$side) v(loop_$side)
    destroy all
    alter vprobe_$side acmag = 0
    alter iprobe_$side acmag = 1
    ac dec 20 1k 10g
    write stability_{$code}_{$side}_i.raw i(vprobe_$side)
    destroy all
    alter iprobe_$side acmag = 0
  end
end
.endc
.end
