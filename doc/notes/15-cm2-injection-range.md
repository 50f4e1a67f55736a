# CM2 injection out of range at ff, 85 C, resistors high

## Cause

At the crossing ff, 1.89 V, 85 C with res and cap high, the stage-2 pmos mirrors (four times the mirror input) supplied more current than the nmos outputs sank at the 0.75 V differential output of the wakeup bench. The CM2 error amplifier drove the injection gates to 1.45 V, where the injection pmos is off and has no gain, so the output CM crept by 1.2 mV over 1.5 us and settled 232 ns after READY.

## Fix

The stage-2 pmos mirrors are three times the mirror input (120 uA at tt), and the injection devices are w=32 l=0.5 for 80 uA at balance, so the injection has range both ways. The total stage-2 current is unchanged because the nmos outputs set it. READY now rises 315 ns after settling at that crossing.
