madstep biasdist: the 10 uA input copied into four channel ibias diodes

Vdd vdd 0 {vdd}
* The input has a source of its own, so the supply carries only the block's branches and the four copies.
Iref 0 ibias 10u

Xdist vdd 0 ibias out0 out1 out2 out3 madstep_biasdist

* CHANNEL DIODES
* The input diode of madstep_bias on each output, behind a 0 V sense source.
Vsense0 out0 diode0 0
Vsense1 out1 diode1 0
Vsense2 out2 diode2 0
Vsense3 out3 diode3 0
XMD0 diode0 diode0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD1 diode1 diode1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD2 diode2 diode2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMD3 diode3 diode3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

.control
set num_threads=1
op
echo "copy_currents $&i(vsense0) $&i(vsense1) $&i(vsense2) $&i(vsense3)"
echo "supply $&v(vdd) $&i(vdd)"
echo "levels $&v(ibias) $&v(diode0)"
.endc
.end
