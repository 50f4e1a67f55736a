# nfet with l near 20 um fails at the first time point

## Cause

A keeper nfet w=0.42 l=20 (and l=19.9) stopped the transient at ss with 'timestep too small' at its first point. Above l=20 the kit has no model bin.

## Fix

The keepers use l=18.
