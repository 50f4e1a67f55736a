# cuediffdriver datasheet

cuediffdriver is a fully differential ADC driver hard macro on SKY130 with a gain of 2 (6 dB) or 4 (12 dB), selected by gsel through switched taps of its feedback network, and at least 20 MHz of closed-loop bandwidth. A telescopic-cascode first stage with a dual-difference-pair common-mode detector drives a class-AB second stage with Miller compensation and a nulling resistor. A current-injection CMFB with its own error amplifier sets the output common mode, and each of the three loops is compensated on its own. A constant-gm bias with start-up feeds the core, and a wake-up sequencer clamps the outputs to vref after power-down and raises READY once they have settled, and again after a change of gain.

The figures below come from `make signoff` (`signoff run signoff/cuediffdriver.toml`) in CI on a clean clone of 2026-12-26, and this file is written from its spec table and values by doc/datasheet.py (`make datasheet`). The analog benches simulate the extracted core with the bias and the feedback network on their schematics, which the sign-off tool labels "on the schematic" because those two blocks have no layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.71 to 1.89 V, and ground |
| vip, vin | in | Inputs through Rin, from 50 ohm per side at 0.9 V common mode |
| vop, von | out | Outputs, for 100 kohm and 1 pF per side, common mode 0.9 V |
| vref | in | 0.9 V reference, sets the output common mode and the clamp level |
| pd | in | Power-down, active high, 1.8 V logic |
| clk | in | 50 MHz clock of the wake-up sequencer |
| gsel | in | Gain select, 1.8 V logic, asynchronous: low for 6 dB, high for 12 dB |
| ready | out | High once the output has settled at the selected gain |
| clamp | internal | Output clamp from the sequencer to the core, active high |
| gain | internal | Tap select from the sequencer to the feedback network and the core, high for 12 dB |
| bias_ok | internal | Bias current good, from the bias to the sequencer |

## Operating conditions

Every bench drives the inputs from 50 ohm per side with 1 ns edges and loads each output with 100 kohm and 1 pF to ground. The figures hold at each of these corners.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.71 | -40 | high |
| slow_hot | ss | 1.71 | 85 | high |
| fast_hot | ff | 1.89 | 85 | low |
| slow_cold_passives_low | ss | 1.71 | -40 | low |

## Electrical characteristics

Each cell holds the worst value at that corner. Worst is over every corner and condition, as the sign-off table gives it. Rows marked stretch gate nothing.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 | dB | 6.025 | 6.068 | 6.083 | 5.967 | 5.947 | 6.0827 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 118.5 | 75.68 | 73.18 | 169.9 | 149.5 | 73.183 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 81.42 | 81.36 | 79.21 | 78.22 | 82.08 | 78.222 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 70.69 | 71.18 | 75.76 | 67.02 | 61.7 | 61.7 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 84.78 | 82.55 | 85.82 | 84.92 | 79.83 | 79.83 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 75.32 | 79.05 | 80.81 | 72.42 | 70.23 | 70.232 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| first-stage CM step overshoot | &le; 10 | % | 0.0003663 | 1.059 | 0 | 0 | 1.376 | 1.376 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| output CM step overshoot | &le; 10 | % | 3.934 | 4.905 | 3.366 | 3.008 | 6.501 | 6.5006 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.98 | 11.17 | 13.97 | 12.45 | 10.13 | 13.966 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz at typical (stretch) | &le; 12 | nV/rtHz | 11.98 |  |  |  |  | 11.983 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 233.5 | 182 | 180.1 | 235.8 | 235.6 | 180.1 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 228.3 | 185.3 | 176.9 | 230.7 | 231 | 176.86 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| THD at 1 MHz and 1.5 Vpp differential output (stretch) | &le; -60 | dBc | -77.92 |  |  |  |  | -77.921 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| untrimmed input offset, sigma | &le; 3 | mV | 0.6567 |  |  |  |  | 0.65671 (tt, sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| output common-mode error, mean plus and minus 3 sigma | &ge; -30, &le; 30 | mV | -8.507 |  |  |  |  | -8.5072 (tt, 3sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine, typical | &ge; 5.75, &le; 6.25 | dB | 6.025 |  |  |  |  | 6.0252 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | &ge; 5.75, &le; 6.25 | dB | 6.025 | 6.068 | 6.083 | 5.967 | 5.947 | 6.0826 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 425.4 | 254 | 373.7 | 510 | 447.6 | 253.97 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down supply current, clamp reference excluded | &le; 2 | uA | 0.006152 | 0.002361 | 0.0117 | 0.4234 | 0.002358 | 0.42339 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| active power at typical, 1.8 V and 27 C | &le; 2 | mW | 1.852 |  |  |  |  | 1.8523 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| bias reference current after a start from zero and after a PD cycle | &ge; 5 | uA | 18.85 | 16.14 | 16.14 | 22.92 | 23.46 | 16.143 (slow_cold temp=-40) | extracted core, bias and fbnet schematic | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | -4.494 | -3.479 | -4.943 | -1.92 | -1.937 | -4.9434 (slow_hot) | model against the extracted core | met on the schematic |
| self-checking bench of the sequencer around the model | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| unknown outputs after reset in Icarus | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| worst setup slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 13.12 |  |  |  |  | 13.118 (tt) | stock flow on sky130_fd_sc_hd | met |
| worst hold slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 0.1085 |  |  |  |  | 0.1085 (tt) | stock flow on sky130_fd_sc_hd | met |
| violations after detailed routing | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | stock flow on sky130_fd_sc_hd | met |

## Further characteristics

These rows are the project's own, beyond the specification, and gate the sign-off like its rows: the output clamp in power-down, the output swing and the reference current at twice full scale, settling to 0.1 percent, supply rejection at 1 MHz over 30 mismatch samples, and the range of the output CM loop.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| vop minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | -3.44 | -37.65 | -4.578 | -1.728 | -43.68 | -43.676 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| von minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | 2.644 | 28.07 | 3.306 | 1.362 | 35.31 | 35.306 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| largest current at the vref pin while running, source swept to twice full scale | &le; 1 | uA | 0.0001765 | 2.863e-05 | 0.001083 | 0.09348 | 2.863e-05 | 0.093484 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential output swing reached with the source swept to twice full scale, peak to peak, twice the smaller of the two peaks | &ge; 2.4 | V | 3.275 | 3.15 | 3.058 | 3.385 | 3.071 | 3.0585 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential gain over the differential output per volt of supply ripple at 1 MHz, each of 30 mismatch samples | &ge; 60 | dB | 75.85 |  |  |  |  | 75.847 (tt sample 15) | extracted core, bias and fbnet schematic | met on the schematic |
| margin of the CM2 correction to the nearer end of its range at rest, each of 30 mismatch samples; zero or less is an end reached | &ge; 0 | % | 25.71 |  |  |  |  | 25.707 (tt sample 12) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down current of the routed sequencer alone with the 50 MHz clock running, part of the power-down current | &le; 0.3 | uA | 0.0004508 | -0.0007297 | 0.0007606 | 0.01201 | -0.0007296 | 0.012013 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to the clamp release, routed sequencer at transistor level | &ge; 40, &le; 43 | cycles | 41.17 | 41.35 | 41.3 | 41.37 | 42.02 | 42.018 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to READY, routed sequencer at transistor level | &ge; 72, &le; 75 | cycles | 73.17 | 73.35 | 73.29 | 73.36 | 74.01 | 74.012 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from the clamp release to READY, routed sequencer at transistor level, 32 in the RTL | &ge; 31.5, &le; 32.5 | cycles | 31.99 | 31.99 | 31.99 | 31.99 | 31.99 | 31.989 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |

## Both gain settings

Each row at 12 dB is the project's own, set at the specification's limit for the same quantity at 6 dB, and gates the sign-off. The 12 dB benches drive half the source amplitude, so the output swings as at 6 dB.

| Parameter | Limit | Unit | tt 6 dB | slow_cold 6 dB | slow_hot 6 dB | fast_hot 6 dB | slow_cold_passives_low 6 dB | tt 12 dB | slow_cold 12 dB | slow_hot 12 dB | fast_hot 12 dB | slow_cold_passives_low 12 dB | Worst 6 dB | Worst 12 dB | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 at 6 dB, &ge; 11.79, &le; 12.29 at 12 dB | dB | 6.025 | 6.068 | 6.083 | 5.967 | 5.947 | 12.05 | 12.12 | 12.15 | 11.95 | 11.92 | 6.0827 (slow_hot) | 11.919 (slow_cold_passives_low) | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 118.5 | 75.68 | 73.18 | 169.9 | 149.5 | 83.8 | 59.61 | 55.22 | 121.7 | 115.1 | 73.183 (slow_hot) | 55.221 (slow_hot) | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 81.42 | 81.36 | 79.21 | 78.22 | 82.08 | 76.97 | 76.88 | 74.72 | 73.81 | 77.67 | 78.222 (fast_hot) | 73.813 (fast_hot) | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 70.69 | 71.18 | 75.76 | 67.02 | 61.7 | 70.38 | 69.45 | 74.02 | 67.18 | 59.83 | 61.7 (slow_cold_passives_low) | 59.83 (slow_cold_passives_low) | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 84.78 | 82.55 | 85.82 | 84.92 | 79.83 | 80.96 | 79.62 | 82.47 | 80.95 | 75.87 | 79.83 (slow_cold_passives_low) | 75.865 (slow_cold_passives_low) | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 75.32 | 79.05 | 80.81 | 72.42 | 70.23 | 73.59 | 77.9 | 79.2 | 70.85 | 68.92 | 70.232 (slow_cold_passives_low) | 68.918 (slow_cold_passives_low) | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.98 | 11.17 | 13.97 | 12.45 | 10.13 | 9.508 | 8.963 | 11.13 | 9.889 | 8.186 | 13.966 (slow_hot) | 11.135 (slow_hot) | met on the schematic |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 233.5 | 182 | 180.1 | 235.8 | 235.6 | 160.7 | 110.2 | 133.2 | 243.7 | 177.7 | 180.1 (slow_hot) | 110.24 (slow_cold) | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 228.3 | 185.3 | 176.9 | 230.7 | 231 | 161.1 | 108.2 | 133.5 | 244.5 | 178.2 | 176.86 (slow_hot) | 108.18 (slow_cold) | met on the schematic |
| time for a 1.5 V differential output step to stay within 0.1 percent of its final value, the slower edge | &le; 60 | ns | 27.06 | 41.42 | 23.53 | 16.4 | 26.28 | 32.89 | 39.66 | 38.76 | 23.96 | 30.16 | 41.424 (slow_cold) | 39.663 (slow_cold) | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | 1.6047 (slow_cold) | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 425.4 | 254 | 373.7 | 510 | 447.6 | 473.3 | 338.7 | 422 | 527.6 | 481.1 | 253.97 (slow_cold) | 338.66 (slow_cold) | met on the schematic |
| least margin of the CM2 correction to either end of its range, per side, at rest and at 0.75 V DC differential output either way, as a share of the range | &ge; 25 | % | 44.06 | 41.86 | 46.86 | 43.69 | 47.22 | 44.05 | 41.83 | 47.3 | 43.54 | 47.16 | 41.861 (slow_cold) | 41.825 (slow_cold) | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | -4.494 | -3.479 | -4.943 | -1.92 | -1.937 | -2.411 | -1.727 | -1.963 | -1.966 | -1.022 | -4.9434 (slow_hot) | -2.4106 (tt) | met on the schematic |

## Gain change

A change of gsel reaches the taps within three clock periods, on the clock edge that clears READY, and READY rises again SETTLE_CYCLES = 8 periods (160 ns) later. The gainstep bench toggles gsel both ways with READY high and 0.1875 V differential at the source.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| tap change to the output settled within 0.1 percent of its new value, the slower of the two directions | &le; 120 | ns | 64.29 | 86.08 | 75.71 | 63.65 | 67.76 | 86.077 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rise after the output has settled at its new gain, the smaller of the two directions | &ge; 0 | ns | 95.71 | 73.93 | 84.29 | 96.36 | 92.25 | 73.927 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |

## Model

The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from runs of the transistors made by its own bench, closes its loop through the feedback factor with the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent (row above). Its other figures beside the transistors' at tt are:

| Figure | Model | Transistors | Unit |
|---|---|---|---|
| closed-loop gain | 6.022 | 6.025 | dB |
| closed-loop bandwidth | 113.2 | 118.5 | MHz |
| rising slew | 233.2 | 233.5 | V/us |
| falling slew | 228.1 | 228.3 | V/us |
| input noise at 1 MHz | 11.65 | 11.98 | nV/rtHz |
| bias start | 81.7 | 81.74 | ns |
| PD release to READY and settled | 1.545 | 1.545 | us |

The model's figures are from `signoff sim signoff/cuediffdriver.toml model --corner tt`, whose bench makes its own transistor runs for the figures beside them. The wake-up of the transistors is the row wakeup at tt of the sign-off run above.

## Curves

The curves come from `signoff sim signoff/cuediffdriver.toml closedloop loopgain noise slew wakeup --corner tt` (`make plots`), on the extracted core, bias and fbnet schematic.

![Closed-loop differential response at tt at both gains (closedloop bench).](plots/closed_loop_tt.png)

Closed-loop differential response at tt at both gains (closedloop bench).

![Differential, first-stage CM and output CM loop gains at tt (loopgain bench).](plots/loop_gain_tt.png)

Differential, first-stage CM and output CM loop gains at tt (loopgain bench).

![Input-referred noise density at tt at both gains, source resistance excluded (noise bench).](plots/noise_tt.png)

Input-referred noise density at tt at both gains, source resistance excluded (noise bench).

![1.5 V differential output step at tt at both gains (slew bench).](plots/step_tt.png)

1.5 V differential output step at tt at both gains (slew bench).

![Wake-up from power-down with 0.375 V differential at the source, tt (wakeup bench).](plots/wakeup_tt.png)

Wake-up from power-down with 0.375 V differential at the source, tt (wakeup bench).

![The drawn core: stage 1 in the middle, stage 2 halves at the sides, CMFB below.](plots/core_layout.png)

The drawn core: stage 1 in the middle, stage 2 halves at the sides, CMFB below.
