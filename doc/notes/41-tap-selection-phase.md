# Phase cost of the tap selection

## What failed

The first cut of the Kelvin selection had an nfet_01v8 of 40 um at T2 and of 20 um at T4 per side, in an isolated p-well tied to the summing node, with their gates on the select inverters. It took pm_dm from 62.98 to 55.55 deg at slow_cold_passives_low and from 71.36 to 68.43 deg at tt, a cost of 7.4 and 2.9 deg against the 3 deg that the selection may spend. Wider switches helped only part of the way: 80 um at T2 cost 2.8 deg at slow_cold_passives_low, 140 um 2.1 deg, and 140 um with an 80 um or a 140 um switch at T4 5.8 deg.

The figures are from `signoff sim signoff/cuediffdriver.toml loopgain` on copies of the project in development folders, extracted core with bias and fbnet on their schematics, against a copy whose T2 tap is tied to the summing node with no switch (the reference for every cost in this note).

## Cause

At 0.9 V on the channel the switch has at most 0.81 V of gate drive, and a 40 um switch measured 80 ohm at tt and 322 ohm at ss, 1.71 V, -40 C (208 ohm at ss, 85 C, 46 ohm at ff, 85 C) in a DC sweep of the device alone. The resistance is in series with Cin, so the switches must be wide. A wide switch then loads the summing node with its gate: the selected one through its channel, and the unselected one through its accumulated channel, because its body is the summing node. That is why widening the T4 switch cost phase at 6 dB, where it is off.

## Fix

Each switch gate is driven through 100 kohm of res_high_po from its select, so above about 10 MHz the gate follows the channel and its capacitance no longer loads the summing node, while a tap change still settles the gate within about 20 ns. With the gates so driven, 140 um at both taps cost 2.76 deg at slow_cold_passives_low and 1.22 deg at tt. That pair gave noise_typical 12.001 nV/rtHz at tt (noise bench), just over its stretch limit of 12, with the selection's share of the output noise power at 1.06%. The switches are now 200 um at T2 (16 ohm at tt) and 80 um at T4 in one well per side, which cost 2.06 deg at slow_cold_passives_low and 1.14 deg at tt, and give noise_typical 11.98 nV/rtHz with the selection's share of the output noise power at 0.75% (noise bench, tt). The string itself, now 100 ohm units so that T4 and T2 are series nodes, costs 1.2 deg at slow_cold_passives_low against the former 500 ohm string (64.19 deg there with the former fbnet and no selection).

The off switch leaks 19 pA into the summing node at ff, 1.89 V, 85 C, and the p-well junction 6.8 pA, by a DC run of one side's off switch and junction on the kit's plain ngspice library.

The plan's other way, one input pair per tap with the tail steered to the selected pair, was not built. The isolated-body switch meets the budget of 3 deg at every sign-off corner (0.96 to 1.95 deg against the tied copy, `signoff sim` of loopgain at the five corners on the final circuit), and a pair per tap would change stage 1 and its drawing.
