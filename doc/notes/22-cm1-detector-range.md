# Slow stage-1 recovery after the clamp opens

## Cause

On the first extraction, READY rose 231 ns before the output had settled at slow_cold (row ready_after_settle, wakeup bench). During the hold both stage-1 outputs are pulled to vssa. After release the differential loop settled through o1n alone: o1n drives the von nmos and, through the pmos mirror, the vop pmos, so with o1p below the nmos threshold both outputs were set by o1n and nothing but CM1 could raise o1p. The settled state at 0.375 V differential input needs o1p at 0.77 V and o1n at 1.07 V at slow_cold, 0.19 V below and 0.11 V above vcm1. With 3 kohm source resistors each detector pair was linear over only about 60 mV, so one pair was saturated low and the other nearly saturated high, their outputs cancelled, and cm1 did not move while o1p climbed at about 1 mV/ns (development deck of the wakeup bench on the extracted core, with cm1, o1p, o1n and the boost nodes saved).

## Fix

The detector source resistors are w=1 l=27 (about 9 kohm), so each pair reads the stage-1 CM over about 0.2 V and the recovery runs at about 2.4 mV/ns. The CM1 margin rose to 75 degrees and the CM1 step overshoot fell to 1.4% at the worst corner (schematic and extracted runs of loopgain and cmstep). READY follows after 72 cycles instead of 64, so that the margin holds at slow_cold with the drawn wiring: 250 ns, with the wake-up at 1.60 us (extracted core, wakeup bench).
