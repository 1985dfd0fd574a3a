madstep bias: the 10 uA reference copied through vbp into one tail unit

Vdd vdd 0 {vdd}
Iref vdd ibias 10u

Xbias vdd 0 ibias vbp madstep_bias

* TAIL UNIT
* One 20/1 unit as the tails use it, its drain held at 1.0 V, where the common
* source of a PMOS pair sits at tt with its gates at the mid-range threshold.
XMC tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Vtail tail 0 1.0

.control
set num_threads=1
op
let copy = i(vtail)
echo "copy_current $&copy"
echo "bias_levels $&v(ibias) $&v(vbp)"
.endc
.end
