# CM1 detector lost control at full output swing

## Cause

With the dual difference pairs in weak inversion and no degeneration, a DC output of 0.75 V differential left one stage-1 output at 0.27 V and the other at 0.97 V. The pair on the low side was fully switched, so the detector could not tell 0.27 V from 0.85 V, the CM1 loop settled with the low output in triode, and the input error grew to 16 mV (closed-loop gain 5% low at that level). The linear range of a weak-inversion pair is about 50 mV, while the class-AB stage needs about 0.1 V of stage-1 swing per side.

## Fix

Each detector pair got a source resistor in each leg (3 kohm, w=1 l=9) to a shared tail. A first try with split tails and one resistor between the sources failed in the same way, because the tail of the low side went into triode and the pair read fewer microamps, which is again a balanced reading. The shared tail keeps the reading monotonic.
