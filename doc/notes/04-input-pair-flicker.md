# Input pair flicker noise above its thermal noise

## Cause

With the input pair at w=80 l=0.5 (40 um2 each), the 1/f part of its drain noise at 1 MHz was 1.9 times the thermal part.

## Fix

The pair was made w=120 l=0.75 (90 um2 each), at 0.8 uA/sq, and later w=144 l=0.9 (see the note on noise at the crossings). The summing-node capacitance rises, and the differential phase margin stays above 74 degrees at every corner.
