# cuediffdriver datasheet

cuediffdriver is a fully differential ADC driver hard macro on SKY130 with a gain of 2 (6 dB) and at least 20 MHz of closed-loop bandwidth. A telescopic-cascode first stage with a dual-difference-pair common-mode detector drives a class-AB second stage with Miller compensation and a nulling resistor. A current-injection CMFB with its own error amplifier sets the output common mode, and each of the three loops is compensated on its own. A constant-gm bias with start-up feeds the core, and a wake-up sequencer clamps the outputs to vref after power-down and raises READY once they have settled.

The figures below come from `signoff run signoff/cuediffdriver.toml` of 2026-12-25 (`make signoff`), and this file is written from its spec table and values by doc/datasheet.py (`make datasheet`). The analog benches simulate the extracted core with the bias and the feedback network on their schematics, which the sign-off tool labels "on the schematic" because those two blocks have no layout.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | Analog supply, 1.71 to 1.89 V, and ground |
| vip, vin | in | Inputs through Rin, from 50 ohm per side at 0.9 V common mode |
| vop, von | out | Outputs, for 100 kohm and 1 pF per side, common mode 0.9 V |
| vref | in | 0.9 V reference, sets the output common mode and the clamp level |
| pd | in | Power-down, active high, 1.8 V logic |
| clk | in | 50 MHz clock of the wake-up sequencer |
| ready | out | High once the output has settled after a wake-up |
| clamp | internal | Output clamp from the sequencer to the core, active high |
| bias_ok | internal | Bias current good, from the bias to the sequencer |

## Operating conditions

Every bench drives the inputs from 50 ohm per side with 1 ns edges and loads each output with 100 kohm and 1 pF to ground. The figures hold at each of these corners.

| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| slow_cold | ss | 1.71 | -40 | high |
| slow_hot | ss | 1.71 | 85 | high |
| fast_hot | ff | 1.89 | 85 | low |
| fast_hot_passives_high | ff | 1.89 | 85 | high |
| slow_cold_passives_low | ss | 1.71 | -40 | low |

## Electrical characteristics

Each cell holds the worst value at that corner. Worst is over every corner and condition, as the sign-off table gives it. Rows marked stretch gate nothing.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | fast_hot_passives_high | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 | dB | 6.018 | 6.059 | 6.078 | 5.959 | 6.079 | 5.932 | 6.079 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 76.02 | 56.01 | 53.68 | 105.6 | 49.57 | 105.5 | 49.567 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 76.04 | 76.13 | 74.47 | 73.4 | 73.26 | 76.12 | 73.257 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 70.63 | 70.01 | 74.18 | 69.22 | 79.5 | 60.81 | 60.812 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 77.91 | 78.58 | 79.51 | 75.51 | 77.57 | 75.08 | 75.082 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 90.88 | 94.91 | 96.11 | 82.97 | 84.61 | 84.15 | 82.969 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| first-stage CM step overshoot | &le; 10 | % | 0.9677 | 0.7791 | 0.6503 | 1.932 | 2.405 | 1.404 | 2.4048 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| output CM step overshoot | &le; 10 | % | 6.092 | 6.155 | 5.504 | 6.938 | 5.382 | 7.94 | 7.94 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.92 | 11.04 | 13.85 | 12.39 | 13.83 | 9.966 | 13.853 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz at typical (stretch) | &le; 12 | nV/rtHz | 11.92 |  |  |  |  |  | 11.915 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 203.4 | 128.4 | 157.1 | 230.8 | 192 | 205.2 | 128.42 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 203.1 | 129.4 | 156.8 | 226.8 | 190.8 | 206.9 | 129.43 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| THD at 1 MHz and 1.5 Vpp differential output (stretch) | &le; -60 | dBc | -68.9 |  |  |  |  |  | -68.897 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| untrimmed input offset, sigma | &le; 3 | mV | 0.8542 |  |  |  |  |  | 0.85417 (tt, sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| output common-mode error, mean plus and minus 3 sigma | &ge; -30, &le; 30 | mV | -13.08 |  |  |  |  |  | -13.082 (tt, 3sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine, typical | &ge; 5.75, &le; 6.25 | dB | 6.017 |  |  |  |  |  | 6.0172 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | &ge; 5.75, &le; 6.25 | dB | 6.017 | 6.059 | 6.078 | 5.959 | 6.078 | 5.932 | 6.0784 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.545 | 1.605 | 1.6047 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 444.3 | 250.3 | 421.4 | 498.2 | 414.5 | 437.4 | 250.26 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down supply current, clamp reference excluded | &le; 2 | uA | 0.007574 | 0.003829 | 0.01238 | 0.4912 | 0.4913 | 0.003827 | 0.49131 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| active power at typical, 1.8 V and 27 C | &le; 2 | mW | 1.74 |  |  |  |  |  | 1.7398 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| bias reference current after a start from zero and after a PD cycle | &ge; 5 | uA | 18.85 | 16.14 | 16.14 | 22.92 | 15.81 | 23.46 | 15.809 (fast_hot_passives_high temp=-40) | extracted core, bias and fbnet schematic | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | 1.826 | 1.32 | 0.4207 | 2.381 | 0.575 | 2.051 | 2.3814 (fast_hot) | model against the extracted core | met on the schematic |
| self-checking bench of the sequencer around the model | &le; 0 | count | 0 |  |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| unknown outputs after reset in Icarus | &le; 0 | count | 0 |  |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| worst setup slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 13.21 |  |  |  |  |  | 13.207 (tt) | stock flow on sky130_fd_sc_hd | met |
| worst hold slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 0.1079 |  |  |  |  |  | 0.1079 (tt) | stock flow on sky130_fd_sc_hd | met |
| violations after detailed routing | &le; 0 | count | 0 |  |  |  |  |  | 0 (tt) | stock flow on sky130_fd_sc_hd | met |

## Further characteristics

These rows are the project's own, beyond the specification, and gate the sign-off like its rows: the output clamp in power-down, the output swing and the reference current at twice full scale, settling to 0.1 percent, and supply rejection at 1 MHz over 30 mismatch samples.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | fast_hot_passives_high | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vop minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | -3.486 | -38.08 | -4.616 | -1.747 | -1.373 | -44.3 | -44.305 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| von minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | 2.692 | 28.59 | 3.345 | 1.383 | 1.001 | 36.06 | 36.061 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| largest current at the vref pin while running, source swept to twice full scale | &le; 1 | uA | 0.0001212 | 2.864e-05 | 0.0005973 | 0.04286 | 0.05261 | 2.863e-05 | 0.052605 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| differential output swing reached with the source swept to twice full scale, peak to peak, twice the smaller of the two peaks | &ge; 2.4 | V | 3.016 | 2.866 | 2.729 | 3.119 | 3.265 | 2.734 | 2.7288 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| time for a 1.5 V differential output step to stay within 0.1 percent of its final value, the slower edge | &le; 120 | ns | 65.15 | 85.63 | 69.97 | 17.83 | 83.54 | 55.44 | 85.63 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| differential gain over the differential output per volt of supply ripple at 1 MHz, each of 30 mismatch samples | &ge; 60 | dB | 77.73 |  |  |  |  |  | 77.725 (tt sample 13) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down current of the routed sequencer alone with the 50 MHz clock running, part of the power-down current | &le; 0.3 | uA | 0.002469 | 0.001098 | 0.002297 | 0.01096 | 0.01097 | 0.001098 | 0.010966 (fast_hot_passives_high) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to the clamp release, routed sequencer at transistor level | &ge; 40, &le; 43 | cycles | 41.22 | 41.35 | 41.3 | 41.38 | 41.87 | 42.03 | 42.031 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to READY, routed sequencer at transistor level | &ge; 72, &le; 75 | cycles | 73.22 | 72.35 | 73.29 | 73.37 | 73.86 | 73.02 | 72.348 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |

## Model

The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from runs of the transistors made by its own bench, closes its loop through the feedback factor with the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent (row above). Its other figures beside the transistors' at tt are:

| Figure | Model | Transistors | Unit |
|---|---|---|---|
| closed-loop gain | 6.016 | 6.018 | dB |
| closed-loop bandwidth | 77.39 | 76 | MHz |
| rising slew | 203.4 | 203.4 | V/us |
| falling slew | 203.1 | 203.1 | V/us |
| input noise at 1 MHz | 11.65 | 11.92 | nV/rtHz |
| bias start | 81.7 | 81.71 | ns |
| PD release to READY and settled | 1.545 | 1.545 | us |

The model's figures are from `signoff sim signoff/cuediffdriver.toml model --corner tt`, whose bench makes its own transistor runs for the figures beside them. The wake-up of the transistors is the row wakeup at tt of the sign-off run above.

## Curves

The curves come from `signoff sim signoff/cuediffdriver.toml closedloop loopgain noise slew wakeup --corner tt` (`make plots`), on the extracted core, bias and fbnet schematic.

![Closed-loop differential response at tt (closedloop bench).](plots/closed_loop_tt.png)

Closed-loop differential response at tt (closedloop bench).

![Differential, first-stage CM and output CM loop gains at tt (loopgain bench).](plots/loop_gain_tt.png)

Differential, first-stage CM and output CM loop gains at tt (loopgain bench).

![Input-referred noise density at tt, source resistance excluded (noise bench).](plots/noise_tt.png)

Input-referred noise density at tt, source resistance excluded (noise bench).

![1.5 V differential output step at tt (slew bench).](plots/step_tt.png)

1.5 V differential output step at tt (slew bench).

![Wake-up from power-down with 0.375 V differential at the source, tt (wakeup bench).](plots/wakeup_tt.png)

Wake-up from power-down with 0.375 V differential at the source, tt (wakeup bench).

![The drawn core: stage 1 in the middle, stage 2 halves at the sides, CMFB below.](plots/core_layout.png)

The drawn core: stage 1 in the middle, stage 2 halves at the sides, CMFB below.
