# Differential margin at rest under mismatch

## What failed

With no signal, some mismatch samples had no differential phase margin and oscillated when idle. The benches restloop, reststep and restsine were added to show it over the sign-off's 30 samples. restloop breaks the differential loop at the core outputs with both CM loops closed and no input, reststep steps the source by 2 mV differential at rest and back, and restsine drives a 1 MHz sine of 0.1875 V peak to peak differential from rest. On the circuit before this note (`signoff sim signoff/cuediffdriver.toml restloop reststep restsine --samples 30` at the five corners, run 1 below), pm_dm_rest missed in 14 of 150 runs:

| Corner | Samples below 55 degrees, of 30 | Least margin |
|---|---|---|
| tt | 3 | 32.3 deg (sample 18) |
| slow_cold | 4 | -20.0 deg (sample 18) |
| slow_hot | 1 | 46.5 deg (sample 18) |
| fast_hot | 1 | 51.0 deg (sample 18) |
| slow_cold_passives_low | 5 | 21.3 deg (sample 18) |

reststep gave no value at slow_cold sample 18, whose output still moved in the tail of each half period, and read up to 64.0 ns at tt and 94.0 ns at slow_cold_passives_low against its 60 ns. restsine held its row, 5.896 to 6.103 dB, although slow_cold sample 18 read -26.8 dBc of THD for 0.1875 V peak to peak. Development decks of the restloop circuit over 200 samples at slow_cold found 30 samples below 55 degrees and 9 below zero, down to -81.5 degrees (sample 31), with the supply current down to 370 uA against 631 uA nominal.

## Cause

The stage-2 nmos of each output take their gate straight from a stage-1 output, and the pmos are mirrored from the other one, so the class-AB quiescent current follows the stage-1 output CM. In the failing samples that CM rested 0.09 to 0.26 V below vcm1, the quiescent current and with it the output pole fell, and the differential loop lost its margin. A signal turns one output device on, which is why the DC and full-scale benches passed on the same samples.

The stage-1 tail is 30 vbn units and the loads were 100 uA per side on vbp with 45 uA per side steered by CM1. vbn and vbp are each copied from one reference unit in bias, and at slow_cold those units run near weak inversion, so the ratio of load to tail current varies by several percent between samples: in slow_cold sample 31 (schematic operating point) one vbp unit carried 5.7 uA against 7.5 uA in sample 1, while the tail units carried 7.2 uA in both. CM1 can only make up such a difference with its steered 45 uA, by moving the stage-1 output CM until its detector hands the steered loads the missing current, and with so small a steered share that took a large shift. In the worst samples the detector ran to the end of its range: in slow_cold sample 31 its tails sat at 0.063 V and the stage-1 output CM 255 mV below vcm1 (extracted core, development deck). Over 200 samples at slow_cold the stage-1 output CM had a mean of -42.7 mV and a standard deviation of 61.6 mV (extracted core, development decks).

The detector's output-side devices have their drains at vdda and the reference devices theirs on cm1, 0.4 to 0.7 V, so drain-induced barrier lowering gives the two sides different thresholds. That accounts for about 10 mV of the nominal offset on the extracted core (below); the rest of the nominal offset is the loads' shortfall against the tail at the detector's balance point.

## Attempts

Each attempt was run in development decks of the restloop circuit over 200 samples (operating point, then the differential loop's margin), on the schematic or on the extracted core where marked, with the `signoff sim --schematic` runs of loopgain and cmstep at the five corners for the CM1 loop. Adding or removing devices changes the order of the mismatch draws, so a sample number names a different draw in each attempt.

1. Steered share 85 of 145 uA per side (six vbp units fixed, xld 4.25 times xcmd). Stage-1 output CM at slow_cold: standard deviation 18.6 mV on the schematic (from 50.0 mV), none of 200 below 55 degrees; on the extracted core 21.7 mV with a mean of -42.4 mV, 2 of 200 below 55 degrees (53.2 and 54.8 degrees). CM1 margin at least 67.8 degrees at 12 dB (schematic).
2. Bias replicas of four units each (xbnp, xbnd, xbpn and xbpd), on top of attempt 1: 11.1 mV on the schematic; extracted, 1 of 200 below 55 degrees at slow_cold and 2 at slow_cold_passives_low (47.1 degrees, sample 185), mean -39.2 mV. Each of vbn and vbp alone gave about half the gain (15.6 and 14.4 mV). It adds three 10 uA units to each of two branches, about 60 uA at tt, which with the power of 1.852 mW at tt in the last sign-off left no room to bring the stage-1 CM nearer vcm1, so it was not kept.
3. All of the load steered (xld 7.25 times xcmd): 6.8 mV on the schematic, but the CM1 margin at 12 dB fell to 52.4 degrees at fast_hot and 53.1 degrees at slow_cold_passives_low, and the CM1 step overshoot rose to 9.1%. Not kept.
4. Four vbp units fixed and 105 uA steered (5.25 times xcmd), drawn: 10.8 mV on the schematic and a CM1 margin of at least 62.7 degrees at 12 dB. On the extracted core at slow_cold_passives_low the mean stayed near -40 mV (12.7 mV of deviation), and 4 of the first 169 samples fell below 55 degrees (50.5 degrees the least).
5. The nominal offset, on the extracted core without mismatch, by edits of the extracted netlist. A pmos diode matched to xcmd on the output-side detector drains, so that both sides see the same drain voltage, raised the stage-1 CM by 9.9 mV at tt and 10.8 mV at slow_cold (attempt 1's netlist). With attempt 4's netlist, steering more current at the detector's balance raised it by 15.6 mV at tt at 5.5 times xcmd and by 32.1 mV at 5.75 times, where the supply current at tt rose from 962 to 1089 uA, which the power of the last sign-off (1.852 mW at 1011 uA) puts at about 2.0 mW. A longer Rz (l=2.6 in place of 2.25) raised the nominal margin at slow_cold_passives_low from 61.3 to 63.3 degrees; Rz was set where it is by the design note "Closed-loop plateau and the model's fit after the stage-2 change", so it was not pursued.

## Fix

Four vbp units fixed (40 uA) and 112.5 uA steered per side, xld at 5.625 times xcmd. The load row keeps its fourteen places: the fixed units at the two ends, one of each side at each end, and the ten steered units between them, the two sides alternating, so the drawn core keeps its size. On the extracted core (development decks, no mismatch) the stage-1 output CM now rests 21.0 to 27.8 mV below vcm1 at the five corners, against 36.5 mV at tt and 44.3 mV at slow_cold before, and the supply current of that deck at tt is 1055 uA against 1011 uA before. The bias and the detector are unchanged. The larger steered share speeds up CM1, whose margin and step overshoot give up part of their room: in the run 2 below its margin at 12 dB is 59.4 degrees at slow_cold_passives_low, against 75.8 degrees on the circuit before (`signoff sim` of loopgain, extracted core, 2026-12-27), and its step overshoot 7.6% there.

## Runs

1. `signoff sim signoff/cuediffdriver.toml restloop reststep restsine --samples 30` at the five corners, 2026-12-27, on the circuit before this note with the three benches and their rows added: the figures under "What failed".
2. `.ci/run` on a clean clone of the circuit with this fix, 2026-12-27 (`make signoff`, which runs the three benches with their rows and every other row of both configurations): pm_dm_rest at least 57.7 degrees (slow_cold_passives_low sample 14), rest_step at most 18.1 ns (slow_cold sample 5), small_sine_gain 5.914 to 6.104 dB, and the full-scale rows 5.902 to 6.122 dB with READY at least 394 ns after settling. The supply bench, run beside other simulations of this project on the same machine, passed its 60 minutes at slow_cold and slow_cold_passives_low without a figure, so that configuration ended SIGNOFF FAIL on its five supply rows; `signoff sim` of that bench at those two corners alone, two runs at a time on an otherwise idle machine, took 43 minutes a run and met every supply row at those two corners, and the bench may now take 120 minutes.
3. Development decks of the restloop circuit over 200 samples, on the extracted netlist of the drawn fix: at slow_cold_passives_low none below 55 degrees, the least 56.6 degrees (sample 33), the stage-1 output CM at a mean of -19.7 mV with a standard deviation of 10.7 mV, and the supply current at least 856 uA; at slow_cold none below 55 degrees, the least 65.0 degrees (sample 33), a mean of -23.5 mV with a deviation of 11.5 mV, and the supply current at least 557 uA. The same decks on the circuit before this note gave at slow_cold the figures under "What failed" and a deviation of 61.6 mV.
