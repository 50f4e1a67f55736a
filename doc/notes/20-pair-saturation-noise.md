# Input pair at the edge of saturation, and noise at typical

## Cause

The nmos cascode bias came from a diode to vssa, so the pair's drain sat at a fixed level while its source followed the input common mode. The pair had 117 mV of Vds against a Vdsat of 90 mV at tt and 61 mV against 66 mV at slow_cold, so it ran in triode at the cold corner. Its channel noise rose and its output resistance fell. Noise was 14.3 nV/rtHz at tt against the stretch figure of 12, with the pair giving 64% of the output noise power (thermal 31%, 1/f 33%).

## Attempts

Each figure is from `signoff sim` on the schematic at tt unless a corner is named.

| Attempt | Netlist change | Noise at tt | Other figures |
|---|---|---|---|
| 1 | cascode bias diode xbcn_d w=1 l=2 with its source on the tail, so the pair drain tracks the tail | 14.48 nV/rtHz | DC loop gain 77.2 dB (was 54.6 dB at the worst corner), pair Vds 0.23 V |
| 2 | input pair w=288 l=0.9 | 12.51 nV/rtHz | pair 1/f 26% and thermal 33% of the output noise power, differential margin 73.2 degrees |
| 3 | input pair w=288 l=1.2 | 12.31 nV/rtHz | differential margin 68.4 degrees |
| 4 | tail 30 units (300 uA), fixed loads 10 units per side | 11.91 nV/rtHz | margin 64.8 degrees at tt and 55.7 at ss, 1.71 V, -40 C with res and cap low |
| 5 | Rz w=1 l=2.5 (about 1.4 kohm), zero moved to the crossover | 11.91 nV/rtHz | margin 64.4 degrees at the worst corner (ss, 1.71 V, -40 C, res and cap low) |

Power at tt rose from 1.78 to 1.83 mW (supply bench).

## Pair saturation

Vds comes from the closedloop bench, which prints it from the pair's nets; Vdsat comes from a `signoff sim --schematic` run of a development deck with device probes, at the circuit of attempt 5.

| Corner | Vds | Vdsat | Vds - Vdsat |
|---|---|---|---|
| tt | 0.234 V | 0.081 V | 0.153 V |
| slow_cold | 0.168 V | 0.058 V | 0.110 V |
| slow_hot | 0.265 V | 0.094 V | 0.171 V |
| fast_hot | 0.305 V | 0.106 V | 0.199 V |
| ff, 1.89 V, 85 C, res and cap high | 0.241 V | 0.094 V | 0.147 V |
| ss, 1.71 V, -40 C, res and cap low | 0.204 V | 0.065 V | 0.139 V |

## Fix

The diode that sets vbcn stands on the tail node, so the pair's Vds is the difference between its Vgs and the cascode's, which follows Vdsat over the corners. The pair has 346 um2 per side for 1/f noise and runs at 0.5 uA per square. Noise on the schematic is 11.9 nV/rtHz at tt and at most 13.8 nV/rtHz at slow_hot and at ff, 1.89 V, 85 C with res high.
