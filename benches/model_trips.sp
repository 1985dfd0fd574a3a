madstep model trips: input trip points of the model
* The bench command adds the kit header, the cell netlists, ibias_current, the model's
* parameters (channel_model) and the compiled model ahead of this deck.

.param code=0
.include benches/supply.inc
.include benches/code_pins.inc

* INPUT
Vin in_src 0 0.35
Rin in_src in 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Nmodel vdd 0 ibias vrefl vrefh in code0 code1 code2 code3 code4 code5 code6 code7 en tot channel_model
Xload tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
foreach code 32 128 224 122 124 130 132 137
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
  let trip = @nmodel[trip]
  echo "model_vth $code $&@nmodel[vth] $&trip"
  let low = trip - 0.0003
  let high = trip + 0.0003
  dc vin $&low $&high 0.00002
  write model_{$code}.raw v(in) v(tot)
  destroy all
end
.endc
.end
