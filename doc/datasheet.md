# cuediffdriver datasheet

cuediffdriver is a fully differential ADC driver hard macro on SKY130 with a gain of 2 (6 dB) and at least 20 MHz of closed-loop bandwidth. A telescopic-cascode first stage with a dual-difference-pair common-mode detector drives a class-AB second stage with Miller compensation and a nulling resistor. A current-injection CMFB with its own error amplifier sets the output common mode, and each of the three loops is compensated on its own. A constant-gm bias with start-up feeds the core, and a wake-up sequencer clamps the outputs to vref after power-down and raises READY once they have settled.

The figures below come from `signoff run signoff/cuediffdriver.toml` of 2026-12-26 (`make signoff`), and this file is written from its spec table and values by doc/datasheet.py (`make datasheet`). The analog benches simulate the extracted core with the bias and the feedback network on their schematics, which the sign-off tool labels "on the schematic" because those two blocks have no layout.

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
| slow_cold_passives_low | ss | 1.71 | -40 | low |

## Electrical characteristics

Each cell holds the worst value at that corner. Worst is over every corner and condition, as the sign-off table gives it. Rows marked stretch gate nothing.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 | dB | 6.018 | 6.059 | 6.078 | 5.96 | 5.932 | 6.0784 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 115.6 | 73.78 | 68 | 172.4 | 156.1 | 68 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 81.32 | 81.23 | 79.15 | 78.14 | 81.91 | 78.144 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 72.51 | 73.39 | 77.71 | 68.91 | 64.19 | 64.187 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 84.36 | 82.15 | 85.42 | 84.51 | 79.21 | 79.209 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 76.48 | 79.36 | 81.88 | 73.66 | 70.62 | 70.618 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| first-stage CM step overshoot | &le; 10 | % | 0.0003663 | 1.248 | 0 | 0 | 1.664 | 1.6636 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| output CM step overshoot | &le; 10 | % | 3.933 | 4.791 | 3.381 | 3.02 | 6.364 | 6.3643 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.91 | 11.02 | 13.84 | 12.39 | 9.962 | 13.84 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz at typical (stretch) | &le; 12 | nV/rtHz | 11.91 |  |  |  |  | 11.906 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 246.1 | 173 | 189.3 | 244.9 | 248.2 | 173.03 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 240.8 | 176.2 | 186.1 | 239.5 | 243.9 | 176.22 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| THD at 1 MHz and 1.5 Vpp differential output (stretch) | &le; -60 | dBc | -77.94 |  |  |  |  | -77.943 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| untrimmed input offset, sigma | &le; 3 | mV | 0.589 |  |  |  |  | 0.589 (tt, sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| output common-mode error, mean plus and minus 3 sigma | &ge; -30, &le; 30 | mV | -9.306 |  |  |  |  | -9.3062 (tt, 3sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine, typical | &ge; 5.75, &le; 6.25 | dB | 6.018 |  |  |  |  | 6.018 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | &ge; 5.75, &le; 6.25 | dB | 6.018 | 6.059 | 6.078 | 5.96 | 5.932 | 6.0783 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 429.8 | 258.2 | 378.5 | 511.2 | 450.2 | 258.25 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down supply current, clamp reference excluded | &le; 2 | uA | 0.005432 | 0.002043 | 0.01008 | 0.3761 | 0.002041 | 0.37614 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| active power at typical, 1.8 V and 27 C | &le; 2 | mW | 1.845 |  |  |  |  | 1.8452 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| bias reference current after a start from zero and after a PD cycle | &ge; 5 | uA | 18.85 | 16.14 | 16.14 | 22.92 | 23.46 | 16.143 (slow_cold temp=-40) | extracted core, bias and fbnet schematic | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | 1.411 | -0.04376 | -1.268 | 2.408 | 1.211 | 2.4084 (fast_hot) | model against the extracted core | met on the schematic |
| self-checking bench of the sequencer around the model | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| unknown outputs after reset in Icarus | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| worst setup slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 13.21 |  |  |  |  | 13.207 (tt) | stock flow on sky130_fd_sc_hd | met |
| worst hold slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 0.1079 |  |  |  |  | 0.1079 (tt) | stock flow on sky130_fd_sc_hd | met |
| violations after detailed routing | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | stock flow on sky130_fd_sc_hd | met |

## Further characteristics

These rows are the project's own, beyond the specification, and gate the sign-off like its rows: the output clamp in power-down, the output swing and the reference current at twice full scale, settling to 0.1 percent, and supply rejection at 1 MHz over 30 mismatch samples.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| vop minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | -3.486 | -38.08 | -4.616 | -1.748 | -44.3 | -44.305 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| von minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | 2.692 | 28.59 | 3.345 | 1.382 | 36.06 | 36.061 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| largest current at the vref pin while running, source swept to twice full scale | &le; 1 | uA | 0.0001736 | 2.863e-05 | 0.001067 | 0.09165 | 2.863e-05 | 0.091646 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential output swing reached with the source swept to twice full scale, peak to peak, twice the smaller of the two peaks | &ge; 2.4 | V | 3.271 | 3.145 | 3.055 | 3.38 | 3.063 | 3.0554 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| time for a 1.5 V differential output step to stay within 0.1 percent of its final value, the slower edge | &le; 60 | ns | 21.24 | 25.5 | 27.34 | 12.68 | 17.7 | 27.338 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential gain over the differential output per volt of supply ripple at 1 MHz, each of 30 mismatch samples | &ge; 60 | dB | 74.24 |  |  |  |  | 74.239 (tt sample 25) | extracted core, bias and fbnet schematic | met on the schematic |
| least margin of the CM2 correction to either end of its range, per side, at rest and at 0.75 V DC differential output either way, as a share of the range | &ge; 25 | % | 44.05 | 41.84 | 46.83 | 43.68 | 47.18 | 41.836 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| margin of the CM2 correction to the nearer end of its range at rest, each of 30 mismatch samples; zero or less is an end reached | &ge; 0 | % | 23.22 |  |  |  |  | 23.225 (tt sample 12) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down current of the routed sequencer alone with the 50 MHz clock running, part of the power-down current | &le; 0.3 | uA | 5.491e-05 | -0.00103 | 0.0003828 | 0.008951 | -0.00103 | 0.008951 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to the clamp release, routed sequencer at transistor level | &ge; 40, &le; 43 | cycles | 41.18 | 41.35 | 41.3 | 41.37 | 42.02 | 42.019 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to READY, routed sequencer at transistor level | &ge; 72, &le; 75 | cycles | 73.17 | 73.35 | 73.29 | 73.36 | 74.01 | 74.012 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from the clamp release to READY, routed sequencer at transistor level, 32 in the RTL | &ge; 31.5, &le; 32.5 | cycles | 31.99 | 31.99 | 31.99 | 31.99 | 31.99 | 31.987 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |

## Model

The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from runs of the transistors made by its own bench, closes its loop through the feedback factor with the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent (row above). Its other figures beside the transistors' at tt are:

| Figure | Model | Transistors | Unit |
|---|---|---|---|
| closed-loop gain | 6.015 | 6.018 | dB |
| closed-loop bandwidth | 117.2 | 115.6 | MHz |
| rising slew | 246 | 246.1 | V/us |
| falling slew | 240.7 | 240.8 | V/us |
| input noise at 1 MHz | 11.58 | 11.91 | nV/rtHz |
| bias start | 81.8 | 81.81 | ns |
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
