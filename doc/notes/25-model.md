# Real-number model against the extracted core

The model bench (model/characterise.py) fits the model of model/cuediffdriver_model.sv at each corner from its own transistor runs and measures the model's closed-loop bandwidth in Icarus. Four things failed on the way.

## Open loop measured under the wrong load

The first open-loop deck broke the loop at the core input with inductors and drove the core input through capacitors, leaving the far end of fbnet to follow the loop. At tt, A read 90.8 at 1.6 MHz where the closed-loop run gives 84.9 for vd(out) over vd(in) at the core input, because each output then drove Rf in series with Rin and the source (3 kohm) instead of Rf into a summing node that barely moves. Closed through the summing node with Cin, that A gave 82.4 MHz against 75.9 MHz from the closed-loop run. With the far end of fbnet at AC ground the magnitudes agreed, but A lagged 3 degrees less near 40 MHz and the composed bandwidth read 71.5 MHz.

The deck now drives the far end of fbnet with the same AC as the core input. Rf then carries the current it carries in closed loop, and A equals vd(out) over vd(in) of the closed-loop run at every frequency. The composed bandwidth is 77.1 MHz at tt, 1.6% high, from the capacitance of fbnet itself, which Cin (2.15 pF per side, the core input only) leaves out. Without Cin the same A gives 46.7 MHz, 38% low. These figures are from development decks of the open-loop and closed-loop runs at tt.

## Two real poles and one zero near the crossover

Between about 60 and 400 MHz |A| of the extracted core lies above the one-pole line while its phase falls, which no form with two real poles and one zero follows. The first fit weighted the error of log A by the closed-loop sensitivity and gain alone and left bw_error_pct at -0.85 (tt), -5.43 (slow_cold), 2.22 (slow_hot), -2.02 (fast_hot), 9.22 (fast_hot_passives_high) and -9.51 (slow_cold_passives_low). Unbounded, it also put wp2 at 5.3 THz at slow_cold, where the model step came out under Icarus's 1 ps resolution and the build stopped with "always process does not have any delay".

The fit now holds the model's closed-loop -3 dB frequency to that of the measured A closed through the same summing node, keeps wp2 at or below 1 GHz so that a 50 ps step resolves it, and keeps a doublet at least half the loop crossover away, so that the model has no slow settling tail. The figures below are from `signoff sim build/scratch/model.toml model` at each corner on the extracted core.

| Corner | bw_mhz (model) | bw_mhz_transistors | bw_error_pct | fp2, fz (MHz) |
|---|---|---|---|---|
| tt | 77.39 | 76.00 | 1.83 | 34.0, -24.8 |
| slow_cold | 56.74 | 56.00 | 1.32 | 1000, 285.7 |
| slow_hot | 53.89 | 53.66 | 0.42 | 31.0, -23.7 |
| fast_hot | 108.13 | 105.62 | 2.38 | 51.7, -34.1 |
| fast_hot_passives_high | 49.84 | 49.55 | 0.58 | 69.1, -37.7 |
| slow_cold_passives_low | 107.70 | 105.53 | 2.05 | 1000, 262.8 |

## Bias start of zero in the model

The first model bench printed a model bias start of 0 ns. The model set bias_ok in its time step from a pd timestamp kept by another always block, and when pd fell in the same time step the step could run first and see the old timestamp. The time step now keeps the timestamp itself, so bias_ok rises 81.7 ns after pd at tt, as the transistors do.

## Slew of the model above its limit

With the stage-1 limit at the transistors' 20 to 80 percent slew (203 V/us at tt) and a doublet at 27 and -21 MHz, the model's own step rose at 232.8 V/us in a development run of its step bench, because the doublet lifts the output's rate above that of stage 1 early in the edge. The bench scales both limits until the model's 20 to 80 percent slew is within 0.2% of the transistors', which sets 172.8 V/us at tt and takes three steps.

## Noise from a short sequence

The first model noise figures, from 40 us of the seeded sequence, read 7.4 to 9.1% low at every corner, because each corner uses the same sequence. The bench now takes 80 us, and the model reads 1.0 to 2.8% below the transistors' .noise figure. About 0.8% of that is the model's own roll-off within the 0.5 to 10 MHz band of the estimate.

## Bandwidth 13% high at fast_hot after the stage-2 change

With the stage-2 output of the note on linearity at 2.4 Vpp (six xno and four xpo units), the sign-off run of 2026-12-25 read bw_error_pct at 13.25% at fast_hot (model 153.8 MHz, transistors 135.8 MHz), against the row's 10%, and 3.69% at tt and 5.23% at slow_cold_passives_low. The fit was not at fault: the model held the -3 dB frequency of the measured A closed through Cin to within 0.2%. That composition itself read 154.1 MHz at fast_hot. The summing node was closed through the capacitance of the core's input admittance alone, and its real part was left out. That conductance grows with frequency, as the input pair's gate-drain capacitance sees a stage-1 output that lags, and at the closed-loop bandwidth it is 7.6 uS (slow_hot) to 38.4 uS (slow_cold_passives_low). It is small against the 1.7 mS of the summing node's resistors, but near the bandwidth the node's terms nearly cancel. Composed with the conductance read at the bandwidth, A gives 137.8 MHz at fast_hot, and composed with the whole measured admittance 137.4 MHz (a script on the runs of the sign-off run's model folders).

The summing node of the model now takes a conductance Gin beside Cin, both read from the input admittance at the transistors' closed-loop bandwidth (fit.summing_conductance), and the fit's lock closes the loop through both. A constant Gin lowers the feedback factor a little at every frequency, which moves the closed-loop gain at DC by the inverse of the loop gain, under 0.001 dB. The figures below are from `signoff sim signoff/cuediffdriver.toml model` at each sign-off corner on the extracted core, with the stage-2 change, 2026-12-25.

| Corner | bw_mhz (model) | bw_mhz_transistors | bw_error_pct | fit_gin_us | fp2, fz (MHz) |
|---|---|---|---|---|---|
| tt | 79.48 | 80.34 | -1.06 | 17.07 | 91.2, -39.6 |
| slow_cold | 53.00 | 53.62 | -1.16 | 12.51 | 65.5, -32.9 |
| slow_hot | 50.07 | 50.88 | -1.58 | 7.61 | 83.4, -33.5 |
| fast_hot | 137.64 | 135.80 | 1.36 | 35.66 | 1000, 140.3 |
| slow_cold_passives_low | 126.05 | 125.31 | 0.59 | 38.35 | 80.2, -37.1 |

The model's defaults in model/cuediffdriver_model.sv are the tt figures of that run.
