# CM1 loop overshoot and stage-1 CM offset

## Cause

With all of each stage-1 load steered by the CM1 loop, the loop crossed near 90 MHz against a detector pole near 27 MHz, and the first-stage CM step overshot by 20% at tt. Splitting the load into a part on vbp and a steered part then starved stage 2: the fixed loads sat in triode (their drains at 1.61 V, Vsd 0.19 V), the steered part ran out of range, and the stage-1 outputs settled at 0.77 V against 0.93 V for vcm1, leaving each stage-2 unit at 8 uA instead of 40 uA.

## Fix

The loads are 80 uA fixed (eight repeated vbp units) and 45 uA steered, the pmos cascode bias was lowered to about 0.24 V so the loads keep 0.3 V, and the tail is 25 repeated vbn units. The stage-1 CM now sits 5 mV from vcm1 at tt and the CM1 margin is 75.6 degrees at slow_cold. A capacitor on cm1o only lowered the detector pole, so it was dropped.
