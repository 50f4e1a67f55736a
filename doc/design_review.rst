Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who received only the specification, the plan, the locked limits and the kit notes. They worked by arithmetic and by reading the installed SKY130 model files and ran no simulation. A second review of the revised plan added the cases SR1 to SR3. A review of the first whole circuit, with sign-off runs and development decks on the schematic, added LR1 to LR7, and a review of the plan revised after it added PR1 to PR5. Every case below was accepted. No limit of the specification was eased.

The "Covered by" column names the bench or run of this project that shows each case, with the figures that it prints. Bench names refer to ``tb/NAME.spice`` or, for the commands model, sequencer and flow, to the scripts named, run by ``signoff run signoff/cuediffdriver.toml`` at every corner of that configuration (the commands sequencer and flow once). The figures quoted in that column are from the extracted layout of the core, with bias and fbnet on their schematics, from the ``make signoff`` run of 2026-12-25 that the README reports, unless they say schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With fixed loads each Miller capacitor receives half the tail current, so the internal differential slew is I_tail/Cc, about 125 V/us at tt and 60 to 80 V/us by the 20 to 80% measure at slow_cold. More tail current does not help, because slew over crossover is 6/(gm/Id).
     - high
     - A slew boost in stage 1 (two offset detector pairs with a dead zone, mirrored 20 times into the rising and 10 times out of the falling stage-1 output, with 30 uA detector tails) adds current only beyond the linear range of the pair.
     - ``slew`` (rows slew_rise, slew_fall at every corner, 128.4 V/us at slow_cold)
   * - DR2
     - A capacitor-coupled pmos drive is class A at DC. With 0.375 V differential held at the source, one output must source 200 uA, CM2 saturates and the output CM settles 66 to 161 mV low at slow_cold.
     - high
     - DC-coupled class-AB stage 2. The output pmos is mirrored from an nmos on the opposite stage-1 output, and CM2 injects current into both outputs with range for the change at 0.75 V differential.
     - ``wakeup`` (prints vd_settled_v and vocm_err_settled_mv), ``function``, ``offset`` (row cm_error)
   * - DR3
     - With a coupling capacitor in the signal path the output drifts after the clamp opens, so READY rises before the output has settled.
     - high
     - No coupling capacitor in the signal path. While clamp is asserted the stage-2 output devices are held off, so the clamp never fights them. Shorting the summing nodes during the hold was not taken, because a switch of under 150 ohm at 0.9 V and slow_cold is about 1.6 mm of nmos.
     - ``wakeup`` (rows wakeup, ready_after_settle, printed t_settle_us, t_clamp_off_us)
   * - DR4
     - PD turned off only the bias lines. The stage-2 nmos then pulls 0.5 to 1.4 mA from each clamped output, and pmos injection devices left active draw 65 to 170 uA at fast_hot.
     - high
     - PD pulls every gate that can carry output or supply current to its off rail: stage-2 nmos gates to vssa, stage-2 pmos gates, cm1o, cm2o and the boost mirror gates to vdda, bias lines to their off rails.
     - ``supply`` (row pd_current, printed iref_pd_ua and the outputs at 2 us and 4 us of PD)
   * - DR5
     - An input pair at 1.1 mS and 125 uA needs over 5 uA/sq, which leaves the tail 0.04 to 0.1 V at slow_cold.
     - medium
     - Input pair w=288 l=1.2 at 0.5 uA/sq at tt (about 2.5 mS per side), Cc, crossover, slew and noise derived from that gm.
     - ``closedloop`` (prints tail_v at every corner, 0.18 V at ss, 1.71 V, -40 C with res and cap low)
   * - DR6
     - A sequencer reset only by PD starts unknown at a power-up with PD low and cannot see a bias that fails to restart.
     - medium
     - The sequencer is reset while pd is high or bias_ok is low, asserted at once and released through two flops. bias_ok comes from the bias block.
     - ``sequencer`` (tb/sequencer/run.sh): the Icarus testbench drives the model through 19 wake-ups, with a power-up under PD low, PD pulses shorter than a clock period, PD during both counts, bias_ok falling while running and a stopped clock, and prints failures = 0 (row sequencer_bench); the reset test starts six sequencers from unknown flops and prints unknown_outputs = 0 (row sequencer_reset). ``startup`` (row bias_startup at -40 and 85 C), ``wakeup`` and ``supply``.
   * - DR7
     - Saturation voltages peak at 85 C under a constant-gm bias, so the stage-2 pmos is in triode at the top of a full swing at slow_hot.
     - medium
     - Saturation headroom checked at slow_hot and at ff, 1.71 V, 85 C.
     - ``function`` at every corner (row function, 5.932 dB at the lowest), ``swing`` at every corner (own row swing_output, 2.73 Vpp at slow_hot), and every bench at the ff, 1.71 V, 85 C crossing (``make crossings``, results in doc/crossings.md). ``thd`` binds at tt only, as a stretch row (-68.9 dBc), and was run at the crossings (-67.2 dBc at ff, 1.71 V, 85 C).
   * - DR8
     - The noise budget left out the pmos loads, which at gm_p near gm1 multiply the pair noise by 1.4.
     - medium
     - Noise counted from the pair and the loads together. The first cut's claim that 1/f stays below thermal at 1 MHz did not hold for the pair (LR1). The pair is now w=288 l=1.2, saturated, and its 1/f noise is below its thermal noise at 1 MHz.
     - ``noise`` (rows noise, noise_typical, printed resistor_share_pct, 33.8% at tt). A ``.noise`` breakdown at tt on the schematic gives the pair 35.2% thermal and 20.6% 1/f of the output noise power, and the loads about 9%.
   * - DR9
     - DC loop gain counted pmos gm that a coupling capacitor removes, which left 1.6 to 3.2 dB over the limit.
     - medium
     - DC-coupled stage 2 (DR2), so both output devices have gain at DC.
     - ``loopgain`` (row loop_gain at every corner, 73.3 dB at ff, 1.89 V, 85 C with res and cap high)
   * - DR10
     - A model with two open-loop poles and beta of 1/3 reads the closed-loop bandwidth 6 to 20% low, because it leaves out the summing-node pole.
     - medium
     - The model closes its loop through beta(s) with the input capacitance from an AC run at the same corner.
     - ``model`` (model/characterise.py, row model_bandwidth): the model closes its loop through beta(s) with Cin from an AC run of the core input at each corner and reads the transistors' closed-loop bandwidth 0.42 to 2.38% high over the six corners. Cin is 2.15 pF per side on the extracted core at tt, not the 0.4 to 0.7 pF of this case, which puts the summing-node pole near 111 MHz; the same open loop closed without it gives 46.7 MHz against 75.9 MHz, 38% low (development decks, doc/notes/25-model.md).
   * - DR11
     - CI time was underestimated.
     - low
     - The estimate was corrected. A whole ``make signoff`` on the extracted core at six corners, with the planted faults, took 17 minutes on eight cores here.
     - The time of each CI run, printed at the end of ``.ci/run``.
   * - SR1
     - The power-down current leaves out the clocked sequencer. With the 50 MHz clock running in PD, eight or more flops and their clock buffers draw several microamps, while the RTL in the bench draws nothing.
     - medium
     - The sequencer stops its clock at the root in PD with one static gate (clk and not pd). Its routed netlist is simulated at transistor level in the supply bench, with the clock toggling through PD, and its current is part of ipd_ua.
     - ``supply`` with the routed netlist at transistor level: the project's row pd_current_logic holds ipd_logic_ua to 0.3 uA at every corner (0.011 uA at fast_hot_passives_high), and the row pd_current reads 0.491 uA there with the logic included. The rows supply_clamp_count and supply_ready_count hold the periods from bias_ok to the clamp release and to READY within the RTL's count and one period for the asynchronous bias_ok (41.2 to 42.0 and 72.3 to 73.9). A count skipped at slow_cold in a development deck, which those windows admit, stands in signoff/pending as supply_logic_count.
   * - SR2
     - A clamp that barely works, or never closes, passes every row. With 0.375 V differential at the source, a 60 kohm switch leaves each output 0.18 V from vref.
     - medium
     - A clamp tolerance of 50 mV per output with the source at 0.375 V differential, which needs a switch under about 800 ohm. The clamp devices are 100 um nmos and 200 um pmos, with the pmos well switched to vref while held and to vdda while running, and their capacitance is part of the stage-2 load in every bench.
     - ``clamp``, 1 us after a power-down entry from running (own rows clamp_p and clamp_n at every corner, -44.3 and +36.1 mV at ss, 1.71 V, -40 C with res and cap low)
   * - SR3
     - Most rows that bind the extracted core are gated only on the schematic, because a configuration of kind analog holding just the differential margin lets a release through with a CM margin missed on the layout.
     - medium
     - The core's layout key in signoff/cuediffdriver.toml makes every bench there simulate the extracted core, so every row of that configuration, both CM overshoot rows among them, is judged on the extraction at all six corners (LR5). signoff/core.toml holds the core's DRC, LVS and extraction and the locked row core_pm_dm.
     - ``make signoff`` (SIGNOFF PASS for core, every binding row of cuediffdriver met on the extracted core)
   * - LR1
     - The input pair sat at the edge of saturation (Vds 117 mV against Vdsat 90 mV at tt), so its channel noise was high and noise read 14.3 nV/rtHz at tt and 17.66 at ff, 1.89 V, 85 C with res high.
     - high
     - vbcn comes from a diode whose source is the tail node, so the pair keeps Vds at least Vdsat + 0.11 V at every corner. The pair is w=288 l=1.2 and the tail 300 uA. Five recorded attempts are in doc/notes (pair saturation and noise).
     - ``closedloop`` (prints pair_vds_p and pair_vds_n from nets, 0.167 V at slow_cold, Vdsat 0.058 V from a ``--schematic`` run), ``noise`` (row noise 13.85 nV/rtHz at slow_hot, 23% margin; noise_typical met at 11.92 nV/rtHz)
   * - LR2
     - The clamp pmos well at vref forward-biased the drain junctions, so the outputs drove current into vref and stopped near 1.63 V.
     - high
     - Each clamp pmos sits in its own well (cwell), switched to vref by a T-gate while held and to vdda by a pmos while running.
     - ``swing`` (own rows swing_vref_current, at most 0.053 uA, and swing_output, at least 2.73 Vpp, at every corner)
   * - LR3
     - Slew at slow_cold followed the slow-corner bandwidth with 12% margin, while the differential margin of 74 to 86 degrees was spent on nothing, and extraction was to lower both.
     - medium
     - Higher crossover from the larger pair and tail, Rz moved to put its zero near the crossover, boost tails at 30 uA after extraction.
     - ``closedloop`` and ``slew`` at every corner on the extracted core (bandwidth 49.6 MHz and slew 128.4 V/us at the worst corners, margins of 148% and 28%), ``loopgain`` (pm_dm 60.8 deg at the worst corner)
   * - LR4
     - Clamp release kicked the outputs the wrong way by several hundred millivolts.
     - low
     - The output devices are released by a fast inverter and the clamp gates 10 to 20 ns later through a slow pull-down, with the clamp at full width.
     - ``wakeup`` (prints kick_mv, 55 mV at tt, 153 mV at slow_cold and 262 mV at fast_hot, against 330 mV at tt before)
   * - LR5
     - The pending reason for the core's analog configuration planned a duplicate of every bench.
     - medium
     - The core's layout key in cuediffdriver.toml, and core.toml holding only DRC, LVS, extraction and core_pm_dm.
     - ``make signoff``: core.toml ends SIGNOFF PASS with its layout fault caught, and every row of cuediffdriver.toml is judged on the extracted core. signoff's rows read "on the schematic" because bias and fbnet are not drawn, which its note says.
   * - LR6
     - DR7 and DR8 claimed coverage that the runs did not bear out.
     - low
     - DR7 and DR8 above are corrected from the runs.
     - This table
   * - LR7
     - A 1.5 V output step settled to 0.1% in 207 ns at slow_cold, with the error returning after 30 ns.
     - medium
     - The boost pull-down mirror is x10 with a 2.5 uA sink that empties its input, which removed the returning error, and the CM1 detector reads the stage-1 CM over 0.2 V.
     - ``settle`` (own row settle_time, at most 120 ns, 85.6 ns at slow_cold on the extracted core)
   * - PR1
     - A fault that patches a drawn block's schematic alone is simulated nowhere, or only breaks LVS.
     - high
     - The planted circuit fault in the core patches spice/stage1.spice and layout/stage1.py together, and its build remakes the GDS.
     - signoff's faults check: cm1_detector_sense, which patches the schematic and the drawing of stage 1 and rebuilds the GDS, is caught by the row gain (-1.03 dB at slow_hot). bias_resistor_long, the bias resistor at twice its length in the bias schematic, which is not drawn, is caught by the row slew_rise (53.8 V/us at slow_cold); the closed-loop bandwidth at slow_cold falls from 56.0 to 29.1 MHz in a ``signoff sim`` of the patched copy, which stays above the 20 MHz limit. The model bench of the same patched copy at slow_cold moves with it: the model's bandwidth 29.44 MHz against the transistors' 29.09 MHz (bw_error_pct 1.21), its rising slew 52.4 V/us and its bias start 197.7 ns.
   * - PR2
     - The sequencer's power-down current was not budgeted, and its latch clock gate still toggles in PD.
     - high
     - A static clock gate at the pin, kept through synthesis, and the routed netlist in the supply bench.
     - The and2b cell ``clock_gate`` in ``rtl/wake_sequencer.sv``, with pd on its inverting input and the clock tree built from its output. The command bench ``flow`` (flow/run.sh, rows flow_setup, flow_hold and flow_routing: setup slack 13.207 ns, hold slack 0.108 ns, 0 violations after detailed routing) and ``supply`` (row pd_current_logic, as in SR1).
   * - PR3
     - Device probes fail on the extracted core.
     - medium
     - Sign-off decks probe nets only, by the flattened names of the extraction, and Vdsat comes from a ``--schematic`` run recorded in doc/notes.
     - ``closedloop`` prints the pair's Vds from nets at every corner
   * - PR4
     - The switched well's transition was never exercised, and a lone pmos cannot pass 0.9 V at slow_cold.
     - medium
     - A T-gate drives the well to vref, and the clamp rows are read 1 us after a power-down entry from running.
     - ``clamp`` (prints well_err_p_mv and well_err_n_mv, within 0.01 mV; own rows clamp_p and clamp_n)
   * - PR5
     - LR4's fix leaned on a smaller clamp.
     - low
     - The clamp keeps its width (now wider, 100 and 200 um), and the staggered release reduces the kick.
     - ``wakeup`` (kick_mv) and ``clamp``
