# Differential phase margin ahead of the tap selection

## Cause

The locked row pm_dm read 60.8 deg at slow_cold_passives_low on the extracted core, with the loop crossover at 58 MHz, and 70.0 to 79.5 deg at the other corners. A tap selection on the summing nodes will take several degrees more through its series resistance and capacitance. Of the 30 deg of lag beyond 90 deg at that crossover, about 25 deg belong to the summing-node pole (Cin of 2.15 pF per side with 586 ohm at that corner), so the core itself was close to a single pole there and only a lower crossover or more lead from the nulling zero could win margin.

## Attempts

Each row is a development deck of the loopgain bench on the extracted netlist with the named change.

| Change | pm_dm slow_cold_passives_low | pm_dm tt | pm_dm slow_cold | pm_dm fast_hot_passives_high | dm_ugf_mhz slow_cold_passives_low |
|---|---|---|---|---|---|
| none | 60.8 | 70.6 | 70.0 | 79.6 | 58.0 |
| Cc of 38 um square | 71.1 | 80.4 | 79.1 | 88.7 | 47.0 |
| Cc of 34 um square, Rz l=3.25 | 68.6 | 78.4 | 78.0 | 87.2 | 59.0 |
| Rz l=3 | 64.5 | 74.4 | 74.0 | 83.4 | 60.2 |
| Rz l=3.5 | 67.7 | 77.6 | 77.6 | 86.4 | 63.0 |
| Rz l=4 | 70.3 | 79.8 | 80.5 | 88.0 | 66.7 |

A larger Cc lowers the crossover, but the boosted slew falls with it, and the 34 um square with a x1.5 boost copy read 116.7 V/us at slow_cold in a development deck of the slew bench, which leaves no room for the aim of 115 V/us. A longer Rz moves the zero below the crossover. With l=4 the closed-loop response sagged 2.9 dB by 50 MHz at slow_cold and stayed near there up to 100 MHz, so the -3 dB point would have hung on a few tenths of a decibel (development deck of the closedloop bench).

## Fix

Rz is res_high_po w=1 l=3.25, about 1.45 kohm at tt instead of 1.2 kohm, and Cc keeps its 33 um square. Rz at l=3.5 gave 67.7 deg at slow_cold_passives_low, but the model bench then read its bandwidth 9.75% high at fast_hot against the row's 10%, because the fitted two poles and one zero follow the lower zero less well. With l=3.25 it reads 6.37% there (model bench at fast_hot on the extraction, in a scratch copy of the circuit). The figures below are from `signoff sim` runs of the loopgain and closedloop benches on the extracted core, with the boost copy of the note on the stage-1 CM kick, and fast_hot_passives_high from the crossings configuration.

| Corner | pm_dm (deg) | dm_ugf_mhz | bw_mhz | pm_cm1 (deg) |
|---|---|---|---|---|
| tt | 76.1 | 52.0 | 78.7 | 79.1 |
| slow_cold | 75.8 | 38.0 | 53.9 | 79.8 |
| slow_hot | 80.1 | 40.5 | 51.5 | 80.8 |
| fast_hot | 74.2 | 69.0 | 122.1 | 76.7 |
| slow_cold_passives_low | 66.2 | 61.6 | 113.0 | 76.4 |
| fast_hot_passives_high | 85.0 | 43.8 | 47.8 | 78.7 |

The closed-loop response now sags about 0.4 dB more at 40 MHz and falls more slowly past its -3 dB point, so bw_mhz rose at tt and at the corners with res low and fell by 4% at most at those with res high. On the schematic pm_dm is 71.0 deg at slow_cold_passives_low and 78.2 to 84.5 deg at the other sign-off corners (`signoff sim --schematic`). The closedloop bench reads the pair's Vds by the extraction's net names and does not run on the schematic.

## With the stage-2 change

The stage-2 change of the design note "Linearity at 2.4 Vpp" adds stage-2 transconductance and margin with it. The sign-off run of 2026-12-25 on the extracted core reads pm_dm 79.71 deg at tt, 79.87 at slow_cold, 83.88 at slow_hot, 77.43 at fast_hot and 70.15 at slow_cold_passives_low, with bandwidth 50.89 MHz at the lowest (slow_hot) and slew 127.4 V/us at the lowest (slow_cold), 154% and 27% above their limits. `make crossings` reads pm_dm 74.5 to 88.1 deg at the three crossings. A sign-off run made before the model took the core's input conductance read the model's bandwidth 13.25% high at fast_hot, which the design note on the model takes up; the run above reads 1.36% there.
