madstep ota5t: follower offset at both ends of the threshold range, the follower alone

* SUPPLY AND BIAS
* The bias block's unit diode takes an ideal 10 uA, as it does from ibias in the channel.
Vdd vdd 0 {vdd}
Ibias vbp 0 10u
XMB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* BUS AND REFERENCE
* The tap bus reaches the input through the string's worst source resistance, and ref is
* vrefl through its 20 Ohm.
Vin in_src 0 0.35
Rin in_src inp 16k
Vrefl vrefl_src 0 0.35
Rrefl vrefl_src ref 20

* SUB-STRING LOAD
* 8 x 25 kOhm to the other follower, one main tap (8 mV) higher.
Vfar far_src 0 0.358
Rfar far_src out 200k

Xota vdd 0 vbp inp out out ref madstep_ota5t

.control
set num_threads=1
foreach level 0.35 0.606
  alter vin dc = $level
  let far = $level + 0.008
  alter vfar dc = $&far
  op
  let offset = v(out) - v(in_src)
  echo "follower_offset $level $&offset"
  destroy all
end
.endc
.end
