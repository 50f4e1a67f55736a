# Output CM latch with a bounded correction

## What failed

With the correction bounded (the design note "CM2 correction with range both ways"), the operating point of every bench at slow_cold and slow_cold_passives_low came out with both outputs near 0.25 V, both stage-1 outputs near 1.6 V, the stage-1 tail at 0.04 V and cm2i at vdda. Gain, loop gain and phase margins read nonsense there. The first cut, whose pmos injection on cm2i had no upper end, never showed this state.

## Cause

It is a real second equilibrium, not a solver artefact. A transient started from it stays there for 3 us. With the output CM low, the summing nodes sit near 0.7 V, the input pair starves, and the fixed stage-1 loads pull both stage-1 outputs up. Both output nmos then sink more than the pmos copies and the correction can supply, which holds the output CM low. The CM1 and CM2 loops are both at their ends and have no gain. In a development deck at slow_cold (schematic, correction bounded at about 250 uA per side) an extra current of 200 to 300 uA into each output was needed to leave the state. The first cut escaped only because its injection could supply about 730 uA at slow_cold.

## Fix

cmfb2 carries a rescue that is off in normal operation. A stack of two long nmos with gates on o1p and o1n (xrd_a, xrd_b) conducts more than a quarter vbp unit (xrr) only while both stage-1 outputs are well above vcm1, which happens in the latch alone, because CM1 holds their mean at vcm1 and a differential swing lowers one of them. It then pulls rd low, and xru_p and xru_n pull both outputs up. In normal operation rd sat within 0.2 V of vdda and the rescue carried under 0.1 nA at tt, slow_cold, fast_hot, slow_cold_passives_low and fast_hot_passives_high (schematic, operating point, rescue at w=16); the rows of the `make signoff` run show no disturbance of the output CM at the present size. In power-down rd is held at vdda.

At w=16 the rescue freed slow_cold but left the state standing at slow_cold_passives_low on the extracted core (outputs at 0.37 V with rd at 0.12 V). It is now w=48 l=0.3 per side. Development decks of the extracted loopgain bench at slow_cold_passives_low, started with nodesets at the latched state, reached the normal operating point with 32 um or more.
