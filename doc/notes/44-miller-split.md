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

The switch is narrower than a resistance of 100 ohm at slow_cold would need (about 110 um). Its gate capacitance sits on z, and on the schematic with the landed feedback network the 6 dB closed-loop bandwidth at tt rose from 94.1 MHz without the split to 97.1, 99.6 and 105.0 MHz with switches of 30, 60 and 110 um, while the 6 dB phase margin moved by -0.03 to +1.0 deg over the five corners.

## Choices

A third of the capacitor is switched out. On the schematic two fifths gave 4.0 deg less 12 dB margin at slow_cold_passives_low (62.7 against 66.7 deg) for 7% more 12 dB slew at slow_cold (152.9 against 142.4 V/us), and three equal units keep the fixed and switched parts matched. A split with its own resistor per part (xrz at 1.5 times and twice that in series with the switched unit, the same time constant in both branches) gave 73.9 deg of 12 dB margin at slow_cold_passives_low on the schematic, but the 12 dB closed loop then had a shelf about 4 dB down from 100 to 200 MHz at slow_hot and crossed 3 dB down only at 251.8 MHz at fast_hot. The shared resistor was kept, because the real-number model's two poles and one zero cannot follow such a shelf (the design note "Closed-loop plateau and the model's fit after the stage-2 change").

## Runs

| Run | Command | Netlist |
|---|---|---|
| s0 | `signoff sim signoff/cuediffdriver.toml loopgain closedloop` at the five corners | extracted core without the split, with the feedback network that selects T2 and T4 |
| s1 | the same | extracted core with the split |
| t0 | `signoff sim signoff/cuediffdriver.toml slew settle` at the five corners, with the two p-well to deep n-well diodes of fbnet (dpwp, dpwn) left out | extracted core without the split |
| t1 | the same | extracted core with the split |
| c1 | `signoff run signoff/core.toml`, with the same two diodes left out | extracted core with the split |

The diodes were left out in t0, t1 and c1 because with them ngspice stopped every transient at its first step (timestep too small) and signoff/core.toml found no model for them. The AC runs s0 and s1 keep them.

## Figures

At 6 dB, without the split (s0, t0) and with it (s1, t1):

| Corner | pm_dm, deg | bw, MHz | slew rise and fall, V/us | settle, ns | pm_cm1, deg | pm_cm2, deg |
|---|---|---|---|---|---|---|
| tt | 70.14, 70.60 | 109.4, 119.3 | 239.7 and 234.5, 237.0 and 231.6 | 28.1, 26.9 | 84.4, 84.8 | 75.9, 75.3 |
| slow_cold | 69.62, 70.56 | 73.1, 75.7 | 183.5 and 187.0, 182.5 and 186.1 | 42.2, 42.6 | 82.1, 82.6 | 78.6, 78.8 |
| slow_hot | 74.46, 75.27 | 70.5, 73.8 | 184.4 and 181.2, 182.4 and 179.1 | 32.0, 24.7 | 85.4, 85.8 | 81.3, 80.7 |
| fast_hot | 66.98, 67.13 | 158.1, 172.5 | 239.8 and 234.5, 239.2 and 233.9 | 16.4, 15.5 | 84.5, 84.9 | 73.1, 72.4 |
| slow_cold_passives_low | 60.22, 61.02 | 135.7, 146.1 | 242.5 and 237.8, 238.8 and 234.0 | 28.2, 28.1 | 79.1, 79.9 | 69.8, 70.0 |

At 12 dB, without the split (s0, t0) and with it (s1, t1):

| Corner | pm_dm, deg | bw, MHz | slew rise and fall, V/us | settle, ns | pm_cm1, deg | pm_cm2, deg |
|---|---|---|---|---|---|---|
| tt | 83.70, 70.97 | 38.5, 84.1 | 109.5 and 108.7, 161.5 and 162.0 | 33.6, 32.4 | 84.5, 81.0 | 77.0, 73.6 |
| slow_cold | 82.37, 70.63 | 29.1, 59.6 | 79.7 and 79.0, 111.0 and 108.9 | 48.4, 38.9 | 82.3, 79.6 | 80.0, 77.8 |
| slow_hot | 86.10, 74.77 | 27.4, 54.8 | 84.9 and 84.3, 133.8 and 134.1 | 46.0, 37.1 | 85.5, 82.5 | 82.4, 79.2 |
| fast_hot | 81.93, 67.89 | 54.0, 123.7 | 158.0 and 158.0, 244.9 and 245.8 | 24.2, 22.8 | 84.7, 81.0 | 73.7, 70.8 |
| slow_cold_passives_low | 75.93, 61.42 | 60.1, 120.3 | 124.4 and 124.6, 180.3 and 180.9 | 37.6, 29.2 | 79.5, 75.9 | 71.9, 68.8 |

With the split, the 6 dB phase margin is up by 0.15 to 0.94 deg at every corner and the 6 dB bandwidth by 4 to 9%, from the switch's capacitance on z. The 12 dB slew at slow_cold, 108.9 V/us on the falling edge, is the least margin at 12 dB. There the 12 dB step rises at 100 to 125 V/us throughout, as the stage-1 current allows into the fixed two thirds of Cc, while the 6 dB step, with 1.7 times the error at the input, doubles its rate after 6 ns, where the slew boost turns on. In c1 DRC and LVS are clean and core_pm_dm reads 67.85 deg at fast_hot, the worst of the four corners.
