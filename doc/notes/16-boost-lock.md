# Slew boost locked the loop after the clamp released at slow_cold

## Cause

After the input pair was enlarged, the wakeup bench at slow_cold settled at 0.195 V differential instead of 0.75 V, with READY 405 ns before a false settling. With 0.375 V held at the source, the input difference stayed at 0.19 V, so the boost kept pulling the falling stage-1 output to ground. Through the cascode and the input device, both in triode, that pulled the tail to 0.08 V, and the other half of the pair then sank the current that should have raised the rising output. The loop held itself in that state.

## Fix

The boost pull-down devices are cascoded by an nfet on vbcn, which stops the pull-down near 0.4 V, above the point where the cascode and the pair enter triode. READY rises 152 ns after settling at slow_cold, and slew there is 111.7 V/us.
