.subckt madstep_decap vdd vss
* THIN-OXIDE NFETS IN INVERSION
* The kit's model is quasi-static and shows no channel resistance, so L was set with the NQS
* charge model switched on. A longer channel damps the package ring, but every output edge
* passes through the same resistance, and at L 10 the four-channel bounce grew by a third.
XM0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=4 nf=100 $ thin oxide at 7.9 fF/um2, four times a MIM capacitor
XM1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=4 nf=100 $ n-type in the substrate, so no well resistance in series
XM2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=4 nf=100 $ L 4 leaves 0.5 Ohm of channel across the five
XM3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=4 nf=100 $ gate on vdd keeps the channel inverted at 1.62 V
XM4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=500 l=4 nf=100 $ five of 2000 um2 give 79 pF
.ends madstep_decap
