# CM2 phase margin at the sink's turn-on

## What failed

With the sink drive made only of its diode xsd, pm_cm2 on the extracted core read 31.96 deg at fast_hot with xsa2 four times xsa (loopgain bench, run e1 of 2026-12-26), and with xsa2 matched to xsa the CM2 step overshoot read 10.12% at slow_cold_passives_low against 10% (cmstep bench, run e2).

## Cause

The sink path has the gain of xsa2 times the sink mirror whenever the diode carries current, but its pole, the diode's gm over the sinks' gate capacitance, falls toward zero as the diode turns off. Wherever a corner put the rest point near the sink's turn-on, the loop had a full-gain path with a pole of a few MHz. In run e1 at fast_hot the sink drive sat at 0.49 V with xsa2 carrying less than the fixed current, and the CM2 loop phase fell from -90 deg at 1.3 MHz to -141 deg at 10 MHz. Moving the rest point away from the turn-on did not hold over the corners: the rest point is what the CM2 loop corrects, and it is not the same at every corner.

## Fix

xrsd, a res_high_po of about 50 kohm from the sink drive to vssa, shares the drive with the diode. Near the turn-on the diode's gm falls below the resistor's conductance, so the path's gain fades with its pole, which stays near 1/(2 pi R C) of about 40 MHz. The fixed drive rose to two vbp units, of which xrsd takes about 10 uA. xsa2 is matched to xsa, and the sink mirror is six times the diode, so that the sink path adds no more than the injection path's gain. On the schematic at the eight corners and crossings pm_cm2 rose to 76 to 92 deg and the CM2 overshoot fell to 5.6% or less; on the extracted core at the five corners pm_cm2 reads 72.1 to 83.7 deg and the overshoot 6.1% at worst (run e3 of 2026-12-26).
