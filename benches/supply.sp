madstep supply: input-referred threshold ripple from vdd and vss at codes 128 and 132
.include spice/madstep_channel.spice

.param code=0
.include benches/supply.inc
.include benches/code_pins.inc

* RIPPLE SOURCES
* The channel's vss is a rail of its own, so that a ripple on it moves the
* substrate and every NMOS source against the bench's ground. The input and
* both references stay on the bench's ground.
Vss vss 0 dc 0 ac 0

* INPUT
* A second source in series carries the last digits of the trip point, because
* the control language passes numbers on with six digits.
Vin in_coarse 0 dc 0.478 ac 0
Vfine in_src in_coarse dc 0
Rin in_src in 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Xchannel vdd vss ibias vrefl vrefh in code0 code1 code2 code3 code4 code5 code6 code7 en tot madstep_channel
Xload tot vss vss vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
* code 128 ends on the even follower alone, code 132 on sub node 4, the highest vth source resistance
foreach code 128 132
  set rest = $code
  set bit = 0
  repeat 8
    let level = ($rest - 2 * floor($rest / 2)) * $supply
    alter vc$bit dc = $&level
    let next = floor($rest / 2)
    set rest = $&next
    let next = $bit + 1
    set bit = $&next
  end
  alter vin dc = 0.35
  op
  let vth = v(xchannel.vth)
  set vth = $&vth

  * Trip point by three sweeps, each centred on the last. The AC runs read the
  * output stage's first inverter, which is linear over about a millivolt there,
  * while tot swings rail to rail within a microvolt. Ripple that enters after
  * that inverter is divided by its gain and the preamp's.
  let low = $vth - 0.012
  let high = $vth + 0.012
  dc vin $&low $&high 0.001
  meas dc coarse when v(xchannel.xcomparator.xoutput.x1)=$half fall=1
  let low = coarse - 0.0015
  let high = coarse + 0.0015
  dc vin $&low $&high 0.00005
  meas dc fine when v(xchannel.xcomparator.xoutput.x1)=$half fall=1
  let low = fine - 0.00003
  let high = fine + 0.00003
  dc vin $&low $&high 0.000001
  meas dc trip when v(xchannel.xcomparator.xoutput.x1)=$half fall=1
  let head = floor(trip * 1e4) / 1e4
  let tail = trip - head
  set head = $&head
  set tail = $&tail
  alter vin dc = $head
  alter vfine dc = $tail
  op
  let out = v(xchannel.xcomparator.xoutput.x1)
  echo "supply_trip $code $head $tail"
  echo "supply_out $code $&out"

  alter vin acmag = 1
  ac dec 20 100k 100meg
  write supply_{$code}_in.raw v(xchannel.xcomparator.xoutput.x1) v(xchannel.vth)
  destroy all
  alter vin acmag = 0
  alter vdd acmag = 1
  ac dec 20 100k 100meg
  write supply_{$code}_vdd.raw v(xchannel.xcomparator.xoutput.x1) v(xchannel.vth)
  destroy all
  alter vdd acmag = 0
  alter vss acmag = 1
  ac dec 20 100k 100meg
  write supply_{$code}_vss.raw v(xchannel.xcomparator.xoutput.x1) v(xchannel.vth)
  destroy all
  alter vss acmag = 0
  alter vfine dc = 0
end
.endc
.end
