madstep substring: every node at vth, and the vth settling, the sub-string alone

* SUPPLY AND FOLLOWER OUTPUTS
* Two follower outputs one main tap apart, each through its closed-loop output
* resistance of 1.6 kOhm at tt.
Vdd vdd 0 {vdd}
Vrefl vrefl_src 0 0.35
Rrefl vrefl_src vrefl 20
Veven even_src 0 0.478
Reven even_src top_even 1.6k
Vodd odd_src 0 0.486
Rodd odd_src top_odd 1.6k

* NODE ENABLES
* Decoder outputs with node 0 selected. Each is a PWL so that the control section
* can set static levels for the operating points and then the step.
Vensub0 ensub0_src 0 PWL(0 {vdd} 1 {vdd})
Rensub0 ensub0_src ensub0 1k
Vensubb0 ensubb0_src 0 PWL(0 0 1 0)
Rensubb0 ensubb0_src ensubb0 1k
Vensub1 ensub1_src 0 PWL(0 0 1 0)
Rensub1 ensub1_src ensub1 1k
Vensubb1 ensubb1_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb1 ensubb1_src ensubb1 1k
Vensub2 ensub2_src 0 PWL(0 0 1 0)
Rensub2 ensub2_src ensub2 1k
Vensubb2 ensubb2_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb2 ensubb2_src ensubb2 1k
Vensub3 ensub3_src 0 PWL(0 0 1 0)
Rensub3 ensub3_src ensub3 1k
Vensubb3 ensubb3_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb3 ensubb3_src ensubb3 1k
Vensub4 ensub4_src 0 PWL(0 0 1 0)
Rensub4 ensub4_src ensub4 1k
Vensubb4 ensubb4_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb4 ensubb4_src ensubb4 1k
Vensub5 ensub5_src 0 PWL(0 0 1 0)
Rensub5 ensub5_src ensub5 1k
Vensubb5 ensubb5_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb5 ensubb5_src ensubb5 1k
Vensub6 ensub6_src 0 PWL(0 0 1 0)
Rensub6 ensub6_src ensub6 1k
Vensubb6 ensubb6_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb6 ensubb6_src ensubb6 1k
Vensub7 ensub7_src 0 PWL(0 0 1 0)
Rensub7 ensub7_src ensub7 1k
Vensubb7 ensubb7_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb7 ensubb7_src ensubb7 1k
Vensub8 ensub8_src 0 PWL(0 0 1 0)
Rensub8 ensub8_src ensub8 1k
Vensubb8 ensubb8_src 0 PWL(0 {vdd} 1 {vdd})
Rensubb8 ensubb8_src ensubb8 1k

* PREAMP INPUT
Cpreamp vth 0 0.17p $ threshold input of the preamp at tt

Xsub vdd 0 vrefl top_even top_odd vth
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_substring

.control
set num_threads=1
op
set supply = $&v(vdd)
echo "string_ends $&v(top_even) $&v(top_odd)"

* NODE SCAN
set node = 0
repeat 9
  alter @vensub{$node}[pwl] = [ 0 $supply 1 $supply ]
  alter @vensubb{$node}[pwl] = [ 0 0 1 0 ]
  op
  echo "node_level $node $&v(vth)"
  destroy all
  alter @vensub{$node}[pwl] = [ 0 0 1 0 ]
  alter @vensubb{$node}[pwl] = [ 0 $supply 1 $supply ]
  let next = $node + 1
  set node = $&next
end

* VTH STEP
* Node 0 hands over to node 4 at 100 ns, the node whose source resistance is
* the highest.
alter @vensub0[pwl] = [ 0 $supply 100n $supply 101n 0 ]
alter @vensubb0[pwl] = [ 0 0 100n 0 101n $supply ]
alter @vensub4[pwl] = [ 0 0 100n 0 101n $supply ]
alter @vensubb4[pwl] = [ 0 $supply 100n $supply 101n 0 ]
save v(vth)
tran 1n 2u
write substring.raw v(vth)
.endc
.end
