# CM2 phase margin near the limit

## Cause

With a plain 0.8 pF capacitor on the error amplifier output, the CM2 loop crossed at 13.5 MHz with 55.8 degrees at tt and 54.1 degrees at slow_cold, and the output CM step overshot by 18 to 20%.

## Fix

A 10 kohm res_high_po in series with the capacitor puts a zero near the crossover. The margin is now 86 degrees or more at every corner and the overshoot at most 5.7%.
