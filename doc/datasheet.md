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
| slow_cold_passives_low | ss | 1.71 | -40 | low |

## Electrical characteristics

Each cell holds the worst value at that corner. Worst is over every corner and condition, as the sign-off table gives it. Rows marked stretch gate nothing.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| gain from the source open-circuit voltage at 1 MHz | &ge; 5.75, &le; 6.25 | dB | 6.017 | 6.058 | 6.077 | 5.959 | 5.932 | 6.0766 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| closed-loop -3 dB bandwidth | &ge; 20 | MHz | 80.36 | 53.64 | 50.89 | 135.8 | 125.3 | 50.892 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential loop gain at DC | &ge; 50 | dB | 77.21 | 77.48 | 75.76 | 74.41 | 77.45 | 74.407 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the differential loop | &ge; 55 | deg | 79.71 | 79.87 | 83.88 | 77.43 | 70.15 | 70.151 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the first-stage CM loop | &ge; 55 | deg | 78.79 | 79.42 | 80.49 | 75.55 | 75.94 | 75.552 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| phase margin of the output CM loop | &ge; 55 | deg | 90.82 | 95.28 | 96.29 | 80.79 | 84.55 | 80.789 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| first-stage CM step overshoot | &le; 10 | % | 0.9408 | 0.711 | 0.5995 | 2.501 | 1.248 | 2.5009 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| output CM step overshoot | &le; 10 | % | 5.855 | 6.079 | 5.326 | 6.576 | 7.742 | 7.742 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz, source resistance excluded | &le; 18 | nV/rtHz | 11.91 | 11.04 | 13.85 | 12.39 | 9.966 | 13.852 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| input-referred noise at 1 MHz at typical (stretch) | &le; 12 | nV/rtHz | 11.91 |  |  |  |  | 11.915 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| rising slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 187.6 | 127.4 | 148.4 | 211.1 | 185.7 | 127.44 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| falling slew, 20 to 80 percent of a 1.5 Vpp differential output step | &ge; 100 | V/us | 185.5 | 127.6 | 146.8 | 207 | 185 | 127.58 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| THD at 1 MHz and 1.5 Vpp differential output (stretch) | &le; -60 | dBc | -73.46 |  |  |  |  | -73.457 (tt) | extracted core, bias and fbnet schematic | met on the schematic (stretch) |
| untrimmed input offset, sigma | &le; 3 | mV | 0.7987 |  |  |  |  | 0.79869 (tt, sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| output common-mode error, mean plus and minus 3 sigma | &ge; -30, &le; 30 | mV | 12.48 |  |  |  |  | 12.477 (tt, 3sigma of 30 samples) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine, typical | &ge; 5.75, &le; 6.25 | dB | 6.017 |  |  |  |  | 6.0166 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| whole circuit woken by the sequencer amplifies a 1 MHz sine | &ge; 5.75, &le; 6.25 | dB | 6.017 | 6.057 | 6.076 | 5.959 | 5.931 | 6.0763 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| PD release to READY and the output settled within 0.1 percent | &le; 2 | us | 1.545 | 1.605 | 1.565 | 1.525 | 1.605 | 1.6047 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| READY rises after the output has settled | &ge; 0 | ns | 439 | 310.7 | 405 | 487.3 | 457.4 | 310.65 (slow_cold) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down supply current, clamp reference excluded | &le; 2 | uA | 0.005242 | 0.0017 | 0.01093 | 0.5272 | 0.001698 | 0.52717 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| active power at typical, 1.8 V and 27 C | &le; 2 | mW | 1.863 |  |  |  |  | 1.8628 (tt) | extracted core, bias and fbnet schematic | met on the schematic |
| bias reference current after a start from zero and after a PD cycle | &ge; 5 | uA | 18.85 | 16.14 | 16.14 | 22.92 | 23.46 | 16.143 (slow_cold temp=-40) | extracted core, bias and fbnet schematic | met on the schematic |
| model closed-loop bandwidth against the transistors | &ge; -10, &le; 10 | % | -1.062 | -1.159 | -1.578 | 1.357 | 0.5912 | -1.5782 (slow_hot) | model against the extracted core | met on the schematic |
| self-checking bench of the sequencer around the model | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| unknown outputs after reset in Icarus | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | logic simulation of the RTL with the model | met |
| worst setup slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 13.21 |  |  |  |  | 13.207 (tt) | stock flow on sky130_fd_sc_hd | met |
| worst hold slack over the slow and fast corners with 5 percent derate | &ge; 0 | ns | 0.1079 |  |  |  |  | 0.1079 (tt) | stock flow on sky130_fd_sc_hd | met |
| violations after detailed routing | &le; 0 | count | 0 |  |  |  |  | 0 (tt) | stock flow on sky130_fd_sc_hd | met |

## Further characteristics

These rows are the project's own, beyond the specification, and gate the sign-off like its rows: the output clamp in power-down, the output swing and the reference current at twice full scale, settling to 0.1 percent, and supply rejection at 1 MHz over 30 mismatch samples.

| Parameter | Limit | Unit | tt | slow_cold | slow_hot | fast_hot | slow_cold_passives_low | Worst | Source | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| vop minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | -3.486 | -38.08 | -4.616 | -1.746 | -44.3 | -44.305 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| von minus vref 1 us after power-down is entered from running, 0.375 V differential at the source | &ge; -50, &le; 50 | mV | 2.692 | 28.59 | 3.345 | 1.384 | 36.06 | 36.061 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| largest current at the vref pin while running, source swept to twice full scale | &le; 1 | uA | 0.0001292 | 2.864e-05 | 0.0007269 | 0.04986 | 2.864e-05 | 0.049858 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential output swing reached with the source swept to twice full scale, peak to peak, twice the smaller of the two peaks | &ge; 2.4 | V | 3.107 | 2.95 | 2.814 | 3.233 | 2.839 | 2.8142 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| time for a 1.5 V differential output step to stay within 0.1 percent of its final value, the slower edge | &le; 60 | ns | 28.96 | 32.08 | 37.9 | 20.33 | 22.06 | 37.897 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| differential gain over the differential output per volt of supply ripple at 1 MHz, each of 30 mismatch samples | &ge; 60 | dB | 75.09 |  |  |  |  | 75.091 (tt sample 11) | extracted core, bias and fbnet schematic | met on the schematic |
| power-down current of the routed sequencer alone with the 50 MHz clock running, part of the power-down current | &le; 0.3 | uA | 5.584e-05 | -0.00103 | 0.0003943 | 0.008951 | -0.00103 | 0.008951 (fast_hot) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to the clamp release, routed sequencer at transistor level | &ge; 40, &le; 43 | cycles | 41.18 | 41.36 | 41.3 | 41.37 | 42.02 | 42.021 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from bias_ok to READY, routed sequencer at transistor level | &ge; 72, &le; 75 | cycles | 73.17 | 73.35 | 73.28 | 73.36 | 74.01 | 74.015 (slow_cold_passives_low) | extracted core, bias and fbnet schematic | met on the schematic |
| clock periods from the clamp release to READY, routed sequencer at transistor level, 32 in the RTL | &ge; 31.5, &le; 32.5 | cycles | 31.99 | 31.99 | 31.99 | 31.99 | 31.99 | 31.988 (slow_hot) | extracted core, bias and fbnet schematic | met on the schematic |

## Model

The real-number model (model/cuediffdriver_model.sv) takes its parameters at each corner from runs of the transistors made by its own bench, closes its loop through the feedback factor with the summing-node pole, and is held to the transistors' closed-loop bandwidth within 10 percent (row above). Its other figures beside the transistors' at tt are:

| Figure | Model | Transistors | Unit |
|---|---|---|---|
| closed-loop gain | 6.015 | 6.017 | dB |
| closed-loop bandwidth | 79.48 | 80.34 | MHz |
| rising slew | 187.3 | 187.6 | V/us |
| falling slew | 185.3 | 185.5 | V/us |
| input noise at 1 MHz | 11.61 | 11.91 | nV/rtHz |
| bias start | 81.7 | 81.72 | ns |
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
