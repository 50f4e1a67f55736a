# Crossings

The benches are run outside CI at the crossings of the specification's ranges that are not sign-off corners. `make crossings` has not been rerun since the stage-1 loads changed to 112.5 of 152.5 uA steered per side (the design note "Differential margin at rest under mismatch"), so the tables below are those of the circuit before that change, and signoff/pending lists the rerun. On the present circuit only cmstep has been run at fast_hot_low_supply (`signoff sim signoff/crossings/cuediffdriver.toml cmstep`, 2026-12-27): the CM1 overshoot is 5.71% and the CM2 overshoot 6.21%, with the stage-1 output CM moving 29.6 mV for the 20 mV step of vcm1, where the circuit before gave no figure. The first runs, and the fixes they led to, were on the schematic. The figures below are from the extracted core (bias and fbnet on their schematics), from `make crossings` on 2026-12-26 (`signoff sim signoff/crossings/cuediffdriver.toml` with every bench but model, sequencer and flow, at the three crossings, about 36 minutes at four runs at a time), on the circuit with both gain settings. The mismatch rows (offset, cm_error, psrr and cm2_range_mismatch) run their 30 fixed-seed samples at each crossing here, while the sign-off configuration runs them at tt only. The rows with the suffix _x4 are those of the 12 dB setting, and gain_change_settle and ready_after_gain those of a change of gain.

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

`make crossings` runs every bench of the configuration at the three crossings. The "Whose" column names each row as the specification's or the project's own, and each cell holds the worst value at that crossing, over the 30 samples for the mismatch rows, in the unit of the limit. Every row is met at the three crossings at both gains except the two CM step rows at fast_hot_low_supply, which give no figure. There the cmstep deck stops with "the response does not follow the applied step", as in the run before the second gain setting, where the stage-1 output CM moved 31.2 mV for the 20 mV step of vcm1, beyond the 1.5 times that tb/lib/overshoot.ctl accepts as a response that follows its step, so the deck prints neither overshoot. The same bench of the circuit before the output CM loop was redesigned moved 26.2 mV there (`signoff sim` of 2026-12-26 in a copy of that commit). A development deck of that run, at its operating point, put the stage-1 output CM 57 mV below vcm1 at that crossing and showed the CM1 detector's output unchanged by the step, which suggests that CM1 works there at the edge of its range. The cause of the offset was not traced further. Both rows stood in signoff/pending until the present circuit gave figures there. The CM step rows at the other two crossings are read from the cmstep deck's log, because signoff records no value for a row that one of its runs leaves without a figure.

| Row | Whose | Limit | fast_cold | fast_hot_low_supply | fast_hot_passives_high |
|---|---|---|---|---|---|
| gain | specification | 5.75 to 6.25 dB | 5.948 | 5.967 | 6.083 |
| bandwidth | specification | at least 20 MHz | 161.4 | 155.2 | 72.56 |
| loop_gain | specification | at least 50 dB | 82.71 | 75.12 | 77.47 |
| pm_dm | specification | at least 55 deg | 64.43 | 64.08 | 77.4 |
| pm_cm1 | specification | at least 55 deg | 83.26 | 84.44 | 87.93 |
| pm_cm2 | specification | at least 55 deg | 69.25 | 73.41 | 77.38 |
| cm1_overshoot | specification | at most 10 % | 0 | no figure | 0 |
| cm2_overshoot | specification | at most 10 % | 5.29 | no figure | 1.546 |
| noise | specification | at most 18 nV/rtHz | 9.993 | 12.54 | 13.87 |
| slew_rise | specification | at least 100 V/us | 299.2 | 248 | 237.1 |
| slew_fall | specification | at least 100 V/us | 290.2 | 242.8 | 231.6 |
| offset | specification | at most 3 mV | 0.654 | 0.6335 | 0.6681 |
| cm_error | specification | -30 to 30 mV | -8.062 | -9.392 | 6.687 |
| function | specification | 5.75 to 6.25 dB | 5.948 | 5.966 | 6.083 |
| wakeup | specification | at most 2 us | 1.545 | 1.545 | 1.545 |
| ready_after_settle | specification | at least 0 ns | 461.7 | 491.7 | 394.7 |
| pd_current | specification | at most 2 uA | 0.004457 | 0.2998 | 0.4235 |
| bias_startup | specification | at least 5 uA | 22.92 | 22.12 | 15.81 |
| clamp_p | own | -50 to 50 mV | -2.064 | -3.189 | -1.367 |
| clamp_n | own | -50 to 50 mV | 1.656 | 2.512 | 0.9918 |
| swing_vref_current | own | at most 1 uA | 4.792e-05 | 0.09404 | 0.1565 |
| swing_output | own | at least 2.4 V | 3.485 | 3.016 | 3.481 |
| settle_time | own | at most 60 ns | 15.12 | 19.63 | 28.21 |
| psrr | own | at least 60 dB | 75.43 | 71.47 | 74.31 |
| cm2_range | own | at least 25 % | 34.42 | 48.67 | 41.04 |
| cm2_range_mismatch | own | at least 0 % | 16.51 | 27.26 | 28.49 |
| pd_current_logic | own | at most 0.3 uA | 0.001179 | 0.009717 | 0.01201 |
| supply_clamp_count | own | 40 to 43 cycles | 41.85 | 41.74 | 41.87 |
| supply_ready_count | own | 72 to 75 cycles | 73.84 | 73.74 | 73.86 |
| supply_hold_to_ready | own | 31.5 to 32.5 cycles | 32 | 31.99 | 31.99 |
| gain_x4 | own | 11.79 to 12.29 dB | 11.92 | 11.95 | 12.15 |
| bandwidth_x4 | own | at least 20 MHz | 126 | 118.1 | 53.23 |
| loop_gain_x4 | own | at least 50 dB | 78.32 | 70.69 | 73 |
| pm_dm_x4 | own | at least 55 deg | 65.01 | 63.65 | 76.44 |
| pm_cm1_x4 | own | at least 55 deg | 78.91 | 80.75 | 84.9 |
| pm_cm2_x4 | own | at least 55 deg | 67.33 | 71.81 | 76.01 |
| noise_x4 | own | at most 18 nV/rtHz | 7.932 | 10.04 | 10.96 |
| slew_rise_x4 | own | at least 100 V/us | 186.9 | 230.3 | 140.5 |
| slew_fall_x4 | own | at least 100 V/us | 187.1 | 231.1 | 139.6 |
| settle_time_x4 | own | at most 60 ns | 27.64 | 25.22 | 26.65 |
| wakeup_x4 | own | at most 2 us | 1.545 | 1.545 | 1.545 |
| ready_after_settle_x4 | own | at least 0 ns | 494.9 | 507.5 | 439.4 |
| gain_change_settle | own | at most 120 ns | 65.92 | 54.69 | 96.34 |
| ready_after_gain | own | at least 0 ns | 94.09 | 105.3 | 63.66 |
| cm2_range_x4 | own | at least 25 % | 34.41 | 48.71 | 41.03 |

The rows that the specification sets at typical only are printed at the crossings too and bind nothing there. Power reads 1.95 mW at fast_cold, 2.31 mW at fast_hot_low_supply and 1.87 mW at fast_hot_passives_high, noise_typical 9.99, 12.54 and 13.87 nV/rtHz.

Before the output CM loop was redesigned, the same run missed cm_error at fast_hot_passives_high (-58.8 and 96.1 mV at 3 sigma) and psrr there (55.91 dB, 3 of 30 samples) and at fast_cold (59.93 dB, one sample); the design notes "CM2 injection range under mismatch at ff, 85 C, resistors high" and "Supply rejection under mismatch at the ff crossings" give what was found.

The model bench is not run at the crossings.
