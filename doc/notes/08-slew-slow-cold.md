# Slew rate short at slow_cold

## Cause

With 10 uA detector tails the boost gave 72 V/us (rising) and 72 V/us (falling) at slow_cold, where the bias current is about 0.7 of typical, against the specification's 100 V/us.

## Fix

The detector tails are two vbn units (20 uA). Slew is now 110 V/us at slow_cold and 165 V/us at tt.
