# Slow tail after a large output step

## Cause

The settle bench steps the source from -0.375 V to +0.375 V differential and back, and times the 1.5 V differential output step into a band of 0.1% of the step. On the schematic it settled in 185.9 ns at slow_cold and 75.7 ns at tt, where one pole at the closed-loop bandwidth needs 25 to 42 ns.

The tail comes from the pull-down half of the slew boost. During the edge the falling stage-1 output (o1p for a rising step) was pulled by the x20 nmos mirror down to 0.29 V, while its settled level is 0.83 V at slow_cold. Below about 0.7 V the stage-2 nmos on that side is off, so the loop held the output only through the other half, with about 22 mV of error. After the detector released, the nmos mirror input (sbnp) had no path to ground but its own diode, so it decayed from 0.93 V to only 0.61 V in 100 ns and the pull-down kept sinking current. o1p then climbed back at 3.7 mV/ns on the Miller capacitor, and the output error stayed near +22 mV until 100 ns.

The CM loops were kicked by the same event and did not start it. The stage-1 CM (o1c) sat up to 217 mV low while o1p was low, and the output CM and CM2 followed it by 76 and 82 mV, but all three returned within 2 mV by about 50 ns once o1p was released (below). The boost gate sbp was back at its rail by 50 ns in both versions.

## Fix

Each nmos mirror input has a 2.5 uA sink on vbn (xsbr_p, xsbr_n, w=1 l=1), which empties it within a few ns when the detector lets go, and the pull-down devices are x10 (w=5) instead of x20, so the falling output stops at 0.72 V instead of 0.29 V. The push into the rising side is unchanged at x20. The sink alone gave 120.7 ns and the x10 mirror alone 83.2 ns at slow_cold, from development decks of the settle bench. Together they give the figures below.

| Corner | t_settle_ns before | t_settle_ns after |
|---|---|---|
| tt | 75.7 | 47.6 |
| slow_cold | 185.9 | 59.3 |
| slow_hot | 99.0 | 50.7 |
| fast_hot | 47.3 | 23.1 |

Rising and falling steps agree within 1 ns at every corner. Slew is 112.6 V/us at slow_cold and 163.9 V/us at tt, and the rows of the closedloop, loopgain, noise, cmstep and wakeup benches still hold at tt and slow_cold (READY now rises 249 ns after settling at slow_cold). The table and these figures are from `signoff sim` runs of the named bench on the schematic.
