# Crossings

The benches are run outside CI at the crossings of the specification's ranges. The first runs, and the fixes they led to, were on the schematic. The figures below are from the extracted core (bias and fbnet on their schematics), from `make crossings` on 2026-12-25 after the core was drawn.

| Crossing | Process | Supply | Temperature | res and cap | Run |
|---|---|---|---|---|---|
| fast_cold | ff | 1.89 V | -40 C | low | `make crossings` (fast_hot with the temperature at -40 C) |
| fast_hot_low_supply | ff | 1.71 V | 85 C | low | `make crossings` (fast_hot with the supply at 1.71 V) |
| slow_cold_passives_low | ss | 1.71 V | -40 C | low | a corner of signoff/cuediffdriver.toml, so `make signoff` and CI |
| fast_hot_passives_high | ff | 1.89 V | 85 C | high | a corner of signoff/cuediffdriver.toml, so `make signoff` and CI |

On the schematic, a first run of every bench at all four crossings, in a scratch copy of the project whose corners were replaced by the crossings, missed three rows. Each was mended in the circuit, and the design notes give the cause and the fix. The two passive crossings where the misses occurred were then made corners of the sign-off configuration, so CI holds every row there.

| Row | Crossing | First run | Fix |
|---|---|---|---|
| noise | fast_hot_passives_high | 18.62 nV/rtHz | input pair w=144 l=0.9 |
| ready_after_settle | fast_hot_passives_high | -232 ns | stage-2 pmos mirror x3, CM2 injection 80 uA |
| clamp_p | slow_cold_passives_low | -52.0 mV | clamp nmos 80 um, pmos 160 um |

`make crossings` runs every bench of the configuration at the two fast crossings, and every binding row is met on the extracted core:

| Row | Limit | fast_cold | fast_hot_low_supply |
|---|---|---|---|
| gain | 5.75 to 6.25 dB | 5.934 dB | 5.959 dB |
| bandwidth | at least 20 MHz | 104.7 MHz | 101.8 MHz |
| loop_gain | at least 50 dB | 76.1 dB | 70.6 dB |
| pm_dm | at least 55 deg | 65.9 deg | 66.7 deg |
| pm_cm1 | at least 55 deg | 76.2 deg | 76.5 deg |
| pm_cm2 | at least 55 deg | 84.4 deg | 84.8 deg |
| cm1_overshoot | at most 10% | 1.5% | 1.4% |
| cm2_overshoot | at most 10% | 6.7% | 7.0% |
| noise | at most 18 nV/rtHz | 9.94 nV/rtHz | 12.43 nV/rtHz |
| slew_rise, slew_fall | at least 100 V/us | 247.4 V/us | 235.2 V/us |
| offset, sigma of 30 samples | at most 3 mV | 0.85 mV | 0.82 mV |
| cm_error, 3 sigma of 30 samples | within 30 mV | 12.9 mV | 12.9 mV |
| function | 5.75 to 6.25 dB | 5.934 dB | 5.958 dB |
| wakeup | at most 2 us | 1.545 us | 1.545 us |
| ready_after_settle | at least 0 ns | 411 ns | 496 ns |
| pd_current | at most 2 uA | 0.003 uA | 0.33 uA |
| bias_startup | at least 5 uA | 22.9 uA | 22.1 uA at -40 C, 29.7 uA at 85 C |
| clamp_p, clamp_n (own rows) | within 50 mV | -2.1 and 1.7 mV | -3.2 and 2.6 mV |
| swing_vref_current (own row) | at most 1 uA | 0.00005 uA | 0.047 uA |
| swing_output (own row) | at least 2.4 Vpp | 3.23 Vpp | 2.71 Vpp |
| settle_time (own row) | at most 120 ns | 59.4 ns | 56.6 ns |

The rows that the specification sets at typical only are printed at the crossings too and bind nothing there. Power reads 1.81 mW at fast_cold and 2.12 mW at fast_hot_low_supply, noise_typical 9.94 and 12.43 nV/rtHz, and thd -66.4 and -67.2 dBc.

The passive crossings are corners of the sign-off configuration, and their figures are in the results table of the README, from `make signoff`.
