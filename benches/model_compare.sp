madstep model compare: input trip points of the model and the transistor channel
* The bench command adds the kit header, the cell netlists, ibias_current, the model's
* parameters (channel_model) and the compiled model ahead of this deck.
.include spice/madstep_channel.spice

.param code=0
.include benches/supply.inc
.include benches/code_pins.inc

* MODEL SUPPLY AND REFERENCES
* The model has its own references and bias source, so it loads them as the channel does.
Ibias_model vdd ibias_model {ibias_current}
Vrefl_model vrefl_model_src 0 0.35
Rrefl_model vrefl_model_src vrefl_model 20
Vrefh_model vrefh_model_src 0 0.606
Rrefh_model vrefh_model_src vrefh_model 20

* INPUT
Vin in_src 0 0.35
Rin in_src in 1k
Rin_model in_src in_model 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Xchannel vdd 0 ibias vrefl vrefh in code0 code1 code2 code3 code4 code5 code6 code7 en tot madstep_channel
Xload tot 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
Nmodel vdd 0 ibias_model vrefl_model vrefh_model in_model code0 code1 code2 code3 code4 code5 code6 code7 en tot_model channel_model
Xload_model tot_model 0 0 vdd vdd load_model sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply
let half = supply / 2
set half = $&half
foreach code 32 128 224 124 132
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
  let model_trip = @nmodel[trip]
  set model_trip = $&model_trip
  echo "compare_vth $code $&v(xchannel.vth) $&@nmodel[vth] $model_trip"

  * Coarse sweep for the channel's trip point, then a fine one over both trip points.
  let low = $model_trip - 0.016
  let high = $model_trip + 0.016
  dc vin $&low $&high 0.0005
  let coarse = -1
  meas dc coarse when v(tot)=$half rise=1
  echo "compare_coarse $code $&coarse"
  if coarse > 0
    let low = coarse - 0.0005
    let high = $model_trip + 0.0005
    if $model_trip < coarse
      let low = $model_trip - 0.0005
      let high = coarse + 0.0005
    end
    dc vin $&low $&high 0.00002
    write compare_{$code}.raw v(in) v(tot) v(in_model) v(tot_model)
  end
  destroy all
end
.endc
.end
