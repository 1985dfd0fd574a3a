madstep dac_scan: threshold at every code, loaded by the preamp
.include spice/madstep_channel.spice

.param code=0
.include benches/supply.inc
.include benches/code_pins.inc

* INPUT AT THE BASELINE
Vin in_src 0 0.35
Rin in_src in 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Xchannel vdd 0 ibias vrefl vrefh in code0 code1 code2 code3 code4 code5 code6 code7 en tot madstep_channel
Xload tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

* TAIL REPLICA
* One tail unit (10/1) set to each tail's gate and drain voltages after the operating point. Its
* VSD and VDSAT are read by a name that does not depend on how the tails are drawn.
Vrep_gate rep_gate 0 0
Vrep_drain rep_drain 0 0
Xrep rep_drain rep_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1

.control
set num_threads=1
op
set supply = $&v(vdd)
set code = 0
repeat 256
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
  echo "dac_level $code $&v(xchannel.vth)"
  destroy all
  let next = $code + 1
  set code = $&next
end
alter vin dc = 0.626
op
set gate = $&v(xchannel.vbp)
set tail_even = $&v(xchannel.xdac.xfollow_even.tail)
set tail_odd = $&v(xchannel.xdac.xfollow_odd.tail)
set tail_preamp = $&v(xchannel.xcomparator.xpreamp.tail)
alter vrep_gate dc = $gate
foreach drain $tail_even $tail_odd $tail_preamp
  alter vrep_drain dc = $drain
  op
  echo "headroom $&@m.xrep.msky130_fd_pr__pfet_01v8[vds] $&@m.xrep.msky130_fd_pr__pfet_01v8[vdsat]"
end
.endc
.end
