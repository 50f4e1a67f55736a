# CM2 correction with range both ways

## What failed

The CM2 injection of the first cut was a pair of pmos devices on cm2i that could only source. Its share of the output current was the output nmos current plus the load less the pmos copy, two vcm1 units by design, and it moved with the bias current, with the channel-length modulation of the 0.15 um stage-2 devices and with the stage-1 output CM (the design note "Share of the CM2 injection across corners and mismatch"). At ff, 1.89 V, 85 C with res and cap high it fell to 7 uA per side at rest, and mismatch samples shut it off (the design note "CM2 injection range under mismatch at ff, 85 C, resistors high").

The cm2range bench (tb/cm2range.spice) gives the range a number. It opens the CM2 loop between cm2o and cm2i, holds each output where the closed loop left it, finds the two ends of the error amplifier's swing by moving the output CM 0.2 V each way, and forces cm2i to each end. The currents in the hold sources are the change of the correction per side, so the margin to each end and the span come from port currents alone, at rest and at 0.75 V DC differential output either way. The own row cm2_range holds the least margin to at least 25% of the span (the middle half) at every sign-off corner, and cm2_range_mismatch holds every one of 30 samples at tt off both ends. On the extracted core of the first cut the bench gave 6.8% at tt and 0.5% at fast_hot_passives_high, because the injection's upper end, at the error amplifier's low swing, is near 1 mA.

## Fix

Stage 2 and cmfb2 were changed together.

- The output pmos is six copies of its mirror input, as many as there are output nmos units, so the share no longer holds two units of the bias current. With both mirrors fed from the stage-1 outputs, an offset of the stage-1 output CM moves the nmos and the pmos alike and cancels in the share. The vcm1 unit (xno, xna and xcmdio in the bias) is w=2 l=0.3 and the pmos mirror w=8 l=0.3, which halves the channel-length error of the copy and quarters the Vt spread of the units.
- The correction is bounded both ways. cm2i drives xsa, whose current feeds the injection mirror (xia into xij_p and xij_n, times six), and xsa2, which draws from the sink drive. Both share one limiter of 2.5 vbn units, so the injection has an upper end. The sink drive is two vbp units into the diode xsd and the resistor xrsd, less what xsa2 draws, so the sinks xsk_p and xsk_n take over as the injection falls, up to a lower end.
- The error amplifier's inputs are swapped, because the correction now rises with cm2i.

The cm2range bench on the extracted core, from the `make signoff` run of 2026-12-26 that the README reports, per side in uA:

| Corner | Correction from the middle, rest | Margin to the lower end, rest / +0.75 / -0.75 V | Margin to the upper end, rest / +0.75 / -0.75 V | margin_pct |
|---|---|---|---|---|
| tt | -8.5 | 62.7 / 67.5 / 63.1 | 79.7 / 80.9 / 72.1 | 44.1 |
| slow_cold | -6.5 | 33.1 / 40.4 / 35.6 | 46.0 / 44.0 / 37.6 | 41.8 |
| slow_hot | 0.6 | 70.2 / 74.8 / 70.6 | 69.0 / 69.2 / 62.2 | 46.8 |
| fast_hot | -13.1 | 90.6 / 94.2 / 88.7 | 116.8 / 121.0 / 108.8 | 43.7 |
| slow_cold_passives_low | -3.2 | 53.4 / 61.4 / 55.8 | 59.7 / 57.9 / 50.1 | 47.2 |

In the same run the worst of 30 samples at tt kept 23.2% of the span to the nearer end at rest (own row cm2_range_mismatch). With 30 samples at each of the five corners (`signoff sim` of the cm2range bench, run e3 of the design notes' index, before the nulling resistor and the power-down switch changed), no sample came closer to an end than 8.7% (slow_cold sample 26). The sigma of the correction over the 30 samples at tt is 16.0 uA in the `make signoff` run, against 42.7 uA before. thd_2v4_dbc at tt reads -65.73 dBc against -60.35 dBc before, because the class-A share of the output current is gone, and power at tt 1.845 mW against 1.863 mW.

Three failures met on the way have notes of their own: the latch that a bounded correction allows ("Output CM latch with a bounded correction"), the phase margin near the sink's turn-on ("CM2 phase margin at the sink's turn-on") and the supply ripple through the CM2 compensation ("Supply ripple on the output CM").
