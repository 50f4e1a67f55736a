# Sequencer counted every clock edge twice

## Cause

With the adc_bridge thresholds at 0.6 and 1.2 V the bridge outputs an unknown level between them, and Icarus takes both 0 to x and x to 1 as rising edges. The counter advanced twice a period and the clamp fell after about 20 cycles instead of 42.

## Fix

The input bridges use one threshold (0.9 V), which never yields an unknown level.
