madstep mainstring: every tap through its bus, and the bus settling, the string alone

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vrefl vrefl_src 0 0.35
Rrefl vrefl_src vrefl 20
Vrefh vrefh_src 0 0.606
Rrefh vrefh_src vrefh 20

* TAP ENABLES
* Decoder outputs with tap 0 selected. Each is a PWL so that the control section
* can set static levels for the operating points and then the step.
Ven0 en0_src 0 PWL(0 {vdd} 1 {vdd})
Ren0 en0_src en0 1k
Venb0 enb0_src 0 PWL(0 0 1 0)
Renb0 enb0_src enb0 1k
Ven1 en1_src 0 PWL(0 0 1 0)
Ren1 en1_src en1 1k
Venb1 enb1_src 0 PWL(0 {vdd} 1 {vdd})
Renb1 enb1_src enb1 1k
Ven2 en2_src 0 PWL(0 0 1 0)
Ren2 en2_src en2 1k
Venb2 enb2_src 0 PWL(0 {vdd} 1 {vdd})
Renb2 enb2_src enb2 1k
Ven3 en3_src 0 PWL(0 0 1 0)
Ren3 en3_src en3 1k
Venb3 enb3_src 0 PWL(0 {vdd} 1 {vdd})
Renb3 enb3_src enb3 1k
Ven4 en4_src 0 PWL(0 0 1 0)
Ren4 en4_src en4 1k
Venb4 enb4_src 0 PWL(0 {vdd} 1 {vdd})
Renb4 enb4_src enb4 1k
Ven5 en5_src 0 PWL(0 0 1 0)
Ren5 en5_src en5 1k
Venb5 enb5_src 0 PWL(0 {vdd} 1 {vdd})
Renb5 enb5_src enb5 1k
Ven6 en6_src 0 PWL(0 0 1 0)
Ren6 en6_src en6 1k
Venb6 enb6_src 0 PWL(0 {vdd} 1 {vdd})
Renb6 enb6_src enb6 1k
Ven7 en7_src 0 PWL(0 0 1 0)
Ren7 en7_src en7 1k
Venb7 enb7_src 0 PWL(0 {vdd} 1 {vdd})
Renb7 enb7_src enb7 1k
Ven8 en8_src 0 PWL(0 0 1 0)
Ren8 en8_src en8 1k
Venb8 enb8_src 0 PWL(0 {vdd} 1 {vdd})
Renb8 enb8_src enb8 1k
Ven9 en9_src 0 PWL(0 0 1 0)
Ren9 en9_src en9 1k
Venb9 enb9_src 0 PWL(0 {vdd} 1 {vdd})
Renb9 enb9_src enb9 1k
Ven10 en10_src 0 PWL(0 0 1 0)
Ren10 en10_src en10 1k
Venb10 enb10_src 0 PWL(0 {vdd} 1 {vdd})
Renb10 enb10_src enb10 1k
Ven11 en11_src 0 PWL(0 0 1 0)
Ren11 en11_src en11 1k
Venb11 enb11_src 0 PWL(0 {vdd} 1 {vdd})
Renb11 enb11_src enb11 1k
Ven12 en12_src 0 PWL(0 0 1 0)
Ren12 en12_src en12 1k
Venb12 enb12_src 0 PWL(0 {vdd} 1 {vdd})
Renb12 enb12_src enb12 1k
Ven13 en13_src 0 PWL(0 0 1 0)
Ren13 en13_src en13 1k
Venb13 enb13_src 0 PWL(0 {vdd} 1 {vdd})
Renb13 enb13_src enb13 1k
Ven14 en14_src 0 PWL(0 0 1 0)
Ren14 en14_src en14 1k
Venb14 enb14_src 0 PWL(0 {vdd} 1 {vdd})
Renb14 enb14_src enb14 1k
Ven15 en15_src 0 PWL(0 0 1 0)
Ren15 en15_src en15 1k
Venb15 enb15_src 0 PWL(0 {vdd} 1 {vdd})
Renb15 enb15_src enb15 1k
Ven16 en16_src 0 PWL(0 0 1 0)
Ren16 en16_src en16 1k
Venb16 enb16_src 0 PWL(0 {vdd} 1 {vdd})
Renb16 enb16_src enb16 1k
Ven17 en17_src 0 PWL(0 0 1 0)
Ren17 en17_src en17 1k
Venb17 enb17_src 0 PWL(0 {vdd} 1 {vdd})
Renb17 enb17_src enb17 1k
Ven18 en18_src 0 PWL(0 0 1 0)
Ren18 en18_src en18 1k
Venb18 enb18_src 0 PWL(0 {vdd} 1 {vdd})
Renb18 enb18_src enb18 1k
Ven19 en19_src 0 PWL(0 0 1 0)
Ren19 en19_src en19 1k
Venb19 enb19_src 0 PWL(0 {vdd} 1 {vdd})
Renb19 enb19_src enb19 1k
Ven20 en20_src 0 PWL(0 0 1 0)
Ren20 en20_src en20 1k
Venb20 enb20_src 0 PWL(0 {vdd} 1 {vdd})
Renb20 enb20_src enb20 1k
Ven21 en21_src 0 PWL(0 0 1 0)
Ren21 en21_src en21 1k
Venb21 enb21_src 0 PWL(0 {vdd} 1 {vdd})
Renb21 enb21_src enb21 1k
Ven22 en22_src 0 PWL(0 0 1 0)
Ren22 en22_src en22 1k
Venb22 enb22_src 0 PWL(0 {vdd} 1 {vdd})
Renb22 enb22_src enb22 1k
Ven23 en23_src 0 PWL(0 0 1 0)
Ren23 en23_src en23 1k
Venb23 enb23_src 0 PWL(0 {vdd} 1 {vdd})
Renb23 enb23_src enb23 1k
Ven24 en24_src 0 PWL(0 0 1 0)
Ren24 en24_src en24 1k
Venb24 enb24_src 0 PWL(0 {vdd} 1 {vdd})
Renb24 enb24_src enb24 1k
Ven25 en25_src 0 PWL(0 0 1 0)
Ren25 en25_src en25 1k
Venb25 enb25_src 0 PWL(0 {vdd} 1 {vdd})
Renb25 enb25_src enb25 1k
Ven26 en26_src 0 PWL(0 0 1 0)
Ren26 en26_src en26 1k
Venb26 enb26_src 0 PWL(0 {vdd} 1 {vdd})
Renb26 enb26_src enb26 1k
Ven27 en27_src 0 PWL(0 0 1 0)
Ren27 en27_src en27 1k
Venb27 enb27_src 0 PWL(0 {vdd} 1 {vdd})
Renb27 enb27_src enb27 1k
Ven28 en28_src 0 PWL(0 0 1 0)
Ren28 en28_src en28 1k
Venb28 enb28_src 0 PWL(0 {vdd} 1 {vdd})
Renb28 enb28_src enb28 1k
Ven29 en29_src 0 PWL(0 0 1 0)
Ren29 en29_src en29 1k
Venb29 enb29_src 0 PWL(0 {vdd} 1 {vdd})
Renb29 enb29_src enb29 1k
Ven30 en30_src 0 PWL(0 0 1 0)
Ren30 en30_src en30 1k
Venb30 enb30_src 0 PWL(0 {vdd} 1 {vdd})
Renb30 enb30_src enb30 1k
Ven31 en31_src 0 PWL(0 0 1 0)
Ren31 en31_src en31 1k
Venb31 enb31_src 0 PWL(0 {vdd} 1 {vdd})
Renb31 enb31_src enb31 1k
Ven32 en32_src 0 PWL(0 0 1 0)
Ren32 en32_src en32 1k
Venb32 enb32_src 0 PWL(0 {vdd} 1 {vdd})
Renb32 enb32_src enb32 1k

* FOLLOWER INPUTS
Cfollow_even bus_even 0 1.15p $ follower input, 1.09 to 1.15 pF over the string range at tt
Cfollow_odd bus_odd 0 1.15p

Xmain vdd 0 vrefh vrefl bus_even bus_odd
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 en31 en32
+ enb0 enb1 enb2 enb3 enb4 enb5 enb6 enb7 enb8 enb9 enb10 enb11 enb12 enb13 enb14 enb15 enb16 enb17 enb18 enb19 enb20 enb21 enb22 enb23 enb24 enb25 enb26 enb27 enb28 enb29 enb30 enb31 enb32
+ madstep_mainstring

.control
set num_threads=1
op
set supply = $&v(vdd)
echo "string_ends $&v(vrefl) $&v(vrefh)"

* TAP SCAN
* Tap t alone is selected and read on its own bus, even taps on bus_even.
set tap = 0
repeat 33
  alter @ven{$tap}[pwl] = [ 0 $supply 1 $supply ]
  alter @venb{$tap}[pwl] = [ 0 0 1 0 ]
  op
  let parity = $tap - 2 * floor($tap / 2)
  if parity = 0
    echo "tap_level $tap $&v(bus_even)"
  else
    echo "tap_level $tap $&v(bus_odd)"
  end
  destroy all
  alter @ven{$tap}[pwl] = [ 0 0 1 0 ]
  alter @venb{$tap}[pwl] = [ 0 $supply 1 $supply ]
  let next = $tap + 1
  set tap = $&next
end

* BUS STEP
* Taps 0 and 1 hand over to 16 and 17 at 100 ns, the mid-string taps whose
* source resistance is the highest.
alter @ven0[pwl] = [ 0 $supply 100n $supply 101n 0 ]
alter @venb0[pwl] = [ 0 0 100n 0 101n $supply ]
alter @ven1[pwl] = [ 0 $supply 100n $supply 101n 0 ]
alter @venb1[pwl] = [ 0 0 100n 0 101n $supply ]
alter @ven16[pwl] = [ 0 0 100n 0 101n $supply ]
alter @venb16[pwl] = [ 0 $supply 100n $supply 101n 0 ]
alter @ven17[pwl] = [ 0 0 100n 0 101n $supply ]
alter @venb17[pwl] = [ 0 $supply 100n $supply 101n 0 ]
save v(bus_even) v(bus_odd)
tran 0.2n 600n
write mainstring.raw v(bus_even) v(bus_odd)
.endc
.end
