# cuediffdriver

cuediffdriver is a fully differential ADC driver hard macro for a SKY130 sensor chip. It amplifies by 2 (6 dB) from a 50 ohm per side source at 0.9 V common mode into 100 kohm and 1 pF per side at a 0.9 V output common mode, with at least 20 MHz of closed-loop bandwidth, low noise, power-down with an output clamp, and a counted wake-up that raises READY once the output has settled. It runs from 1.71 to 1.89 V over -40 to 85 C on nfet_01v8 and pfet_01v8 only.

The amplifier is a two-stage Miller design: a telescopic cascode first stage with a dual-difference-pair common-mode detector (CM1), a DC-coupled class-AB second stage with Miller capacitors and nulling resistors, and a current-injection output common-mode loop with its own error amplifier (CM2). The differential loop, CM1 and CM2 are each compensated on their own: Cc and Rz set the differential crossover, the source degeneration of the CM1 detector sets the CM1 crossover, and a capacitor with a series zero resistor on the error amplifier output sets CM2. A constant-gm bias with start-up feeds all blocks, and a res_high_po network sets the gain. PD turns off every current path and clamps both outputs to VREF. A small SystemVerilog sequencer keeps the clamp on for 40 cycles of the 50 MHz bench clock after PD is released and the bias is good, and raises READY 64 cycles after the release.

```
              +------------------ fbnet (res_high_po) -------------------+
 vip, vin --->| Rin 950 ohm per side       Rf 2 kohm per side            |
              +---------+---------------------------^--------------------+
                        | inp, inn                  | vop, von
              +---------v---------------------------+--------------------+
              | core                                                     |
              |  stage1  telescopic cascode, DDP detector (CM1), boost   |---> vop, von
              |  stage2  class-AB, Cc and Rz per side, output clamp      |
              |  cmfb2   CM sense, error amplifier, injection (CM2)      |<--- vref
              +---------^-------------------------------^----------------+
                        | vbn, vbp, vcm1                | clamp
              +---------+--------------+       +--------+--------+
 pd --------->| bias   constant gm,    |------>| wake_sequencer  |<--- clk, pd
              |        start-up, PD    |bias_ok|                 |---> ready
              +------------------------+       +-----------------+
```

## Results

Every figure below comes from the schematic (transistor netlists with estimated wire loads and junction areas), from one run of `make signoff` (`signoff run signoff/cuediffdriver.toml`) on 2026-12-25. The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, res and cap high), slow_hot (ss, 1.71 V, 85 C, res and cap high) and fast_hot (ff, 1.89 V, 85 C, res and cap low), and two crossings kept as corners because a row was once missed there: fast_hot_passives_high (ff, 1.89 V, 85 C, res and cap high) and slow_cold_passives_low (ss, 1.71 V, -40 C, res and cap low). The worst value over the corners is given. Nothing is from the model or from an extracted layout yet, because neither exists. All four crossings of the specification's ranges are in doc/crossings.md.

| Row | Limit | Worst (schematic) | At | Status |
|---|---|---|---|---|
| Gain from the source open-circuit voltage | 5.75 to 6.25 dB | 5.929 to 6.073 dB | fast_hot_passives_high, slow_hot | met |
| Closed-loop -3 dB bandwidth | at least 20 MHz | 25.4 MHz | fast_hot_passives_high | met |
| Differential loop gain at DC | at least 50 dB | 54.6 dB | fast_hot_passives_high | met |
| Phase margin, differential loop | at least 55 deg | 74.4 deg | slow_cold_passives_low | met |
| Phase margin, CM1 | at least 55 deg | 67.2 deg | slow_cold_passives_low | met |
| Phase margin, CM2 | at least 55 deg | 82.1 deg | fast_hot | met |
| CM1 step overshoot | at most 10% | 6.8% | slow_cold_passives_low | met |
| CM2 step overshoot | at most 10% | 9.0% | slow_cold_passives_low | met |
| Input-referred noise at 1 MHz | at most 18 nV/rtHz | 17.7 nV/rtHz | fast_hot_passives_high | met |
| Noise at typical (stretch) | at most 12 nV/rtHz | 14.3 nV/rtHz | tt | missed, gates nothing |
| Slew, rising and falling | at least 100 V/us | 111.7 V/us | slow_cold | met |
| THD at 1 MHz, 1.5 Vpp (stretch) | at most -60 dBc | -73.9 dBc | tt | met |
| Input offset, sigma of 30 samples | at most 3 mV | 1.08 mV | tt | met |
| Output CM error, 3 sigma of 30 samples | within 30 mV | 11.1 mV | tt | met |
| Whole circuit, 1 MHz sine after READY, typical | 5.75 to 6.25 dB | 6.011 dB | tt | met |
| Whole circuit, 1 MHz sine after READY | 5.75 to 6.25 dB | 5.929 to 6.073 dB | every corner | met |
| Wake-up to READY and 0.1% settling | at most 2 us | 1.445 us | slow_cold | met |
| READY after settling | at least 0 ns | 152 ns | slow_cold | met |
| Power-down current | at most 2 uA | 0.50 uA | fast_hot_passives_high | met |
| Power at typical | at most 2 mW | 1.78 mW | tt | met |
| Bias current after start and after a PD cycle | at least 5 uA | 15.8 uA | fast_hot_passives_high, -40 C | met |
| Clamp error, vop and von in PD (own rows) | within 50 mV | -44.1 and 41.4 mV | slow_cold_passives_low | met |
| Model bandwidth against the transistors | within 10% | | | not built, pending |
| Sequencer bench and reset test | 0 failures | | | not built, pending |
| Flow slack and routing | no negative slack, 0 violations | | | not built, pending |

The whole list of what is not met or not built yet is `signoff/pending`, which CI prints.

The wake-up sequence at tt, from the wakeup bench on the schematic (`make plots`): the bias starts after pd falls and raises bias_ok, the clamp holds both outputs at vref with the stage-2 gates at their off rails, the clamp is released, the outputs settle, and READY rises 334 ns later.

![wakeup at tt](doc/plots/wakeup_tt.png)

The function bench at tt on the schematic amplifies a 1 MHz sine to 1.5 Vpp differential once READY is high, with a gain of 6.01 dB.

![function at tt](doc/plots/function_tt.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench of `signoff/cuediffdriver.toml` at each corner, with 30 fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limits, which are copied unchanged into `signoff/cuediffdriver.limits.toml`. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, and that is the state of this design today.

Other tools: ngspice 45 with its Icarus co-simulation shim (`d_cosim`), Icarus Verilog, GNU make, Python 3 with venv, and the sky130A PDK under `$PDK_ROOT`.

## Commands

Two commands do all the set-up on a fresh machine:

```
make signoff      # main job: builds the sequencer for co-simulation, then signoff on every configuration
make test         # tests of the project's own measurement code
```

CI runs `.ci/run`, which installs what is missing, runs both, prints `signoff/pending` and its own run time, and fails on SIGNOFF FAIL or ERROR. While designing, `make sim BENCH=closedloop CORNER=tt` runs one bench at one corner, and `make plots` renews the two waveform plots with their generator, doc/plots/waveforms.py.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | Beta multiplier with res_high_po degeneration, start-up, PD switches, bias_ok, and the replica outputs vbn, vbp and vcm1 |
| stage1 | spice/stage1.spice | Telescopic cascode (250 uA tail), CM1 detector, cascode bias, slew boost |
| stage2 | spice/stage2.spice | Class-AB outputs, Cc 2.2 pF and Rz per side, hold logic, clamp to vref with a switched well |
| cmfb2 | spice/cmfb2.spice | Resistive CM sense, error amplifier, injection into both outputs |
| fbnet | spice/fbnet.spice | Rin 950 ohm and Rf 2 kohm per side from one 500 ohm unit, typed out by spice/fbnet.py |
| core | spice/core.spice | stage1, stage2 and cmfb2, with the loop-break ports cm1o, cm1i, cm2o, cm2i |
| cuediffdriver | spice/cuediffdriver.spice | bias, core and fbnet, joining the loop-break ports |
| wake_sequencer | rtl/wake_sequencer.sv | Clock gate, two-flop reset release, hold and ready counter |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.71 to 1.89 V |
| vip, vin | input | Through Rin, from 50 ohm per side at 0.9 V common mode |
| vop, von | output | 100 kohm and 1 pF per side, common mode 0.9 V |
| vref | input | 0.9 V reference, sets the output common mode and the clamp level |
| pd | input | Power-down, active high |
| clamp | input | Output clamp from the sequencer, active high, also holds the output devices off |
| bias_ok | output | Bias current good, to the sequencer |
| clk | input | 50 MHz bench clock, sequencer only |
| ready | output | High once the output has settled, sequencer only |

## Files

spice/ holds one block a file, tb/ the ngspice testbenches and their measurement fragments (tb/lib), rtl/ the sequencer, signoff/ the configuration, the locked limits and the pending list, doc/ the design review table and the design notes, and tests/ the tests of the measurement fragments tian, thd, settle, step, slew and overshoot (inputs written here in tests/cases).
