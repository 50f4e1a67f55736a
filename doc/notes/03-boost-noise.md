# Slew-boost mirrors dominated the noise

## Cause

The first slew boost mirrored its detector current 20 times into the stage-1 outputs. At balance the narrow detector device still carried 0.6 uA, so 12 uA of noisy mirrored current flowed in each output. Input-referred noise at 1 MHz read 32.7 nV/rtHz at tt, three quarters of it from the boost.

## Fix

A 2.5 uA pmos source on vbp was added at each detector drain as a dead zone. The mirrors now carry nothing until the detector current passes it, and the noise fell to 15.2 nV/rtHz at tt.
