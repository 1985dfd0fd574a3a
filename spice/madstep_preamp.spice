.subckt madstep_preamp vdd vss vbp in vth out
* TAIL
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4 $ ten bias units, 100 uA

* INPUT PAIR
XM1 d1 vth tail vdd sky130_fd_pr__pfet_01v8_lvt w=290 l=0.35 nf=10 ad=42.05 as=50.46 pd=292.9 ps=351.5 $ threshold on the diode side; L = 0.35 keeps channel charge, and so the kick on vth, small
XM2 n1 in tail vdd sky130_fd_pr__pfet_01v8_lvt w=290 l=0.35 nf=10 ad=42.05 as=50.46 pd=292.9 ps=351.5 $ 100 um2, 1.5 mV pair sigma; wells on vdd keep VSG up at ff and 85 C

* MIRROR AND CLAMP
XM3 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ L = 3 lowers gm/ID to 11, so the mirror adds 0.45 mV of sigma; d1 stays under 0.64 V, which leaves the pair 0.11 V of VSD at ff and code 0
XM4 n1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRC n1 d1 vss sky130_fd_pr__res_high_po w=1.41 l=50.94 $ 12 kOhm clamp, 50 uA of imbalance moves n1 at most 0.6 V from d1

* SECOND STAGE
* The load current is copied from a replica of M5 whose gate sits on d1, so the
* stage trips at n1 = d1 at every corner and needs no margin of swing for it.
XM5 out n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ short L keeps Miller and gate charge off n1; 45 uA at tt
XM7 r d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ full-size replica, 0.6 mV of sigma against 0.8 mV at half size
XM8 r r vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ strong inversion, so its mismatch counts little against M5
XM6 out r vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
.ends madstep_preamp
