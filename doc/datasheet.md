# madstep datasheet

madstep is the discriminator of one drift-tube readout channel, in SKY130 at 1.8 V. It compares the shaper output with a programmable threshold and gives a time-over-threshold pulse, `tot`, whose rising edge carries the arrival time and whose width carries the charge. The threshold comes from an 8-bit two-stage resistor-string DAC whose bottom is the shaper baseline, so code N sets a threshold close to N mV above the baseline. The threshold that a shaper pulse meets lies above this DC threshold, by an amount that grows with the code.

## Design

The main string has 32 segments of 2 kOhm (res_high_po, 2.85 um wide) between vrefl and vrefh, which sit at the shaper baseline (0.35 V) and 256 mV above it. Its 33 taps are 8 mV apart. Main code M = code[7:3] closes taps M and M+1 through complementary switches. Even taps go to one bus and odd taps to the other, and each bus is buffered by a five-transistor follower with a pfet_01v8_lvt input pair. The follower pair's well is held at vdd through 500 kOhm and tied to its common source by 2 pF, and the follower's 6 pF load and a 4 pF capacitor on its input bus return to vrefl, so that the threshold is held against its own reference and not against a supply. A sub-string of 8 x 25 kOhm (res_high_po, 1.41 um wide) lies between the two follower outputs. Sub code S = code[2:0] closes node S, counted from the even end, when M is even and node 8-S when M is odd. The selected node is the threshold vth, held by 2 pF of MIM to vrefl.

This leap-frog decoding keeps the shared tap on its follower at a major step and moves only the other follower. With follower offsets a (even) and b (odd), every step is 1 mV +- (a-b)/8, the major steps included, so the follower mismatch enters the DNL divided by eight. The sub-string draws about 40 nA from the upper follower into the lower one, and the followers' output resistance turns it into a small error that follows the orientation, so the major steps carry about 7/4 of it. The sub-string is 100 times the followers' output resistance to keep that term near 0.1 LSB.

The comparator is a preamp and an output stage. The preamp has a pfet_01v8_lvt pair (100 uA tail) with the threshold on the diode side of its NMOS mirror, a 12 kOhm clamp from the first-stage node to the diode, and an NMOS common-source second stage (short L, about 45 uA at tt). The second stage's PMOS load copies the current of a replica of the second-stage device whose gate sits on the mirror diode, so the stage trips where the first-stage node crosses the diode level at every corner. It has no compensation. A tapered inverter chain follows, with the last stage gated by `en`, so `tot` stays low while `en` is low. One bias block turns the 10 uA reference into the PMOS bias of the followers and both preamp stages.

The threshold code is held by `madstep_ctrl`, a small standard-cell block in sky130_fd_sc_hd.

```
 vrefh --+ main string 32 x 2 kOhm      even taps -> bus_even -> follower --+
         | 33 complementary switches                                      |  sub-string 8 x 25 kOhm
 vrefl --+ (= shaper baseline)          odd taps  -> bus_odd  -> follower --+  9 node switches --> vth (2 pF to vrefl)
 code[7:3] -> decode_main -> 33 tap enables
 code[3:0] -> decode_sub  -> 9 node enables (orientation follows code[3])
 in (1 kOhm shaper output) -> preamp (lvt PMOS pair, clamped first stage, second stage) -> output stage -> tot
 vth ---------------------> preamp threshold input                         en -----------^
 ibias (10 uA) -> bias -> vbp to both followers and both preamp stages
 clk, rst_n, load, code_in, en_in -> madstep_ctrl -> code[7:0], en
```

## Ports

### madstep_channel

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply |
| ibias | input | 10 uA into the pin | reference current |
| vrefl | input | 0.35 V | string bottom, the shaper baseline |
| vrefh | input | 0.606 V | string top, vrefl + 256 mV |
| in | input | vrefl + 8 mV/fC pulse | shaper output, through its own 1 kOhm |
| code0 to code7 | input | CMOS, static | threshold, 1 mV per LSB above vrefl |
| en | input | CMOS | low holds tot low |
| tot | output | CMOS | high while in is above the threshold and en is high |

### madstep_ctrl

| Port | Direction | Function |
|---|---|---|
| clk | input | 50 MHz clock |
| rst_n | input | asynchronous reset, active low, released synchronously to clk |
| load | input | on a rising clk edge, code_in and en_in are stored |
| code_in[7:0], en_in | input | new threshold code and enable |
| code[7:0], en | output | stored code and enable, to the channel's code0 to code7 and en |
| tap_en[32:0], tap_en_n[32:0] | output | tap enables of the stored code and their complements |
| sub_en[8:0], sub_en_n[8:0] | output | sub-string node enables and their complements |

Reset sets code 255 with en low, so the channel wakes up masked and its threshold at the top of the range until the first load. After power-up the threshold settles later than after a write (section madstep_array_ctrl). The decoded outputs follow the same leap-frog rule as the channel's own decoders (`madstep_decode_main` and `madstep_decode_sub`). Each is checked against a table of its own, written from that rule: the RTL against `tests/logic/reference.py` in the logic testbench, and the SPICE decoders against the expected outputs in `benches/post_decode.py`.

### madstep_array_ctrl

The array's configuration is written over a serial interface by `madstep_array_ctrl`, a standard-cell block in sky130_fd_sc_hd that drives the code and enable pins of the four channels of `madstep_array`. It has no free-running clock, so the channels' supplies see logic edges only while a frame is sent.

| Port | Direction | Function |
|---|---|---|
| rst_n | input | asynchronous reset, active low |
| csn | input | frame select, active low |
| sclk | input | serial clock, SPI mode 0, up to 10 MHz |
| sdi | input | serial data in, sampled on rising sclk edges |
| sdo | output | serial data out, changed on falling sclk edges, low while csn is high |
| code0[7:0] to code3[7:0] | output | threshold code of each channel, to its code0 to code7 pins |
| en[3:0] | output | enable of each channel, to its en pin |

A frame is 16 bits, sent MSB first while csn is low. Bit 15 selects a read (1) or a write (0), bits 14 to 8 hold the address and bits 7 to 0 the data. A write takes effect when csn rises after exactly 16 rising sclk edges, and a frame with any other number of edges is dropped. A read returns the addressed register on sdo in the same frame, data bit 7 first after the eighth falling edge, so the master samples it on rising edges 9 to 16. A read changes nothing. csn must fall at least half an sclk period before the first rising edge and rise at least half a period after the last falling edge.

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0x00 | global | 7:0 | 255 | common threshold code, 1 mV per LSB above vrefl |
| 0x01 to 0x04 | channel 0 to 3 | 7 | 0 | enable, low holds that channel's tot low |
| | | 6:5 | 0 | read as 0 |
| | | 4:0 | 0 | trim, two's complement, -16 to +15 LSB |

Other addresses read as 0 and ignore writes. Each channel's code is the global code plus its trim, held within 0 to 255, and it changes only when csn rises, so a channel never sees a half-written code. Reset sets the global code to 255 and every enable low, so the channels wake up masked at the top of the range. After a write that changes a code, the software must wait 2 us before it relies on the new threshold (settling to 0.5 LSB takes at most 1.43 us at slow, run A, extracted blocks). The 2 us wait holds once the supply has been up for some time. After power-up the threshold settles later, because the follower pair's well charges through its 500 kOhm.

## Electrical characteristics

The conditions are the three corners of the sign-off: tt (1.8 V, 27 C), slow (ss, 1.62 V, -20 C, high R and C) and fast (ff, 1.98 V, 85 C, low R and C). Mismatch figures are from 30 fixed-seed samples at tt. The worst corner is given. The source says whether a figure comes from the model, from the schematic or from the extracted layout. "Extracted blocks" means that every analog leaf block (both strings, both followers, the preamp, the output stage and the bias block) is extracted from its drawn layout (Magic, capacitance only), and only the decoders and the hd inverter that stands in for the TDC input are simulated from their SPICE netlists.

Runs:

- A: `signoff run signoff/madstep.toml`, 2026-12-23.
- C: `signoff run signoff/madstep_CELL.toml` for each of the six drawn cells, 2026-12-23.
- D: `signoff sim signoff/madstep.toml logic` and `signoff sim signoff/madstep.toml flow`, 2026-12-23.
- E: the model records of `doc/model.md` (`make model-runs model-samples model-records`, 2026-12-23), with the model's parameters from the block runs of the model bench at each corner and over 30 mismatch samples at tt. These records were made with the followers and preamp as they stood before the supply-rejection and delay changes, and have not been rerun since.

| Parameter | Conditions | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|---|
| DNL | all 256 codes | 0.5 LSB | 0.136 LSB | fast | extracted blocks | A |
| DNL, mismatch | all 256 codes, 30 samples | 0.75 LSB | 0.469 LSB | tt sample 9 | extracted blocks | A |
| Threshold offset sigma, untrimmed | code 128, 30 samples | 3 mV (1.5 mV stretch) | 1.73 mV | tt | extracted blocks | A |
| Propagation delay | 20 mV overdrive, codes 25 and 230 | 6 ns (3 ns stretch) | 4.18 ns | slow | extracted blocks | A |
| Delay of a pulse from the baseline | 20 mV overdrive peak, codes 231, 232, 252 | 6 ns | 4.05 ns | slow | extracted blocks | A |
| Threshold settling | to 0.5 LSB, steps 4 to 252, 252 to 4, 127 to 128, 128 to 127 | 2 us | 1.43 us | slow | extracted blocks | A |
| Output pulses for 5 fC | threshold nearest 25 mV | exactly 1 | 1 | every corner | extracted blocks | A |
| ToT span | 5 to 50 fC | 6 ns | 23.2 ns | fast | extracted blocks | A |
| ToT at 5 fC and 50 fC | threshold nearest 25 mV, tt | | 25.1 ns and 48.4 ns | | extracted blocks | A |
| Pulse train correct | 9 pulses, the last masked by en | all | 9 of 9 | every corner | extracted blocks | A |
| Power | tt, 27 C, idle | 1.0 mW | 0.664 mW | tt | extracted blocks | A |
| Follower phase margin | real load | 60 degrees | 79.6 degrees | fast | extracted blocks | A |
| Tail headroom | code 255, 20 mV over the threshold | 100 mV | 152 mV | slow | extracted blocks | A |
| Rise of vth at a pulse's crossing | code 231 to 232, vth where a pulse peaking 20 mV over it crosses it | 0.5 to 1.5 mV | 0.535 mV | fast | extracted blocks | A |
| Threshold ripple, input-referred | 10 mV on vdd or vss at 1, 10 and 50 MHz, codes 128 and 132 | 1 mV | 0.922 mV | fast | extracted blocks | A |
| Main string tap error | every tap | 0.1 LSB | 0.002 LSB | slow | extracted layout | C |
| Sub-string node error | every node | 0.1 LSB | 0.001 LSB | tt | extracted layout | C |
| Follower output less input | at 0.35 and 0.606 V, alone | 5 mV | 3.857 mV | slow | extracted layout | C |
| Preamp systematic trip offset | alone, vth at 0.35 V | -3 to 3 mV | 1.962 mV | slow | extracted layout | C |
| Edge of tot | 10 to 90 %, into 25 fF | 0.5 ns | 0.145 ns | slow | extracted layout | C |
| Bias copy error | one tail unit against ibias | -5 to 5 % | -4.24 % | slow | extracted layout | C |
| Model against transistors | codes 32, 128, 224 | 1 mV | 0.199 mV | fast | model and extracted blocks | A |
| Model against transistors | codes 122, 124, 130, 132, 137 | 1 mV | 0.196 mV | fast | model and extracted blocks | A |
| Offset sigma, every code | 4000 parameter sets drawn with the spreads of 30 samples | | 1.79 to 1.90 mV | code 192 | model | E |
| Offset sigma at code 128 | same draws | 3 mV | 1.90 mV | | model | E |
| DNL, drawn parameter sets | 4000 sets | 0.75 LSB | 0.691 LSB worst, 99 % under 0.510 LSB | | model | E |
| Logic testbench mismatches | all 256 codes, both en values | 0 | 0 | | RTL | D |
| Unknown outputs after reset | Icarus | 0 | 0 | | RTL | D |
| Routing and electrical violations | sky130hd stock flow | 0 | 0 | | routed logic | D |
| Setup slack | 50 MHz, ss and ff with a 5 % derate | 0 ns | 5.709 ns | slow | routed logic | D |
| Hold slack | 50 MHz, ss and ff with a 5 % derate | 0 ns | 0.139 ns | fast | routed logic | D |

The smallest pulse that fires rises by less than 0.5 mV from code 231 to 232 at fast and sf, failing this band, and by more than 1.5 mV from 232 to 233 there, because the preamp's kick on vth is larger one sub-string node away from a follower.

The 3 ns delay stretch goal was met (2.78 ns at slow) with the preamp from its schematic, and is missed since the preamp is drawn, because of its wiring on the first-stage node, the tail and the output (`doc/failures.md`, `signoff/pending`).

## Threshold zero and span errors

The threshold of code N is vrefl + zero + N x LSB. The tap followers' DC loop gain is about 60, and their mirror diode rests near 0.55 V while their output runs from 0.35 to 0.606 V, so each follower adds an error that is linear in its level. That gives a zero error of a few mV and an LSB about 1.7 % short of 1 mV. The figures are from run A (dac_scan, extracted blocks). Cascoded followers reached +0.32 mV and -0.20 % at tt in a scratch run, but left the channel's operating points to gmin stepping and the followers with 43 degrees of phase margin at fast, so they were not adopted (`doc/failures.md`).

| Corner | Zero error | LSB | Span error |
|---|---|---|---|
| tt | +3.37 mV | 0.9828 mV | -1.72 % |
| slow | +3.94 mV | 0.9830 mV | -1.70 % |
| fast | +2.82 mV | 0.9822 mV | -1.78 % |

A 25 mV threshold is therefore code 22 at tt and slow and code 23 at fast. The comparator adds its own systematic offset of 0.72 to 1.64 mV over the corners (the model bench of run A, extracted comparator alone at vrefl).

## Four-channel array

`madstep_array` places four `madstep_channel` instances on shared vdd, vss, vrefl and vrefh. `madstep_biasdist` copies one 10 uA reference to the four ibias pins through cascoded, self-biased mirrors (lvt PMOS for headroom at 1.62 V), and `madstep_decap`, five thin-oxide nfets of 2000 um2 at L = 4 um with the gate on vdd, puts 79 pF between vdd and vss on the die (79.98 pF at slow on the extracted cell, `signoff run signoff/madstep_decap.toml` of 2026-12-24). Behind a package of 0.5 Ohm and 2 nH per rail, four output edges at once then bounce the rails by 4.8 mV at tt (run F, extracted blocks), where the die without the decoupling rang by 42 mV (scratch copies of the crosstalk run with the decoupling removed, extracted channel blocks, README).

### Ports of madstep_array

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared by the four channels, the bias distribution and the decoupling |
| ibias | input | 10 uA into the pin, which sits at 0.94 to 1.03 V | reference current, copied 1:1 to each channel |
| vrefl | input | 0.35 V | string bottom, the shaper baseline |
| vrefh | input | 0.606 V | string top; the four main strings draw 16 uA from it |
| in0 to in3 | input | vrefl + 8 mV/fC pulse | shaper outputs, each through its own 1 kOhm |
| codeC_0 to codeC_7 | input | CMOS, static | threshold code of channel C, bit 0 first |
| en0 to en3 | input | CMOS | low holds the channel's tot low |
| tot0 to tot3 | output | CMOS | high while the channel's input is above its threshold and its enable is high |

The ibias pin of the array sits at 0.941 V (fast) to 1.027 V (slow) over the corners (run G), against one diode drop of about 0.7 V at a single channel's ibias pin, so the reference source needs that much room above vss.

### Threshold equalisation

A channel's threshold is its code's DAC level plus its own offset, which has a sigma of 1.75 mV at code 22 over the 40 channels of run F (extracted blocks). Each channel's code is therefore set to a common global code plus a trim of its own, found by measuring the channel's trip point. A trim predicted from the nominal 1 mV LSB can land one code off, because within a main segment every step is 1 LSB plus or minus an eighth of the follower offset difference, so the trip point must be measured again at the trimmed code and the trim stepped one code toward the target until the error changes sign. The nearer code then lies within half a step of the target.

A trim holds at the global code where it was found. The share of each follower in vth changes with the code in a triangle of 16 codes, so a trim found at one threshold leaves a residual offset at another. The threshold scan must run at the working threshold, near 25 mV (code 22 at tt), where a test charge of about 3.1 fC puts the 50 % point.

The scan is written through `madstep_array_ctrl`. For each of 16 codes around a channel's trip point, the software writes the code, waits 2 us, injects a fixed charge (3.125 fC, 25.0 mV at the shaper's peak) 100 times 0.4 us apart, and counts the pulses of each channel. The trim of a channel is its 50 % point less the global code, rounded. The noise of the shaper raises every channel's 50 % point by about the same threshold (0.29 to 0.32 mV at 5 mV rms, run H), so it leaves the trims equal. Each channel is then left within half a code of the others' 50 % point, plus the scan's own error of a few tenths of a code.

### Characteristics of the array

Runs:

- F: `signoff run signoff/madstep_array.toml`, 2026-12-24. "Extracted blocks" here also covers the bias distribution and the decoupling.
- G: `signoff run signoff/madstep_biasdist.toml`, 2026-12-24, extracted cell.
- H: the bench `array_scan` of run F, four channel models with parameters from four copies of the extracted blocks in each of two fixed-seed samples, and the serial logic's RTL in the loop.
- I: `make model-arrays`, 2026-12-24, 1000 arrays of four drawn channel models equalised on their DC trip points (`doc/model.md`).

| Parameter | Conditions | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|---|
| Trip point from 25 mV after equalisation | tt, 10 samples of four channels, global code 22, trims from DC trip points found by bisection, not by the threshold scan. The threshold scan leaves more, as the scan rows below show. | 1.0 mV | 0.540 mV | tt sample 4 | extracted blocks | F |
| Spread of the four trip points, before equalisation | same | | 1.17 to 6.20 mV | tt sample 10 | extracted blocks | F |
| Spread of the four trip points, after equalisation | same | | 0.37 to 1.00 mV | tt sample 4 | extracted blocks | F |
| Spread of the four 50 % points, model scan | tt, 3.125 fC, 100 injections a code, 5 mV rms noise, two samples | | 1.18 to 2.99 mV before, 0.59 to 1.38 mV after | tt sample 2 | model | H |
| Spread of the four thresholds, 1000 drawn arrays | tt, global code 22, DC trip points | | median 3.29 mV before, 0.59 mV after, largest after 1.12 mV | | model | I |
| Worst channel from 25 mV after trimming, 1000 drawn arrays | same | | median 0.41 mV, largest 0.64 mV | | model | I |
| Pulses of an idle channel | 100 fC on channel 0, package of 0.5 Ohm and 2 nH per rail | 0 | 0 | every corner | extracted blocks | F |
| vth movement of an idle channel | same | 0.5 mV | 0.396 mV | fast | extracted blocks | F |
| Leading-edge change, all four hit | 100 fC on each, against the lone hit | 0.2 ns | 0.0013 ns | slow | extracted blocks | F |
| ToT change, all four hit | same | 1 ns | 0.0018 ns | fast | extracted blocks | F |
| Rail bounce, all four hit | vdd less vss at the die, peak to peak | | 5.71 mV | fast | extracted blocks | F |
| Power | tt, 27 C, idle, bias distribution included | 4.0 mW | 2.69 mW | tt | extracted blocks | F |
| Bias copy error | each of the four outputs into a channel's ibias diode | -2 to 2 % | +0.187 % | fast | extracted layout | G |
| Bias distribution power | its own branch, from vdd | 40 uW | 19.8 uW | fast | extracted layout | G |

## Curves

DNL against code, from the model at each corner, with the transistor scan where a run exists:

![DNL against code](model_dnl.png)

ToT against charge from 5 to 100 fC, from the model at each corner, with the transistor train of run A. The model's widths are 0.5 to 2.5 ns short, because its fixed delays come from a 20 mV step while the slow trailing edge of a shaper pulse delays the transistor channel's fall by up to 1.3 ns more than its rise (`doc/model.md`).

![ToT against charge](model_tot.png)

Offset sigma against code, from a sweep of the model's parameters with the spreads of the mismatch runs. It peaks at every eighth code, where vth is one follower's output, and is least midway, where the sub-string averages the two followers. At code 128 the model gives 1.90 mV against 1.99 mV from the 30 transistor samples of the circuit of that time, within the scatter of a 30-sample sigma. The model draws (run E) have not been rerun with the present followers and preamp, whose 30 extracted samples give 1.73 mV in run A.

![Offset sigma against code](model_offset.png)

The drawn cells:

![main string](madstep_mainstring.png)

![sub-string](madstep_substring.png)

![follower OTA](madstep_ota5t.png)

![preamp](madstep_preamp.png)

![output stage](madstep_output.png)

![bias](madstep_bias.png)

The plots are made by `tools/plots.py` from the runs in `doc/model.md`, and the layout pictures by `layout/render.py`.

## Changes from the 65 nm design

madstep carries the discriminator of "A 65 nm CMOS four-channel readout ASIC for ATLAS Muon Drift Tubes: 5–100 fC detection, 15 ns peaking time, and 8 mV/fC sensitivity" to SKY130. That design (section 2.3) sets the threshold differentially with two independent 8-bit main-string and sub-string DACs, and compares with a two-stage uncompensated amplifier followed by an inverter chain. We keep the comparator's structure and change the following.

- **Supply of 1.8 V in place of 1.2 V.** SKY130's core devices are 1.8 V devices, and the extra headroom is what lets the PMOS pairs work near the baseline.
- **One DAC from the shaper baseline.** The 65 nm design AC-couples the shaper to the discriminator and programs the threshold as the difference of two DACs around a common mode (section 2.3). We take the string's bottom from the shaper baseline, so one DAC sets the threshold directly. This halves the strings and removes the common-mode error between two DACs.
- **res_high_po strings.** They are the kit's best-matched high-value resistor. The main segments are 2.85 um wide and the sub segments 1.41 um wide, which holds the string's share of the offset near 0.1 mV.
- **PMOS-input tap followers and preamp.** The threshold range of 0.35 to 0.606 V lies below an NMOS pair's input range at 1.62 V, and a standard PMOS pair needs about 1.15 V of source-gate voltage at the slow corner, which leaves no room for its tail. Both the followers and the preamp therefore use pfet_01v8_lvt pairs, whose larger mismatch coefficient sets their gate areas.
- **Leap-frog decoding with follower buffers.** The tap buffers let the sub-string hang between two low-impedance ends, and leap-frog decoding keeps their offsets out of the major steps.
