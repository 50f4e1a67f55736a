# Output clamp weak at slow_cold

## Cause

With 0.375 V differential at the source during power-down, 62 uA flows through Rin and Rf into each clamp. At slow_cold both clamp devices are near threshold at 0.9 V (the nmos has body effect, the pmos well is at vdda), and von sat 115 mV above vref with a 20/40 um t-gate.

## Fix

The clamp devices were made three times wider (nmos 60 um, pmos 120 um), which gives -49 mV and +83 mV at slow_cold. The project's own row clamp_n (50 mV) is still missed there and stands in the pending list.
