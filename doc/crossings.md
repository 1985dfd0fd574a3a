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

The figures come from `signoff run crossings/crossings.toml`, run on 2026-12-23 with every analog leaf block extracted from its drawn layout and the followers' 4 pF bus filter and 6 pF load. Only the decoders and the load inverter are simulated from their SPICE netlists. The run ended with SIGNOFF FAIL after 983 s of simulation, because two rows were missed at one crossing each:
- pulse_step, the rise from code 231 to 232 of vth where a pulse peaking 20 mV over it crosses it, of 0.493 mV at sf (limit 0.5 to 1.5 mV). The extracted preamp couples its tail to vth by 10 fF, mostly along the gate fingers of the threshold-side devices, so a pulse kicks vth harder at code 231, where vth sits 22 kOhm from a follower, than at code 232, where it sits on the follower. A scratch run at sf without that coupling gave 0.631 mV.
- supply_ripple of 1.044 mV at ff_1v62_85c (limit 1 mV), for vss at 50 MHz and code 132, the case that also limits the fast CI corner (0.922 mV).

Both stay listed in `signoff/pending` until they are mended. A hold capacitor of four units met both in scratch runs, but settled in 2.094 us at the slow CI corner, over the 2 us limit, so it was not kept (`doc/failures.md`). Every other row holds at every crossing. The tot bench ran at the code whose threshold lies nearest 25 mV at each corner.

The other tightest cases are:
- settling in 1.554 us at ss_rc_low (limit 2 us).
- tail headroom of 152 mV at ss_rc_low, the same as at the slow CI corner.
- delay of 4.039 ns at ss_rc_low (limit 6 ns). The 3 ns stretch goal is missed at every crossing but ibias_12u and ff_rc_high, as at the CI corners.
- phase margin of 80.6 degrees at ff_1v62_85c.
- power of 0.808 mW at ibias_12u.

| Corner | power (mW) | dnl (LSB) | tail_headroom (mV) | follower_stability (deg) | decode | settle (us) | delay (ns) | pulse_step (mV) | pulse_delay (ns) | tot_single | tot_monotonic | tot_span (ns) | function | supply_ripple (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_1v62_85c | 0.5878 | 0.1233 | 276.3 | 80.9 | 0.0 | 1.381 | 3.761 | 0.808 | 3.976 | 1.0 | 1.0 | 24.043 | 1.0 | 0.942 |
| ss_1v98_m20c | 0.7007 | 0.1025 | 447.3 | 81.88 | 0.0 | 1.31 | 3.645 | 0.541 | 3.551 | 1.0 | 1.0 | 23.389 | 1.0 | 0.74 |
| ff_1v62_85c | 0.6198 | 0.1236 | 414.2 | 80.55 | 0.0 | not run | 3.118 | 0.767 | 3.564 | 1.0 | 1.0 | 26.072 | 1.0 | 1.044 |
| ff_1v62_m20c | 0.5707 | 0.1093 | 288.9 | 81.44 | 0.0 | not run | 3.142 | 0.77 | 3.521 | 1.0 | 1.0 | 24.341 | 1.0 | 0.793 |
| ss_rc_low | 0.5387 | 0.1285 | 152.0 | 80.93 | not run | 1.554 | 4.039 | 0.757 | 4.142 | 1.0 | 1.0 | 23.222 | 1.0 | 0.801 |
| ff_rc_high | 0.7981 | 0.1033 | 713.4 | 81.54 | not run | 1.355 | 2.874 | 0.695 | 3.228 | 1.0 | 1.0 | 23.123 | 1.0 | 0.883 |
| sf | 0.6784 | 0.113 | 311.4 | 81.38 | 0.0 | not run | 3.623 | 0.493 | 3.341 | 1.0 | 1.0 | 23.783 | 1.0 | 0.802 |
| fs | 0.6495 | 0.1162 | 542.5 | 80.99 | 0.0 | not run | 3.272 | 0.784 | 3.734 | 1.0 | 1.0 | 24.499 | 1.0 | 0.906 |
| ibias_8u | 0.5217 | 0.1362 | 446.6 | 81.74 | not run | 1.285 | 4.006 | 0.609 | 4.039 | 1.0 | 1.0 | 23.161 | 1.0 | 0.928 |
| ibias_12u | 0.8084 | 0.0985 | 405.8 | 80.85 | not run | not run | 2.916 | 0.684 | 3.157 | 1.0 | 1.0 | 23.814 | 1.0 | 0.765 |

The limits are those of `signoff/madstep.toml`: power at most 1.0 mW, dnl at most 0.5 LSB, tail_headroom at least 100 mV, follower_stability at least 60 degrees, no decode errors, settle at most 2 us, delay and pulse_delay at most 6 ns, pulse_step from 0.5 to 1.5 mV, exactly one pulse at 5 fC, a monotonic ToT, a span of at least 6 ns, every pulse of the train correct and supply_ripple at most 1 mV.

An earlier run of 2026-12-23, with only the strings extracted and the followers' 2 pF bus filter and 3 pF load, met every row, with 0.926 mV of supply ripple at ff_1v62_85c, pulse_step of 0.665 mV at sf and a tightest delay of 2.749 ns at ss_rc_low. A run of 2026-12-22, with the schematic strings and the followers and preamp before those changes, also met every row.
