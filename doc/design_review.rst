Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who received only the specification, the plan, the locked limits and the kit notes. They worked by arithmetic and by reading the installed SKY130 model files and ran no simulation. A second review of the revised plan added the cases SR1 to SR3. A review of the first whole circuit, with sign-off runs and development decks on the schematic, added LR1 to LR7, and a review of the plan revised after it added PR1 to PR5. A review of the signed-off circuit, with CI rerun on two clean clones and its own measurements on the extracted core, added VR1 to VR6, and a review by arithmetic of the plan for the second gain setting added GR1 to GR5, which the second gain setting now answers. A review of the repairs, with CI rerun on a clean clone and the output CM loop and the crossings read, added RR1 to RR8. Runs of the full-scale wake-up under mismatch added MR1, and runs at rest under mismatch MR2. Every case below was accepted. No limit of the specification was eased.

The "Covered by" column names the bench or run of this project that shows each case, with the figures that it prints. Bench names refer to ``tb/NAME.spice`` or, for the commands model, sequencer and flow, to the scripts named, run by ``signoff run signoff/cuediffdriver.toml`` at every corner of that configuration, five since VR1 (the commands sequencer and flow once). The figures quoted in that column are from the extracted layout of the core, with bias and fbnet on their schematics, unless they say schematic. Those of the DR, SR, LR, PR and VR cases come from the ``make signoff`` run of 2026-12-25, before the output CM loop was redesigned, and those of RR1 to RR5 and RR8 from the ``make signoff`` run of 2026-12-26 before the second gain setting was built. Those of the GR cases, RR6 and RR7 come from ``signoff sim signoff/cuediffdriver.toml`` of every bench at the five corners on 2026-12-26 (build/figures), on the circuit with both gain settings, and from ``make crossings`` of the same day where they name it. Those of MR1 and MR2 come from ``signoff sim`` of the benches that they name, with 30 samples, on the circuit before each fix (2026-12-26 and 2026-12-27).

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
     - ``slew`` (rows slew_rise, slew_fall at every corner, 127.4 V/us at slow_cold)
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
     - ``function`` at every corner (row function, 5.931 dB at the lowest), ``swing`` at every corner (own row swing_output, 2.81 Vpp at slow_hot), and every bench at the ff, 1.71 V, 85 C crossing (``make crossings``, results in doc/crossings.md). ``thd`` binds at tt only, as a stretch row (-73.5 dBc), and was run at the crossings (-71.7 dBc at ff, 1.71 V, 85 C).
   * - DR8
     - The noise budget left out the pmos loads, which at gm_p near gm1 multiply the pair noise by 1.4.
     - medium
     - Noise counted from the pair and the loads together. The first cut's claim that 1/f stays below thermal at 1 MHz did not hold for the pair (LR1). The pair is now w=288 l=1.2, saturated, and its 1/f noise is below its thermal noise at 1 MHz.
     - ``noise`` (rows noise, noise_typical, printed resistor_share_pct, 33.8% at tt). A ``.noise`` breakdown at tt on the schematic gives the pair 35.2% thermal and 20.6% 1/f of the output noise power, and the loads about 9%.
   * - DR9
     - DC loop gain counted pmos gm that a coupling capacitor removes, which left 1.6 to 3.2 dB over the limit.
     - medium
     - DC-coupled stage 2 (DR2), so both output devices have gain at DC.
     - ``loopgain`` (row loop_gain at every corner, 74.4 dB at fast_hot)
   * - DR10
     - A model with two open-loop poles and beta of 1/3 reads the closed-loop bandwidth 6 to 20% low, because it leaves out the summing-node pole.
     - medium
     - The model closes its loop through beta(s) with the input capacitance from an AC run at the same corner.
     - ``model`` (model/characterise.py, row model_bandwidth): the model closes its loop through the summing node with Cin and Gin from an AC run of the core input at each corner and reads the transistors' closed-loop bandwidth -1.58 to 1.36% over the five corners. Without Gin it read 13.25% high at fast_hot once the stage-2 change of VR6 raised the bandwidth there to 135.8 MHz. Cin is 2.15 pF per side on the extracted core at tt, not the 0.4 to 0.7 pF of this case, which puts the summing-node pole near 111 MHz; the same open loop closed without it gives 46.7 MHz against 75.9 MHz, 38% low (development decks, the design note "Real-number model against the extracted core").
   * - DR11
     - CI time was underestimated.
     - low
     - The estimate was corrected. A whole ``make signoff`` on the extracted core at five corners, with the planted faults, took 21 minutes on eight cores here.
     - The time of each CI run, printed at the end of ``.ci/run``.
   * - SR1
     - The power-down current leaves out the clocked sequencer. With the 50 MHz clock running in PD, eight or more flops and their clock buffers draw several microamps, while the RTL in the bench draws nothing.
     - medium
     - The sequencer stops its clock at the root in PD with one static gate (clk and not pd). Its routed netlist is simulated at transistor level in the supply bench, with the clock toggling through PD, and its current is part of ipd_ua.
     - ``supply`` with the routed netlist at transistor level: the project's row pd_current_logic holds ipd_logic_ua to 0.3 uA at every corner (0.009 uA at fast_hot), and the row pd_current reads 0.527 uA there with the logic included. The rows supply_clamp_count and supply_ready_count hold the periods from bias_ok to the clamp release and to READY within the RTL's count and one period for the asynchronous bias_ok (41.18 to 42.02 and 73.17 to 74.01), and supply_hold_to_ready holds READY to 32 periods after the clamp release (VR2).
   * - SR2
     - A clamp that barely works, or never closes, passes every row. With 0.375 V differential at the source, a 60 kohm switch leaves each output 0.18 V from vref.
     - medium
     - A clamp tolerance of 50 mV per output with the source at 0.375 V differential, which needs a switch under about 800 ohm. The clamp devices are 100 um nmos and 200 um pmos, with the pmos well switched to vref while held and to vdda while running, and their capacitance is part of the stage-2 load in every bench.
     - ``clamp``, 1 us after a power-down entry from running (own rows clamp_p and clamp_n at every corner, -44.3 and +36.1 mV at ss, 1.71 V, -40 C with res and cap low)
   * - SR3
     - Most rows that bind the extracted core are gated only on the schematic, because a configuration of kind analog holding just the differential margin lets a release through with a CM margin missed on the layout.
     - medium
     - The core's layout key in signoff/cuediffdriver.toml makes every bench there simulate the extracted core, so every row of that configuration, both CM overshoot rows among them, is judged on the extraction at all five corners (LR5). signoff/core.toml holds the core's DRC, LVS and extraction and the locked row core_pm_dm.
     - ``make signoff`` (SIGNOFF PASS for core, every binding row of cuediffdriver met on the extracted core)
   * - LR1
     - The input pair sat at the edge of saturation (Vds 117 mV against Vdsat 90 mV at tt), so its channel noise was high and noise read 14.3 nV/rtHz at tt and 17.66 at ff, 1.89 V, 85 C with res high.
     - high
     - vbcn comes from a diode whose source is the tail node, so the pair keeps Vds at least Vdsat + 0.11 V at every corner. The pair is w=288 l=1.2 and the tail 300 uA. Five recorded attempts are in doc/notes (pair saturation and noise).
     - ``closedloop`` (prints pair_vds_p and pair_vds_n from nets, 0.167 V at slow_cold, Vdsat 0.058 V from a ``--schematic`` run), ``noise`` (row noise 13.85 nV/rtHz at slow_hot, 23% margin; noise_typical met at 11.91 nV/rtHz)
   * - LR2
     - The clamp pmos well at vref forward-biased the drain junctions, so the outputs drove current into vref and stopped near 1.63 V.
     - high
     - Each clamp pmos sits in its own well (cwell), switched to vref by a T-gate while held and to vdda by a pmos while running.
     - ``swing`` (own rows swing_vref_current, at most 0.050 uA, and swing_output, at least 2.81 Vpp, at every corner)
   * - LR3
     - Slew at slow_cold followed the slow-corner bandwidth with 12% margin, while the differential margin of 74 to 86 degrees was spent on nothing, and extraction was to lower both.
     - medium
     - Higher crossover from the larger pair and tail, Rz moved to put its zero near the crossover, boost tails at 30 uA after extraction.
     - ``closedloop`` and ``slew`` at every corner on the extracted core (bandwidth 50.9 MHz and slew 127.4 V/us at the worst corners, margins of 154% and 27%), ``loopgain`` (pm_dm 70.2 deg at the worst corner, after GR2)
   * - LR4
     - Clamp release kicked the outputs the wrong way by several hundred millivolts.
     - low
     - The output devices are released by a fast inverter and the clamp gates 10 to 20 ns later through a slow pull-down, with the clamp at full width.
     - ``wakeup`` (prints kick_mv, 54 mV at tt, 149 mV at slow_cold and 200 mV at fast_hot, against 330 mV at tt before)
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
     - ``settle`` (own row settle_time, at most 60 ns since VR5, 32.1 ns at slow_cold and 37.9 ns at slow_hot on the extracted core)
   * - PR1
     - A fault that patches a drawn block's schematic alone is simulated nowhere, or only breaks LVS.
     - high
     - The planted circuit fault in the core patches spice/stage1.spice and layout/stage1.py together, and its build remakes the GDS.
     - signoff's faults check: cm1_detector_sense, which patches the schematic and the drawing of stage 1 and rebuilds the GDS, is caught by the row gain (-0.94 dB at fast_hot). bias_resistor_long, the bias resistor at twice its length in the bias schematic, which is not drawn, is caught by the row slew_rise (56.3 V/us at slow_cold); the closed-loop bandwidth at slow_cold falls from 53.6 to 24.7 MHz in a ``signoff sim`` of the patched copy, which stays above the 20 MHz limit. The model bench of the same patched copy at slow_cold moves with it: the model's bandwidth 24.51 MHz against the transistors' 24.67 MHz (bw_error_pct -0.64), its rising slew 56.2 V/us and its bias start 197.7 ns.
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
   * - VR1
     - Six sign-off corners, where five are the most that this project runs. fast_hot_passives_high kept 46% of the limit or more on every row that was worst there, while slow_cold_passives_low was worst for the differential margin, the lowest gain, the CM2 overshoot and the clamp.
     - medium
     - signoff/cuediffdriver.toml has five corners: the specification's four and slow_cold_passives_low. fast_hot_passives_high is a crossing of signoff/crossings/cuediffdriver.toml, run by ``make crossings`` with fast_cold and fast_hot_low_supply.
     - ``make signoff`` at the five corners (every row met, the worst figures in the README), and ``make crossings`` at the three crossings, recorded with its failures in doc/crossings.md: at fast_hot_passives_high every row but two is met (bandwidth 47.2 MHz, pm_dm 88.1 deg, settle_time 45.1 ns), while cm_error (96.1 mV at 3 sigma) and psrr (55.91 dB in the worst of 30 samples) are missed there, with psrr also 59.93 dB in one sample at fast_cold. Those mismatch rows run at tt only in the sign-off configuration, so while this was a sign-off corner they were never run there; the same run with stage 2 as it was before VR6 missed both as well (45.1 mV, 57.34 dB). They stand in signoff/pending (the design note "CM2 injection range under mismatch at ff, 85 C, resistors high").
   * - VR2
     - A development deck of the slow_cold supply run showed the routed sequencer at transistor level stepping its count from 65 to 67, which the windows of supply_clamp_count and supply_ready_count admit.
     - medium
     - The cause was the integration of the flops' internal nodes, not the logic: with gear at reltol 1e-3 one time step spanned a leaf clock edge, and a master latch settled wrong within it, at edges that changed from deck to deck while D was stable and OpenSTA gave 13.2 ns of setup slack (the design note "Lost count of the routed sequencer in the supply bench"). The supply bench integrates with reltol 1e-4, under which every count was correct, and prints hold_to_ready_cycles. The pending row supply_logic_count is gone.
     - ``supply``: own row supply_hold_to_ready, READY minus the clamp release within 31.5 to 32.5 periods at every corner (31.988 to 31.993), beside supply_clamp_count (41.18 to 42.02) and supply_ready_count (73.17 to 74.01).
   * - VR3
     - tb/lib/overshoot.ctl called its input overshoot_applied optional, but ``length()`` of an undefined vector is an ngspice error, so a deck that left it out failed.
     - low
     - overshoot_applied is a variable (``set overshoot_applied = 20m``), tested with ``$?overshoot_applied``, which needs no vector, and it holds for one use of the fragment only. The fragment's comment says so.
     - tests/test_overshoot.py: test_applied_step_is_optional runs a deck without it (15% overshoot, no ngspice error) and test_applied_step_holds_for_one_use_only runs the fragment with it and then without it in one deck (tests/cases/overshoot_optional.spice).
   * - VR4
     - layout/cmfb2.py and layout/stage2.py each carried a channel of met3 tracks reached by met2 risers with a collision check.
     - low
     - One class, Channel in layout/devices.py, serves both.
     - ``make signoff``: core.toml's DRC (KLayout deck and Magic), LVS and extraction clean on the core drawn with it, and every row of cuediffdriver.toml on that extraction.
   * - VR5
     - A 1.5 V step settled to 0.1% in 85.6 ns at slow_cold on the extraction, where one pole at the closed-loop bandwidth takes about 22 ns.
     - medium
     - The slew boost pushed x20 into the rising stage-1 output and pulled x10 from the falling one, and its net charge raised the stage-1 common mode by 92 mV, which CM1 brought back in about 25 ns while the class-AB stage 2 turned it into a differential error. The copy to the pull mirror is x1.75 (xsbc w=3.5), so push and pull about match (the design note "Stage-1 common mode kicked by the slew boost"). The stage-2 change of VR6 lowered the figures further. The own row settle_time is tightened from 120 to 60 ns.
     - ``settle`` at every corner: own row settle_time, 20.3 to 37.9 ns (37.9 ns at slow_hot, 32.1 ns at slow_cold).
   * - VR6
     - At 1 MHz and 2.4 Vpp differential the extracted core gave THD of -53.9 dBc at tt.
     - low
     - No device leaves saturation at 2.4 Vpp at tt. The distortion followed the headroom of the stage-2 output nmos of the low side, which sinks 475 uA at the peak, 155 uA of it the class-A CM2 injection (the design note "Linearity at 2.4 Vpp", with the development decks that show it). Each half of stage 2 had six output nmos units and four output pmos units (x4 of the mirror input, less class-A injection in the output current); since RR1 it has six of each.
     - ``thd`` at tt prints thd_2v4_dbc, -60.35 dBc (no row), and the stretch row thd reads -73.46 dBc. Power at tt 1.863 mW against 2 mW (row power).
   * - GR1
     - With beta at 1/5 the 12 dB bandwidth would be about half the 6 dB one, 24 to 30 MHz by the fitted loops, and a 1.5 V step would rise at 99 to 108 V/us, at its 100 V/us limit.
     - high
     - One of the three equal MIM units of each Miller capacitor is switched out at 12 dB by an nmos in an isolated p-well, which is on at 6 dB, and a small t-gate ties the free plate to the output (the design note "Miller capacitor split for 12 dB"). With the full capacitor the 12 dB slew read 79.6 V/us and the bandwidth 29.6 MHz at slow_cold (that note's runs s0 and t0).
     - ``closedloop`` and ``slew`` at every corner: own rows bandwidth_x4 at least 55.2 MHz (slow_hot), slew_rise_x4 and slew_fall_x4 at least 108.2 V/us (slow_cold), settle_time_x4 at most 39.7 ns (slow_cold); ``make crossings`` at fast_hot_passives_high in doc/crossings.md.
   * - GR2
     - A tap selection on the summing nodes will take several degrees of the 6 dB margin through its resistance and every capacitance it adds, and pm_dm read 60.8 deg at slow_cold_passives_low, 5.8 deg above its limit.
     - high
     - Margin won in the core before the selection (the design note "Differential phase margin ahead of the tap selection"). The selection is an nfet_01v8 of 200 um at T2 and of 80 um at T4 per side in one isolated p-well tied to the summing node, each gate driven through 100 kohm so that its capacitance is bootstrapped near the crossover; the first cut with its gates on the select inverters cost 7.4 deg at slow_cold_passives_low (the design note "Phase cost of the tap selection"). The plan's other way, a pair per tap, was not built, because the switch meets the budget and a pair would change stage 1 and its drawing. fbnet carries the p-well junction as its capacitance at 0.9 V, 125.7 fF per side, because the kit's diode aborts ngspice transients under the models that signoff loads (the design note "Transients aborted by the p-well junction model").
     - ``loopgain`` at every corner: pm_dm 61.70 deg at slow_cold_passives_low and 67.02 to 75.76 deg at the other corners. Against a copy of the project whose T2 taps are tied to the summing nodes with no switch and no well (loopgain at the five corners, development folder), the selection costs 1.08 deg at tt, 1.86 at slow_cold, 1.59 at slow_hot, 0.96 at fast_hot and 1.95 at slow_cold_passives_low. core.toml's locked row core_pm_dm: met at its four corners.
   * - GR3
     - The 550 ohm point of the landed Rin sat inside a shunt and saw 880 ohm, so the 12 dB summing-node pole and a model built on 600 and 2400 ohm would be wrong.
     - medium
     - fbnet is one string per side of 100 ohm units from the pin to the opposite output, with T4 at 5.5 units and T2 at 9.5 units from the pin, each a series node. The model bench takes each tap's Rin, Rf and the selection's series resistance from an AC run of the network at each corner (558.0 ohm, 2435.1 ohm and 41.5 ohm at T4 at tt).
     - ``closedloop``: own row gain_x4, 11.92 to 12.15 dB; ``model``: own row model_bandwidth_x4, -2.41 to -1.02% at the five corners.
   * - GR4
     - A wake-up at 12 dB was not measured, and READY might rise before the slower 12 dB loop settles.
     - medium
     - The wakeup_x4 bench wakes the circuit with gsel high and 0.1875 V differential at the source, so the output reaches 0.75 V differential as at 6 dB. With the crossover restored (GR1) the 12 dB wake-up settles as fast as the 6 dB one, so READY_CYCLES_X4 stays at READY_CYCLES (72).
     - ``wakeup_x4`` at every corner: own rows wakeup_x4, 1.525 to 1.605 us, and ready_after_settle_x4, at least 338.7 ns (slow_cold).
   * - GR5
     - The noise allowance for the selection exceeded the headroom of noise_typical (11.915 nV/rtHz against 12).
     - low
     - The 6 dB switch is 16 ohm at tt, and its gate resistors are 100 kohm, whose noise reaches the summing node through the gate capacitance only. The noise bench prints the selection's share of the output noise power.
     - ``noise`` at tt: stretch row noise_typical 11.98 nV/rtHz, the selection's share 0.75% of the output noise power (about 0.05 nV/rtHz); own row noise_x4, 9.51 nV/rtHz at tt and at most 11.13 nV/rtHz (slow_hot).
   * - RR1
     - At ff, 1.89 V, 85 C with res and cap high the CM2 injection, which could only source, carried about 15 uA per side over a sine and samples whose pmos copy was stronger shut it off: cm_error -58.8 and 96.1 mV at 3 sigma against 30 mV.
     - high
     - Stage 2 has six output pmos units against six output nmos units, all at l=0.3, so the correction holds no share of the bias current and a stage-1 CM offset cancels in it. cmfb2 steers a bounded current from cm2i: xsa feeds an injection mirror into both outputs and xsa2 draws from a sink drive, both through one limiter, so the correction runs from a sink to an injection, each with its end. The error amplifier and its compensation still close CM2 on its own (the design note "CM2 correction with range both ways"). The bounded correction let the amplifier latch with both outputs low, which a rescue on the two stage-1 outputs frees (the design note "Output CM latch with a bounded correction").
     - ``cm2range`` at every corner: own row cm2_range, 41.84 to 47.18% of the span (middle half is 25%); ``offset``: row cm_error -9.31 and 5.81 mV at tt; ``make crossings`` of 2026-12-26 with 30 samples at each crossing: cm_error within -10.1 and 8.0 mV at 3 sigma (doc/crossings.md).
   * - RR2
     - psrr read 55.91 dB in the worst of 30 samples at ff, 85 C, res high and 59.93 dB in one sample at ff, -40 C, and the worst samples were not those with the largest CM error.
     - medium
     - Traced with development decks that give each block its own supply (the design note "Supply rejection under mismatch at the ff crossings"): every miss was a sample whose injection was off, so the output CM followed the supply at -8.5 to -11.8 dB per volt through the stage-2 pmos, and fbnet's resistor mismatch turned that into differential output. A CM2 with range both ways removes the first cause. A wider fbnet unit was tried and is not kept, for the phase margin that the tap selection needs.
     - ``psrr``: own row psrr at tt, 74.24 dB in the worst of 30 samples; ``make crossings`` of 2026-12-26 with 30 samples at each crossing: psrr at least 72.8 dB in all 90 samples, supply_cm_db -35.2 dB at worst (doc/crossings.md).
   * - RR3
     - The CM2 range was judged on a sine average, while the correction moves with the output level, and the mismatch samples ran at rest only.
     - medium
     - The cm2range bench opens the CM2 loop at cm2o and cm2i, holds both outputs where the closed loop left them, forces cm2i to each end of the error amplifier's swing and reads the change of each output's current, at rest and at 0.75 V DC differential output either way. tb/lib/range.ctl turns the two ends into margins and a share of the span, with its own tests (tests/test_range.py).
     - ``cm2range`` at every corner: cm2_range 41.84% at slow_cold (at rest 33.1 uA to the sink end and 46.0 uA to the injection end per side), and own row cm2_range_mismatch, 23.23% in the worst of 30 samples at tt.
   * - RR4
     - A sink adds supply current one for one, and the 2 mW row at tt left room for 38 uA per side.
     - medium
     - The pmos copy carries the output current that the injection used to, so the correction stands near zero at rest. The sink drive costs two vbp units and the limiter at most 2.5 vbn units, and the rescue draws nothing in normal operation.
     - ``supply``: row power, 1.845 mW at tt (1.863 mW before); ``thd`` at tt: thd_2v4_dbc -65.73 dBc (-60.35 before), stretch row thd -77.94 dBc.
   * - RR5
     - PD pulled cm2o and cm2i to vdda, which would turn a sink sharing that node fully on, and a sink driven from the error amplifier's own node would sit inside the loop break.
     - high
     - The sinks are driven from cm2i through xsa2, after the loop break, so the loopgain bench's CM2 probe measures the loop with them. In power-down cm2i still goes to vdda, xpdss opens the xsa2 branch, the sink drive is pulled to vssa and the injection mirror's gate to vdda. cm2i at vssa was tried and let the error amplifier's pair conduct 70 uA into cm2o (the design note "Power-down leak through the CM2 steering"). A resistor shares the sink drive with its diode, so that the sink path's gain fades with its pole near its turn-on (the design note "CM2 phase margin at the sink's turn-on").
     - ``supply``: row pd_current, 0.376 uA at fast_hot; ``clamp``: own rows clamp_p and clamp_n, -44.31 and 36.06 mV at slow_cold_passives_low; ``loopgain``: pm_cm2 at least 70.62 deg and ``cmstep``: cm2_overshoot at most 6.36%, both at slow_cold_passives_low. The planted fault cm2_sink_resistor_to_vdda (tests/faults) ties that resistor to vdda, and cm2_range then fails at every corner; a fault with xsa2's gate on cm2o, inside the loop break, moved cm2_range to 24.9% at tt only and was not kept as a planted fault.
   * - RR6
     - A model that switches only beta0 and the summing-node resistance would keep the 6 dB open loop at 12 dB, where part of Cc is switched out, and read the 12 dB bandwidth about 40% low.
     - high
     - The model bench fits A(s), Cin, Gin and the slew limits with the gain held at each setting, and the model's gain input switches them together with beta0 and Rsum of the selected tap (the design note "Model bench at two gains, and a transient that ended without an error").
     - ``model`` at every corner: model_bandwidth -4.94 to -1.92% and own row model_bandwidth_x4 -2.41 to -1.02%; ``sequencer``: failures 0 with gain changes while running, during the hold, in PD and as pulses shorter than a period.
   * - RR7
     - The fifth corner could not be chosen before the tap selection's cost was known.
     - medium
     - With the selection built, slow_cold_passives_low stays the fifth sign-off corner at both gains. The locked row with the least margin is pm_dm, and that corner is its worst at both gains (61.70 deg at 6 dB, 59.83 deg at 12 dB, against 64.08 and 63.65 deg at the worst crossing), as it is for the clamp and the lowest gain. The crossings are worse on four locked rows, each far from its limit: bandwidth 72.6 MHz and bias_startup 15.8 uA at fast_hot_passives_high, pm_cm2 69.3 deg at fast_cold and pd_current 0.42 uA at fast_hot_passives_high, the last equal to fast_hot (doc/crossings.md). The other crossings run in ``make crossings`` with 30 samples for the mismatch rows, at both gains.
     - signoff/cuediffdriver.toml; ``make crossings`` and doc/crossings.md.
   * - RR8
     - doc/crossings.md called the project's own psrr row binding.
     - low
     - doc/crossings.md names each row as the specification's or the project's own.
     - doc/crossings.md.
   * - MR1
     - Under mismatch, wake-ups with 0.375 V held locked wrong, and full-scale gain fell to 1.86 dB at slow_cold.
     - high
     - Floor followers on the stage-1 outputs (design note "Full-scale lock and gain shortfall under mismatch").
     - ``wakefull_pos`` and ``wakefull_neg``, 30 samples.
   * - MR2
     - At rest, mismatch moved the stage-1 output CM 60 mV at one sigma and starved stage 2: 14 of 150 samples below 55 degrees.
     - high
     - Loads steered 112.5 of 152.5 uA per side.
     - ``restloop``, ``reststep``, ``restsine``.
