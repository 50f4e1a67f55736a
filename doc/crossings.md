# Crossings

Every bench was run once outside CI at the crossings of the specification's ranges, on the schematic, by `python3 tools/crossings.py` on 2026-12-25. The script copies the project to build/crossings, replaces the four sign-off corners there by the crossings below, and runs signoff in that copy. Rows that the specification sets at typical only (power, function_typical, noise_typical, THD) have no crossing and were not run, and the offset and CM error rows drew their 30 mismatch samples at the first crossing (fast_cold).

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| fast_cold | ff | 1.89 V | -40 C | low |
| fast_hot_low_supply | ff | 1.71 V | 85 C | low |
| slow_cold_passives_low | ss | 1.71 V | -40 C | low |
| fast_hot_passives_high | ff | 1.89 V | 85 C | high |

Three rows were missed at the first run and were mended in the circuit. The design notes have each cause and fix.

| Row | Crossing | First run | Fix |
|---|---|---|---|
| noise | fast_hot_passives_high | 18.62 nV/rtHz | input pair w=144 l=0.9 |
| ready_after_settle | fast_hot_passives_high | -232 ns | stage-2 pmos mirror x3, CM2 injection 80 uA |
| clamp_p | slow_cold_passives_low | -52.0 mV | clamp nmos 80 um, pmos 160 um |

The two crossings where a row was once missed are kept as corners of signoff/cuediffdriver.toml, so CI holds every row there too. After the fixes, every row that was run is met at all four crossings:

| Row | Limit | Worst | At | Range over the crossings |
|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | at least 5.75, at most 6.25 dB | 5.9223 | fast_cold | 5.9223 to 6.0568 |
| closed-loop -3 dB bandwidth | at least 20 MHz | 25.358 | fast_hot_passives_high | 25.358 to 71.077 |
| differential loop gain at DC | at least 50 dB | 54.614 | fast_hot_passives_high | 54.614 to 70.345 |
| phase margin of the differential loop | at least 55 deg | 74.397 | slow_cold_passives_low | 74.397 to 86.486 |
| phase margin of the first-stage CM loop | at least 55 deg | 67.195 | slow_cold_passives_low | 67.195 to 76.114 |
| phase margin of the output CM loop | at least 55 deg | 83.55 | fast_cold | 83.55 to 86.992 |
| first-stage CM step overshoot | at most 10 % | 6.7634 | slow_cold_passives_low | 5.3048 to 6.7634 |
| output CM step overshoot | at most 10 % | 9.0497 | slow_cold_passives_low | 5.4034 to 9.0497 |
| input-referred noise at 1 MHz, source resistance excluded | at most 18 nV/rtHz | 17.658 | fast_hot_passives_high | 12.239 to 17.658 |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | at least 100 V/us | 149.86 | fast_hot_passives_high | 149.86 to 215.21 |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | at least 100 V/us | 150.13 | fast_hot_passives_high | 150.13 to 215.46 |
| untrimmed input offset, sigma | at most 3 mV | 1.1185 | fast_cold, sigma of 30 samples | 1.1185 to 1.1185 |
| output common-mode error, mean plus and minus 3 sigma | at least -30, at most 30 mV | 11.185 | fast_cold, 3sigma of 30 samples | -9.9909 to 11.185 |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | at least 5.75, at most 6.25 dB | 5.922 | fast_cold | 5.922 to 6.0565 |
| PD release to READY and the output settled within 0.1 percent | at most 2 us | 1.4446 | slow_cold_passives_low | 1.3847 to 1.4446 |
| READY rises after the output has settled | at least 0 ns | 315.06 | fast_hot_passives_high | 315.06 to 382.93 |
| power-down supply current, clamp reference excluded | at most 2 uA | 0.49977 | fast_hot_passives_high | 0.0013363 to 0.49977 |
| bias reference current after a start from zero and after a PD cycle | at least 5 uA | 15.809 | fast_hot_passives_high temp=-40 | 15.809 to 31.661 |
| vop minus vref with the clamp held in power-down and 0.375 V differential at the source | at least -50, at most 50 mV | -44.12 | slow_cold_passives_low | -44.12 to -1.5446 |
| von minus vref with the clamp held in power-down and 0.375 V differential at the source | at least -50, at most 50 mV | 41.392 | slow_cold_passives_low | 1.1261 to 41.392 |