# Supply ripple on the output CM

## What failed

The psrr bench prints supply_cm_db, the output CM per volt of 1 MHz supply ripple, which the CM2 loop sets. With the first bounded correction it read -30 dB at tt on the schematic, against an aim of -40 dB.

## Cause

The CM2 compensation capacitor xccm2 went from vdda to the error amplifier's output, which suited the first cut, whose pmos injection was referred to vdda. The steering device xsa is an nmos referred to vssa, so the ripple that the capacitor put on cm2i went straight into the correction. With the capacitor on vssa the worst of 30 samples at tt read -36.1 dB (schematic). A development deck of the psrr bench at tt without mismatch, with the CM2 loop opened at DC through 1 Gohm and 1 F, then gave -21.9 dB open against -37.8 dB closed. Lengthening the output pmos moved the open figure by 6 dB but the closed one by only 0.3 dB, so the rest of the ripple entered ahead of the loop gain, through the output conductance of the error amplifier's pmos mirror.

## Fix

xccm2 now goes to vssa, and the error amplifier's pmos mirror is w=8 l=1 in place of w=4 l=0.5, so its output conductance puts less of the supply on cm2o. In the same deck that took the closed figure to -40.2 dB. The aim is not met everywhere. With 30 samples at each of the five corners on the extracted core (run e3 of 2026-12-26) the best sample reads -39.7 to -40.9 dB and the worst -36.4 dB at tt and -25.1 dB at slow_cold. A longer mirror (w=16 l=2) gained under 1 dB and cost CM2 phase margin, so it was not kept. The psrr row, which depends on the fbnet match too, reads 67.0 dB or more in every sample at every corner in the same run.
