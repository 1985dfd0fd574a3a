.subckt madstep_biasdist vdd vss ibias ibias0 ibias1 ibias2 ibias3
* INPUT DIODE
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 $ first cut
XMN1 vbd ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
* CHANNEL COPIES
XMP0 vbd vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
XMP1 ibias0 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
XMP2 ibias1 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
XMP3 ibias2 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
XMP4 ibias3 vbd vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4
.ends madstep_biasdist
