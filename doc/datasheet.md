# cuediffdriver datasheet

cuediffdriver is a fully differential ADC driver hard macro on SKY130 with a gain of 2 (6 dB) or 4 (12 dB), selected by gsel through switched taps of its feedback network, and at least 20 MHz of closed-loop bandwidth. A telescopic-cascode first stage with a dual-difference-pair common-mode detector drives a class-AB second stage with Miller compensation and a nulling resistor. A current-injection CMFB with its own error amplifier sets the output common mode, and each of the three loops is compensated on its own. A constant-gm bias with start-up feeds the core, and a wake-up sequencer clamps the outputs to vref after power-down and raises READY once they have settled, and again after a change of gain.

The figures below come from `signoff run signoff/cuediffdriver.toml` (`make signoff`) of 2026-12-27, and this file is written from its spec table and values by doc/datasheet.py (`make datasheet`). The analog benches simulate the extracted core with the bias and the feedback network on their schematics, which the sign-off tool labels "on the schematic" because those two blocks have no layout.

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
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 | dB | 6.025 | 6.068 | 6.082 | 5.965 | 5.947 | 6.0823 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 119 | 72.77 | 71.79 | 172.1 | 154.1 | 71.788 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 81.64 | 82.46 | 77.32 | 69.81 | 82.58 | 69.812 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 71.49 | 73.84 | 76.73 | 66.67 | 63.37 | 63.366 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 72.51 | 77.5 | 75.64 | 70.84 | 68.78 | 68.782 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 73.8 | 74.13 | 79.58 | 73.44 | 66.32 | 66.32 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| first-stage CM step overshoot | &le; 10 | % | 4.555 | 5.062 | 3.497 | 4.619 | 7.553 | 7.5529 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| output CM step overshoot | &le; 10 | % | 5.984 | 3.832 | 4.821 | 4.769 | 5.91 | 5.9836 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.97 | 11.16 | 13.96 | 12.45 | 10.12 | 13.956 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz at typical (stretch) | &le; 12 | nV/rtHz | 11.97 |  |  |  |  | 11.974 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 215.6 | 177 | 166.7 | 232.6 | 212.2 | 166.71 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 215.5 | 180.3 | 166.3 | 232.2 | 212.3 | 166.28 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| THD at 1 MHz and 1.5 Vpp differential output (stretch) | &le; -60 | dBc | -79.25 |  |  |  |  | -79.246 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| untrimmed input offset, sigma | &le; 3 | mV | 0.7329 |  |  |  |  | 0.73293 (tt, sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| output common-mode error, mean plus and minus 3 sigma | &ge; -30, &le; 30 | mV | -8.277 |  |  |  |  | -8.2766 (tt, 3sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine, typical | &ge; 5.75, &le; 6.25 | dB | 6.025 |  |  |  |  | 6.0252 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | &ge; 5.75, &le; 6.25 | dB | 6.025 | 6.068 | 6.082 | 5.963 | 5.947 | 6.0819 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 492.6 | 505.8 | 439 | 519.9 | 491.1 | 438.97 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down supply current, clamp reference excluded | &le; 2 | uA |  |  |  |  |  |  | extracted core, bias and fbnet schematic | not measured |
| active power at typical, 1.8 V and 27 C | &le; 2 | mW | 1.932 |  |  |  |  | 1.9317 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| bias reference current after a start from zero and after a PD cycle | &ge; 5 | uA | 18.85 | 16.14 | 16.14 | 22.92 | 23.46 | 16.143 (slow_cold temp=-40) | extracted core, bias and fbnet schematic | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | -6.869 | -4.024 | -4.712 | -1.718 | -2.173 | -6.8694 (tt) | model against the extracted core | met on the schematic |
| self-checking bench of the sequencer around the model | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| unknown outputs after reset in Icarus | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| worst setup slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 13.12 |  |  |  |  | 13.118 (tt) | stock flow on sky130_fd_sc_hd | met |
| worst hold slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 0.1085 |  |  |  |  | 0.1085 (tt) | stock flow on sky130_fd_sc_hd | met |
| violations after detailed routing | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | stock flow on sky130_fd_sc_hd | met |

## Further characteristics

These rows are the project's own, beyond the specification, and gate the sign-off like its rows: the output clamp in power-down, the output swing and the reference current at twice full scale, settling to 0.1 percent, supply rejection at 1 MHz over 30 mismatch samples, the range of the output CM loop, and, each over 30 mismatch samples, the gain and wake-up with 0.375 V held at the source and the differential margin, a small step and a small sine at rest.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| vop minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | -3.44 | -37.65 | -4.578 | -1.728 | -43.68 | -43.676 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| von minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | 2.644 | 28.07 | 3.306 | 1.362 | 35.31 | 35.306 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| largest current at the vref pin while running, source swept to twice full scale | &le; 1 | uA | 0.0001962 | 2.863e-05 | 0.001245 | 0.1051 | 2.863e-05 | 0.10506 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential output swing reached with the source swept to twice full scale, peak to peak, twice the smaller of the two peaks | &ge; 2.4 | V | 3.306 | 3.177 | 3.097 | 3.414 | 3.103 | 3.0969 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential gain over the differential output per volt of supply ripple at 1 MHz, each of 30 mismatch samples | &ge; 60 | dB | 83.26 |  |  |  |  | 83.26 (tt sample 14) | extracted core, bias and fbnet schematic | met on the schematic |
| margin of the CM2 correction to the nearer end of its range at rest, each of 30 mismatch samples; zero or less is an end reached | &ge; 0 | % | 26.44 |  |  |  |  | 26.443 (tt sample 18) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down current of the routed sequencer alone with the 50 MHz clock running, part of the power-down current | &le; 0.3 | uA |  |  |  |  |  |  | extracted core, bias and fbnet schematic | not measured |
| clock periods from bias_ok to the clamp release, routed sequencer at transistor level | &ge; 40, &le; 43 | cycles |  |  |  |  |  |  | extracted core, bias and fbnet schematic | not measured |
| clock periods from bias_ok to READY, routed sequencer at transistor level | &ge; 72, &le; 75 | cycles |  |  |  |  |  |  | extracted core, bias and fbnet schematic | not measured |
| clock periods from the clamp release to READY, routed sequencer at transistor level, 32 in the RTL | &ge; 31.5, &le; 32.5 | cycles |  |  |  |  |  |  | extracted core, bias and fbnet schematic | not measured |
| gain at 0.75 V DC differential output, vip above vin, reached by a ramp from rest, each of 30 mismatch samples | &ge; 5.75, &le; 6.25 | dB |  | 6.114 |  |  | 5.902 | 6.1139 (slow_cold sample 13) | extracted core, bias and fbnet schematic | met on the schematic |
| gain 2.2 us after PD release with 0.375 V DC differential at the source, vip above vin, each of 30 mismatch samples | &ge; 5.75, &le; 6.25 | dB |  | 6.114 |  |  | 5.902 | 6.1139 (slow_cold sample 13) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent of the level that the ramp reached, vip above vin, each of 30 mismatch samples | &le; 2 | us |  | 1.625 |  |  | 1.605 | 1.6253 (slow_cold sample 4) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rise after the output has settled in the full-scale wake-up, vip above vin, each of 30 mismatch samples | &ge; 0 | ns |  | 394.1 |  |  | 468.8 | 394.11 (slow_cold sample 24) | extracted core, bias and fbnet schematic | met on the schematic |
| gain at 0.75 V DC differential output, vin above vip, reached by a ramp from rest, each of 30 mismatch samples | &ge; 5.75, &le; 6.25 | dB |  | 6.122 |  |  | 5.902 | 6.1217 (slow_cold sample 9) | extracted core, bias and fbnet schematic | met on the schematic |
| gain 2.2 us after PD release with 0.375 V DC differential at the source, vin above vip, each of 30 mismatch samples | &ge; 5.75, &le; 6.25 | dB |  | 6.122 |  |  | 5.902 | 6.1217 (slow_cold sample 9) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent of the level that the ramp reached, vin above vip, each of 30 mismatch samples | &le; 2 | us |  | 1.625 |  |  | 1.605 | 1.6253 (slow_cold sample 4) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rise after the output has settled in the full-scale wake-up, vin above vip, each of 30 mismatch samples | &ge; 0 | ns |  | 451.2 |  |  | 465.9 | 451.2 (slow_cold sample 12) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop at rest at 6 dB, no signal, both CM loops closed, each of 30 mismatch samples | &ge; 55 | deg | 66.11 | 66.32 | 72.1 | 62.33 | 57.73 | 57.727 (slow_cold_passives_low sample 14) | extracted core, bias and fbnet schematic | met on the schematic |
| time for the output after a 2 mV differential step at the source at rest to stay within 1 percent of its final value, the slower edge, each of 30 mismatch samples | &le; 60 | ns |  | 18.12 |  |  | 9.098 | 18.121 (slow_cold sample 5) | extracted core, bias and fbnet schematic | met on the schematic |
| gain of a 1 MHz sine of 0.1875 V peak to peak differential at the source, from rest, each of 30 mismatch samples | &ge; 5.75, &le; 6.25 | dB | 6.047 | 6.09 | 6.104 | 5.933 | 5.914 | 6.1039 (slow_hot sample 9) | extracted core, bias and fbnet schematic | met on the schematic |

## Both gain settings

Each row at 12 dB is the project's own, set at the specification's limit for the same quantity at 6 dB, and gates the sign-off. The 12 dB benches drive half the source amplitude, so the output swings as at 6 dB.

| Parameter | Limit | Unit | tt 6 dB | slow_cold 6 dB | slow_hot 6 dB | fast_hot 6 dB | slow_cold_passives_low 6 dB | tt 12 dB | slow_cold 12 dB | slow_hot 12 dB | fast_hot 12 dB | slow_cold_passives_low 12 dB | Worst 6 dB | Worst 12 dB | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 at 6 dB, &ge; 11.79, &le; 12.29 at 12 dB | dB | 6.025 | 6.068 | 6.082 | 5.965 | 5.947 | 12.05 | 12.12 | 12.15 | 11.95 | 11.92 | 6.0823 (slow_hot) | 11.919 (slow_cold_passives_low) | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 119 | 72.77 | 71.79 | 172.1 | 154.1 | 82.65 | 57.37 | 54.35 | 123 | 114.4 | 71.788 (slow_hot) | 54.347 (slow_hot) | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 81.64 | 82.46 | 77.32 | 69.81 | 82.58 | 77.19 | 77.98 | 72.81 | 65.39 | 78.18 | 69.812 (fast_hot) | 65.393 (fast_hot) | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 71.49 | 73.84 | 76.73 | 66.67 | 63.37 | 71.04 | 71.48 | 74.77 | 66.89 | 61.1 | 63.366 (slow_cold_passives_low) | 61.096 (slow_cold_passives_low) | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 72.51 | 77.5 | 75.64 | 70.84 | 68.78 | 62.52 | 69.14 | 66.23 | 60.33 | 59.42 | 68.782 (slow_cold_passives_low) | 59.421 (slow_cold_passives_low) | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 73.8 | 74.13 | 79.58 | 73.44 | 66.32 | 69.9 | 74.72 | 75.84 | 70.1 | 66.56 | 66.32 (slow_cold_passives_low) | 66.563 (slow_cold_passives_low) | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.97 | 11.16 | 13.96 | 12.45 | 10.12 | 9.501 | 8.956 | 11.13 | 9.882 | 8.179 | 13.956 (slow_hot) | 11.126 (slow_hot) | met on the schematic |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 215.6 | 177 | 166.7 | 232.6 | 212.2 | 162.4 | 105.8 | 133 | 243.7 | 184 | 166.71 (slow_hot) | 105.76 (slow_cold) | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 215.5 | 180.3 | 166.3 | 232.2 | 212.3 | 163.6 | 106.3 | 133.7 | 245.1 | 185.4 | 166.28 (slow_hot) | 106.29 (slow_cold) | met on the schematic |
| time for a 1.5 V differential output step to stay within 0.1 percent of its final value, the slower edge | &le; 60 | ns | 21.89 | 25.3 | 27.49 | 13.59 | 21.93 | 20.29 | 32.18 | 26.59 | 15.75 | 21.31 | 27.491 (slow_hot) | 32.177 (slow_cold) | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | 1.6047 (slow_cold) | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 492.6 | 505.8 | 439 | 519.9 | 491.1 | 514.2 | 498.3 | 488.7 | 538 | 514.5 | 438.97 (slow_hot) | 488.69 (slow_hot) | met on the schematic |
| least margin of the CM2 correction to either end of its range, per side, at rest and at 0.75 V DC differential output either way, as a share of the range | &ge; 25 | % | 45.13 | 46.65 | 45.55 | 43.63 | 43.92 | 45.12 | 46.63 | 45.95 | 43.51 | 45 | 43.63 (fast_hot) | 43.509 (fast_hot) | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | -6.869 | -4.024 | -4.712 | -1.718 | -2.173 | -2.165 | -1.643 | -2.31 | -1.792 | -0.9892 | -6.8694 (tt) | -2.3104 (slow_hot) | met on the schematic |

## Gain change

A change of gsel reaches the taps within three clock periods, on the clock edge that clears READY, and READY rises again SETTLE_CYCLES = 8 periods (160 ns) later. The gainstep bench toggles gsel both ways with READY high and 0.1875 V differential at the source.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| tap change to the output settled within 0.1 percent of its new value, the slower of the two directions | &le; 120 | ns | 70.1 | 78.53 | 78.42 | 63.83 | 69.28 | 78.525 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rise after the output has settled at its new gain, the smaller of the two directions | &ge; 0 | ns | 89.91 | 81.48 | 81.59 | 96.17 | 90.73 | 81.479 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |

## Model

The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from runs of the transistors made by its own bench, closes its loop through the feedback factor with the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent (row above). Its other figures beside the transistors' at tt are:

| Figure | Model | Transistors | Unit |
|---|---|---|---|
| closed-loop gain | 6.022 | 6.025 | dB |
| closed-loop bandwidth | 110.8 | 119 | MHz |
| rising slew | 215.9 | 215.6 | V/us |
| falling slew | 215.8 | 215.5 | V/us |
| input noise at 1 MHz | 11.64 | 11.97 | nV/rtHz |
| bias start | 81.75 | 81.79 | ns |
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
