# Clamp well forward-biased by the running outputs

## Cause

The pmos clamp devices sat in an n-well tied to vref, which removed their body effect in power-down (note 09). While running, their drains on vop and von are p+ in that well, so each output forward-biased a junction into vref once it rose a diode above vref. In the swing bench with the earlier stage 2, at fast_hot, vref carried up to 429 uA and the differential output stopped at 1.397 V in each direction. The rows clamp_p and clamp_n were read in the wakeup bench, which starts in power-down, so the operating point placed the well at vref and no row saw a well that had to move.

## Fix

Each clamp pmos sits in its own n-well, cwell, which is switched:

| State | cwell | Switch |
|---|---|---|
| Running | vdda | pmos xcw_up, gate on hold_out |
| Held (pd or clamp) | vref | t-gate of nmos xcw_dn (gate hold_out) and pmos xcw_dp (gate holdb) |

The t-gate is needed because neither an nmos nor a pmos with its body on a rail passes 0.9 V well at slow_cold. The pmos of the t-gate sits in cwell, so it has no body effect while it pulls the well down. The clamp widths are unchanged (nmos 80 um, pmos 160 um), so the clamp is as strong as before once the well has reached vref.

The clamp bench enters power-down from a running, settled state and reads each output against vref 1 us later, with 0.375 V differential at the source. The well has reached vref within 0.01 mV by then at every corner.

| Corner | clamp_p | clamp_n |
|---|---|---|
| tt | -4.1 mV | 3.2 mV |
| slow_cold | -38.0 mV | 32.6 mV |
| slow_hot | -5.3 mV | 3.9 mV |
| fast_hot | -2.0 mV | 1.6 mV |
| fast_hot_passives_high | -1.5 mV | 1.1 mV |
| slow_cold_passives_low | -44.1 mV | 41.4 mV |

The swing bench sweeps the source from -1.5 to +1.5 V differential with pd and clamp low. It prints the largest vref current (row swing_vref_current, at most 1 uA) and the differential swing reached, twice the smaller of the two output peaks (row swing_output, at least 2.4 Vpp).

| Corner | iref_max_ua | vd_swing_vpp |
|---|---|---|
| tt | 0.00004 uA | 3.016 V |
| slow_cold | below 0.00001 uA | 2.874 V |
| slow_hot | 0.0003 uA | 2.732 V |
| fast_hot | 0.023 uA | 3.110 V |
| fast_hot_passives_high | 0.029 uA | 3.246 V |
| slow_cold_passives_low | below 0.00001 uA | 2.736 V |

## Release kick

When the clamp opened, both stage-1 outputs rose from ground, where the hold had kept them, and the rise coupled through Cc into outputs that the clamp had just let go. The wakeup bench prints kick_mv, the largest excursion of either output outside the span from its held value to its final value in the 50 ns after the clamp signal falls. At tt, von rose 330 mV above vref with the earlier stage 2 and 341 mV with the switched well alone.

The output devices and the well switch are now released from hold_out, a fast inverter, while the clamp gates are driven from hold, whose pull-down (xhi_n) was w=0.42 l=6 while one inverter drove both clamps. At tt the nmos clamp gates fall below 1.45 V 9 ns, and the pmos clamp gates cross 0.9 V 20 ns, after hold_out falls. The entry into the clamp keeps its fast edge.

| Corner | kick_mv, switched well alone | kick_mv, staggered release |
|---|---|---|
| tt | 341 mV | 66 mV |
| slow_cold | 367 mV | 160 mV |

The staggered release settles the wakeup bench 4 ns later at tt and 50 ns later at slow_cold, where READY now rises 105 ns after settling (330 ns at tt).

All figures are from the schematic. The clamp, swing and wakeup figures come from `signoff sim signoff/cuediffdriver.toml BENCH --corner CORNER` runs of the final circuit. The kick with the earlier stage 2 and with the switched well alone at tt comes from the same runs made before each change. The swing figures of the earlier stage 2 and the kick of the switched well alone at slow_cold come from development decks of the same benches with that stage 2 in place.

Stage 2 was then split into two mirrored halves (stage2_half), each with its own hold logic, clamp and well, so that each half is drawn beside its output. Each xhi_n drives one clamp and is w=0.42 l=12 to keep the delay. The wakeup bench then printed kick_mv = 71.7 mV at tt and a READY margin of 178 ns at slow_cold (schematic).
