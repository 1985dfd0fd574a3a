.subckt madstep_ota5t vdd vss vbp inp inn out ref
* TAIL
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2 $ eight bias units, 80 uA; 150 mV above saturation at slow and code 255

* INPUT PAIR
XM1 d1 inp tail well sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 $ lvt for headroom at 0.606 V; 800 um2 for 0.54 mV pair sigma
XM2 out inn tail well sky130_fd_pr__pfet_01v8_lvt w=400 l=2 nf=20 ad=58 as=63.8 pd=405.8 ps=446.4 $ 40 uA near weak inversion; 1/gm sets the follower Ro and so the loading DNL

* PAIR WELL
XRW well vdd vss sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kOhm keeps the well at vdd for the DC body effect
XCW0 well tail sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 2 pF holds the well on the common source above 160 kHz, so vdd ripple no longer reaches the gates through the well
XCW1 well tail sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* MIRROR
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ lvt keeps d1 under the pair source at code 0 and fast; 96 um2 for matching
XM4 out d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ Vdsat under 0.2 V leaves room at out = 0.35 V

* BUS FILTER
XCb0 inp ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 4 pF on the tap bus to ref (vrefl), the threshold's own reference; it outweighs the bus's switch capacitance and the pair's drawn well and wiring, so supply ripple on the 16 kOhm bus is divided down
XCb1 inp ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCb2 inp ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCb3 inp ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* LOAD COMPENSATION
XCc0 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 $ 6 pF in all puts the unity-gain frequency well under the mirror pole and holds vss ripple at 50 MHz; returned to ref (vrefl), the threshold's own reference, so vss ripple does not reach the output
XCc1 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCc2 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCc3 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCc4 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
XCc5 out ref sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends madstep_ota5t
