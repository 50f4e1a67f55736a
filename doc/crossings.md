# Crossings

The benches are run outside CI at the crossings of the specification's ranges that are not sign-off corners. The first runs, and the fixes they led to, were on the schematic. The figures below are from the extracted core (bias and fbnet on their schematics), from `make crossings` on 2026-12-26 (`signoff sim signoff/crossings/cuediffdriver.toml` with every bench but model, sequencer and flow, at the three crossings, 19.1 minutes at four runs at a time), with the circuit of the README's results table. The mismatch rows (offset, cm_error, psrr and cm2_range_mismatch) run their 30 fixed-seed samples at each crossing here, while the sign-off configuration runs them at tt only.

| Crossing | Process | Supply | Temperature | res and cap | Run |
|---|---|---|---|---|---|
| fast_cold | ff | 1.89 V | -40 C | low | `make crossings` (fast_hot with the temperature at -40 C) |
| fast_hot_low_supply | ff | 1.71 V | 85 C | low | `make crossings` (fast_hot with the supply at 1.71 V) |
| fast_hot_passives_high | ff | 1.89 V | 85 C | high | `make crossings`; a sign-off corner until the sign-off configuration was cut to five corners |
| slow_cold_passives_low | ss | 1.71 V | -40 C | low | a corner of signoff/cuediffdriver.toml, so `make signoff` and CI |

slow_cold_passives_low stays a sign-off corner because it is the worst corner for the differential phase margin, the lowest gain, the CM2 overshoot and the clamp. fast_hot_passives_high left the sign-off corners because every row that was worst there kept 46% of its limit or more, and its rows are now held only here.

On the schematic, a first run of every bench at the four crossings, in a scratch copy of the project whose corners were replaced by the crossings, missed three rows. Each was mended in the circuit, and the design notes give the cause and the fix.

| Row | Crossing | First run | Fix |
|---|---|---|---|
| noise | fast_hot_passives_high | 18.62 nV/rtHz | input pair w=144 l=0.9 |
| ready_after_settle | fast_hot_passives_high | -232 ns | stage-2 pmos mirror x3, CM2 injection 80 uA |
| clamp_p | slow_cold_passives_low | -52.0 mV | clamp nmos 80 um, pmos 160 um |

`make crossings` runs every bench of the configuration at the three crossings. The "Row" column names each row as the specification's or the project's own. Every row is met at the three crossings except the two CM step rows at fast_hot_low_supply, which give no figure. There the stage-1 output CM moves 31.2 mV for the 20 mV step of vcm1, beyond the 1.5 times that tb/lib/overshoot.ctl accepts as a response that follows its step, so the deck prints neither overshoot. The same bench of the circuit before the output CM loop was redesigned moved 26.2 mV there (`signoff sim` of 2026-12-26 in a copy of that commit). A development deck of the run, at its operating point, puts the stage-1 output CM 57 mV below vcm1 at that crossing and shows the CM1 detector's output unchanged by the step, which suggests that CM1 works there at the edge of its range. The cause of the offset was not traced further; the CM2 step of the same run is 19.7 mV with about 4% overshoot. Both rows stand in signoff/pending.

| Row | Whose | Limit | fast_cold | fast_hot_low_supply | fast_hot_passives_high |
|---|---|---|---|---|---|
| gain | specification | 5.75 to 6.25 dB | 5.935 dB | 5.960 dB | 6.080 dB |
| bandwidth | specification | at least 20 MHz | 164.7 MHz | 161.7 MHz | 67.3 MHz |
| loop_gain | specification | at least 50 dB | 82.6 dB | 75.0 dB | 77.4 dB |
| pm_dm | specification | at least 55 deg | 66.2 deg | 66.3 deg | 79.0 deg |
| pm_cm1 | specification | at least 55 deg | 82.8 deg | 84.0 deg | 87.6 deg |
| pm_cm2 | specification | at least 55 deg | 70.4 deg | 74.5 deg | 78.6 deg |
| cm1_overshoot | specification | at most 10% | 0.03% | no figure | 0% |
| cm2_overshoot | specification | at most 10% | 5.2% | no figure | 1.6% |
| noise | specification | at most 18 nV/rtHz | 9.94 nV/rtHz | 12.42 nV/rtHz | 13.81 nV/rtHz |
| slew_rise, slew_fall | specification | at least 100 V/us | 314.3, 305.2 V/us | 261.1, 255.5 V/us | 248.9, 243.5 V/us |
| offset, sigma of 30 samples | specification | at most 3 mV | 0.59 mV | 0.56 mV | 0.61 mV |
| cm_error, 3 sigma of 30 samples | specification | within 30 mV | -8.9 and 6.2 mV | -10.1 and 4.7 mV | -7.2 and 8.0 mV |
| function | specification | 5.75 to 6.25 dB | 5.935 dB | 5.960 dB | 6.080 dB |
| wakeup | specification | at most 2 us | 1.545 us | 1.545 us | 1.545 us |
| ready_after_settle | specification | at least 0 ns | 464 ns | 493 ns | 402 ns |
| pd_current | specification | at most 2 uA | 0.004 uA | 0.27 uA | 0.38 uA |
| bias_startup | specification | at least 5 uA | 22.9 uA | 22.1 uA | 15.8 uA at -40 C |
| clamp_p, clamp_n | own | within 50 mV | -2.1 and 1.7 mV | -3.2 and 2.5 mV | -1.4 and 1.0 mV |
| swing_vref_current | own | at most 1 uA | 0.00004 uA | 0.092 uA | 0.155 uA |
| swing_output | own | at least 2.4 Vpp | 3.48 Vpp | 3.01 Vpp | 3.48 Vpp |
| settle_time | own | at most 60 ns | 18.5 ns | 16.1 ns | 31.3 ns |
| psrr, each of 30 samples | own | at least 60 dB | 74.1 dB | 72.8 dB | 76.0 dB |
| cm2_range | own | at least 25% | 34.4% | 48.6% | 41.0% |
| cm2_range_mismatch, each of 30 samples | own | above 0% | 18.9% | 25.2% | 34.1% |
| pd_current_logic | own | at most 0.3 uA | 0.0007 uA | 0.0073 uA | 0.0090 uA |
| supply_clamp_count, supply_ready_count | own | 40 to 43, 72 to 75 periods | 41.85, 73.84 | 41.74, 73.73 | 41.87, 73.86 |
| supply_hold_to_ready | own | 31.5 to 32.5 periods | 31.99 | 31.99 | 31.99 |

The rows that the specification sets at typical only are printed at the crossings too and bind nothing there. Power reads 1.95 mW at fast_cold, 2.31 mW at fast_hot_low_supply and 1.86 mW at fast_hot_passives_high, noise_typical 9.94, 12.42 and 13.81 nV/rtHz, and thd -79.9, -77.7 and -77.1 dBc. thd_2v4_dbc, with no row, reads -68.2, -61.2 and -65.0 dBc, and supply_cm_db, with no row, -35.2 to -41.8 dB over the 90 samples.

Before the output CM loop was redesigned, the same run missed cm_error at fast_hot_passives_high (-58.8 and 96.1 mV at 3 sigma) and psrr there (55.91 dB, 3 of 30 samples) and at fast_cold (59.93 dB, one sample); the design notes "CM2 injection range under mismatch at ff, 85 C, resistors high" and "Supply rejection under mismatch at the ff crossings" give what was found.

The model bench is not run at the crossings.
