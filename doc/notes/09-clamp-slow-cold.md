# Output clamp weak at slow_cold

## Cause

With 0.375 V differential at the source during power-down, 62 uA flows through Rin and Rf into each clamp. At slow_cold both clamp devices are near threshold at 0.9 V (the nmos has body effect, the pmos well is at vdda), and von sat 115 mV above vref with a 20/40 um t-gate.

## Fix

Making the clamp devices three times wider (nmos 60 um, pmos 120 um) gave -49 mV and +83 mV at slow_cold, still outside the project's own 50 mV rows. The pmos clamp devices were then put in an n-well tied to vref, which removes their body effect, and the errors were -46 mV and +40 mV at slow_cold. At the crossing ss, 1.71 V, -40 C with res and cap low, more current reaches the clamp and vop sat 52 mV low, so the clamp devices are now nmos 80 um and pmos 160 um, which gives -44 mV there and -38 mV at slow_cold.
