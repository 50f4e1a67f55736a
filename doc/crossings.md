# Crossings

The benches were run outside CI at the crossings of the specification's ranges, on the schematic, on 2026-12-25.

| Crossing | Process | Supply | Temperature | res and cap | Run |
|---|---|---|---|---|---|
| fast_cold | ff | 1.89 V | -40 C | low | `make crossings` (fast_hot with the temperature at -40 C) |
| fast_hot_low_supply | ff | 1.71 V | 85 C | low | `make crossings` (fast_hot with the supply at 1.71 V) |
| slow_cold_passives_low | ss | 1.71 V | -40 C | low | a corner of signoff/cuediffdriver.toml, so `make signoff` and CI |
| fast_hot_passives_high | ff | 1.89 V | 85 C | high | a corner of signoff/cuediffdriver.toml, so `make signoff` and CI |

A first run of every bench at all four crossings, in a scratch copy of the project whose corners were replaced by the crossings, missed three rows. Each was mended in the circuit, and the design notes give the cause and the fix. The two passive crossings where the misses occurred were then made corners of the sign-off configuration, so CI holds every row there.

| Row | Crossing | First run | Fix |
|---|---|---|---|
| noise | fast_hot_passives_high | 18.62 nV/rtHz | input pair w=144 l=0.9 |
| ready_after_settle | fast_hot_passives_high | -232 ns | stage-2 pmos mirror x3, CM2 injection 80 uA |
| clamp_p | slow_cold_passives_low | -52.0 mV | clamp nmos 80 um, pmos 160 um |

After the fixes, every row is met at the two fast crossings in `make crossings`:

| Row | Limit | fast_cold | fast_hot_low_supply |
|---|---|---|---|
| gain | 5.75 to 6.25 dB | 5.922 dB | 5.956 dB |
| bandwidth | at least 20 MHz | 54.6 MHz | 62.0 MHz |
| loop_gain | at least 50 dB | 58.8 dB | 67.4 dB |
| pm_dm | at least 55 deg | 78.8 deg | 79.6 deg |
| pm_cm1 | at least 55 deg | 69.4 deg | 69.6 deg |
| pm_cm2 | at least 55 deg | 83.5 deg | 83.8 deg |
| cm1_overshoot | at most 10% | 6.4% | 6.4% |
| cm2_overshoot | at most 10% | 7.7% | 7.7% |
| noise | at most 18 nV/rtHz | 12.75 nV/rtHz | 14.84 nV/rtHz |
| slew_rise, slew_fall | at least 100 V/us | 187.2 V/us | 215.2 V/us |
| offset, sigma of 30 samples | at most 3 mV | 1.12 mV | 1.04 mV |
| cm_error, 3 sigma of 30 samples | within 30 mV | 11.2 mV | 10.8 mV |
| function | 5.75 to 6.25 dB | 5.922 dB | 5.956 dB |
| wakeup | at most 2 us | 1.385 us | 1.385 us |
| ready_after_settle | at least 0 ns | 335 ns | 383 ns |
| pd_current | at most 2 uA | 0.002 uA | 0.34 uA |
| bias_startup | at least 5 uA | 22.9 uA | 22.1 uA at -40 C, 29.7 uA at 85 C |
| clamp_p, clamp_n (own rows) | within 50 mV | -2.0 and 1.6 mV | -3.7 and 2.9 mV |

`signoff sim` also prints the rows that the specification sets at typical only (power, noise_typical, function_typical) at any corner it is given. Those rows do not apply at a crossing, and they are left out of the table. For the record, the command printed a power of 2.27 mW at fast_hot_low_supply and 1.90 mW at fast_cold.

The passive crossings are in the results table of the README, from `make signoff`.
