# Supply rejection under mismatch at the ff crossings

The psrr bench puts 1 V of 1 MHz ripple on vdda and reads the differential output (supply_dm_db) and the output CM (supply_cm_db) per volt, then the differential gain with the supply quiet. The project's own row psrr holds the gain less supply_dm at 60 dB or more in each of 30 fixed-seed mismatch samples. The sign-off configuration runs it at tt, and `make crossings` at the three crossings.

## What failed

`make crossings` of 2026-12-25, on the extracted core with bias and fbnet on their schematics, read 55.91 dB in the worst sample at fast_hot_passives_high (ff, 1.89 V, 85 C, res and cap high), with samples 11, 17 and 18 under 60 dB, and 59.93 dB in sample 18 at fast_cold (ff, 1.89 V, -40 C, res and cap low). The design note "CM2 injection range under mismatch at ff, 85 C, resistors high" left these misses untraced, because the samples with the lowest psrr were not those with the largest output CM error, and fast_cold showed no CM error beyond 17.6 mV.

`signoff sim signoff/crossings/cuediffdriver.toml psrr --corner fast_hot_passives_high,fast_cold` gives the same figures in every sample on the extracted core. With `--schematic` the same seeds draw other samples, because the draws follow the device order of the netlist. There the worst reads 57.40 dB at fast_hot_passives_high (samples 9 and 17 under 60 dB) and 67.18 dB at fast_cold. The misses were traced on the extracted core.

## Split-supply decks

Each development deck is made from one sample's run folder of the psrr bench on the extracted core. Every device of the core that has vdda on a terminal or its well is moved to a supply of its own group, which its nets identify:

| Block | Groups |
|---|---|
| bias | the whole bias cell, at the top |
| stage 1 | fixed and steered loads with the cascodes and cascode bias, CM1 detector, slew boost, pd buffer |
| stage 2, each half | output pmos (xpo), mirror input (xpd), hold logic and clamp well switch |
| cmfb2 | error amplifier with its mirror, compensation capacitor, pd buffer and pd switch, and the injection devices of each side |
| wiring | the 78 extracted wiring capacitances to vdda |

fbnet has no vdda terminal (its resistor bodies sit on vssa) and needs no source. Every group source sits at {vdd}. The ripple is put on one source at a time, and a last run ripples all of them together. The device order and the seed are kept, so the last run reads the bench's supply_dm, supply_cm and psrr in every one of the 60 samples, and the AC results of the groups add up to it within 0.13%. The deck also prints the operating point and the DC current of each group.

A run folder that is rerun by hand must read signoff's ngspice start-up file (compatibility mode hsa, through SPICE_USERINIT_DIR). Without it the mismatch draws differ, and the deck of sample 11 at fast_hot_passives_high reads 97.31 dB instead of 55.91 dB.

## Cause

The table gives supply_dm in dB for 1 V of ripple on the named supply alone, from the split-supply decks on the extracted core. The first four columns are the misses, the last two are passing samples at fast_hot_passives_high, sample 16 with its injection off and sample 21 with its injection in range.

| Supply rippled | ff hot 11 | ff hot 17 | ff hot 18 | ff cold 18 | ff hot 16 | ff hot 21 |
|---|---|---|---|---|---|---|
| bias | -23.9 | -25.8 | -28.2 | -38.7 | -35.5 | -43.0 |
| stage 1 | -23.8 | -25.7 | -28.1 | -38.6 | -35.4 | -43.0 |
| slew boost, within stage 1 | -76.4 | -77.4 | -80.0 | -92.7 | -89.4 | -97.7 |
| bias and stage 1 together | -62.2 | -63.6 | -66.9 | -76.6 | -75.3 | -97.9 |
| stage 2, vop half | -49.9 | -50.4 | -50.3 | -54.4 | -52.8 | -53.7 |
| stage 2, von half | -50.4 | -51.6 | -50.6 | -53.9 | -53.0 | -53.5 |
| stage 2, both halves | -48.1 | -49.8 | -53.7 | -53.9 | -68.9 | -85.4 |
| cmfb2 | -93.9 | -96.1 | -98.6 | -111.9 | -105.2 | -108.6 |
| CM2 injection pair, within cmfb2 | -120.0 | -123.2 | -122.7 | -123.5 | -142.7 | -91.5 |
| wiring capacitance | -73.6 | -75.0 | -76.7 | -89.1 | -90.6 | -109.8 |
| all together | -49.9 | -51.5 | -52.4 | -53.9 | -73.6 | -84.5 |
| supply_cm, all together | -10.0 | -9.0 | -9.9 | -11.8 | -9.2 | -35.9 |
| supply_cm, stage 2 alone | -8.8 | -7.2 | -10.7 | -11.9 | -7.7 | -32.7 |
| psrr | 55.91 | 57.65 | 58.54 | 59.93 | 79.69 | 90.50 |
| injection current, both sides | 0.0 uA | 0.0 uA | 0.0 uA | 0.0 uA | 0.0 uA | 160.5 uA |
| cm2i | 1.753 V | 1.497 V | 1.833 V | 1.663 V | 1.810 V | 0.847 V |
| output CM less 0.9 V | 28.3 mV | 8.3 mV | 71.8 mV | 17.6 mV | 51.3 mV | -3.6 mV |

The bias and stage 1 read large alone only because a split supply moves the stage-1 loads against a quiet vbp. Rippled together, as they are in the part, they stay at -62 dB or below. The slew boost, the CM2 injection pair, the error amplifier and the wiring capacitance stay at -73 dB or below in every sample.

Every miss is a sample whose CM2 injection is off. Of the 60 samples at the two crossings, 15 carry less than 1 uA in the injection pair (13 at fast_hot_passives_high, 2 at fast_cold), and they are exactly the 15 whose output CM follows the supply at -8.5 to -11.8 dB. Where the injection conducts, supply_cm reads -19.8 to -44.4 dB. The output CM error does not reveal the state, because with the injection off the output CM settles where the conductances of the output devices balance, and that can lie close to vref. Samples 10, 17 and 30 at fast_hot_passives_high and samples 2 and 18 at fast_cold are off with less than 18 mV of CM error. The misses are the CM2 shortfall of the design note named above, seen at 1 MHz.

The output CM ripple comes from stage 2. The mirror input xpd holds the Vsg of the output pmos xpo, so xpo follows vdda through its output conductance. With the injection off, only the output conductances and the feedback strings hold the output CM, and in the 15 samples stage 2 alone moves it by -6 to -13 dB per volt. The hold logic of stage 2 stays below -99 dB.

fbnet turns that CM into differential output. The loop makes the two summing nodes equal, so an output CM voc gives vod = 2 voc (β1 - β2) / (β1 + β2), where β1 and β2 are the two sides' feedback factors. The decks were rerun with fbnet's res_high_po units replaced by a copy of the kit's subcircuit whose mismatch terms are multiplied by zero. The copy still takes its random draws, so every other device keeps its sample and the core's operating point does not change.

| Sample | psrr, landed fbnet | psrr, fbnet without mismatch |
|---|---|---|
| fast_hot_passives_high 11 | 55.91 dB | 82.77 dB |
| fast_hot_passives_high 17 | 57.65 dB | 97.32 dB |
| fast_hot_passives_high 18 | 58.54 dB | 81.93 dB |
| fast_cold 18 | 59.93 dB | 84.55 dB |
| worst of 30, fast_hot_passives_high | 55.91 dB | 78.40 dB |
| worst of 30, fast_cold | 59.93 dB | 75.99 dB |

Without fbnet mismatch the two stage-2 halves still give -51 to -56 dB each, but in antiphase, so they cancel. In the 15 samples with the injection off, output CM turned into differential output at -39.9 dB in the worst (sample 11 at fast_hot_passives_high), which is a β imbalance of about 1%. The landed unit, res_high_po w=4 l=4.88, is 83 ohm of head and 417 ohm of body at tt. The kit's mismatch of 6.3%/√w on the head and 2.06%/√(wl) on the body gives 2.6 and 1.9 ohm, 0.65% of the unit in one sigma, so the heads dominate.

Either cause alone stays above 60 dB. With the landed fbnet the samples with the injection in range read 68.86 dB at worst, and with a matched fbnet the samples with the injection off read 78.71 dB at worst.

## Fix

The misses need both causes, and the first is gone: the CM2 correction now has range both ways and stays off both ends in every sample (the design note "CM2 correction with range both ways"), so the output CM follows the supply only as far as the CM2 loop lets it, and no sample reads supply_cm above -25 dB. fbnet's unit is left as it is, because the second gain setting re-types fbnet and the wider unit would cost the differential phase margin that its tap selection needs. The psrr figures at the crossings with the mended CM2 are in doc/crossings.md.

## A wider fbnet unit, tried and not kept

A development change made the fbnet unit res_high_po w=8 l=11.02, with the same strings and ratios. It is 42 ohm of head and 458 ohm of body, 499.5 ohm at tt against 499.3 ohm for the landed unit. Its mismatch is 0.94 ohm on the head and 1.00 ohm on the body, 0.28% of the unit, 7.5 dB less than before. The 30 units take 88 um2 each in place of 19.5 um2. The worst conversion among the samples with the injection off falls from -39.9 to -47.9 dB, and supply_cm does not change.

psrr in the worst of 30 samples, from `signoff sim` of the psrr bench with the landed fbnet and with the new unit (the tt column from signoff/cuediffdriver.toml, the others from signoff/crossings/cuediffdriver.toml), on the extracted core unless marked schematic:

| fbnet unit | tt | fast_cold | fast_hot_low_supply | fast_hot_passives_high | fast_hot_passives_high, schematic |
|---|---|---|---|---|---|
| w=4 l=4.88, landed | 75.09 dB | 59.93 dB (1 under 60) | 60.74 dB | 55.91 dB (3 under 60) | 57.40 dB (2 under 60) |
| w=8 l=11.02 | 75.55 dB | 67.15 dB | 65.94 dB | 63.92 dB | 62.80 dB |
| w=12 l=17.16 | | 71.44 dB | | 68.67 dB | |

Every one of the 30 samples meets 60 dB at each of these corners with the new unit. The worst samples at fast_hot_passives_high are still those with the injection off, and a CM2 that keeps its range lifts them further (see below).

The larger unit adds capacitance to substrate along the strings. `signoff sim signoff/cuediffdriver.toml closedloop loopgain slew settle` at the five sign-off corners, on the extracted core:

| Figure | Corner | w=4 l=4.88 | w=8 l=11.02 |
|---|---|---|---|
| gain_db | slow_cold_passives_low, slow_hot | 5.932, 6.077 dB | 5.930, 6.079 dB |
| bw_mhz | tt, slow_hot | 80.36, 50.89 MHz | 82.30, 52.49 MHz |
| dm_dc_db | fast_hot | 74.41 dB | 74.41 dB |
| dm_pm_deg | tt | 79.71 deg | 78.89 deg |
| dm_pm_deg | slow_cold_passives_low | 70.15 deg | 69.56 deg |
| dm_pm_deg | slow_hot, fast_hot | 83.88, 77.43 deg | 82.80, 76.74 deg |
| cm1_pm_deg | fast_hot | 75.55 deg | 75.54 deg |
| cm2_pm_deg | fast_hot, slow_cold_passives_low | 80.79, 84.55 deg | 80.71, 84.43 deg |
| slew rise, fall | slow_cold | 127.4, 127.6 V/us | 128.0, 128.2 V/us |
| settle_time | slow_hot | 37.90 ns | 37.05 ns |

At tt the noise bench reads 11.915 and 11.916 nV/rtHz and the offset bench 0.799 and 0.797 mV of offset sigma with 12.48 mV of cm_error at 3 sigma in both (`signoff sim signoff/cuediffdriver.toml noise offset --corner tt`, extracted core). The unit of w=12 l=17.16 gains another 4.7 dB at fast_hot_passives_high, but costs 1.6 deg of pm_dm at slow_cold_passives_low (68.56 deg in a loopgain run there) and 206 um2 a unit. Of the two, w=8 would have been the one to keep, so that the margin there stays for the tap selection.

## What CM2 had to keep

At every corner and crossing, and in each of the 30 samples at rest, the injection must conduct away from both ends of its range, so that the CM2 loop keeps its gain at 1 MHz. The psrr bench shows it as supply_cm_db, which must read -20 dB or lower in every sample. With the worst conversion of the new fbnet (-47.9 dB) that gives psrr of about 74 dB or more. cm_error is no test of this, as samples with the injection off can sit within a few mV of vref. The devices that a two-way CM2 places between the supplies and the outputs also reach supply_dm directly, through their mismatch between the two sides. The injection pair in range gives -91.5 dB today (sample 21 at fast_hot_passives_high), and the new injection and sink should stay near that.

When fbnet takes the Kelvin switches of the second gain setting, their deep n-well at vdda couples the supply into the summing nodes through its junction, and fbnet then needs a supply of its own in the split-supply decks.

## Not run

With the wider fbnet unit the model, thd, supply, wakeup, clamp, cmstep, cm2range, swing and function benches were not run, nor `make signoff` or `make crossings`.
