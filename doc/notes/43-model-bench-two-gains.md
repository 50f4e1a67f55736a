# Model bench at two gains, and a transient that ended without an error

## What failed

With the p-well junction of the tap selection carried as the kit's diode (the design note "Transients aborted by the p-well junction model"), the slew deck of the model bench stopped at 0.3 ps with "Timestep too small" at tt. ngspice exits with 0 after an aborted transient, prints no line with "error" in it and writes the few points that it has, so the bench took the run as good and failed only later, in its slew measurement, with "4.5e-08 lies outside 0 to 2.9933e-13" (`signoff sim signoff/cuediffdriver.toml model --corner tt`, extracted core with bias and fbnet on their schematics). The message named no deck and no cause.

In development decks of that fbnet the diode instances gave the perimeter as `pj`, which the kit's subcircuits do not read (they take `perim`, and the perimeter then stays at 1 um). With `perim` the whole circuit still aborted. A lone pw2dn diode of 337.6 um2 at 0.9 V reverse bias, fed through 1 Mohm, ran once the series resistance of the kit's diode model was set to 0 in a copy of that model.

## Fix

The bench now fails at once when an ngspice log reports an aborted analysis or a time step that is too small, with the deck's name and the log's line. fbnet carries the junction as its capacitance and passes `perim` to the deep n-well diode.

## Model at two gains

The bench fits A(s), Cin, Gin and the slew limits with the gain held at each setting, and takes Rin and Rf of each tap from fbnet at the corner. The series resistance of the selection switch is the summing node's resistance less that of the string at the tap, and the capacitance and conductance of fbnet at the summing node, read at the closed-loop bandwidth, join the core's Cin and Gin. The figures below are from `signoff sim signoff/cuediffdriver.toml model` on 2026-12-26, extracted core with bias and fbnet on their schematics (switches of 200 um at T2 and 80 um at T4), before the core switches part of each Cc out at 12 dB.

| Corner | bw_mhz (model, transistors) | bw_error_pct | bw_x4_mhz (model, transistors) | bw_error_x4_pct | Selection resistance at T2, T4 |
|---|---|---|---|---|---|
| tt | 105.25, 108.60 | -3.08 | 38.57, 38.84 | -0.70 | 16.6, 41.5 ohm |
| slow_cold_passives_low | 135.70, 138.15 | -1.78 | 60.97, 61.28 | -0.50 | 54.5, 136.6 ohm |

fbnet adds 0.19 to 0.21 pF to the 2.15 to 2.24 pF of the core input. Its conductance at the closed-loop bandwidth, 15 to 18 uS at 6 dB, comes mostly from the 100 kohm gate resistors of the switches, which load the summing node through the gate capacitance above about 10 MHz. Closed through the core's Cin and Gin alone, with no selection resistance, the measured open loop gives a bandwidth 9.1% high at tt and 14.3% high at slow_cold_passives_low at 6 dB, and 8.4% low at slow_cold_passives_low at 12 dB (a script on the same runs).

The bench takes 100 s at each of tt and slow_cold_passives_low run side by side, and took 81 s at tt alone on fbnet with 140 um switches at both taps. At one gain, on the feedback network without taps, it took 51 s at tt.
