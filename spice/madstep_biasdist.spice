.subckt madstep_biasdist vdd vss ibias ibias0 ibias1 ibias2 ibias3
* INPUT MIRROR
XR0 ibias vgn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm; its 0.2 V holds MN0 and MN1 at about 0.28 V of VDS under their cascodes
XMN0 sn0 vgn vss vss sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 192 um2 at a gm/ID of 8 keeps this stage's copy sigma near 0.27 %
XMC0 vgn ibias sn0 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ cascode; only its VGS matters, and short L keeps it low
XMN1 sn1 vgn vss vss sky130_fd_pr__nfet_01v8 w=16 l=12 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 1:1 copy of MN0 at the same VDS
XMC1 vcp ibias sn1 vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ MC0's size, so sn1 sits level with sn0

* OUTPUT MIRROR
XR1 vbp vcp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ 21 kOhm, which leaves 0.35 to 0.39 V of VSD on every MP
XMP0 sp0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=12 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ lvt for headroom: vbp stays at 0.66 V at slow, so vcp (MC1's drain) sits 0.16 V above sn1
XMQ0 vbp vcp sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ the output cascodes' size, so sp0 sits level with sp1 to sp4
XMP1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=12 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ 480 um2 at a gm/ID of 6 gives each copy about 0.3 % of sigma against MP0
XMQ1 ibias0 vcp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ wide for a low VSG, so an output stays within 1 % up to 1.27 V at slow
XMP2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=12 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMQ2 ibias1 vcp sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMP3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=12 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMQ3 ibias2 vcp sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMP4 sp4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=12 ad=11.6 as=11.6 pd=81.16 ps=81.16
XMQ4 ibias3 vcp sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
.ends madstep_biasdist
