# cuediffdriver

cuediffdriver is a fully differential ADC driver hard macro for a SKY130 sensor chip. It amplifies by 2 (6 dB), or by 4 (12 dB) with gsel high, from a 50 ohm per side source at 0.9 V common mode into 100 kohm and 1 pF per side at a 0.9 V output common mode, with at least 20 MHz of closed-loop bandwidth, low noise, power-down with an output clamp, and a counted wake-up that raises READY once the output has settled. It runs from 1.71 to 1.89 V over -40 to 85 C on nfet_01v8 and pfet_01v8 only.

The amplifier is a two-stage Miller design: a telescopic cascode first stage with a dual-difference-pair common-mode detector (CM1), a DC-coupled class-AB second stage with Miller capacitors and nulling resistors, and an output common-mode loop with its own error amplifier (CM2), which sources into or sinks from both outputs within a bounded range. The differential loop, CM1 and CM2 are each compensated on their own: Cc and Rz set the differential crossover, the source degeneration of the CM1 detector sets the CM1 crossover, and a capacitor with a series zero resistor on the error amplifier output sets CM2. A constant-gm bias with start-up feeds all blocks, and a res_high_po network sets the gain. PD turns off every current path and clamps both outputs to VREF. A small SystemVerilog sequencer keeps the clamp on for 40 cycles of the 50 MHz bench clock after PD is released and the bias is good, and raises READY 72 cycles after the release.

The gain is chosen by the tap of each feedback string that the amplifier's input sees. Each side is one string of 100 ohm res_high_po units from the input pin to the opposite output, 2950 ohm long, with tap T2 at 950 ohm from the pin for 6 dB and tap T4 at 550 ohm for 12 dB, each a series node of the string. An nfet_01v8 in an isolated p-well tied to the summing node connects the selected tap to it. No DC current flows in that switch, so its resistance sets no gain. Its gate is driven through 100 kohm, so that its capacitance does not load the summing node near the crossover. At 12 dB one of the three units of each Miller capacitor is switched out, which brings the loop crossover back near the 6 dB one. The sequencer synchronises gsel, switches the taps on the clock edge that clears READY, and raises READY again 8 cycles (160 ns) later.

```
              +------------------ fbnet (res_high_po) -------------------+
 vip, vin --->| string per side, pin to opposite output, 2950 ohm        |
              | tap T2 at 950 ohm (6 dB), tap T4 at 550 ohm (12 dB)      |
              | Kelvin selection onto the summing nodes inp, inn         |<--- gain
              +---------+---------------------------^--------------------+
                        | inp, inn                  | vop, von
              +---------v---------------------------+--------------------+
              | core                                                     |
              |  stage1  telescopic cascode, DDP (CM1), boost, floor     |---> vop, von
              |  stage2  class-AB, Cc and Rz per side, output clamp,     |
              |          a third of Cc switched out at 12 dB             |<--- gain
              |  cmfb2   CM sense, error amp, source and sink (CM2)      |<--- vref
              +---------^-------------------------------^----------------+
                        | vbn, vbp, vcm1                | clamp
              +---------+--------------+       +--------+--------+
 pd --------->| bias   constant gm,    |------>| wake_sequencer  |<--- clk, pd, gsel
              |        start-up, PD    |bias_ok|                 |---> ready
              +------------------------+       +-----------------+---> gain
```

## Results

Every figure below comes from one run of `make signoff` on 2026-12-27 in `.ci/run` on a clean clone of the present circuit (`signoff run` of signoff/core.toml and signoff/cuediffdriver.toml), except those of the supply bench at slow_cold and slow_cold_passives_low. In that run the eight-core machine also ran other simulations of this project, and the supply bench, the longest, passed its 60 minutes at those two corners without a figure, so signoff/cuediffdriver.toml ended SIGNOFF FAIL on its five supply rows (pd_current, pd_current_logic and the three cycle counts), while every other row, both configurations' planted faults and signoff/core.toml passed; the whole of CI took 8081 s. The supply figures at those two corners come from `signoff sim signoff/cuediffdriver.toml supply` at those corners alone, on the same circuit, two runs at a time on an otherwise idle machine, which took 43 minutes a run and met every supply row there; the supply bench may now take 120 minutes. CI has not been rerun since. The core (stage1, stage2 and cmfb2) is simulated from the extraction of its drawn layout, capacitance only, and bias and fbnet, which are not drawn, from their schematics, so the Source column reads "extracted core" for every analog row. signoff prints these rows as met "on the schematic", with a note that bias and fbnet have no layout. Rows at 12 dB carry the suffix _x4 in the configuration and are the project's own, at the specification's limits for the same quantity. The five corners are tt (1.8 V, 27 C), slow_cold (ss, 1.71 V, -40 C, res and cap high), slow_hot (ss, 1.71 V, 85 C, res and cap high) and fast_hot (ff, 1.89 V, 85 C, res and cap low), and slow_cold_passives_low (ss, 1.71 V, -40 C, res and cap low), a crossing kept as a corner because it is the worst for the differential and CM2 phase margins at both gains, the CM1 margin and overshoot, the lowest gain and the clamp. The worst value over the corners is given. The model row compares the model, run in Icarus with parameters fitted from transistor runs at each corner, with the transistors' closed-loop bandwidth. The sequencer rows come from Icarus, and the flow rows from the stock flow and OpenSTA. The datasheet, doc/datasheet.md, gives every row at every corner. The other three crossings of the specification's ranges, fast_hot_passives_high among them, are run by `make crossings` and recorded in doc/crossings.md, also on the extracted core.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| Gain from the source open-circuit voltage | 5.75 to 6.25 dB | 5.947 to 6.082 dB | slow_cold_passives_low, slow_hot | extracted core | met |
| Gain at 12 dB (own row) | 11.79 to 12.29 dB | 11.919 to 12.146 dB | slow_cold_passives_low, slow_hot | extracted core | met |
| Closed-loop -3 dB bandwidth | at least 20 MHz | 71.8 MHz | slow_hot | extracted core | met |
| Closed-loop bandwidth at 12 dB (own row) | at least 20 MHz | 54.3 MHz | slow_hot | extracted core | met |
| Differential loop gain at DC | at least 50 dB | 69.8 dB | fast_hot | extracted core | met |
| Differential loop gain at 12 dB (own row) | at least 50 dB | 65.4 dB | fast_hot | extracted core | met |
| Phase margin, differential loop | at least 55 deg | 63.4 deg | slow_cold_passives_low | extracted core | met |
| Phase margin, differential loop, at 12 dB (own row) | at least 55 deg | 61.1 deg | slow_cold_passives_low | extracted core | met |
| Phase margin, differential loop, core configuration (core_pm_dm) | at least 55 deg | 66.7 deg | fast_hot | extracted core | met |
| Phase margin, CM1, at 6 and 12 dB | at least 55 deg | 68.8 and 59.4 deg | slow_cold_passives_low | extracted core | met |
| Phase margin, CM2, at 6 and 12 dB | at least 55 deg | 66.3 and 66.6 deg | slow_cold_passives_low | extracted core | met |
| CM1 step overshoot | at most 10% | 7.6% | slow_cold_passives_low | extracted core | met |
| CM2 step overshoot | at most 10% | 6.0% | tt | extracted core | met |
| Input-referred noise at 1 MHz | at most 18 nV/rtHz | 13.96 nV/rtHz | slow_hot | extracted core | met |
| Input-referred noise at 12 dB (own row) | at most 18 nV/rtHz | 11.13 nV/rtHz | slow_hot | extracted core | met |
| Noise at typical (stretch) | at most 12 nV/rtHz | 11.97 nV/rtHz | tt | extracted core | met |
| Slew, rising and falling | at least 100 V/us | 166.3 V/us | slow_hot | extracted core | met |
| Slew at 12 dB, rising and falling (own rows) | at least 100 V/us | 105.8 V/us | slow_cold | extracted core | met |
| THD at 1 MHz, 1.5 Vpp (stretch) | at most -60 dBc | -79.2 dBc | tt | extracted core | met |
| Input offset, sigma of 30 samples | at most 3 mV | 0.73 mV | tt | extracted core | met |
| Output CM error, 3 sigma of 30 samples | within 30 mV | -8.3 and 4.9 mV | tt | extracted core | met |
| Whole circuit, 1 MHz sine after READY, typical | 5.75 to 6.25 dB | 6.025 dB | tt | extracted core | met |
| Whole circuit, 1 MHz sine after READY | 5.75 to 6.25 dB | 5.947 to 6.082 dB | slow_cold_passives_low, slow_hot | extracted core | met |
| Wake-up to READY and 0.1% settling, at 6 and 12 dB | at most 2 us | 1.605 us | slow_cold_passives_low | extracted core | met |
| READY after settling | at least 0 ns | 439 ns | slow_hot | extracted core | met |
| READY after settling, wake-up at 12 dB (own row) | at least 0 ns | 489 ns | slow_hot | extracted core | met |
| Gain change, tap change to 0.1% settling (own row) | at most 120 ns | 78.5 ns | slow_cold | extracted core | met |
| READY after a gain change has settled (own row) | at least 0 ns | 81.5 ns | slow_cold | extracted core | met |
| Power-down current, routed sequencer included | at most 2 uA | 0.43 uA | fast_hot | extracted core, routed logic | met (slow_cold corners from the rerun) |
| Power at typical | at most 2 mW | 1.932 mW | tt | extracted core, routed logic | met |
| Bias current after start and after a PD cycle | at least 5 uA | 16.1 uA | slow_cold, -40 C | bias schematic | met |
| Clamp error 1 us after a PD entry from running (own rows) | within 50 mV | -43.7 and 35.3 mV | slow_cold_passives_low | extracted core | met |
| vref current, source swept to twice full scale (own row) | at most 1 uA | 0.105 uA | fast_hot | extracted core | met |
| Output swing reached, peak to peak (own row) | at least 2.4 Vpp | 3.10 Vpp | slow_hot | extracted core | met |
| 0.1% settling of a 1.5 V step, at 6 and 12 dB (own rows) | at most 60 ns | 27.5 and 32.2 ns | slow_hot, slow_cold | extracted core | met |
| Supply rejection at 1 MHz, each of 30 mismatch samples (own row) | at least 60 dB | 83.3 dB | tt | extracted core | met |
| Full-scale gain reached by a ramp from rest, either polarity, each of 30 samples (own rows fullscale_gain_pos and _neg) | 5.75 to 6.25 dB | 5.902 to 6.122 dB | slow_cold_passives_low, slow_cold | extracted core | met |
| Gain 2.2 us after a wake-up with 0.375 V held, either polarity, each of 30 samples (own rows wakefull_gain_pos and _neg) | 5.75 to 6.25 dB | 5.902 to 6.122 dB | slow_cold_passives_low, slow_cold | extracted core | met |
| Full-scale wake-up to READY and 0.1% settling, either polarity, each of 30 samples (own rows wakefull_pos and _neg) | at most 2 us | 1.625 us | slow_cold | extracted core | met |
| READY after settling in the full-scale wake-up, each of 30 samples (own rows wakefull_ready_pos and _neg) | at least 0 ns | 394 ns | slow_cold | extracted core | met |
| Phase margin, differential loop, at rest, each of 30 samples (own row pm_dm_rest) | at least 55 deg | 57.7 deg | slow_cold_passives_low | extracted core | met |
| 1% settling of a 2 mV step at the source at rest, each of 30 samples (own row rest_step) | at most 60 ns | 18.1 ns | slow_cold | extracted core | met |
| Gain of a 0.1875 Vpp 1 MHz sine from rest, each of 30 samples (own row small_sine_gain) | 5.75 to 6.25 dB | 5.914 to 6.104 dB | slow_cold_passives_low, slow_hot | extracted core | met |
| CM2 correction, least margin to an end of its range at rest and at 0.75 V DC differential output, at 6 and 12 dB (own rows cm2_range, cm2_range_x4) | at least 25% of the span | 43.6 and 43.5% | fast_hot | extracted core | met |
| CM2 correction at rest, each of 30 mismatch samples, margin to the nearer end (own row cm2_range_mismatch) | above 0% | 26.4% | tt | extracted core | met |
| Core DRC (KLayout deck and Magic full rules), LVS (netgen) | no error, match | clean | | drawn core | met |
| Power-down current of the routed sequencer alone (own row) | at most 0.3 uA | 0.012 uA | fast_hot | extracted core, routed logic | met (slow_cold corners from the rerun) |
| Clock periods from bias_ok to clamp release and to READY, routed sequencer (own rows) | 40 to 43, 72 to 75 | 41.19 to 42.03, 73.16 to 74.01 | every corner | extracted core, routed logic | met (slow_cold corners from the rerun) |
| Clock periods from clamp release to READY, routed sequencer (own row) | 31.5 to 32.5 | 31.971 to 31.981 | every corner | extracted core, routed logic | met (slow_cold corners from the rerun) |
| Model bandwidth against the transistors | within 10% | -6.87 to -1.72% | tt, fast_hot | model and extracted core | met |
| Model bandwidth against the transistors at 12 dB (own row) | within 10% | -2.31 to -0.99% | slow_hot, slow_cold_passives_low | model and extracted core | met |
| Sequencer bench around the model, failures | 0 | 0 | | RTL and model | met |
| Sequencer reset test, unknown outputs | 0 | 0 | | RTL | met |
| Flow setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 13.118 ns, 0.109 ns | slow, fast | routed sequencer | met |
| Flow violations after detailed routing | 0 | 0 | | routed sequencer | met |

The thd bench also prints thd_2v4_dbc, the THD at 1 MHz and 2.4 Vpp differential, with no row: -66.69 dBc at tt in the same run, on the extracted core. The psrr bench prints supply_cm_db, the output common mode per volt of 1 MHz supply ripple, with no row: -38.9 to -36.6 dB over the 30 samples at tt. The aim of -40 dB is not met there (the design note "Supply ripple on the output CM").

The whole list of what is not met or not built yet is `signoff/pending`, which CI prints. It holds no row of either sign-off configuration; the five supply rows that the run above left without a figure at slow_cold and slow_cold_passives_low are met there in the rerun of that bench. It holds one row for the crossings: `make crossings` has not been rerun since the stage-1 loads changed on 2026-12-27, so doc/crossings.md gives the figures of the circuit before that change, and the present circuit has figures at only one crossing, from `signoff sim` of cmstep at ff, 1.71 V, 85 C with res and cap low (fast_hot_low_supply), where the run before the change gave none: a CM1 overshoot of 5.71% and a CM2 overshoot of 6.21%, with the stage-1 output CM moving 29.6 mV for the 20 mV step of vcm1.

The wake-up sequence at tt, from the wakeup bench on the extracted core (`make plots` of 2026-12-27): the bias starts after pd falls and raises bias_ok, the clamp holds both outputs at vref with the stage-2 gates at their off rails, the clamp is released, the outputs settle, and READY rises 493 ns later.

![wakeup at tt](doc/plots/wakeup_tt.png)

The function bench at tt on the extracted core amplifies a 1 MHz sine to 1.5 Vpp differential once READY is high, with a gain of 6.025 dB.

![function at tt](doc/plots/function_tt.png)

## Output common-mode loop

The stage-2 output pmos of each side is six copies of a mirror fed from the opposite stage-1 output, as many units as the output nmos, so at rest the two carry the same current and CM2 corrects only what the corner, mismatch and the output level leave. cmfb2 turns cm2i into a bounded correction: xsa feeds an injection mirror into both outputs and xsa2 draws from a sink drive, both through one limiter, so the correction runs from a sink at one end to an injection at the other. The cm2range bench opens the loop at cm2o and cm2i, forces cm2i to each end of the error amplifier's swing with both outputs held, and prints each side's margin to both ends at rest and at 0.75 V DC differential output. At tt the span is about 142 uA per side and the correction rests 6.9 uA below its middle (`make signoff` of 2026-12-27, extracted core). With the correction bounded, the amplifier has a second equilibrium with both outputs low and the input pair starved; a detector on the two stage-1 outputs then turns on a rescue that pulls both outputs up, and it is off in normal operation. In power-down cm2i is held at vdda, the branch from xsa2 to the sink drive is opened, and the sink drive and the injection mirror are held off. The design notes "CM2 correction with range both ways" and "Output CM latch with a bounded correction" give the figures.

## Full scale under mismatch

Each stage-1 output has a follower from vdda whose gate is on vbcn, the gate of the nmos cascodes, so that it conducts only when its output falls near the cascode's saturation edge, well above the tail. Without it a mismatch sample could hold one stage-1 output at ground, where its half of the input pair passes no current of its own. After the clamp released with 0.375 V held at the source, the boost pull-down kept the falling output there and the amplifier settled at a wrong output. At full scale the loop could drive the falling output that far down, and CM1, whose detector pair on that output was then beyond its range, held the other output near vcm1. Two pmos in series on pd and clamp open each follower in power-down and while the clamp holds, so that it never fights the stage-2 hold devices. At rest the follower leaks a few tens of nanoamperes at fast_hot, which lowers the differential loop gain there (table above). The design note "Full-scale lock and gain shortfall under mismatch" gives the traced states and the sizes tried.

The benches wakefull_pos and wakefull_neg ramp the source from rest to 0.375 V differential either way with the amplifier running, enter power-down, and wake the whole circuit with the sequencer while that input is held. They print the gain that the ramp reached, the gain at the end of the wake-up, and the wake-up time and READY margin against the level that the ramp reached. Their eight own rows hold each of 30 mismatch samples at slow_cold and slow_cold_passives_low in the sign-off, and `make fullscale` runs the same rows at tt, slow_hot and fast_hot.

In the `make signoff` run of the results table the 30 samples at slow_cold and slow_cold_passives_low reached 5.902 to 6.122 dB by the ramp and the same within 0.001 dB after the wake-up, either way, woke in at most 1.625 us, and raised READY at least 394 ns after the output had settled (slow_cold sample 24). `make fullscale` has not been run on the present circuit, so the full-scale wake-ups at tt, slow_hot and fast_hot have no figure here.

## Rest under mismatch

With no signal, the stage-2 quiescent current is set by the stage-1 output CM, because the output nmos take their gates from the stage-1 outputs and the pmos mirror the opposite ones. That CM is held near vcm1 by CM1 alone, which has to make up the mismatch between the tail, copied from vbn, and the loads, copied from vbp, each of which bias takes from one reference unit. Each stage-1 load is therefore 40 uA on vbp and 112.5 uA steered by CM1, 5.625 times the detector's mirror diode, so that a few percent of load error moves that CM by little, and a nominal circuit rests with the stage-1 output CM 21 to 28 mV below vcm1 at the five corners (development decks on the extracted core, no mismatch). With 45 of 145 uA steered, as before, mismatch moved it by about 60 mV at one sigma, and some samples lost their differential margin at rest and oscillated; a DC input at full scale turns one output device on and hid that from the other benches.

The bench restloop breaks the differential loop at the core outputs with both CM loops closed and no input, reststep steps the source by 2 mV differential at rest and back, and restsine drives a 1 MHz sine of 0.1875 V peak to peak differential from rest. Their own rows pm_dm_rest (at least 55 degrees) and small_sine_gain (5.75 to 6.25 dB) hold each of 30 mismatch samples at the five corners, and rest_step (1% settling within 60 ns) at slow_cold and slow_cold_passives_low, where the margin at rest was least before the load change. The design note "Differential margin at rest under mismatch" gives the cause, the attempts and the runs.

In the `make signoff` run of the results table the least margin at rest over the 30 samples is 57.7 degrees (slow_cold_passives_low sample 14) and the greatest 78.5 degrees (slow_hot), the 2 mV step settles within 1% in at most 18.1 ns (slow_cold), and the small sine reads 5.914 to 6.104 dB. Development decks of the restloop circuit on the extracted core over 200 samples found none below 55 degrees at slow_cold_passives_low (the least 56.6 degrees) and none at slow_cold (the least 65.0 degrees), with the stage-1 output CM at a standard deviation of 10.7 and 11.5 mV there; before this change the same decks found 30 of 200 below 55 degrees at slow_cold, 9 of them below zero, and a deviation of 61.6 mV. The larger steered share makes CM1 faster: its margin at 12 dB is 59.4 degrees and its step overshoot 7.6% at slow_cold_passives_low, against 75.8 degrees at 12 dB with 45 uA steered (`signoff sim` of loopgain on the circuit before, 2026-12-27).

## Layout

The core is one drawn cell of 404.9 by 215.5 um (87,245 um2), written by layout/core.py with klayout.db from the kit's layers: stage 1 in the middle with its input pair in common centroid (ABBA over BAAB with dummies) and its load row at the top, with the fixed units at the two ends, one of each side at each end, and the ten steered units between them, the two sides alternating, the two halves of stage 2 mirrored on either side with their Miller capacitors at the outer edges, three equal units on one bottom plate with the switched unit outermost, the switch of that unit in its own deep n-well and each clamp pmos in its own switched n-well, and cmfb2 below a channel of shared nets. The stage-1 outputs reach the far half on metal 5 across stage 1, so that o1p and o1n are mirror images, and each also runs down on metal 4 beside its own side of stage 1 to the rescue detector at that end of cmfb2. vbp comes down the axis of stage 1 on metal 4 from its pin at the top. The output floor followers sit just outside the n-well of the upper pmos row, beside their two switches, and the clamp enters stage 1 through its own pin at the bottom edge. In cmfb2 the steering pair and both correction output pairs sit at the middle of the row, so that the CM2 loop's inner nets stay short. `make layout` writes build/layout/core.gds, and `make plots` renews this picture with doc/plots/layout.py.

![core layout](doc/plots/core_layout.png)

## Sequencer

The sequencer's clock is stopped at its root by one static gate, an and2b cell instantiated in rtl/wake_sequencer.sv with pd on its inverting input and clk on the other, so that nothing behind the clock pin switches in power-down. The flow places no buffer between the clk pin and the gate, and builds the clock tree from the gate's output. Simulation of the RTL uses the gate's Boolean equivalent.

The reset (pd high or bias_ok low) is asserted at once and released through two flops, and the counts and the outputs are reset from the second of them. gsel passes its own two flops, which the reset clears directly, into the gain register. The gain register drives the taps, so the gain changes only on a clock edge and never glitches. Edges below are rising edges of the gated clock, counted from the reset release, or from the gsel edge for a gain change.

| Event | Edge | Outputs |
|---|---|---|
| Reset | asynchronous | clamp high, ready low, gain low (6 dB) |
| gsel reaches the gain register | 3 | gain follows gsel, also during the hold |
| Clamp release | HOLD_CYCLES + 2 = 42 | clamp low |
| Wake-up at 6 dB | READY_CYCLES + 2 = 74 | ready high |
| Wake-up at 12 dB | READY_CYCLES_X4 + 2, 74 as set | ready high |
| gsel changed while running | 3 | gain switches and ready falls on the same edge |
| Gain change settled | SETTLE_CYCLES = 8 edges after the switch (160 ns), and not before the wake-up count of the new gain | ready high |

Each gain change restarts the settle count, so READY comes SETTLE_CYCLES after the last one. A gsel pulse shorter than a period is either missed or, if it spans a rising edge, switches the gain for one period and back. In PD the gated clock is stopped and the synchroniser is held clear, so gsel changes there only decide the gain taken at the third edge after the release. READY_CYCLES_X4 is the wake-up count when gsel is high at the release and equals READY_CYCLES until the 12 dB wake-up on transistors asks for more.

The testbench in tb/sequencer runs the RTL around the model through PD cycles, bias_ok drops and clock stops as before, and through gain changes while running, in the hold, in the ready count, on the clamp release and READY edges, and in PD, with gsel pulses shorter than a period at several offsets from the clock edge. It counts a failure whenever READY is high while the model's output is outside 0.1% of its final value at the gain then selected, whenever gain differs from gsel three edges after a change or the release, whenever an output is unknown, and whenever READY rises more often than the wake-ups and gain changes account for. The reset test holds gsel high in each of its six sequencers and requires gain to be known and low in reset.

`make flow` takes the RTL through OpenROAD-flow-scripts on sky130_fd_sc_hd into build/flow/, with the ss view at 1.60 V and -40 C and the ff view at 1.95 V and -40 C as its slow and fast corners. flow/run.sh then times the routed result with OpenSTA at each corner alone, with the extracted SPEF and the 5% derates of flow/constraint.sdc, and reads the detailed router's report. gsel is constrained as an asynchronous input like pd and bias_ok. The routed block is 60 by 60 um with 60 cells that contain devices, 18 of them flops. The figures below are from one run of `make flow` on the RTL with gain select, which gave the same figures as the command bench `sh flow/run.sh` under `signoff sim`.

| Figure | Value | Corner |
|---|---|---|
| Worst setup slack (setup_slack_ns) | 13.118 ns | slow |
| Worst hold slack (hold_slack_ns) | 0.109 ns | fast |
| Violations after detailed routing (drc_violations) | 0 | |

The supply bench simulates the routed netlist at transistor level in place of the RTL, with the 50 MHz clock running through power-down. flow/netlist_spice.py writes it to build/seq/wake_sequencer_sc.spice from the layout's own netlist, so every placed cell is in it. Fill and tap cells contain no devices in the kit's SPICE and are left out. A decap cell would be kept with its devices, so that its leakage counts, but the flow places none on this block. signoff supplies the kit cells' subcircuits itself in place of the copies in that file. The logic is fed from vdda through its own 0 V source, so ipd_ua is still the whole vdda current and ipd_logic_ua is the logic's part of it. The figures below are from the `make signoff` run that the results table reports, on the extracted core; clamp_cycles and ready_cycles are the clock periods from bias_ok to the clamp release and to READY, and hold_to_ready_cycles those from the clamp release to READY. ipd_logic_ua is the mean current in the logic's own supply source over 1 us of PD with the clock toggling at its pin. It reads -0.7 nA, a current back into vdda, at both slow_cold corners, whose figures come from the rerun named under Results.

| Corner | ipd_ua | ipd_logic_ua | clamp_cycles | ready_cycles | hold_to_ready_cycles |
|---|---|---|---|---|---|
| tt | 0.0065 uA | 0.0005 uA | 41.19 | 73.16 | 31.979 |
| slow_cold (rerun) | 0.0024 uA | -0.0007 uA | 41.36 | 73.34 | 31.980 |
| slow_hot | 0.0119 uA | 0.0008 uA | 41.31 | 73.28 | 31.971 |
| fast_hot | 0.434 uA | 0.0120 uA | 41.38 | 73.36 | 31.981 |
| slow_cold_passives_low (rerun) | 0.0024 uA | -0.0007 uA | 42.03 | 74.01 | 31.980 |

The logic's budget in power-down is 0.3 uA at fast_hot, held at every corner by the project's row pd_current_logic. The kit's Liberty leakage for the same cells at ff, 1.95 V and 100 C adds up to 0.36 uA, while the SPICE models give about 0.01 uA, so the budget is judged on the SPICE models that signoff loads. The flow leaves out the delay cells dlygate4sd3_1 and clkdlybuf4s50, whose 0.5 um hvt pmos leaks 0.62 uA at ss and 85 C in those models. The bench integrates with gear, because trapezoidal ringing on the clock nets let the routed flops pass data while the clock was high, and with reltol 1e-4, because at the default a time step could span a leaf clock edge and a master latch settled wrong within it (the design note "Lost count of the routed sequencer in the supply bench"). It prints the clock periods from bias_ok to the clamp release and to READY, which the rows supply_clamp_count and supply_ready_count hold to the RTL's count with a period for the asynchronous bias_ok, and READY minus the clamp release, which the row supply_hold_to_ready holds to 32 periods within half a period. The transistor-level sequencer makes the supply bench the longest, 43 minutes a corner at slow_cold, two at a time, on the present circuit with its 4 us power-down tail (the design note "Routed sequencer in the supply bench").

## Model

model/cuediffdriver_model.sv is a real-number SystemVerilog model of the amplifier for Icarus. The open loop is A(s) = A0 (1 - s/wz) / ((1 + s/wp1) (1 + s/wp2)), the loop is closed through the feedback network into the core's input admittance Gin + s Cin, so that the summing node is (vs/(Rin + 50) - vo/Rf) / (1/(Rin + 50) + 1/Rf + Gin + s Cin) per side, the first stage is slew-limited on both edges, the input noise is a seeded normal sequence scaled to the .noise density, and the wake-up follows pd, the bias start, the clamp and an overload recovery of 30 ns. The state equations are integrated with fourth-order steps of 50 ps. The gain input selects one of two parameter sets, each with its own A(s), Cin, Gin and slew limits, and the Rin, Rf and selection resistance of its tap, so that a change of gain while running keeps the states and settles to the new gain.

The command bench model (model/characterise.py) makes its own transistor runs at each corner through signoff's header and netlist: the open-loop AC of the core with fbnet driven as in closed loop, Cin and Gin from an AC run at the core input, read at the transistors' closed-loop bandwidth, a large step for slew, .noise and a bias start. It fits the parameters, runs the model in Icarus, and measures the model's closed-loop bandwidth in time with small sines. The pole-zero fit is held to the -3 dB frequency of the measured open loop closed through the same summing node, because two real poles and one zero cannot follow the extracted core's open loop near the crossover (the design note "Real-number model against the extracted core"). The model's stage-1 slew limits are moved along the secant of the last two tries until its 20 to 80% slew meets the transistors', because near the bandwidth the model's slew is not proportional to its limit. bw_error_pct, the model's bandwidth against the transistors' closed-loop AC on the extracted core, is -6.87 to -1.72% over the five corners in the `make signoff` run of the results table, and the datasheet lists the model's gain, slew, noise, bias start and wake-up beside the transistors' at tt. At 12 dB the bench fits the same quantities with the gain input held high, because a third of each Miller capacitor is then switched out, and prints bw_error_x4_pct beside bw_error_pct. The sequencer's testbench (tb/sequencer) drives the model with its typical defaults, with the noise off so that 0.1% settling is judged on the settling alone.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (`signoff help`). It runs every bench of `signoff/cuediffdriver.toml` at each corner on the extracted core, with 30 fixed-seed mismatch samples where matching matters, and holds each figure to the specification's limits, which are copied unchanged into `signoff/cuediffdriver.limits.toml` and `signoff/core.limits.toml`. `signoff/core.toml` checks the drawn core with KLayout's DRC deck, Magic's full rules, Magic's extraction and netgen LVS, and its locked phase-margin row. Both configurations rerun their planted faults (tests/faults) and require each to fail an item. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. In the run that the results table reports, signoff/core.toml ends SIGNOFF PASS and signoff/cuediffdriver.toml SIGNOFF FAIL on the supply bench's time-out at two corners, as described under Results, and `signoff/pending` is as described there. A count that the routed sequencer once skipped at transistor level came from the integration of the flops' internal nodes, not from the logic (the design note "Lost count of the routed sequencer in the supply bench"); the supply bench integrates with reltol 1e-4, and the own row supply_hold_to_ready holds READY to exactly 32 periods after the clamp release, so one lost count fails.

Other tools: ngspice 45 with its Icarus co-simulation shim (`d_cosim`), Icarus Verilog, Magic, Netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys, OpenROAD and OpenSTA, GNU make, Python 3 with venv and the klayout module (`$PYTHON_EXE`), and the sky130A PDK under `$PDK_ROOT`.

## Commands

Two commands do all the set-up on a fresh machine:

```
make signoff      # main job: builds the sequencer, its routed netlist and the core's layout, then signoff on every configuration
make test         # tests of the project's own measurement code
```

CI runs `.ci/run`, which installs what is missing, runs both, prints `signoff/pending` and its own run time, and fails on SIGNOFF FAIL or ERROR. While designing, `make flow` runs the sequencer through the stock flow and prints its slack and routing figures, `make seq` writes the routed sequencer for the supply bench, `make sim BENCH=closedloop CORNER=tt` runs one bench at one corner, and `make fullscale` runs the full-scale wake-ups over their 30 samples at the three corners that the sign-off leaves to it. `make plots` renews the plots of doc/plots from one run of the plotted benches at tt, with their generators doc/plots/waveforms.py, curves.py and layout.py, and `make datasheet` then writes doc/datasheet.md with doc/datasheet.py from the spec table of the last `make signoff` and a run of the model bench at tt.

## Blocks

| Block | File | Function |
|---|---|---|
| bias | spice/bias.spice | Beta multiplier with res_high_po degeneration, start-up, PD switches, bias_ok, and the replica outputs vbn, vbp and vcm1 |
| stage1 | spice/stage1.spice | Telescopic cascode (300 uA tail) with loads of 40 uA fixed and 112.5 uA steered by CM1 per side, CM1 detector, cascode bias on the tail, slew boost, output floor followers |
| stage2 | spice/stage2.spice | Two mirrored halves: class-AB output, Cc 2.2 pF in three units of which one is switched out at 12 dB by an nmos in an isolated p-well, and Rz, hold logic, clamp to vref with a switched well |
| cmfb2 | spice/cmfb2.spice | Resistive CM sense, error amplifier, a bounded correction that sources into or sinks from both outputs, and a rescue that frees the output CM from the starved state |
| fbnet | spice/fbnet.spice | One string per side of 100 ohm res_high_po units with taps T2 (950 ohm) and T4 (550 ohm), the Kelvin selection switches in an isolated p-well, and the select inverters, typed out by spice/fbnet.py |
| core | spice/core.spice, layout/core.py | stage1, stage2 and cmfb2, with the loop-break ports cm1o, cm1i, cm2o, cm2i; the drawn cell, from layout/stage1.py, stage2.py, cmfb2.py and devices.py |
| cuediffdriver | spice/cuediffdriver.spice | bias, core and fbnet, joining the loop-break ports |
| wake_sequencer | rtl/wake_sequencer.sv, flow/ | Static clock gate, two-flop reset release, gsel synchroniser and gain register, hold, ready and settle counters; synthesised and routed on sky130_fd_sc_hd |
| model | model/cuediffdriver_model.sv, model/characterise.py | Real-number model of the differential loop and the wake-up, with its parameters fitted at each corner from transistor runs |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdda, vssa | supply | 1.71 to 1.89 V |
| vip, vin | input | Into the feedback strings, from 50 ohm per side at 0.9 V common mode; 950 ohm per side at 6 dB and 550 ohm at 12 dB |
| vop, von | output | 100 kohm and 1 pF per side, common mode 0.9 V |
| vref | input | 0.9 V reference, sets the output common mode and the clamp level |
| pd | input | Power-down, active high |
| clamp | input | Output clamp from the sequencer, active high, also holds the output devices off |
| bias_ok | output | Bias current good, to the sequencer |
| clk | input | 50 MHz bench clock, sequencer only |
| gsel | input | Gain select, high for 12 dB, asynchronous 1.8 V logic, sequencer only |
| ready | output | High once the output has settled at the selected gain, sequencer only |
| gain | input | Tap select from the sequencer to fbnet and the core, high for 12 dB; benches without the sequencer hold it through 1 kohm |

## Files

spice/ holds one block a file, layout/ the klayout.db scripts that draw the core, tb/ the ngspice testbenches and their measurement fragments (tb/lib), tb/sequencer the sequencer's Icarus testbench around the model and its reset test, both run by tb/sequencer/run.sh, rtl/ the sequencer, model/ the real-number model, its Icarus benches and its fitting bench, flow/ the sequencer's stock-flow inputs, runner and netlist generator, signoff/ the two configurations, the locked limits and the pending list, doc/ the datasheet with its generator, the design review table and the design notes, and tests/ the tests of the measurement fragments tian, thd, settle, step, slew, overshoot, range and gainstep (inputs written here in tests/cases), the sequencer testbench's checks on planted variants of the sequencer, the flow's report reading and netlist generator, the model's fit and behaviour, the datasheet generator, and the planted faults (tests/faults).
