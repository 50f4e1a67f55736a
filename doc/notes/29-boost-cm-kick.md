# Stage-1 common mode kicked by the slew boost

## Cause

On the extracted core the settle bench read 85.6 ns at slow_cold, 83.5 ns at fast_hot_passives_high and 65.2 ns at tt, where one pole at the closed-loop bandwidth settles the 1.5 V step to 0.1% in about 22 ns. A development deck of the settle bench at slow_cold on the extracted core, with the stage-1 outputs, the CM nets and the boost nodes saved, showed that the slow node was the stage-1 common mode, the mean of o1p and o1n.

During the edge the boost pushed x20 into the rising stage-1 output and pulled only x10 from the falling one, so its net charge raised the stage-1 CM by 92 mV above its settled level 20 ns after the edge. The CM1 loop, whose crossover is 5.3 MHz at slow_cold, then brought it back with a time constant of about 25 ns. Until it had, the differential output stayed low by about 0.23 times the CM error (4 mV at 50 ns after the edge, against a band of 1.5 mV). The class-AB second stage at a 1.5 V output turns a stage-1 CM shift into a differential one, and the loop corrects it only as fast as stage 1 can move its outputs through Cc. The boost itself had let go by then, because sbp was about 0.5 V below vdda 40 ns after the edge, under the threshold of the x20 push device. With the boost detector tails turned off in the same deck the step settled in 48.8 ns and the stage-1 CM stayed within 6 mV, which confirmed the boost's net charge as the source.

## Attempts

Each attempt below is a development deck of the settle bench on the extracted netlist with one device changed, at slow_cold unless another corner is named.

| Change | t_settle_ns | Stage-1 CM after the edge |
|---|---|---|
| Dead zone 10 uA (xsbz w=8) | 83.3 | 66 mV high, because the charge is added while the input is still unbalanced |
| Push x10 (xsbu w=20) | 117.1 | 95 mV low |
| Copy to the pull mirror x2 (xsbc w=4) | 105.3, 28.5 at tt, 54.8 at fast_hot_passives_high | 137 mV low at slow_cold, where o1p fell to 0.36 V |
| Copy x1.5 (xsbc w=3) | 45.2, 53.5 at tt, 71.1 at fast_hot_passives_high | high at tt and fast_hot_passives_high |
| Copy x1.75 (xsbc w=3.5), Rz at l=3.5 | 44.1, 40.9 at tt, 60.5 at fast_hot_passives_high | |

## Fix

xsbc_p and xsbc_n are w=3.5, a x1.75 copy, so the x10 pull mirror carries about 17.5 times the detector current less the 2.5 uA sink, close to the x20 push, and the boost adds little net charge to the stage-1 outputs. The figures below are from `signoff sim` runs of the settle bench on the extracted core, with Rz at l=3.25 (note on the differential phase margin), and fast_hot_passives_high from the crossings configuration.

| Corner | t_settle_ns before | t_settle_ns after |
|---|---|---|
| tt | 65.2 | 41.8 |
| slow_cold | 85.6 | 46.1 |
| slow_hot | 70.0 | 28.0 |
| fast_hot | 17.8 | 15.2 |
| slow_cold_passives_low | 55.4 | 32.6 |
| fast_hot_passives_high | 83.5 | 60.9 |

Slew at slow_cold is 121.7 V/us rising and 122.4 V/us falling, against 128.4 and 129.4 V/us before.

## Caveat

The balance of push and pull depends on the drawn wiring of the boost nets, which slows the push mirror's release. On the schematic the same sizes give 91.7 ns at slow_cold and 17.8 ns at tt, where the schematic before the change gave 25.9 and 36.4 ns (`signoff sim --schematic` of the settle bench). Without the wiring the pull mirror acts sooner, and a development deck of the schematic run at slow_cold, with Rz still at l=3.5, showed o1p falling to 0.33 V and the stage-1 CM 180 mV low. The fix therefore holds for the drawn core only. A change to the boost or to its drawing must be checked with the settle bench on the extraction at slow_cold and at tt, which lean in opposite directions, and a boost whose push and pull cannot part in time would remove the dependence.

## With the stage-2 change

With six output nmos and four output pmos units per half of stage 2 (the design note "Linearity at 2.4 Vpp"), the sign-off run of 2026-12-25 on the extracted core reads settle_time 28.96 ns at tt, 32.08 at slow_cold, 37.90 at slow_hot, 20.33 at fast_hot and 22.06 at slow_cold_passives_low, and `make crossings` reads 45.1 ns at fast_hot_passives_high, 40.5 at fast_cold and 18.1 at fast_hot_low_supply. Slew at slow_cold is 127.4 V/us rising and 127.6 V/us falling. The own row settle_time is held at 60 ns, the aim, which the worst sign-off corner meets with 37% to spare. The schematic was not rerun with the stage-2 change, so the caveat above stands.
