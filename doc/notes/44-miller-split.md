# Miller capacitor split for 12 dB

Each half of stage 2 carries its Miller capacitor as three equal MIM units (xcca1, xcca2, xccb, w=10.875 l=33, 0.73 pF each at tt) on one bottom plate at the output, with one nulling resistor xrz (l=2.25, about 1.1 kohm at tt) from the stage-1 output o1a to the node z. At 6 dB the third unit is joined to z through the switch xsw, so the stage carries the 2.2 pF and the resistor that it had as one 33 by 33 um plate. At 12 dB the feedback factor falls from 1/3 to 1/5, xsw opens, and a small t-gate (xtn, xtp) ties the free plate zb to the output, so the unit holds no charge and adds nothing. The loop then crosses near its 6 dB frequency, and a 1.5 V step is no longer held to about 80 V/us by the bandwidth. A local inverter per half (xgi_p, xgi_n) gives gainb from the gain input.

| Device | Size | Gate | Role |
|---|---|---|---|
| xcca1, xcca2 | MIM w=10.875 l=33 each | | fixed part, z to vo |
| xccb | MIM w=10.875 l=33 | | switched part, zb to vo |
| xsw | nfet w=40 l=0.15, 16 fingers, isolated p-well | gainb | z to zb at 6 dB |
| xsb | nfet w=2.5 l=0.15, same p-well | gainb | p-well to zb at 6 dB |
| xso | nfet w=1 l=0.15, substrate | gain | p-well to vssa at 12 dB |
| xtn, xtp | nfet w=1, pfet w=2, l=0.15 | gain, gainb | zb to vo at 12 dB |

## What failed

The first switch was a substrate nmos from z to zb with its gate on gainb. z sits at the stage-1 output level, 0.87 V at slow_cold, so the nmos has 0.84 V of gate drive but about 0.2 V of threshold added by its body. A 40 um device read 4.85 kohm at slow_cold and 207 ohm at tt (development deck, schematic, 5 mV across the switch at 0.9 V). With it at 110 um the 6 dB loop crossed at 93.3 MHz at slow_cold_passives_low instead of 77.2 MHz, with 1.1 deg less margin, because the switched unit was partly cut off there (loopgain bench on the schematic, with the feedback network before its T4 tap).

## Cause and fix

The body effect, not the gate drive, is what stops the switch. xsw therefore sits in its own p-well inside a deep n-well at vdda. While it is on, xsb ties the p-well to zb, so the switch has no body effect: the same 40 um device reads 264 ohm at slow_cold, 82 ohm at tt and 63 ohm at fast_hot. At 12 dB xso pulls the p-well to vssa, because zb then follows the output down to 0.5 V and below, under z, and a p-well held at either switch terminal would forward-bias the other. The deep n-well ring is tied to vdda. Magic extracts the p-well to deep n-well junction as a capacitance (10.6 fF per half to vdda on the extracted core), so the schematic carries no diode for it.

The switch is narrower than a resistance of 100 ohm at slow_cold would need (about 110 um). Its gate capacitance sits on z, and on the schematic, with the first cut of the tap selection (both switches 140 um), the 6 dB closed-loop bandwidth at tt rose from 94.1 MHz without the split to 97.1, 99.6 and 105.0 MHz with switches of 30, 60 and 110 um, while the 6 dB phase margin moved by -0.03 to +1.0 deg over the five corners.

## Choices

A third of the capacitor is switched out. On the schematic, with the same first cut of the tap selection, two fifths gave 4.0 deg less 12 dB margin at slow_cold_passives_low (62.7 against 66.7 deg) for 7% more 12 dB slew at slow_cold (152.9 against 142.4 V/us), and three equal units keep the fixed and switched parts matched. A split with its own resistor per part (1.5 times xrz for the fixed units and 3 times for the switched one, so that both branches have the same time constant) gave 73.9 deg of 12 dB margin at slow_cold_passives_low on the schematic, but the 12 dB closed loop then had a shelf about 4 dB down from 100 to 200 MHz at slow_hot and crossed 3 dB down only at 251.8 MHz at fast_hot. The shared resistor was kept, because the real-number model's two poles and one zero cannot follow such a shelf (the design note "Closed-loop plateau and the model's fit after the stage-2 change").

## Runs

| Run | Command | Netlist |
|---|---|---|
| f0 | `signoff sim signoff/cuediffdriver.toml loopgain closedloop slew settle` at the five corners | extracted core without the split |
| f1 | the same | extracted core with the split |
| c1 | `signoff run signoff/core.toml` | extracted core with the split |

Both runs have bias and fbnet on their schematics, with the T2 and T4 selection switches of 200 and 80 um.

## Figures

At 6 dB, without the split (f0) and with it (f1):

| Corner | pm_dm, deg | bw, MHz | slew rise and fall, V/us | settle, ns | pm_cm1, deg | pm_cm2, deg |
|---|---|---|---|---|---|---|
| tt | 70.22, 70.69 | 108.6, 118.5 | 236.3 and 231.1, 233.5 and 228.3 | 27.9, 27.1 | 84.3, 84.8 | 75.9, 75.3 |
| slow_cold | 70.24, 71.18 | 73.0, 75.7 | 183.1 and 186.3, 182.1 and 185.3 | 40.7, 41.4 | 82.1, 82.6 | 78.9, 79.0 |
| slow_hot | 74.94, 75.76 | 69.9, 73.2 | 182.1 and 178.9, 180.1 and 176.9 | 32.1, 23.5 | 85.4, 85.8 | 81.4, 80.8 |
| fast_hot | 66.87, 67.02 | 155.7, 169.9 | 236.4 and 231.3, 235.8 and 230.7 | 17.9, 16.4 | 84.5, 84.9 | 73.2, 72.4 |
| slow_cold_passives_low | 60.92, 61.70 | 138.2, 149.5 | 239.3 and 234.8, 235.6 and 231.0 | 26.9, 26.3 | 79.1, 79.8 | 70.0, 70.2 |

At 12 dB, without the split (f0) and with it (f1):

| Corner | pm_dm, deg | bw, MHz | slew rise and fall, V/us | settle, ns | pm_cm1, deg | pm_cm2, deg |
|---|---|---|---|---|---|---|
| tt | 83.17, 70.38 | 38.9, 83.8 | 109.4 and 108.6, 160.7 and 161.1 | 32.8, 32.9 | 84.4, 81.0 | 77.0, 73.6 |
| slow_cold | 81.38, 69.45 | 29.6, 59.6 | 80.3 and 79.6, 110.2 and 108.2 | 45.3, 39.7 | 82.3, 79.6 | 80.1, 77.9 |
| slow_hot | 85.47, 74.02 | 27.6, 55.2 | 85.6 and 85.0, 133.2 and 133.5 | 44.6, 38.8 | 85.5, 82.5 | 82.4, 79.2 |
| fast_hot | 81.27, 67.18 | 54.6, 121.7 | 158.5 and 158.5, 243.7 and 244.5 | 23.5, 24.0 | 84.7, 81.0 | 73.8, 70.8 |
| slow_cold_passives_low | 74.41, 59.83 | 61.3, 115.1 | 123.8 and 124.0, 177.7 and 178.2 | 38.4, 30.2 | 79.5, 75.9 | 72.0, 68.9 |

With the split, the 6 dB phase margin is up by 0.15 to 0.94 deg at every corner and the 6 dB bandwidth by 4 to 9%, from the switch's capacitance on z. At 12 dB the least margins are the slew at slow_cold, 108.2 V/us on the falling edge, and the phase margin at slow_cold_passives_low, 59.83 deg. In f1 at slow_cold the 12 dB step rises at 94 to 122 V/us in each nanosecond of its 20 to 80% span, a ramp set by the stage-1 current into the fixed two thirds of Cc, while the 6 dB step, with 1.7 times the error at the input, crosses the same span at 125 to 264 V/us. In c1 DRC and LVS are clean and core_pm_dm reads 67.02 deg at fast_hot, the worst of the four corners.
