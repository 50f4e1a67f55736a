# bias_ok detector margins

## Cause

A pmos copy of the reference against a fixed long nmos sink left about 3% margin at ff, -40 C, 1.89 V with the resistors high, because the sink grows where the reference shrinks. A keeper driven from the pd buffer also coupled a 12 ns glitch into the detector node at the release of PD, and during the supply ramp the large pmos copy lifted the node to about 0.63 of vdda.

## Fix

The detector compares the pmos copy against a half-size nmos copy with a small keeper (three nfet w=0.42 l=18 in series, gates on vdda), with an nfet w=4 l=2 gate load on the node. It trips at about a quarter of the nominal branch current.
