# Share of the CM2 injection across corners and mismatch

Per side, the output nmos xno (six vcm1 units, w=1 l=0.15, gate on its own stage-1 output) sinks current, the output pmos xpo (four copies of the mirror diode xpd) sources it, and xpd is fed by one vcm1 unit xna on the opposite stage-1 output. The CM2 injection xij sources the rest, less the load. Its current is therefore the xno current plus the load less the xpo current. With every unit matched to the vcm1 diode xcmdio in the bias (40 uA), that is two vcm1 units plus the load, 91 uA at tt, of which 9 uA is the 100 kohm load. The CM1 loop holds the stage-1 output CM at vcm1. The injection can only source, so the share is its range toward the lower end, as printed by the cm2range bench (low_*_ua).

The share is not a designed ratio but the difference of two, and it runs out at the crossing with ff, 1.89 V, 85 C and the passives high (cuediffdriver architecture, section "Output CM loop range", and the design review, section "Review of the repairs", RR1 and RR3). Its causes across corners and under mismatch were traced in development decks, where three changes were also tried. No change was made to the netlists or the drawing.

## Runs

Figures come from these runs, at the corner named:

| Run | Netlist |
|---|---|
| `signoff sim signoff/crossings/cuediffdriver.toml cm2range` at tt, slow_cold, slow_hot, fast_hot, slow_cold_passives_low, fast_cold, fast_hot_low_supply and fast_hot_passives_high | extracted core, and again with `--schematic` |
| the same bench with `--samples 30` at tt (sign-off configuration) and at fast_hot_passives_high (crossings configuration) | extracted core, and again with `--schematic` |
| `signoff sim` of loopgain at tt and slow_cold_passives_low, and of thd at tt and slow_hot | schematic |
| development decks, below | as named in each table |

Each development deck is a copy of one of those run decks, with the same models, corner, seed and netlist, started the way signoff starts ngspice (its start-up file, so the kit's mismatch draws are the same). A deck that keeps the bench's control section and changes only a copy of the netlist is called a variant deck. The decks reproduce the bench's injection to 0.01 uA at every corner, on both netlists, and in every mismatch sample. Four kinds were used:
- An operating-point deck that reads each device's current, Vds, gm and gds, and adds two replica vcm1 units that carry no circuit current. Their gates follow o1p and o1n and their drains follow vcm1 through voltage-controlled sources, so each gives the unit current at the gate of xno or xna with the drain of the vcm1 diode.
- A gate-shift deck with a 0 V source in series with the gate of every transistor of the bias and the core (212 devices on the schematic, 456 on the extraction). Each source is stepped by ±1 mV in turn, and the injection's sensitivity is multiplied by the kit's Vt sigma of that device.
- A sample deck that reads the Vt shift (delvto) that the kit drew for every device in each of the 30 samples and predicts each sample's injection from the sensitivities.
- Variant decks for the three changes, on the schematic and on the extracted netlist with the same devices resized.

## Figures

Injection per side in uA, at rest and at ±0.75 V DC differential output. At ±0.75 V the two sides differ and both values are given.

| Corner | Extracted, rest | Extracted, ±0.75 V | Schematic, rest | Schematic with drawn detector tails, rest |
|---|---|---|---|---|
| tt | 76.3 | 90.8, 97.0 | 94.8 | 78.3 |
| slow_cold | 72.3 | 96.6, 103.8 | 94.1 | 73.9 |
| slow_hot | 82.0 | 91.0, 97.6 | 101.3 | 84.2 |
| fast_hot | 50.7 | 60.5, 64.6 | 69.7 | 53.6 |
| slow_cold_passives_low | 112.3 | 131.5, 140.9 | 139.4 | 114.0 |
| fast_cold | 56.7 | 86.0, 92.0 | 75.1 | 58.5 |
| fast_hot_low_supply | 75.9 | 91.5, 98.4 | 98.0 | 81.2 |
| fast_hot_passives_high | 7.1 | 23.4, 25.2 | 18.5 | 9.0 |

The last column is a variant deck of the schematic with the CM1 detector tails written as drawn (see Schematic against extraction).

Over 30 samples at rest:

| Corner | Netlist | Mean | Sigma | Least | Samples under 1 uA |
|---|---|---|---|---|---|
| tt | extracted | 80.8 | 42.7 | 10.2 | 0 |
| tt | schematic | 113.7 | 52.8 | 0.2 | 1 |
| tt | schematic with drawn detector tails | 88.0 | 39.3 | 16.5 | 0 |
| fast_hot_passives_high | extracted | 20.5 | 25.8 | 0 | 13 |
| fast_hot_passives_high | schematic | 41.7 | 39.3 | 0 | 7 |
| fast_hot_passives_high | schematic with drawn detector tails | 22.9 | 26.4 | 0 | 10 |

## Cause across corners

The operating-point deck splits the injection into terms that add up to it exactly. Here I_ref is the vcm1 diode current and I_u1, I_u2 are the replica units at the gates of xno and xna with their drains at vcm1:

| Term | Expression | Meaning |
|---|---|---|
| design | 2·I_ref + I_load | two vcm1 units and the load |
| CM1 offset | 6·(I_u1 − I_ref) − 4·(I_u2 − I_ref) | stage-1 output CM away from vcm1, through (6 − 4) units of gm |
| xno drain | I_xno − 6·I_u1 | xno at the output (0.9 V) against the diode at vcm1 |
| xna drain | −4·(I_xna − I_u2) | xna at gp against the diode at vcm1 |
| xpo against xpd | −(I_xpo − 4·I_xna) | xpo at vdda − vout against xpd at its own Vsg |

Terms in uA per side at rest, operating-point deck on the extracted core:

| Corner | I_ref | design | CM1 offset (mV) | CM1 offset | xno drain | xna drain | xpo against xpd | injection | xpd Vsd | xpo Vsd | gp | vcm1 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 41.1 | 91.2 | −21.9 | −12.7 | −2.7 | 1.3 | −0.9 | 76.3 | 0.893 | 0.900 | 0.907 | 0.927 |
| slow_cold | 28.9 | 66.6 | −32.3 | −16.5 | −3.4 | 11.2 | 14.4 | 72.3 | 1.019 | 0.811 | 0.691 | 0.952 |
| slow_hot | 39.0 | 86.8 | −21.1 | −10.2 | −3.8 | 4.9 | 4.2 | 81.9 | 0.860 | 0.810 | 0.850 | 0.953 |
| fast_hot | 57.3 | 124.0 | −10.6 | −7.4 | −3.2 | −16.8 | −45.7 | 50.9 | 0.784 | 0.989 | 1.106 | 0.924 |
| slow_cold_passives_low | 42.2 | 93.1 | −25.5 | −16.1 | −8.3 | 20.2 | 23.4 | 112.4 | 1.060 | 0.811 | 0.650 | 0.994 |
| fast_cold | 42.4 | 93.9 | −25.8 | −18.1 | 0.3 | −5.6 | −13.8 | 56.7 | 0.927 | 0.990 | 0.963 | 0.898 |
| fast_hot_low_supply | 55.7 | 120.4 | −38.5 | −25.4 | −2.3 | −3.8 | −12.6 | 76.4 | 0.743 | 0.810 | 0.967 | 0.919 |
| fast_hot_passives_high | 38.7 | 87.0 | −26.7 | −14.9 | 3.2 | −19.9 | −48.3 | 7.1 | 0.718 | 0.988 | 1.172 | 0.870 |

Voltages are in V. Ranked by their span over the eight corners, the causes are:
1. The pmos copy at unequal drain voltages, −68 to +44 uA together (xpo against xpd −48 to +23, xna drain −20 to +20). xpo sits at vdda − 0.9 V (0.81 V at 1.71 V, 0.99 V at 1.89 V), while xpd sits at its own Vsg, which falls with fast devices, heat and low current (0.72 to 1.06 V). The 0.15 um pmos has a gds/Id of 0.7 to 1.5 per volt, so at 1.89 V and 85 C with ff devices the copy carries 20 to 33% more than four times xpd. xna sits at gp, which is 1.1 to 1.17 V there, against the vcm1 diode at 0.87 to 0.92 V, with a gds/Id of 0.4 to 0.7 per volt for the vcm1 unit. Both errors add to the pmos copy, which then carries 29 to 55% more than four units at matched drains, and each uA of the copy is a uA taken from the injection.
2. The bias current in the designed share, 67 to 124 uA. The constant-gm reference runs from 0.70 (slow_cold) to 1.40 (fast_hot) times its tt value (14.5 to 28.8 uA per branch), and the share is two units of it.
3. The CM1 offset, −25 to −7 uA. The stage-1 output CM sits 11 to 39 mV below vcm1 on the extraction (see below).
4. xno against the diode, −8 to +3 uA, because vcm1 (0.87 to 0.99 V) is close to the output CM.

fast_hot_passives_high reads 7.1 uA against 50.9 uA at fast_hot. Both run at 1.89 V and 85 C with ff devices, so the pmos copy errs alike (−68 against −63 uA). The high resistor corner lowers the beta multiplier's current from 28.8 to 19.5 uA per branch (1/R², with the degeneration resistor 22% larger than at res low), so I_ref falls from 57.3 to 38.7 uA and the designed share from 124 to 87 uA. Of the 43.8 uA lost, 37.0 uA is design, 7.5 uA is CM1 offset (−26.7 against −10.6 mV) and 5.8 uA is pmos error, which grows because xpd's Vsg falls with its current (0.718 against 0.784 V). The xno drain term gives 6.4 uA back. Against tt the crossing loses 69 uA. The pmos copy takes 69 uA of it (47 and 21), the bias current 4 uA and the CM1 offset 2 uA, and the xno drain term gives 6 uA back. The share is small there because an error that does not scale with the bias current meets the smallest designed share at the highest supply.

At ±0.75 V the injection reads 15 to 35 uA higher on the extraction. That rise was not decomposed.

## Schematic against extraction

The schematic reads 95 uA at tt against 76 uA on the extraction. The drain terms agree within 3 uA (operating-point deck on both), and the whole difference is the CM1 offset, +2.8 mV on the schematic against −21.9 mV on the extraction. The detector tails xddt_a and xddt_b (w=8 l=1, two vbn units each) are drawn as two w=4 fingers. The w=8 device of the schematic falls in another model bin (w from 7 um up, against 3 to 5 um for the fingers) and carries 20.4 uA, while the drawn pair carries 18.9 uA, the same as two tail units. The detector balances when each tail carries the cm1o diode current xcmd (19.5 uA), so the drawn tails leave the stage-1 CM 22 mV low, and the injection loses 17 uA. The schematic with the tails written as two w=4 fingers gives 78.3 uA at tt and reads 1.6 to 5.3 uA above the extraction at every corner (variant deck, table above), so that variant is the baseline of the attempts below.

## Cause of the mismatch spread

The spread is common mode. Every device moves the injection of both sides by the same amount to within 1.5 uA of sigma (gate-shift deck, extracted), because the differential loop takes up the difference. The kit's Vt sigma is 3.356 mV·um over √(WL) for nfet_01v8, times a small-geometry factor that is 2.36 for a w=1 l=0.15 unit, so each vcm1 unit has 20.4 mV. The pfet_01v8 has 5.856 mV·um over √(WL) (7.6 mV for xpd).

Sigma of the injection per side at tt in uA, grouped by cause. The kit sigma column sums the gate-shift sensitivities times the kit's sigma in quadrature. The samples column is the sigma of the same linear sum over the draws of the 30 samples.

| Cause | Extracted, kit sigma | Extracted, 30 samples | Schematic, kit sigma |
|---|---|---|---|
| vbn and vbp replicas in the bias (xbnd, xbnp, xbpn, xbpd) | 27.5 | 26.0 | 26.6 |
| beta multiplier (xn1, xn2, xp3, xp4) | 16.5 | 17.6 | 17.2 |
| vcm1 diode xcmdio | 16.0 | 17.7 | 17.2 |
| xna, both sides | 13.5 | 11.8 | 14.4 |
| xno, both sides | 9.7 | 10.0 | 10.6 |
| stage 1 (tail, loads, CM1 detector, cascode bias) | 6.9 | 7.4 | 6.8 |
| xpd and xpo, both sides | 5.8 | 5.5 | 6.3 |
| CM2 error amplifier and injection | 1.9 | 2.1 | 2.0 |
| all | 40.5 | 44.1 | 41.3 |

The sample deck checks the sum. On the extraction the linear prediction of the 30 samples has a sigma of 44.1 uA against 42.7 uA simulated, with a correlation of 0.98. The residual has a mean of +6.4 uA, from the curvature of the share, and a sigma of 8.3 uA, which includes the resistor mismatch that the gate-shift deck leaves out. On the schematic the prediction gives 52.6 uA against 52.8 uA (correlation 0.99). That sample set draws 1.27 times the kit sigma of 41.3 uA, which is why the schematic's 30 samples read higher than the extraction's.

The first two causes, nearly two thirds of the variance, act through the stage-1 output CM. The CM1 detector pairs are degenerated by 9 kohm to read the stage-1 CM over 0.2 V (design note "Slow stage-1 recovery after the clamp opens"), so the CM1 loop holds the CM against a current error with a DC transconductance of only about 0.22 uA/mV. A current of 1 uA into each stage-1 output moves the CM by 8.9 mV on the extraction (7.9 mV on the schematic, development deck). The tail (300 uA on vbn) must balance the fixed loads (200 uA on vbp) and the steered loads, and vbn and vbp come from separate single-unit replicas in the bias. A 1 mV shift of one of those replicas moves the stage-1 CM by 9 to 11 mV and the injection by 6 to 8 uA, so the stage-1 CM has a sigma of 45 mV at tt, and the share follows it at 0.7 uA/mV. The detector's own devices contribute under 1 uA. The vcm1 units come next because of their 20.4 mV of Vt sigma.

Corner and mismatch share one weakness: the injection is the difference of two currents (240 and 160 uA) set by short devices, and a fractional error in either comes out three times larger in the 80 uA difference.

## Attempts

Three changes were tried in variant decks, each on top of the previous one:
- Long units. Every vcm1 unit (xcmdio, the six xno and xna per side) is w=1.5 l=0.3, which keeps vcm1 at 0.916 V at tt against 0.927 V, and xpd and the four xpo per side are w=16 l=0.3.
- vbp from vbn. The bias device xbpn, which feeds the vbp diode xbpd, takes its gate from vbn instead of vng. vbp then follows the vbn current, so an error of vbn or of the beta multiplier moves the tail, the detector tails and the fixed loads together and leaves stage 1 in balance.
- Four-unit vbp replica. xbpn and xbpd are each four parallel units (40 uA), so the vbp mirror has half the mismatch.

The variant decks run on the schematic with drawn detector tails and on the extracted core with the same devices resized in its netlist. The second is an estimate, because the resized devices were not drawn. In the decomposition of the long-unit variant (operating-point deck, schematic) each drain term lies within −2 to +10 uA at every corner, against −48 to +23 uA before. The injection now follows the designed share, two units of the bias current, less the CM1 offset.

Injection per side at rest and at ±0.75 V, in uA. The vbp changes move the corner figures by under 1 uA, so one column serves all three variants:

| Corner | Drawn tails, schematic | Long units, schematic | Long units, schematic, ±0.75 V | All three, extracted netlist | All three, extracted netlist, ±0.75 V |
|---|---|---|---|---|---|
| tt | 78.3 | 86.6 | 89.1, 95.2 | 84.7 | 86.9, 92.9 |
| slow_cold | 73.9 | 60.9 | 71.0, 76.5 | 59.1 | 69.4, 74.8 |
| slow_hot | 84.2 | 83.6 | 84.5, 90.6 | 81.2 | 82.0, 87.9 |
| fast_hot | 53.6 | 118.7 | 115.6, 122.8 | 117.6 | 114.1, 121.3 |
| slow_cold_passives_low | 114.0 | 94.3 | 101.9, 109.3 | 92.3 | 99.8, 107.1 |
| fast_cold | 58.5 | 86.8 | 92.5, 98.9 | 85.7 | 91.1, 97.4 |
| fast_hot_low_supply | 81.2 | 110.6 | 109.9, 118.2 | 107.9 | 106.9, 115.0 |
| fast_hot_passives_high | 9.0 | 72.3 | 73.0, 77.9 | 70.9 | 71.4, 76.2 |

Sigma and least value of the injection over 30 samples at rest, in uA. The schematic columns with the same device count share their draws. The four-unit replica adds devices and so draws anew.

| Variant | tt, schematic | tt, extracted netlist | fast_hot_passives_high, schematic | fast_hot_passives_high, extracted netlist | Kit sigma at tt, schematic |
|---|---|---|---|---|---|
| none | 39.3, least 16.5 | 42.7, least 10.2 | 26.4, least 0 | 25.8, least 0 | 38.2 |
| vbp from vbn alone | 34.1, least 17.2 | | | | |
| long units | 28.8, least 33.4 | 30.7, least 26.6 | 25.7, least 25.1 | 27.6, least 19.5 | 26.5 |
| long units, vbp from vbn | 23.0, least 41.3 | 25.9, least 42.5 | 20.5, least 31.8 | 23.4, least 32.3 | 18.3 |
| all three | 12.0, least 63.8 | 15.8, least 56.0 | 10.8, least 53.2 | 14.3, least 43.3 | 13.2 |

On the extracted netlist with all three changes the kit sigma at tt is 13.8 uA, against 40.5 uA unchanged. Of it, the four-unit vbp replica gives 8.1 uA, stage 1 5.7 uA, the vcm1 diode 5.3 uA, xna 5.2 uA, the beta multiplier 3.7 uA, xno 3.4 uA and xpd with xpo 3.2 uA (gate-shift deck). At ±0.75 V with all three the sigma is 11.5 and 10.6 uA on the schematic and 18.1 and 17.6 uA on the extracted netlist. No sample of any of the three variants shuts the injection off at rest, where 13 of 30 do on the extracted core at fast_hot_passives_high.

Costs, on the schematic with drawn tails against all three changes:

| Figure | Corner | Drawn tails | All three |
|---|---|---|---|
| gate area of one nmos unit | | 0.15 um² | 0.45 um² |
| gate area of one pmos unit (xpd, xpo) | | 0.6 um² | 4.8 um² |
| gate capacitance on o1p (six xno and the other half's xna) | tt | 5.4 fF | 17.6 fF |
| gate capacitance on gp (xpd and four xpo) | tt | 18.7 fF | 126 fF |
| mirror pole, gm of xpd over that capacitance | tt, slow_cold | 2.4, 2.0 GHz | 0.52, 0.40 GHz |
| dm_pm_deg (loopgain) | tt, slow_cold_passives_low | 82.7, 72.9 deg | 78.6, 70.0 deg |
| cm1_pm_deg, cm2_pm_deg (loopgain) | tt | 79.9, 99.6 deg | 80.7, 97.6 deg |
| thd_2v4_dbc (thd) | tt, slow_hot | −61.7, −55.9 dBc | −64.1, −58.8 dBc |
| thd_dbc (thd) | tt | −74.8 dBc | −77.9 dBc |
| xno Vds − Vdsat at the low peak of 2.4 Vpp | tt, slow_hot, fast_hot_low_supply, slow_cold | 82, 27, 51, 121 mV | 32, −19, −23, 87 mV |
| xpo Vsd − Vdsat at the high peak of 2.4 Vpp | tt, slow_hot, fast_hot_low_supply, slow_cold | 37, −94, −94, 6 mV | 102, −7, −19, 46 mV |
| vdda current at rest | tt | 1038 uA | 1072 uA |

The peaks are DC operating points with 0.6 V differential at the source. The 34 uA of supply current is the four-unit replica (31 uA) and the longer units (3 uA). The bias is not drawn yet, so both vbp changes cost no layout, and vbp from vbn costs nothing else. The long units change the drawn stage 2 and the bias.

## What a fix needs

In order of effect per cost:
1. vbp from vbn in the bias. Kit sigma at tt from 26.5 to 18.3 uA with the long units, 34.1 against 39.3 uA alone over the samples. No current, no area.
2. Longer stage-2 units (l=0.3). The corner spread of the share falls from 7 to 112 uA to 59 to 118 uA on the extracted netlist, and the share then follows the bias current as designed. Kit sigma from 38.2 to 26.5 uA. It costs 3 to 4 deg of dm_pm_deg, 34 to 74 mV of xno headroom at the low peak of 2.4 Vpp (below Vdsat at slow_hot and fast_hot_low_supply) and a mirror pole near 0.5 GHz (cost table above). THD at 2.4 Vpp improves by 2.4 to 2.8 dB all the same.
3. A four-unit vbp replica. Sigma from 23.0 to 12.0 uA on the schematic and from 25.9 to 15.8 uA on the extracted netlist, for 31 uA of supply current (about 0.056 mW at 1.8 V).
4. Centring CM1 and drawing the schematic as laid out. The drawn detector tails leave the stage-1 CM 20 to 22 mV below vcm1 at tt. A re-centred detector (tail current equal to the cm1o diode current as drawn) would raise the share by about 16 uA at tt, as the schematic reads 16.5 uA more with the offset at +2.8 mV instead of −19.1 mV, and would give the stage-1 output that much range back. The schematic must carry the drawn fingering of xddt_a and xddt_b, or its figures read 17 uA high. Not tried.

Estimated only, and not tried:
- A larger CM1 DC transconductance. With all three changes the bias and stage-1 terms still give about 10 uA of the 13.2 uA (schematic) or 13.8 uA (extracted netlist), in proportion to the 8.9 mV/uA of the CM1 loop. Halving the detector degeneration would cut them by about a third, but the 0.2 V range of the detector is needed for the wake-up recovery, and the CM1 crossover moves with it.
- Cascodes to match the drain voltages. An nmos cascode that held xna's drain at vcm1 would need its gate near vcm1 + Vgs, about 1.85 V. A pmos cascode on the mirror has no room at 1.71 V, where xpd already takes 0.95 to 1.18 V of Vsg with l=0.3 and gp sits at 0.53 to 0.57 V at the cold slow corners. The longer channel does the same job within the supply.
- A replica of xno at the output CM for the vcm1 diode. It removes only the xno drain term, −8 to +3 uA now and −2 to +1 uA with the long units.
- Larger units at 0.15 um. The sigma falls only with the square root of the area at the same current density, so doubling it costs twice the stage-2 current for a factor of 1.4, and the drain terms stay.

## Open points

- With all three changes, the extracted netlist's samples 11 and 17 at tt stop at 0.20 and 0.23 V differential on one of the ±0.75 V points. One stage-1 output is near 0.13 V, the input pair is 0.18 V unbalanced and the slew-boost detector of that side is on. On the unchanged extracted core, samples 14 and 18 already stop at 0.55 to 0.67 V at both levels, at tt and at fast_hot_passives_high. In sample 14 the low stage-1 output sits at 0.25 V, far outside the CM1 detector's range. The ±0.75 V figures of those samples are at that smaller output. Neither was traced further.
- The changes were not drawn, so the extracted figures with them come from a netlist edit. Settling, slew, noise, wake-up, clamp, swing and power-down current were not run with them. Loopgain and thd ran on the schematic only, at the corners in the cost table.
- The change of the share at ±0.75 V (15 to 35 uA up on the extraction, −4 to +16 uA with all three changes on the extracted netlist) was not decomposed.
- Resistor mismatch is not in the gate-shift budget. The residual of the sample check (8.3 uA of sigma) bounds it.
