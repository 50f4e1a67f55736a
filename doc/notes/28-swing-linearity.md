# Linearity at 2.4 Vpp

The thd bench runs its deck twice, with 0.75 Vpp and then 1.2 Vpp differential at the source, and prints thd_dbc at 1.5 Vpp and thd_2v4_dbc at 2.4 Vpp differential output, both at 1 MHz over four periods. The figures below are from `signoff sim signoff/cuediffdriver.toml thd` at the corner named, on the extracted core unless marked schematic.

| Corner | thd_dbc, 1.5 Vpp | thd_2v4_dbc, 2.4 Vpp | thd_2v4_dbc, schematic |
|---|---|---|---|
| tt | -68.9 dBc | -53.9 dBc | -58.8 dBc |
| slow_hot | -67.8 dBc | -49.7 dBc | |
| fast_hot | -72.9 dBc | -58.1 dBc | |

## Cause

Device figures come from two development decks with the thd bench's circuit and sources, run at tt with `--schematic`: one on the schematic, and one that simulates the core's extracted netlist under another subcircuit name, so that Magic's device names are kept and `@m...[vds]` and `[vdsat]` can be read. The second deck gives -53.9 dBc at 2.4 Vpp, as the sign-off run on the extraction does. The table gives each candidate at the peak of vop - von (vop 1.498 V, von 0.300 V). Currents are the sum over the device's fingers.

| Device | Extracted Vds / Vdsat | Extracted current | Schematic Vds / Vdsat |
|---|---|---|---|
| xcn_p, stage-1 nmos cascode, o1p side (o1p at 0.585 V) | 0.132 / 0.120 V | 140 uA | 0.204 / 0.116 V |
| xpo, stage-2 output pmos, vop half | 0.295 / 0.276 V | 197 uA | 0.294 / 0.281 V |
| xij_p, CM2 injection into vop | 0.300 / 0.238 V | 137 uA | 0.300 / 0.240 V |
| xno, stage-2 output nmos, von half | 0.286 / 0.218 V | 475 uA | 0.285 / 0.221 V |
| xcp_n, stage-1 pmos cascode, o1n side | 0.343 / 0.202 V | 139 uA | 0.335 / 0.202 V |
| xld_p, stage-1 steered load | 0.317 / 0.191 V | 40 uA | 0.313 / 0.192 V |

No device is out of saturation at 2.4 Vpp. The clamp devices are off and carry no current. With 1.32 Vpp at the source (2.62 Vpp at the output) xcn_p, xpo, xij_p and xno are all below their Vdsat on the extraction, and interpolation between the two runs puts the first crossing at about 2.42 Vpp for the stage-1 cascode xcn_p and 2.46 Vpp for the output pmos xpo. On the schematic xpo is the nearest (13 mV) and xcn_p keeps 87 mV. The extraction's stage-1 outputs rest 34 mV lower (0.887 against 0.921 V) and o1p reaches 0.585 V against 0.664 V, which takes the headroom of xcn_p.

Neither of those sets the distortion. In the same extracted deck, more headroom on either left thd_2v4_dbc where it was, while the headroom of the output nmos xno of the low side tracked it. At the peak that device (xno of the von half) has a Vds of 0.286 V against a Vdsat of 0.218 V while it sinks 475 uA. That current is drawn by the feedback resistor, the load and the CM sense, plus the CM2 injection (155 uA at that instant), which is class A and does not turn off. The stage-1 differential output carries a third harmonic of -22 dBc to drive it, and the loop leaves -54.5 dBc of third harmonic at the output. The attempts are below, each a change of the extracted netlist in the development deck at tt, 2.4 Vpp.

| Change | Headroom gained | xno Vds - Vdsat at the peak | thd_2v4_dbc |
|---|---|---|---|
| none | | 68 mV | -53.9 dBc |
| xbcn_d w=2 (vbcn lower) | xcn_p from 12 to 138 mV | 68 mV | -53.6 dBc |
| xpo and xpd twice as wide | xpo from 19 to 97 mV | 67 mV | -53.9 dBc |
| xij_p and xij_n twice as wide | xij_p from 62 to 125 mV | 69 mV | -53.9 dBc |
| xpo 4 units (4 times the mirror) | injection 69 uA mean, 108 uA before | 75 mV | -57.4 dBc |
| xpo 3.5 units | injection 86 uA mean | 72 mV | -55.9 dBc |
| xno 6 units, xpo 4 units | | 83 mV | -60.3 dBc |
| xno 6 units, xpo 5 units | | 87 mV | -62.3 dBc |
| xno 7 units, xpo 5 units | | 92 mV | -64.2 dBc |
| xno 10 units | stage-2 current nearly doubled | 97 mV | -65.1 dBc |

This accounts for part of the fall since the first cut (-63.5 dBc at tt on its schematic). The pmos mirror went from four to three times its input to keep the CM2 injection in range at ff, 85 C with the passives high (see the note "CM2 injection out of range at ff, 85 C, resistors high"), which moved 40 uA of the output current from xpo, which turns off at the bottom of its output, to the injection, which does not. The attempt with four xpo units above recovers 3.5 dB of it.

Ten xno units and two xna units at the present current, with the vcm1 diode (xcmdio in the bias) twice as wide, were tried as well and dropped. The stage-1 outputs settled at 0.644 V, where xcn_p is out of saturation, and THD at 2.4 Vpp was -22.9 dBc.

## Fix

Each half of stage 2 gets one more xno unit (six vcm1 units, 240 uA) and one more xpo unit (four times the mirror input, 160 uA). In the layout the xno device is drawn with 6 fingers and xpo with 4. The core keeps its size, and DRC, LVS and extraction are clean (`signoff run signoff/core.toml --only drc,lvs,pex`, area 69,550 um2). The change was first made in a copy of the project without the boost copy and Rz of the notes on the stage-1 CM kick and on the differential margin; the development deck with the same units added to the extracted netlist gave the same -60.3 dBc as the new extraction. The figures of that copy, against the same runs of the core before the change, are below (extracted core unless marked).

| Figure | Corner | Landed core | With the fix |
|---|---|---|---|
| thd_2v4_dbc | tt | -53.9 dBc | -60.3 dBc |
| thd_2v4_dbc, schematic | tt | -58.8 dBc | -63.6 dBc |
| thd_2v4_dbc | slow_hot | -49.7 dBc | -55.0 dBc |
| thd_2v4_dbc | fast_hot | -58.1 dBc | -63.4 dBc |
| thd_dbc | tt | -68.9 dBc | -73.4 dBc |
| bw_mhz | tt, slow_cold | 76.0, 56.0 MHz | 75.9, 55.2 MHz |
| dm_dc_db | tt, slow_cold | 76.0, 76.1 dB | 77.2, 77.5 dB |
| dm_pm_deg | tt, slow_cold | 70.6, 70.0 deg | 74.7, 74.3 deg |
| cm1_pm_deg | tt, slow_cold | 77.9, 78.6 deg | 77.6, 78.2 deg |
| cm2_pm_deg | tt, slow_cold | 90.9, 94.9 deg | 90.2, 94.8 deg |
| sr_rise_vus, sr_fall_vus | tt | 203.4, 203.1 V/us | 197.0, 192.7 V/us |
| sr_rise_vus, sr_fall_vus | slow_cold | 128.4, 129.4 V/us | 134.2, 134.9 V/us |
| ready_margin_ns | fast_hot_passives_high | 414 ns | 386 ns |
| dm_pm_deg | slow_cold_passives_low | 60.8 deg | 65.2 deg |
| cm1_overshoot_pct, cm2_overshoot_pct | slow_cold_passives_low | 1.40, 7.94% | 1.55, 8.07% |
| err_p_mv, err_n_mv (clamp) | slow_cold_passives_low | -44.3, 36.1 mV | -44.3, 36.1 mV |
| vdda current at rest, development deck | tt | 952 uA | 1021 uA |
| injection gate cm2i at rest, development deck | fast_hot_passives_high | 0.964 V | 1.050 V |

The extra 69 uA at tt adds about 0.12 mW to the 1.74 mW of the power row. In the development deck on the extracted netlist, the injection carries 15 uA per side, averaged over a 1.5 Vpp sine, at fast_hot with the passives high (33 uA before), so it still has range both ways there, with less margin than before. A fifth xpo unit would gain another 2 dB at tt, but takes the mirror beyond the ratio that lost the injection's range in the first cut.

## In the sign-off configuration

With the change in the netlists and the drawing, together with the boost copy and Rz of the notes on the stage-1 CM kick and on the differential margin, `signoff run signoff/cuediffdriver.toml --only spec` of 2026-12-25 on the extracted core at the five sign-off corners gives thd_2v4_dbc -60.35 dBc and thd_dbc -73.46 dBc at tt, power 1.863 mW at tt against the 2 mW limit, pm_dm 70.15 deg at slow_cold_passives_low (79.71 at tt), ready_after_settle 310.7 ns at slow_cold, the CM2 overshoot 7.74% at slow_cold_passives_low and settle_time 20.3 to 37.9 ns over the five corners. Every row of the configuration was met but model_bandwidth, which read 13.25% at fast_hot, where the closed-loop bandwidth rose to 135.8 MHz; its cause and fix are in the note on the model.
