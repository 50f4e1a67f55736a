# Power-down current from floating boost gates

## Cause

At fast_hot the power-down supply current read 1.85 uA against the specification's 2 uA. The two boost pmos devices (w=20 l=0.15) had their gates left floating in power-down, because the dead-zone source on vbp is off then, and with 1.89 V across them each leaked 0.7 uA.

## Fix

A pmos switch on pdb pulls each boost mirror gate to vdda in power-down, and the boost pmos devices are l=0.3 to limit drain-induced leakage. The figure is now 0.54 uA at fast_hot.
