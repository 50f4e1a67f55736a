# Crossings

The benches are run outside CI at the crossings of the specification's ranges that are not sign-off corners. The first runs, and the fixes they led to, were on the schematic. The figures below are from the extracted core (bias and fbnet on their schematics), from `make crossings` on 2026-12-25 (`signoff sim signoff/crossings/cuediffdriver.toml` with every bench but model, sequencer and flow, at the three crossings, 17.6 minutes at four runs at a time), with the five-corner circuit of the README's results table.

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

`make crossings` runs every bench of the configuration at the three crossings. Two binding rows are missed, both mismatch rows that the sign-off configuration runs at tt only: cm_error at fast_hot_passives_high and psrr at fast_hot_passives_high and fast_cold. They stand in signoff/pending, and the design note "CM2 injection range under mismatch at ff, 85 C, resistors high" gives what was found and tried. Every other binding row is met:

| Row | Limit | fast_cold | fast_hot_low_supply | fast_hot_passives_high |
|---|---|---|---|---|
| gain | 5.75 to 6.25 dB | 5.934 dB | 5.958 dB | 6.078 dB |
| bandwidth | at least 20 MHz | 123.2 MHz | 123.3 MHz | 47.2 MHz |
| loop_gain | at least 50 dB | 77.1 dB | 71.7 dB | 74.3 dB |
| pm_dm | at least 55 deg | 74.5 deg | 75.5 deg | 88.1 deg |
| pm_cm1 | at least 55 deg | 76.8 deg | 77.0 deg | 78.0 deg |
| pm_cm2 | at least 55 deg | 83.9 deg | 84.3 deg | 79.6 deg |
| cm1_overshoot | at most 10% | 1.6% | 1.5% | 5.7% |
| cm2_overshoot | at most 10% | 6.4% | 6.7% | 5.1% |
| noise | at most 18 nV/rtHz | 9.94 nV/rtHz | 12.43 nV/rtHz | 13.83 nV/rtHz |
| slew_rise, slew_fall | at least 100 V/us | 224.9 V/us | 215.0 V/us | 185.1 V/us |
| offset, sigma of 30 samples | at most 3 mV | 0.80 mV | 0.77 mV | 0.83 mV |
| cm_error, 3 sigma of 30 samples | within 30 mV | -14.2 and 16.0 mV | -12.4 and 13.9 mV | -58.8 and 96.1 mV, missed |
| psrr, each of 30 samples | at least 60 dB | 59.93 dB, missed (1 sample) | 60.74 dB | 55.91 dB, missed (3 samples) |
| function | 5.75 to 6.25 dB | 5.934 dB | 5.958 dB | 6.077 dB |
| wakeup | at most 2 us | 1.545 us | 1.545 us | 1.545 us |
| ready_after_settle | at least 0 ns | 452 ns | 485 ns | 366 ns |
| pd_current | at most 2 uA | 0.004 uA | 0.37 uA | 0.53 uA |
| bias_startup | at least 5 uA | 22.9 uA | 22.1 uA | 15.8 uA at -40 C, 20.6 uA at 85 C |
| clamp_p, clamp_n (own rows) | within 50 mV | -2.1 and 1.7 mV | -3.2 and 2.6 mV | -1.4 and 1.0 mV |
| swing_vref_current (own row) | at most 1 uA | 0.00005 uA | 0.063 uA | 0.068 uA |
| swing_output (own row) | at least 2.4 Vpp | 3.32 Vpp | 2.81 Vpp | 3.36 Vpp |
| settle_time (own row) | at most 60 ns | 40.5 ns | 18.1 ns | 45.1 ns |
| pd_current_logic (own row) | at most 0.3 uA | 0.0007 uA | 0.0073 uA | 0.0090 uA |
| supply_clamp_count, supply_ready_count (own rows) | 40 to 43, 72 to 75 periods | 41.85, 73.84 | 41.74, 73.74 | 41.87, 73.86 |
| supply_hold_to_ready (own row) | 31.5 to 32.5 periods | 31.99 | 31.99 | 31.99 |

The rows that the specification sets at typical only are printed at the crossings too and bind nothing there. Power reads 1.96 mW at fast_cold, 2.28 mW at fast_hot_low_supply and 1.87 mW at fast_hot_passives_high, noise_typical 9.94, 12.43 and 13.83 nV/rtHz, and thd -71.1, -71.7 and -73.3 dBc.

The model bench is not run at the crossings.
