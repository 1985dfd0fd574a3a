.subckt madstep_bias vdd vss ibias vbp
* REFERENCE DIODE
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ long L to cut CLM error between diode and mirror
XMN1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 copy of the ibias diode

* PMOS UNIT DIODE
XMP0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ unit of every tail, 10 uA; wide for a low saturation voltage
.ends madstep_bias
