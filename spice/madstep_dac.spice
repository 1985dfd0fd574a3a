.subckt madstep_dac vdd vss vbp vrefh vrefl code0 code1 code2 code3 code4 code5 code6 code7 vth
* DECODERS
Xdecode_main vdd vss code3 code4 code5 code6 code7
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_decode_main
Xdecode_sub vdd vss code0 code1 code2 code3
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_decode_sub

* MAIN STRING
Xmain vdd vss vrefh vrefl bus_even bus_odd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_mainstring

* TAP FOLLOWERS
Xfollow_even vdd vss vbp bus_even top_even top_even vrefl madstep_ota5t
Xfollow_odd vdd vss vbp bus_odd top_odd top_odd vrefl madstep_ota5t

* SUB STRING
Xsub vdd vss vrefl top_even top_odd vth
+ ensub0 ensub1 ensub2 ensub3 ensub4 ensub5 ensub6 ensub7 ensub8
+ ensubb0 ensubb1 ensubb2 ensubb3 ensubb4 ensubb5 ensubb6 ensubb7 ensubb8
+ madstep_substring
.ends madstep_dac
