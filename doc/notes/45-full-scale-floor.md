# Full-scale lock and gain shortfall under mismatch

## What failed

The benches wakefull_pos and wakefull_neg ramp the source from rest to 0.375 V differential with the amplifier running, then enter power-down and wake the whole circuit with the sequencer while that input is held. Each mismatch sample is judged against the level that its own ramp reached. On the circuit before this note every one of their eight rows failed (`signoff sim signoff/cuediffdriver.toml wakefull_pos wakefull_neg` with 30 samples at slow_cold and slow_cold_passives_low, extracted core with bias and fbnet on their schematics):

| Bench | Corner | Samples failing | Worst gain after the wake-up | Worst gain reached by the ramp |
|---|---|---|---|---|
| wakefull_pos | slow_cold | 9 of 30 | -7.04 dB (sample 24) | 2.21 dB (sample 18) |
| wakefull_pos | slow_cold_passives_low | 4 of 30 | 3.27 dB (sample 14) | 3.35 dB (sample 14) |
| wakefull_neg | slow_cold | 10 of 30 | -8.52 dB (sample 18) | 1.86 dB (sample 18) |
| wakefull_neg | slow_cold_passives_low | 6 of 30 | -4.79 dB (sample 18) | 3.11 dB (sample 14) |

Most failing samples never settled within 0.1% of the ramp's level, so signoff recorded no value for their runs. One (wakefull_neg, slow_cold sample 28) settled and raised READY 5.7 ns too early. Development decks on the schematic, with pd and the clamp driven as the sequencer drives them and a DC sweep from rest as the reference, found 13 and 20 of 40 samples locked at slow_cold (vip and vin above the other), and 6 of 40 each way below 5.75 dB at full scale in the DC sweep.

## Cause

Both failures leave one stage-1 output at the bottom of its range, where its half of the input pair no longer steers current.

The lock was traced in a development deck on the schematic, slow_cold sample 20 with vip above vin, 1 us after the release. o1p sat at 0.085 V and the tail at 0.088 V with the summing nodes 0.206 V apart. The boost pull-down (xsbl_p through xsbx_p) drew 125 uA from o1p against the 106 uA of its loads, so it held o1p at the bottom, and 19 uA of it came back from the tail through xin_p and xcn_p in triode. xin_n carried 180 uA, the tail sources' 161 uA in triode plus those 19 uA, which is exactly what o1n's loads (107 uA) and the boost push (73 uA) supply, so o1n stayed at 0.82 V and vop at 0.97 V. The cascode of the pull-down on vbcn does not stop it, because a cascode follows its drain down once the device below it is in triode. The hold puts both stage-1 outputs at vssa, and the clamped outputs put the whole input on the summing nodes, so every wake-up starts from that state with the boost fully on.

The shortfall was traced in a DC sweep from rest on the schematic, tt sample 18 with vip above vin. At 0.375 V the gain was 5.27 dB, with o1p at 0.297 V, o1n at 0.855 V, the tail at 0.221 V and the summing nodes 22 mV apart. The vop half needed more pmos current than its mirror gives with o1n near vcm1. The loop drove o1p down until xin_p and xcn_p were in triode, where that half passes only its loads' current, and the CM1 detector pair on o1p was beyond its range. CM1 then held o1n near vcm1 through the other pair alone, and stage 1 had no gain left.

## Fix

Each stage-1 output has a follower (xfl_p, xfl_n, nfet_01v8 w=10 l=1) from vdda with its gate on vbcn. It turns on near the saturation edge of the nmos cascode, because both stand on the same gate, and well above the tail, so a stage-1 output can no longer fall to where its pair half stops conducting. In the lock the follower supplies what the boost pulls beyond the loads, the pair half conducts forward and takes the tail current from the other half, and the opposite output rises. At full scale the follower's current lowers the load current that CM1 asks for, and CM1 then lets the opposite output rise. Two pmos in series (xflg_p1 on pd, xflg_p2 on clamp) open the follower in power-down and while the clamp holds, so it never fights the stage-2 hold devices.

A DC sweep of the follower alone, with its gate 1.04 V above a tail at 0.2 V (tt) and 0.99 V (ss, -40 C), gives 219 uA and 156 uA with its source at the tail, and 115 uA and 70 uA with its source 0.1 V above it.

## Attempts

Each size was tried in development decks on the schematic: the wake-up and the DC sweep with 40 samples and both polarities, and `signoff sim --schematic` of loopgain. The figures without the follower are 79.49 dB of loop gain at fast_hot and 80.61 dB at slow_hot (75.09 and 76.12 dB at 12 dB).

| Follower | Loop gain at fast_hot, 6 and 12 dB | Samples failing, of 40 each way | Lowest DC gain at full scale |
|---|---|---|---|
| w=20 l=0.5 | 69.34, 64.91 dB | none at the five corners | 5.828 dB (slow_cold_passives_low) |
| w=20 l=1 | 71.18, 66.75 dB | not run | not run |
| w=10 l=1 (kept) | 74.36, 69.94 dB | none at tt, slow_cold, fast_hot and slow_cold_passives_low | 5.824 dB (slow_cold_passives_low) |

The loop gain falls because the follower leaks at rest, 0.63 nA at tt and 72 nA at fast_hot at w=20 l=0.5 (schematic operating point), and its conductance loads the stage-1 output. w=10 l=1 has a quarter of that width over length, and the lowest DC gains of the two sizes lie within 0.03 dB of each other at every corner run with both.

Adding devices to stage 1 changes the order of the mismatch draws, so a sample number names another draw than before the fix.
