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

The decoders contain no kit resistor or capacitor and no biased device, so the passive and bias crossings are left out for them. Settling is run where the sub-string and hold capacitor are slowest or the followers have the least current. The rows are the specification's and the project's rows of `signoff/madstep.toml` with the same limits. The mismatch rows (DNL and offset over 30 samples) are left out, because crossings are corner runs, and so the offset bench is not run. The power limit of 1.0 mW is stated at typical and 27 C, and we hold it at every crossing.

## Results

Every row is met at every crossing. The figures come from `signoff run crossings/crossings.toml -j 4 --out build/signoff-crossings`, started on 2026-12-22 at 23:48 UTC, which ended with SIGNOFF PASS after 1255 s of wall time. All are from the schematic, with no layout extracted. The tot bench ran at the code whose threshold lies nearest 25 mV, which was code 21, 22 or 23 depending on the corner.

The tightest cases are:
- delay of 5.15 ns at ibias_8u (limit 6 ns). The 3 ns stretch is missed at every crossing, from 3.64 ns at ibias_12u up.
- pulse_step of 0.580 mV at sf (limit 0.5 to 1.5 mV).
- tail headroom of 152 mV at ss_rc_low, the same as at the slow CI corner, since it depends on the transistors alone.
- phase margin of 72.6 degrees at ff_1v62_85c.
- settling in 0.963 us at ff_rc_high.
- power of 0.643 mW at ibias_12u.

In this run the string cells had no estimated wire loads, because those were taken out of `madstep_mainstring` and `madstep_substring` ahead of their layout. We repeated the dac_scan, stability, settle, delay and pulse rows at the same crossings with copies of the two cells that keep the loads (40 fF on each bus and 20 fF on vth). No figure moved by more than 0.22 degrees of phase margin, 8 ns of settling or 0.007 mV of pulse_step, and none moved across its limit.

| Corner | power (mW) | dnl (LSB) | tail_headroom (mV) | follower_stability (deg) | decode | settle (us) | delay (ns) | pulse_step (mV) | pulse_delay (ns) | tot_single | tot_monotonic | tot_span (ns) | function |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_85c | 0.4799 | 0.1233 | 276.4 | 73.42 | 0 | 0.796 | 4.875 | 0.810 | 4.925 | 1 | 1 | 22.163 | 1.0 |
| ss_1v98_m20c | 0.5937 | 0.1015 | 447.3 | 76.03 | 0 | 0.710 | 4.364 | 0.659 | 4.280 | 1 | 1 | 22.417 | 1.0 |
| ff_1v62_85c | 0.4834 | 0.1236 | 414.0 | 72.55 | 0 | not run | 4.154 | 0.781 | 4.616 | 1 | 1 | 23.657 | 1.0 |
| ff_1v62_m20c | 0.4697 | 0.1093 | 288.9 | 74.97 | 0 | not run | 3.876 | 0.818 | 4.124 | 1 | 1 | 22.247 | 1.0 |
| ss_rc_low | 0.4663 | 0.1275 | 152.1 | 75.67 | not run | 0.589 | 4.567 | 0.817 | 4.524 | 1 | 1 | 21.211 | 1.0 |
| ff_rc_high | 0.6093 | 0.1033 | 713.2 | 73.76 | not run | 0.963 | 4.165 | 0.719 | 4.524 | 1 | 1 | 23.282 | 1.0 |
| sf | 0.5370 | 0.1119 | 311.1 | 75.34 | 0 | not run | 4.364 | 0.580 | 4.247 | 1 | 1 | 22.447 | 1.0 |
| fs | 0.5377 | 0.1172 | 542.6 | 73.32 | 0 | not run | 4.155 | 0.817 | 4.595 | 1 | 1 | 22.590 | 1.0 |
| ibias_8u | 0.4316 | 0.1351 | 446.6 | 76.10 | not run | 0.742 | 5.145 | 0.682 | 5.112 | 1 | 1 | 22.171 | 1.0 |
| ibias_12u | 0.6431 | 0.0985 | 405.7 | 73.06 | not run | not run | 3.643 | 0.715 | 3.946 | 1 | 1 | 22.373 | 1.0 |

The limits are those of `signoff/madstep.toml`: power at most 1.0 mW, dnl at most 0.5 LSB, tail_headroom at least 100 mV, follower_stability at least 60 degrees, no decode errors, settle at most 2 us, delay and pulse_delay at most 6 ns, pulse_step from 0.5 to 1.5 mV, exactly one pulse at 5 fC, a monotonic ToT, a span of at least 6 ns and every pulse of the train correct.

## Drawn strings

The run above simulated the schematic strings. Since then `madstep_mainstring` and `madstep_substring` have been drawn, and `crossings/crossings.toml` carries their layout keys, so a new `make crossings` simulates their extraction. That run has not been made.
