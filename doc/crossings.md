# Crossings

The CI corners move process, supply and temperature together. The slow corner is ss at 1.62 V and -20 C with high R and C, and the fast corner is ff at 1.98 V and 85 C with low R and C. The specification's ranges (1.62 to 1.98 V, -20 to 85 C) also allow the crossed cases, where a slow device meets a hot die or a fast device meets a low supply. We run each block's shortest bench once at these crossings, outside CI, before the corners count as closed. The configuration is `crossings/crossings.toml` and the command is `make crossings`.

## Corners

| Corner | Process | Supply | Temperature | R and C | ibias |
|---|---|---|---|---|---|
| ss_1v62_85c | ss | 1.62 V | 85 C | typical | 10 uA |
| ss_1v98_m20c | ss | 1.98 V | -20 C | typical | 10 uA |
| ff_1v62_85c | ff | 1.62 V | 85 C | typical | 10 uA |
| ff_1v62_m20c | ff | 1.62 V | -20 C | typical | 10 uA |
| ss_rc_low | ss | 1.62 V | -20 C | low | 10 uA |
| ff_rc_high | ff | 1.98 V | 85 C | high | 10 uA |
| sf | sf | 1.8 V | 27 C | typical | 10 uA |
| fs | fs | 1.8 V | 27 C | typical | 10 uA |
| ibias_8u | tt | 1.8 V | 27 C | typical | 8 uA |
| ibias_12u | tt | 1.8 V | 27 C | typical | 12 uA |

The two passive crossings keep the supply and temperature of the CI corner whose transistors they use, so only the kit's resistor and capacitor corners are swapped. The skewed corners set the NMOS mirrors against the PMOS pairs and the two halves of every complementary switch against each other. The bias current enters the decks as the corner parameter `ibias_current`, whose default of 10 uA in `benches/supply.inc` leaves the runs of `signoff/madstep.toml` unchanged.

## Benches

| Block | Bench | Crossings |
|---|---|---|
| madstep_bias | power | all ten |
| madstep_mainstring, madstep_ota5t | dac_scan, stability | all ten |
| madstep_decode_main, madstep_decode_sub | decode | the four process, supply and temperature crossings, sf and fs |
| madstep_substring and its hold capacitor | settle | ss_1v62_85c, ss_1v98_m20c, ss_rc_low, ff_rc_high, ibias_8u |
| madstep_preamp, madstep_output | delay, pulse | all ten |
| whole channel (ToT rows) | tot | all ten |
| madstep_ota5t, madstep_preamp (threshold ripple) | supply | all ten |

The decoders contain no kit resistor or capacitor and no biased device, so the passive and bias crossings are left out for them. Settling is run where the sub-string and hold capacitor are slowest or the followers have the least current. The rows are the specification's and the project's rows of `signoff/madstep.toml` with the same limits. The mismatch rows (DNL and offset over 30 samples) are left out, because crossings are corner runs, and so the offset bench is not run. The power limit of 1.0 mW is stated at typical and 27 C, and we hold it at every crossing.

## Results

Every row is met at every crossing. The figures come from `signoff run crossings/crossings.toml`, run on 2026-12-23 with the followers' filtered well and vrefl-referred capacitors and the preamp's replica-biased second stage, which ended with SIGNOFF PASS after 1329 s of simulation. The main string and the sub-string are extracted from their drawn layouts, and every other block is simulated from its schematic. The supply bench was added to the crossings with this run. The tot bench ran at the code whose threshold lies nearest 25 mV at each corner.

The tightest cases are:
- settling in 1.834 us at ss_rc_low (limit 2 us). The 2 pF on each tap bus slows the bus, and low resistor values do not make up for the slow transistors there.
- supply ripple of 0.926 mV at ff_1v62_85c (limit 1 mV).
- tail headroom of 152 mV at ss_rc_low, the same as at the slow CI corner.
- delay of 2.749 ns at ss_rc_low, so the 3 ns stretch goal holds at every crossing.
- pulse_step of 0.665 mV at sf (limit 0.5 to 1.5 mV).
- phase margin of 72.5 degrees at ff_1v62_85c.
- power of 0.809 mW at ibias_12u.

| Corner | power (mW) | dnl (LSB) | tail_headroom (mV) | follower_stability (deg) | decode | settle (us) | delay (ns) | pulse_step (mV) | pulse_delay (ns) | tot_single | tot_monotonic | tot_span (ns) | function | supply_ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_85c | 0.5902 | 0.1233 | 276.4 | 73.06 | 0 | 1.684 | 2.653 | 0.870 | 2.892 | 1 | 1 | 23.910 | 1.0 | 0.837 |
| ss_1v98_m20c | 0.7044 | 0.1015 | 447.3 | 74.54 | 0 | 1.635 | 2.358 | 0.721 | 2.499 | 1 | 1 | 22.897 | 1.0 | 0.774 |
| ff_1v62_85c | 0.6175 | 0.1236 | 414.0 | 72.51 | 0 | not run | 2.268 | 0.856 | 2.629 | 1 | 1 | 25.763 | 1.0 | 0.926 |
| ff_1v62_m20c | 0.5679 | 0.1093 | 288.9 | 73.88 | 0 | not run | 2.201 | 0.867 | 2.566 | 1 | 1 | 23.970 | 1.0 | 0.765 |
| ss_rc_low | 0.5409 | 0.1275 | 152.1 | 73.07 | not run | 1.834 | 2.749 | 0.860 | 2.968 | 1 | 1 | 23.405 | 1.0 | 0.803 |
| ff_rc_high | 0.7955 | 0.1033 | 713.2 | 73.91 | not run | 1.213 | 2.112 | 0.802 | 2.325 | 1 | 1 | 23.216 | 1.0 | 0.786 |
| sf | 0.6802 | 0.1119 | 311.1 | 73.80 | 0 | not run | 2.549 | 0.665 | 2.383 | 1 | 1 | 23.320 | 1.0 | 0.759 |
| fs | 0.6483 | 0.1172 | 542.6 | 73.16 | 0 | not run | 2.318 | 0.877 | 2.702 | 1 | 1 | 24.025 | 1.0 | 0.809 |
| ibias_8u | 0.5221 | 0.1351 | 446.6 | 74.25 | not run | 1.601 | 2.715 | 0.757 | 2.854 | 1 | 1 | 22.830 | 1.0 | 0.814 |
| ibias_12u | 0.8088 | 0.0985 | 405.7 | 72.94 | not run | not run | 1.996 | 0.788 | 2.297 | 1 | 1 | 23.408 | 1.0 | 0.771 |

The limits are those of `signoff/madstep.toml`: power at most 1.0 mW, dnl at most 0.5 LSB, tail_headroom at least 100 mV, follower_stability at least 60 degrees, no decode errors, settle at most 2 us, delay and pulse_delay at most 6 ns, pulse_step from 0.5 to 1.5 mV, exactly one pulse at 5 fC, a monotonic ToT, a span of at least 6 ns, every pulse of the train correct and supply_ripple at most 1 mV.

An earlier run of 2026-12-22, with the schematic strings and the followers and preamp before these changes, also met every row. Its tightest delay was 5.15 ns at ibias_8u.
