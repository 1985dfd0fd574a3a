.subckt madstep_decap vdd vss
XM0 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM1 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM2 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM3 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM4 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM5 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM6 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM7 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM8 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM9 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM10 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM11 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM12 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
XM13 vss vdd vss vss sky130_fd_pr__nfet_01v8 w=70 l=10 nf=14
.ends madstep_decap
