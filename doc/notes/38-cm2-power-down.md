# Power-down leak through the CM2 steering

## What failed

clamp_n read 68.3 mV at slow_cold_passives_low and 11.4 mV at tt against 50 mV on the extracted core, with the first drawing of the new cmfb2, and a development deck showed 0.29 mA from vdda into the outputs in power-down on the schematic too. The first mend in turn gave pd_current of 55.95 to 78.12 uA against 2 uA at the five corners (`make signoff` of 2026-12-26, extracted core).

## Cause

Power-down pulled cm2i to vdda, as it had for the old pmos injection. That turns xsa and xsa2 fully on, and with the limiter off they join the injection mirror input and the sink drive through lim. With the sink drive pulled to vssa the injection mirror's gate fell to 0.48 V, so xij_p and xij_n drove the clamped outputs.

The first mend pulled cm2i to vssa instead. That turned the steering off, but the error amplifier's output is the same net: with cm2o at vssa and vref and vcs near 0.9 V, xe1 and xe2 conducted from the mirror's diode through tail2 into cm2o, 35 uA in each mirror device (development deck, schematic, tt, pd high).

## Fix

cm2i goes to vdda in power-down, as in the first cut, so the error amplifier's pair has no path to vssa. An nmos on pdb (xpdss) in series with xsa2's drain opens the branch that joined the injection mirror to the sink drive, and a pmos on pdb (xpdsi) holds the injection mirror's gate at vdda. The same development deck with pd high reads 2 nA from vdda at tt and 0.44 uA at fast_hot (schematic, operating point).
