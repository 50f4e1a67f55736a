# Closed-loop plateau and the model's fit after the stage-2 change

## What failed

With six output pmos units per side (the design note "CM2 correction with range both ways") and the nulling resistor at l=3.25, the closed-loop response on the extracted core at tt fell to 3.96 dB at 95 MHz, rose again to 4.77 dB at 150 MHz and crossed 3 dB below its 1 MHz value only at 225.5 MHz (closedloop bench, run e3 of the design notes' index). The model bench could not follow it: bw_error_pct read -26.0% at tt, and at slow_cold_passives_low the fitted model rang and its step did not rise (`signoff sim signoff/cuediffdriver.toml model`, same circuit). With the resistor at l=2.5 the bandwidth came back to 139.8 MHz at tt, but at fast_hot the fit placed a right half-plane zero at 64 MHz under a 1 GHz pole, and the bench's slew loop stopped at 246.3 and 169 V/us against 242.2 and 236.7 V/us.

## Cause

The pmos path of stage 2, from the opposite stage-1 output through the mirror, is now as strong as the nmos path, and past the crossover it adds gain that the Miller capacitor does not take away. In closedloop runs on the schematic at tt the old stage 2 with the new cmfb2 rolled off without a plateau, while the new stage 2 with the old cmfb2 kept it, so cmfb2 is not the cause. A smaller pmos gate (w=4 l=0.3) and five pmos units both kept the plateau; the pmos at l=0.15 removed most of it but took cm2_range to 1.6% at fast_hot on the schematic, through the channel-length modulation of the copy. A smaller nulling resistor moves the zero up and removes the plateau.

The slew loop of the model bench scaled each stage-1 limit by the ratio of the transistors' slew to the model's. Near the bandwidth the model's slew is no longer proportional to its limit, so the loop could stall short of the target, as it did at fast_hot with the resistor at l=2.5.

## Fix

The nulling resistor is l=2.25, about 1.1 kohm at tt, and the bench moves the limits along the secant of its last two tries, with tests in tests/test_model_fit.py. In the `make signoff` run that the README reports, the bandwidth is 68.0 to 172.4 MHz and bw_error_pct -1.27 to 2.41% over the five corners. pm_dm falls to 64.19 deg at slow_cold_passives_low, 0.8 deg under the aim of 65 deg set before the tap selection (62.4 deg there with the resistor at l=2, extracted core).
