# CM2 injection range under mismatch at ff, 85 C, resistors high

## What failed

`make crossings` of 2026-12-25, on the extracted core at the three crossings, ran the offset and psrr benches with their 30 fixed-seed mismatch samples at fast_hot_passives_high (ff, 1.89 V, 85 C, res and cap high), which had been a sign-off corner, where those two benches run at tt only. cm_error read -58.8 and 96.1 mV at 3 sigma against 30 mV, and psrr 55.91 dB in its worst sample against 60 dB, with 3 of 30 samples under 60 dB. psrr also read 59.93 dB in one sample at fast_cold. At tt, the only corner of the sign-off configuration where these rows bind, they read 12.5 mV and 75.1 dB.

The output CM errors of the 30 samples at fast_hot_passives_high are not spread about zero: 20 lie within 11 mV and 10 lie between 18 and 74 mV, all positive, which is the mark of a loop that has run out of range in one direction.

## Cause, as far as it was run

Per side, the output pmos (xpo, a copy of the mirror fed by the one-unit xna on the opposite stage-1 output) and the CM2 injection (xij) source what the output nmos (xno, six vcm1 units) sinks, less the load. The injection can only source, so when mismatch makes the pmos copy carry more than the nmos in a sample, CM2 shuts the injection off and the output CM rises until the devices' output conductance balances the currents. At ff, 85 C with the resistors high the pmos copy is strongest against the nmos, and the injection carries about 15 uA per side averaged over a 1.5 Vpp sine (the design note "Linearity at 2.4 Vpp"), against about 69 uA at tt.

The same run with stage 2 as it was before the change of that note (five xno and three xpo units, about 33 uA of injection at this crossing), in a scratch copy, gave cm_error -33.6 and 45.1 mV and psrr 57.34 dB (1 sample under 60 dB). The crossing missed both rows before the change, and the change doubled the CM error. Neither figure had been run before: while this was a sign-off corner, the mismatch benches ran at tt only.

Attempt, in the same scratch copy with the present stage 2 (`signoff sim` of the offset bench at fast_hot_passives_high on the extracted core):

| Change | cm_error, 3 sigma | Samples beyond 30 mV |
|---|---|---|
| none | -58.8, 96.1 mV | 8 |
| xna w=2 l=0.3, four times the area of the mirror's input device | -50.7, 112.3 mV | 13 |
| xpd w=4.5, the mirror's input 12% wider, so the pmos copy is x3.56 | -45.6, 68.1 mV | 5 |

The longer xna carries more current than the minimum-length one at the same gate voltage, so the pmos copy rose and the injection's range fell further; the spread did not narrow enough to make up for it. The wider mirror input moves about 18 uA per side from the pmos copy to the injection and halves the samples beyond 30 mV, but the same samples stay out of range (up to 61.7 mV), as they did with the stage 2 of before (up to 51.6 mV), and thd_2v4_dbc at tt falls from -60.35 to -59.51 dBc (thd bench at tt in the same copy). Neither attempt was kept.

The psrr misses were not traced to a device. The samples with the largest CM error are not those with the lowest psrr (sample 11: 28.3 mV and 55.91 dB; sample 17: 8.3 mV and 57.65 dB; sample 7: 74.1 mV and 64.57 dB), so the CM2 range may not be their only cause, and fast_cold, where one sample reads 59.93 dB, shows no CM error beyond 17.6 mV.

## What a fix needs

An injection with range both ways at this crossing: either more nominal injection, which with more xno current costs power that the 2 mW row at tt (1.863 mW) does not leave, or a CM2 that can also sink, such as a second injection into the nmos side, or one that acts on the output nmos bias instead. Each changes stage 2 and cmfb2 and their drawing, and CM2's compensation with them. The two rows stand in signoff/pending with these figures until that is done.

## Mended

The CM2 correction now has range both ways, and stage 2 no longer holds a share of two units of the bias current (the design note "CM2 correction with range both ways"). The supply-rejection misses were traced to the samples whose injection was off (the design note "Supply rejection under mismatch at the ff crossings"). The figures at the crossings with the mended circuit are in doc/crossings.md.
