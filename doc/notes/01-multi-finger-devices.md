# Multi-finger devices do not scale in the kit models

## Cause

A stage-2 output device drawn as one instance with w=5 and nf=5 carried 83 uA where five separate w=1 units carry 172 uA at the same bias (tt, 0.9 V gate, 1 V drain). A single w=5 finger carried 242 uA, because the narrow-width terms of the model act on the whole width. Ratios to the vcm1 replica and the vbn and vbp units were therefore wrong by up to a factor of two, and the output common mode settled 100 mV high.

## Fix

Every device is nf=1. Wherever a ratio to a bias unit matters (tail, fixed loads, stage-2 output devices, pmos mirrors), the unit is repeated as separate instances.
