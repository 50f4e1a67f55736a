# Bias start-up device conducted backwards

## Cause

The first start-up device of the beta multiplier sat between the pmos gate node and the nmos gate node. At ss, -40 C and 1.71 V the pmos gate settled below the nmos gate, so the device conducted backwards and held a false state near 1.8 uA.

## Fix

The start-up current is fed from vdda into the nmos gate node through an nfet w=0.42 l=4, whose gate is a NOR of the detector output and the buffered pd.
