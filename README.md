# madstep

madstep is the programmable-threshold time-over-threshold discriminator of one drift-tube readout channel, in SKY130 at 1.8 V. The shaper output (baseline 0.35 V, 8 mV/fC, 15 ns peaking) is compared with a threshold from an 8-bit two-stage resistor-string DAC whose bottom is the shaper baseline, so code N sets a threshold N mV above the baseline. The output `tot` is high while the input is above the threshold and `en` is high. Its rising edge carries the arrival time and its width the charge.

```
 vrefh --+ main string 32 x 2 kOhm      even taps -> bus_even -> follower --+
         | 33 complementary switches                                      |  sub-string 8 x 25 kOhm
 vrefl --+ (= shaper baseline)          odd taps  -> bus_odd  -> follower --+  9 node switches --> vth (2 pF to vrefl)
 code[7:3] -> decode_main -> 33 tap enables
 code[3:0] -> decode_sub  -> 9 node enables (orientation follows code[3])
 in (1 kOhm shaper output) -> preamp (lvt PMOS pair, clamped first stage, second stage) -> output stage -> tot
 vth ---------------------> preamp threshold input                         en -----------^
 ibias (10 uA) -> bias -> vbp to both followers and both preamp stages
 clk, rst_n, load, code_in, en_in -> madstep_ctrl (sky130_fd_sc_hd) -> code[7:0], en
```

The DAC uses leap-frog decoding. Main code M selects taps M and M+1, which sit on different buses, so a major step keeps the shared tap on its follower and moves only the other one. The sub code selects node S for even M and node 8-S for odd M. With follower offsets a and b every step is 1 mV +- (a-b)/8, the major ones included.

## Ports of madstep_channel

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| ibias | input | 10 uA into the pin | reference current |
| vrefl | input | 0.35 V | string bottom, the shaper baseline |
| vrefh | input | 0.606 V | string top, vrefl + 256 mV |
| in | input | vrefl + 8 mV/fC pulse | shaper output |
| code0 to code7 | input | CMOS, static | threshold, 1 mV per LSB above vrefl |
| en | input | CMOS | low holds tot low |
| tot | output | CMOS | high while in is above the threshold and en is high |

## Results

The figures below come from `signoff run signoff/madstep.toml` of 2026-12-24 (SIGNOFF PASS, the CI run of a clean clone), which gave every analog figure of the run of 2026-12-23 to the digit. In that run every analog leaf block (both strings, the two followers, the preamp, the output stage and the bias block) is extracted from its drawn layout (Magic, capacitance only). Only the decoders and the hd inverter that stands in for the TDC input are simulated from their SPICE netlists, as signoff notes. It covers the tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C) corners, with 30 fixed-seed mismatch samples at tt drawn on the extracted devices. The worst corner is named. signoff words each row as "met on the schematic", because the decoders are not drawn.

| Row | Limit | Result | Worst at | Source | Status |
|---|---|---|---|---|---|
| DNL, every corner | 0.5 LSB | 0.136 LSB | fast | extracted blocks | met |
| DNL, 30 mismatch samples | 0.75 LSB | 0.469 LSB | tt sample 9 | extracted blocks | met |
| Offset sigma at code 128, untrimmed | 3 mV (1.5 stretch) | 1.73 mV | tt | extracted blocks | met; stretch missed |
| Delay at 20 mV overdrive, codes 25 and 230 | 6 ns (3 stretch) | 4.18 ns | slow | extracted blocks | met; stretch missed |
| Settling to 0.5 LSB | 2 us | 1.43 us | slow | extracted blocks | met |
| Pulses for 5 fC at a 25 mV threshold | exactly 1 | 1 | every corner | extracted blocks | met |
| ToT monotonic from 5 to 50 fC | yes | yes | every corner | extracted blocks | met |
| ToT span from 5 to 50 fC | 6 ns | 23.2 ns | fast | extracted blocks | met |
| Pulse train correct (9 pulses, the last masked by en) | all | 9 of 9 | every corner | extracted blocks | met |
| Power at tt, 27 C | 1.0 mW | 0.664 mW | tt | extracted blocks | met |
| Follower phase margin | 60 degrees | 79.6 degrees | fast | extracted blocks | met |
| Tail headroom at code 255 (project row) | 100 mV | 152 mV | slow | extracted blocks | met |
| Decoder errors over 256 codes (project row) | 0 | 0 | every corner | schematic decoders | met |
| Rise of vth where a pulse peaking 20 mV over it crosses it, code 231 to 232 (project row) | 0.5 to 1.5 mV | 0.535 mV | fast | extracted blocks | met |
| Delay of a shaper pulse from the baseline, codes 231, 232, 252 (project row) | 6 ns | 4.05 ns | slow | extracted blocks | met |
| Threshold ripple for 10 mV on vdd or vss at 1, 10, 50 MHz, codes 128 and 132 (project row) | 1 mV | 0.922 mV | fast | extracted blocks | met |
| Model against transistors, codes 32, 128, 224 | 1 mV | 0.199 mV | fast | model and extracted blocks | met |
| Model against transistors, codes 122, 124, 130, 132, 137 (project row) | 1 mV | 0.196 mV | fast | model and extracted blocks | met |
| Logic testbench mismatches, channel (256 codes) and array (2730 frames) | 0 | 0 | | RTL | met |
| Unknown outputs after reset | 0 | 0 | | RTL | met |
| Routing and electrical violations of the logic | 0 | 0 | | routed logic | met |
| Setup slack at ss and ff with a 5 % derate | 0 ns | 5.709 ns | slow | routed logic | met |
| Hold slack at ss and ff with a 5 % derate | 0 ns | 0.119 ns | fast | routed logic | met |

The smallest pulse that fires rises by less than 0.5 mV from code 231 to 232 at fast and sf, failing this band, and by more than 1.5 mV from 232 to 233 there, because the preamp's kick on vth is larger one sub-string node away from a follower.

The ToT rows run at the code whose threshold lies nearest 25 mV, which the tot bench finds by operating points: code 22 at tt (24.9 mV) and slow (25.5 mV), and code 23 at fast (25.2 mV).

Of the 1.73 mV offset sigma, the comparator gives 1.75 mV and the DAC 0.63 mV in the same 30 samples (sample sigmas, which need not add in quadrature). The previous run, with only the strings extracted, gave 2.07 mV. The drawn pair and mirror are split into two-finger units that draw their mismatch apart, so the 30 fixed seeds fall on other values, and the change is within the scatter of a 30-sample sigma. The 1.5 mV stretch goal stays unmet after the three attempts recorded in `doc/failures.md`.

The delay was 2.78 ns at slow with the preamp from its schematic. The drawn preamp adds 69 fF on its first-stage node, 147 fF on its tail and 17 fF on its output, so the 3 ns stretch goal is now missed and listed in `signoff/pending` (`doc/failures.md`).

### Supply rejection

The threshold is referred to vrefl wherever it is held. The followers' 6 pF load capacitors and a 4 pF capacitor on each tap bus return to vrefl, and the follower pair's well is held at vdd through 500 kOhm and tied to its common source by 2 pF, so a supply ripple above a few hundred kHz no longer reaches the gates through the well. The supply bench puts 10 mV on vdd, and then on vss, at 1, 10 and 50 MHz, with the input and both references on the bench's ground, and refers the ripple at the comparator's trip point to its input. The figures are from the same run (supply, extracted blocks).

| Corner | Worst ripple | Worst case | vdd at 10 MHz, code 128 | vss at 10 MHz, code 128 |
|---|---|---|---|---|
| tt | 0.826 mV | vss, 50 MHz, code 132 | 0.196 mV | 0.677 mV |
| slow | 0.769 mV | vss, 50 MHz, code 132 | 0.252 mV | 0.595 mV |
| fast | 0.922 mV | vss, 50 MHz, code 132 | 0.193 mV | 0.749 mV |

With the followers drawn, the pair's n-well brings 375 fF to the substrate, and with the earlier 2 pF bus filter and 3 pF load the worst figure was 1.275 mV at fast. The strings' guard rings and strapped taps tie the substrate to vss, which Magic's extraction merges with vss, so no bench drives the substrate on its own.

### Threshold accuracy

No row binds the absolute threshold, but it sets the code that gives a wanted threshold. The figures are from the same run (dac_scan, extracted blocks).

| Corner | Zero error | LSB | Span error |
|---|---|---|---|
| tt | +3.37 mV | 0.9828 mV | -1.72 % |
| slow | +3.94 mV | 0.9830 mV | -1.70 % |
| fast | +2.82 mV | 0.9822 mV | -1.78 % |

Both come from the tap followers' DC loop gain of about 60, as `doc/failures.md` explains. Cascoded followers cut them to +0.32 mV and -0.20 % at tt in a scratch run, but every operating point of the channel then needed gmin stepping, which made a dac_scan corner take 4.5 minutes, and the phase margin fell to 43 degrees at fast. The three attempts are in `doc/failures.md`, and both goals stay in `signoff/pending`.

### Drawn cells

Every analog leaf block of the channel and of the array is drawn from the kit's unit devices (Magic's device generators, `layout/units.tcl`). `layout/draw_dac.py` draws the main string and the sub-string, and `layout/draw_blocks.py` the follower OTA, the preamp, the output stage, the bias block, the array's bias distribution and its decoupling with the same sheet, cut stacks and helpers. Only the decoders, which are built of the kit's standard cells, and the hd inverter that stands in for the TDC input are simulated from their SPICE netlists. Each drawn cell has a configuration of its own with DRC in KLayout and Magic, LVS, capacitance extraction, a LEF check and one row of the cell alone, simulated on its extraction. The figures come from `signoff run signoff/madstep_CELL.toml` of 2026-12-23 (2026-12-24 for the bias distribution and the decoupling), each SIGNOFF PASS, on the extracted cells.

| Cell | Size | Wiring | Row | Limit | Result |
|---|---|---|---|---|---|
| madstep_mainstring | 89.8 x 55.2 um (4956 um2) | 316 fF | worst tap error | 0.1 LSB | 0.002 LSB (slow) |
| madstep_substring | 63.5 x 123.7 um (7858 um2) | 317 fF | worst node error | 0.1 LSB | 0.001 LSB (tt) |
| madstep_ota5t | 181.6 x 150.0 um (27234 um2) | 2201 fF | follower output less input at 0.35 and 0.606 V | 5 mV | 3.857 mV (slow) |
| madstep_preamp | 62.7 x 72.2 um (4524 um2) | 504 fF | systematic trip offset | -3 to 3 mV | 1.962 mV (slow) |
| madstep_output | 13.3 x 12.9 um (171 um2) | 27 fF | edge of tot into 25 fF | 0.5 ns | 0.145 ns (slow) |
| madstep_bias | 22.7 x 22.8 um (517 um2) | 38 fF | tail unit current against ibias | -5 to 5 % | -4.24 % (slow) |
| madstep_biasdist | 164.5 x 69.7 um (11458 um2) | 1263 fF | copy error of each output into a channel's ibias diode, and own power | -2 to 2 %, 40 uW | +0.187 % (fast), 19.8 uW (fast) |
| madstep_decap | 109.6 x 119.6 um (13108 um2) | 883 fF | capacitance from vdd to vss at 1 MHz | at least 75 pF | 79.98 pF (slow) |

Layout choices:

- Every input pair is interleaved ABBA with a dummy unit at each end, and its mirror is interleaved the same way on the same axis, with the tail units beside the pair. The bias block interleaves its copy with the ibias diode. The bias distribution's input mirror is placed DABBAD, and its five PMOS mirror devices take two columns each, symmetric about the centre (D 4 3 2 1 0 0 1 2 3 4 D), so all five share one centroid. Each cascode is stacked on its own mirror unit.
- The decoupling is 500 one-finger units of w=5, l=4 on a regular pitch, in pairs of rows about a gate bar on vdd, with a p-tap line between every pair.
- Each cell has a p-tap guard ring, every n-well its own n-tap ties, and vdd and vss rails. The follower's pair sits in its own n-well on `well`.
- The follower's twelve MIM units (two on the well, four on the tap bus, six on the output) sit in a 6 x 4 array whose end columns and free places are dummies with both plates on ref, and a metal 5 sheet on ref covers the array. The sub-string's hold capacitor is covered by a metal 5 shield on vrefl. The preamp's clamp lies between two dummy bodies on vss.
- The strings' switch-row taps are strapped on metal 1 at every contact and joined to the guard ring. vth and the tap buses run above the switch row, clear of the gate lines.
- Every port is a pin shape at the cell edge, and `make layout` writes a LEF of each cell with Magic, with every other shape as obstruction (`build/lef/`, not committed).

No layout slip was found that LVS passes and that moves a row of the four new cells. A dummy joined into a pair, a mirror or the clamp changes a device size, which LVS compares, and the rows of these cells are DC or single-edge figures that a reordered ABBA or a swapped source and drain does not move. The main string keeps its planted fault (`tests/faults/dummy_in_string.patch`), since resistor bodies are not compared.

![main string](doc/madstep_mainstring.png)

![sub-string](doc/madstep_substring.png)

![follower OTA](doc/madstep_ota5t.png)

![preamp](doc/madstep_preamp.png)

![output stage](doc/madstep_output.png)

![bias](doc/madstep_bias.png)

![bias distribution](doc/madstep_biasdist.png)

![decoupling](doc/madstep_decap.png)

The pictures are rendered from the GDS by `layout/render.py` (`make pictures`).

### Crossings

Each block's shortest bench was also run once at ten crossed corners outside CI (ss and ff against both supply and temperature ends, the passives against the transistors, sf, fs, and ibias at 8 and 12 uA), with every analog block extracted (`signoff run crossings/crossings.toml`, 2026-12-23, SIGNOFF FAIL). Two rows were missed at one crossing each: pulse_step gave 0.493 mV at sf (limit 0.5 mV), and supply_ripple 1.044 mV at ff, 1.62 V and 85 C (limit 1 mV). Both are listed in `signoff/pending`. Every other row held. `doc/crossings.md` has the corners, the results and the causes.

### Model

`model/madstep_channel.va` is a Verilog-A model of the whole channel for OpenVAF, compiled by `make model`. It computes the main string's taps with their errors, both followers' offsets, gains and output resistances with the sub-string current between them, the sub-string node in its orientation, and the comparator's offset. Its output is a tanh of the overdrive followed by three first-order lags for the delay, because OpenVAF compiles continuous-time Verilog-A only. The bench `model` simulates each block alone at the corner (the main string and the sub-string with their decoders, the two followers at 0.35 and 0.606 V, and the comparator at the same two levels with a 20 mV overdrive), writes the model's parameters, and compares the input trip points of the model and the transistor channel at codes 32, 128, 224, 122, 124, 130, 132 and 137. The model rows above come from the same signoff run, with every analog block extracted. `doc/model.md` records the model's 256-code scans, ToT curves and offset statistics, which are too long for CI (`make model-runs model-samples model-records`, 2026-12-23, model with parameters from the extracted strings). Those records were made with the followers and preamp as they stood before the supply-rejection and delay changes, and have not been rerun since. The model's DNL lies within 0.002 LSB of dac_scan at every corner. 4000 parameter sets drawn with the spreads of 30 mismatch samples give an offset sigma of 1.79 to 1.90 mV over all codes (1.90 mV at code 128, against 1.99 mV from the transistors of that time), and a worst DNL of 0.691 LSB. The model's ToT is 0.5 to 2.5 ns shorter than the transistors', because its fixed delays come from a 20 mV step. `make model-arrays` (2026-12-24, model runs of the same day on the landed circuit) equalises 1000 drawn arrays of four models, as the section Threshold scan on the model describes.

### Control logic

`rtl/madstep_ctrl.sv` holds the channel's code and `en` and decodes the code as the channel's decoders do. It resets to code 255 with `en` low. `rtl/madstep_array_ctrl.sv` is the array's serial interface (section Serial interface below). It has no free-running clock, so the channels' rails see logic edges only while a frame is sent. Its frame counter is cleared while csn is high, and the registers are written on the rising csn edge if the frame had exactly 16 edges.

`tests/logic/` holds the testbench of each, against a reference written apart from the RTL, and their reset tests. The channel's testbench loads all 256 codes with both `en` values. The array's testbench sends 2730 frames from `tests/logic/array_reference.py`, which cover every trim of every channel at ten global codes from 0 to 255 (so both clamps), read-back of every write, frames of 0 to 15 and 17 to 64 edges of both kinds, unused addresses, and reset before, within and after frames. It also checks that no code or enable moves while csn is low. The bench `logic` runs both and adds their failures and unknowns. The planted fault `tests/faults/trim_sign.patch` adds the trim without its sign, and the testbench reports 13252 wrong bits with it.

`flow/` takes both blocks through the stock OpenROAD flow on sky130hd (`make flow`), each with its own configuration and SDC, and times them at the ss and ff corners with a 5 % derate. The bench `flow` prints the worst figures of the two. The array's SDC times sclk at 10 MHz and csn as a second clock on the same time base, with csn falling half an sclk period before the first rising edge and rising half a period after the last falling edge, which is the interface's promise.

The logic rows above and the table below come from the bench `flow` of the whole run of `signoff/madstep.toml` on 2026-12-24 (routed logic, each design's own report).

| Design | Setup slack, ss | Hold slack, ss | Setup slack, ff | Hold slack, ff | Violations | Routed in |
|---|---|---|---|---|---|---|
| madstep_ctrl | 5.709 ns | 0.537 ns | 8.557 ns | 0.139 ns | 0 | 104 s |
| madstep_array_ctrl | 45.340 ns | 0.598 ns | 48.597 ns | 0.119 ns | 0 | 213 s |

The array's worst hold slack is on the path from the frame register to the global code register, checked at an sclk edge that coincides with the rising csn edge. A master never sends that edge while csn rises, so the check is stricter than the interface needs.

## Four-channel array

`madstep_array` holds four unchanged `madstep_channel` instances on shared vdd, vss, vrefl and vrefh. One ibias input is copied to the four channels' ibias pins by `madstep_biasdist`, and `madstep_decap` (79 pF in its schematic, 80 pF extracted) decouples vdd from vss on the die. Each channel has its own input, code pins, enable and `tot`. The serial logic `madstep_array_ctrl` holds a global code, a signed trim and an enable per channel, which a chip's software writes over SPI, and drives each channel's code pins with the global code plus its trim. The transistor benches of the array drive the code pins directly, since the logic is not yet placed in a drawn array (`signoff/pending`), and the system bench `array_scan` runs the logic with four channel models.

```
 ibias -> biasdist -> ibias0..3 -> channel 0..3 (vrefl, vrefh, vdd, vss shared)
 csn, sclk, sdi -> madstep_array_ctrl -> sdo, code0..3[7:0], en[3:0]
 in0..3, code0_0..code3_7, en0..3 -> channel 0..3 -> tot0..3
 vdd -- decap 79 pF -- vss
```

### Serial interface

A frame is 16 bits, sent MSB first while csn is low and sampled on rising sclk edges (SPI mode 0, up to 10 MHz). Bit 15 selects a read (1) or a write (0), bits 14 to 8 hold the address and bits 7 to 0 the data. A write takes effect when csn rises after exactly 16 edges, and a frame of any other length is dropped. A read returns the register on sdo in the same frame, changed on falling edges so that the master samples data bit 7 on rising edge 9. A read changes nothing.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0x00 | global | 7:0 | 255 | common threshold code |
| 0x01 to 0x04 | channel 0 to 3 | 7 | 0 | enable, low holds tot low |
| | | 6:5 | 0 | read as 0 |
| | | 4:0 | 0 | trim, two's complement, -16 to +15 |

Other addresses read as 0 and ignore writes. A channel's code is the global code plus its trim, held within 0 to 255, and changes only when csn rises. The software waits 2 us after a write before it injects or relies on the new threshold, since settling to 0.5 LSB takes up to 1.43 us at slow (`settle`, extracted blocks). The 2 us wait holds once the supply has been up for some time. After power-up the threshold settles later, because the follower pair's well charges through its 500 kOhm.

| Port of madstep_array_ctrl | Direction | Function |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| csn, sclk, sdi | input | frame select (active low), serial clock, serial data in |
| sdo | output | serial data out, low while csn is high |
| code0[7:0] to code3[7:0] | output | to channel C's code0 to code7 pins |
| en[3:0] | output | to each channel's en pin |

### Ports of madstep_array

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared by the four channels, the bias distribution and the decoupling |
| ibias | input | 10 uA into the pin, which sits at 0.94 to 1.03 V over the corners (bias distribution run, extracted) | reference current, copied 1:1 to each channel |
| vrefl | input | 0.35 V | string bottom, the shaper baseline |
| vrefh | input | 0.606 V | string top. The four main strings draw 16 uA from it |
| in0 to in3 | input | vrefl + 8 mV/fC pulse | shaper outputs, each through its own 1 kOhm |
| codeC_0 to codeC_7 | input | CMOS, static | threshold code of channel C, bit 0 first |
| en0 to en3 | input | CMOS | low holds the channel's tot low |
| tot0 to tot3 | output | CMOS | high while the channel's input is above its threshold and its enable is high |

### Results of the array

The figures come from `signoff run signoff/madstep_array.toml -j 6` of 2026-12-24 (SIGNOFF PASS, the CI run of a clean clone), with the channel blocks, the bias distribution and the decoupling extracted from their drawn layouts and only the decoders and the TDC-input inverters simulated from their netlists, except the last two rows, which come from `signoff run signoff/madstep_biasdist.toml` of 2026-12-24 (SIGNOFF PASS, extracted cell). All are project rows. The two scan rows come from the model (parameters from the extracted blocks), the others from the transistors. As in the channel's configuration, signoff words each row as "met on the schematic", because the decoders are not drawn. The power is 2.18 mW at slow and 3.24 mW at fast.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| Worst trip point from 25 mV after equalisation, 10 samples of four channels, trims from DC trip points found by bisection, not by the threshold scan. The threshold scan leaves more, as the scan rows below show. | 1.0 mV | 0.540 mV | tt sample 4 |
| Pulses of an idle channel while channel 0 takes 100 fC | 0 | 0 | every corner |
| vth movement of an idle channel while channel 0 takes 100 fC | 0.5 mV | 0.396 mV | fast |
| Leading-edge change with all four hit, against the lone hit | 0.2 ns | 0.0013 ns | slow |
| ToT change with all four hit, against the lone hit | 1 ns | 0.0018 ns | fast |
| Power at tt, 27 C, bias distribution included | 4.0 mW | 2.69 mW | tt |
| Spread of the four 50 % points after trims, model scan with the logic in the loop | 2.0 mV | 1.38 mV | tt sample 2 |
| Spread of the scan's 50 % points against the models' DC trip points | 1.0 mV | 0.531 mV | tt sample 1 |
| Bias distribution copy error, each output | -2 to 2 % | +0.187 % | fast |
| Bias distribution's own power | 40 uW | 19.8 uW | fast |

### Equalisation

The bench `equalise` runs at tt over 10 fixed-seed mismatch samples, each a signoff run that keeps its mismatch while the codes change. Every channel starts at global code 22, the code nearest 25 mV at tt. The bench finds each channel's input trip point by bisection on operating points, predicts the trim that brings it nearest 25 mV above vrefl from the nominal 1 mV LSB, and sets that channel's code pins to the global code plus the trim. It then measures again and steps the trim one code at a time toward the target until the error changes sign, keeping the nearer code. The search resolves a trip point to about 20 uV. The table and the statistics below come from the array run named above (extracted blocks).

| Sample | Spread before | Spread after | Worst before | Worst after | Trims |
|---|---|---|---|---|---|
| 1 | 3.406 mV | 0.654 mV | 3.060 mV | 0.340 mV | -4, -1, 0, -1 |
| 2 | 1.165 mV | 0.771 mV | 0.665 mV | 0.388 mV | 0, -1, +1, -1 |
| 3 | 3.340 mV | 0.593 mV | 3.214 mV | 0.461 mV | 0, -2, -3, 0 |
| 4 | 4.658 mV | 0.999 mV | 3.060 mV | 0.540 mV | -4, +1, -1, -2 |
| 5 | 5.889 mV | 0.449 mV | 4.927 mV | 0.287 mV | +1, -6, -3, -1 |
| 6 | 2.725 mV | 0.523 mV | 1.785 mV | 0.414 mV | -1, +1, -2, -2 |
| 7 | 5.779 mV | 0.590 mV | 3.763 mV | 0.335 mV | 0, -3, +2, -4 |
| 8 | 3.845 mV | 0.366 mV | 2.950 mV | 0.378 mV | 0, -1, +1, -3 |
| 9 | 2.615 mV | 0.714 mV | 1.368 mV | 0.387 mV | 0, -2, -1, +1 |
| 10 | 6.196 mV | 0.426 mV | 5.103 mV | 0.286 mV | -6, -2, -3, +1 |

Each sample takes about 2 minutes of one core (a scratch copy of sample 1). Spread is the largest less the smallest of the four trip points, and worst the largest distance from 25 mV. Over the 40 channels the trip point at code 22 lies +1.14 mV above 25 mV on average with a sigma of 1.75 mV, and after equalisation -0.01 mV with a sigma of 0.27 mV. The trims run from -6 to +2. In sample 1 the predicted trim of -3 left channel 0 at +1.00 mV, since its steps within the main segment were 0.69 mV, and two more steps brought it to +0.31 mV. A trim holds at the global code where it was found, because each follower's share of vth changes with the code.

### Threshold scan on the model

A chip's software finds the trims by a threshold scan ("A 65 nm CMOS four-channel readout ASIC for ATLAS Muon Drift Tubes", section 3, figure 4(b)). It injects a fixed charge many times at each code and takes the code at which half of the injections fire. The scan is too long for the transistors, so the command bench `array_scan` runs it on four Verilog-A channel models, with `rtl/madstep_array_ctrl.sv` in a d_cosim (Icarus) between the software and the models' code and enable pins.

- The four models take their parameters from four copies of the channel's blocks simulated together in one fixed-seed mismatch sample at tt (the model bench's block decks with four copies, extracted blocks), so each copy carries its own mismatch.
- The software drives csn, sclk and sdi with 2 ns edges at 10 MHz. It writes each channel's trim and enable and the global code, reads every register back over sdo (the bench fails on any difference), and waits 2 us after each write before it injects.
- Each input is the shaper pulse of 3.125 fC (25.0 mV at the peak, the working threshold) on 5 mV rms of shaper noise, seeded and independent between channels, through 1 kOhm. It is injected 100 times at each code, 0.4 us apart.
- The first scan sets each channel to the 16 codes around its own DC trip point through the trims and a stepped global code. Pulses are counted in a 60 ns window after each injection, and each channel's 50 % point is a maximum-likelihood fit of a normal distribution function to its counts.
- The trim is the 50 % point less the global code 22, rounded. The second scan steps the global code from 14 to 29 with the trims in force.

signoff takes mismatch rows over two samples at the least, so CI runs two arrays. The figures come from the array run named above (model).

| Sample | Channel | 50 % point before | DC trip point | Trim | 50 % point after, global code |
|---|---|---|---|---|---|
| 1 | 0 | 20.017 | 20.008 | -2 | 21.966 |
| 1 | 1 | 21.278 | 20.698 | -1 | 21.846 |
| 1 | 2 | 21.259 | 20.904 | -1 | 22.208 |
| 1 | 3 | 18.290 | 17.397 | -4 | 22.436 |
| 2 | 0 | 21.899 | 21.596 | 0 | 21.793 |
| 2 | 1 | 21.718 | 21.092 | 0 | 21.380 |
| 2 | 2 | 22.588 | 22.459 | +1 | 21.424 |
| 2 | 3 | 21.413 | 21.379 | -1 | 22.760 |

Points are in codes of 1 mV. The DC trip point is the code at which the model's input trip point is 25.0 mV. The spread of the 50 % points is 2.99 mV before and 0.59 mV after in sample 1, and 1.18 mV before and 1.38 mV after in sample 2, whose channels all lay within 1.2 codes of each other, so that integer trims and the scan's own error of a few tenths of a code could not narrow them. The noise raises each 50 % point above the DC trip point by 0.32 mV on average in sample 1 and 0.29 mV in sample 2, when the counts are fitted against the models' DC thresholds, with a spread of 0.53 and 0.42 mV over the channels. Pulses outside the windows, noise crossings at the lowest codes, numbered 17 and 11 over both scans. A sample takes about 3.6 minutes of one core, 2.7 of them in the four copies of the blocks.

These four models are other device instances than the transistor array of `equalise`, so the two are compared only as distributions. `doc/model.md` records 1000 drawn arrays equalised by the same rule on the models' DC trip points (`make model-arrays`, model). Their spread is 3.29 mV before and 0.59 mV after in the median, and 8.81 and 1.12 mV at the largest, and no channel is left more than 0.64 mV from 25 mV. The transistor samples above give medians of 3.63 and 0.59 mV.

### Supply decoupling and crosstalk

The array's vdd and vss each reach the die through 0.5 Ohm and 2 nH of package. The bench `crosstalk` feeds them from its ideal sources through that model, with the references, codes, enables and shaper sources on the outside ground, and the references behind the bench's own 20 Ohm. Every channel runs at the code nearest 25 mV. Channel 0 alone takes 100 fC at 0.2 us, and all four take 100 fC at 0.9 us, in one window of 1.5 us. The corners carry no mismatch and the four channels are identical, so channel 0's lone hit stands for the lone hit of each channel.

Without decoupling the die holds about 7 pF of device and wiring capacitance (the rails ring at 966 MHz at tt), and the idle channels' vth moves by more than the 0.5 mV limit, so the array needs either decoupling or separate supply pins for the output stages. Separate pins would change the channel, whose rows were met on one supply, so the array carries `madstep_decap`. The figures that decided it come from scratch copies of the crosstalk runs at each corner (2026-12-24, channel blocks extracted, the first cut of the bias distribution from its netlist), with and without the decap's devices. Bounce is the peak-to-peak of vdd less vss at the die.

| Corner | Decoupling | Bounce, channel 0 alone | Bounce, all four | Idle vth movement |
|---|---|---|---|---|
| tt | none | 10.8 mV | 42.3 mV | 1.09 mV |
| tt | 79 pF | 1.25 mV | 5.01 mV | 0.301 mV |
| slow | none | 8.28 mV | 32.5 mV | 0.877 mV |
| slow | 79 pF | 1.17 mV | 4.69 mV | 0.200 mV |
| fast | none | 14.8 mV | 58.2 mV | 1.41 mV |
| fast | 79 pF | 1.49 mV | 5.94 mV | 0.378 mV |

The copy at tt without the decap stopped at 289 ns with a timestep too small under the bench's `trtol=1`, so its figures come from the same deck with the default `trtol`. Even without decoupling no idle channel fired, and the edge and ToT rows held.

`madstep_decap` is five thin-oxide nfets in inversion (w=500, l=4, nf=100, gate on vdd), 10,000 um2 of gate, drawn as 500 units. The kit's model is quasi-static and shows no channel resistance, so L was chosen in scratch runs at tt with the kit's NQS charge model switched on for the decap alone, at about 9,800 um2 each. A long channel damps the package ring, but every output edge draws its charge through the same resistance, and the bounce grows.

| L | Channel resistance at 300 MHz | Bounce, all four | Idle vth movement |
|---|---|---|---|
| quasi-static model | none | 5.17 mV | 0.268 mV |
| 4 um | 0.48 Ohm | 5.15 mV | 0.281 mV |
| 10 um | 3.0 Ohm | 7.02 mV | 0.368 mV |
| 20 um | 12 Ohm | 14.3 mV | 0.521 mV |

At L 4 the quasi-static model that signoff uses stands for the device within a few percent.

With the decoupling the package resonates near 280 MHz, above the 50 MHz where the channel's supply row stops. Scratch AC runs of the channel's supply bench to 1 GHz at tt and fast (extracted blocks, 2026-12-24) give 5.1 to 6.7 mV of threshold ripple per 10 mV at 280 MHz when referred with the input's gain at that frequency, which the preamp has rolled off, and 0.08 to 0.23 mV when referred with its gain at 1 MHz. The crosstalk bench sees the ring in the time domain. No row holds the ripple at the resonance yet, and `signoff/pending` lists it.

The crosstalk rows at each corner, from the array run named above (channel blocks, bias distribution and decoupling extracted):

| Corner | Code | Threshold | Idle pulses | Idle vth movement | Edge change | ToT change | Bounce, all four |
|---|---|---|---|---|---|---|---|
| tt | 22 | 25.09 mV | 0 | 0.306 mV | 0.0005 ns | 0.0015 ns | 4.83 mV |
| slow | 21 | 24.70 mV | 0 | 0.205 mV | 0.0013 ns | 0.0008 ns | 4.56 mV |
| fast | 22 | 24.52 mV | 0 | 0.396 mV | 0.0006 ns | 0.0018 ns | 5.71 mV |

The limits are 0 pulses, 0.5 mV, 0.2 ns and 1 ns. A channel's own preamp kicks its own vth by 1.2 to 2.5 mV on a 100 fC hit (slow to fast, read from the waveforms of the scratch runs above), which is not crosstalk, so the vth row holds only the channels that are not hit. The idle movement is a spike 50 to 200 ps wide. At tt and fast it comes at channel 0's rising output edge, when vss jumps against the outside ground, and at slow at the input's first step. The lone hit gives a leading edge of 2.63, 3.05 and 2.37 ns and a ToT of 49.7, 49.6 and 50.0 ns at tt, slow and fast.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one leaf block a file (cells of the sign-off), and the parents `madstep_dac`, `madstep_comparator`, `madstep_channel` and `madstep_array` that the benches include |
| `rtl/` | the channel's code register `madstep_ctrl` and the array's serial interface `madstep_array_ctrl` |
| `model/` | the Verilog-A model of the channel |
| `flow/` | the stock OpenROAD flow of both logic blocks, a configuration and SDC each, and the shared report |
| `layout/` | the gdstk scripts that draw the strings and the amplifier and bias cells, the Magic scripts for their unit devices and LEFs, and the picture renderer |
| `benches/` | plain ngspice decks, with their Python post scripts |
| `madstep/` | shaper stimulus, raw-file reader and the measurements |
| `tools/` | generators of the string and decoder netlists, and the gm/ID, mismatch and delay tables |
| `signoff/` | the sign-off configurations (the channel, the array and each drawn cell), the locked limits and the pending list |
| `crossings/` | the configuration of the crossed corners, run outside CI |
| `tests/` | tests of the Python code, their inputs in `tests/cases/`, the logic's testbench in `tests/logic/`, and planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossings, model records, plots and layout pictures |

## Use

The project needs `signoff`, the project's sign-off tool, with ngspice 45, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Python needs numpy, pytest, gdstk and matplotlib (`requirements.txt`), and the layout pictures need the klayout module (`$PYTHON_EXE`).

```
make test          # the Python tests
make layout        # unit devices from Magic, then the drawn strings in build/gds
make signoff       # netlists, stimulus and layout, then signoff run signoff/madstep.toml
make signoff-array # the same, then signoff run signoff/madstep_array.toml
make model         # the Verilog-A model, compiled into build/model
make flow          # the stock OpenROAD flow of the control logic, by hand
make crossings     # the crossed corners, outside CI
make model-runs model-samples model-records model-plots   # the model records of doc/model.md, outside CI
make model-arrays  # 1000 equalised arrays of four models, after model-runs and model-samples
make pictures      # layout pictures from the GDS
```

`.ci/run` builds everything, runs the tests and runs `signoff run` on every configuration in `signoff/`, the array's with `-j 6`, because an extracted array simulation holds about 2.7 GB. On a clean clone with an empty HOME (2026-12-24, 8 cores) it took 36.2 minutes (179 CPU minutes), over the 30 minutes that CI aims at, and the machine's memory peaked at 16.6 GB of 24. The channel's configuration takes about 26 minutes of it (its rows 16.4 minutes with 113 CPU minutes of benches, its planted faults 9.3 minutes) and the array's about 8.

`make tables` builds the device tables that the sizes in `spice/` come from. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which also names each part of the specification that is not built yet.
