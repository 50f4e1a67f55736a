# Noise over the limit at ff, 85 C, resistors high

## Cause

At the crossing ff, 1.89 V, 85 C with res and cap high, input-referred noise at 1 MHz read 18.62 nV/rtHz and then 18.06 nV/rtHz after the CM2 change, against the specification's 18. The resistors are 12.5% high there, and the input pair's 1/f noise was still above its thermal noise at 1 MHz with 90 um2 per device.

## Fix

The input pair is w=144 l=0.9 (130 um2 per device) at the same current density. Noise is 17.66 nV/rtHz at that crossing, 16.2 at slow_hot and 14.3 at tt, and the differential margin stays above 74 degrees.
