Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who received only the specification, the plan, the locked limits and the kit notes. They worked by arithmetic and by reading the installed SKY130 model files and ran no simulation. A second review of the revised plan added the cases SR1 to SR3. Every case below was accepted, and the plan was fixed before design started. No limit of the specification was eased.

The "Covered by" column names the bench or run of this project that shows each case, with the figures that it prints. Bench names refer to ``tb/NAME.spice``, run by ``signoff run signoff/cuediffdriver.toml`` at every corner of that configuration. The figures quoted in that column are from the schematic, from the ``make signoff`` run of 2026-12-25 that the README reports.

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
     - A slew boost in stage 1 (two offset detector pairs with a dead zone, mirrored 20 times into the rising and the falling stage-1 output) adds current only beyond the linear range of the pair.
     - ``slew`` (rows slew_rise, slew_fall at every corner, printed overshoot)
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
     - ``supply`` (row pd_current, printed iref_pd_ua and the outputs at 2 us and 20 us of PD)
   * - DR5
     - An input pair at 1.1 mS and 125 uA needs over 5 uA/sq, which leaves the tail 0.04 to 0.1 V at slow_cold.
     - medium
     - Input pair w=144 l=0.9 at 0.8 uA/sq at tt (about 2 mS per side), Cc, crossover, slew and noise derived from that gm.
     - ``closedloop`` (prints tail_v at every corner, 0.17 V at slow_cold)
   * - DR6
     - A sequencer reset only by PD starts unknown at a power-up with PD low and cannot see a bias that fails to restart.
     - medium
     - The sequencer is reset while pd is high or bias_ok is low, asserted at once and released through two flops. bias_ok comes from the bias block.
     - ``startup`` (row bias_startup at -40 and 85 C), ``wakeup``, ``supply``. The sequencer's own bench and reset test are not built yet and are listed as pending.
   * - DR7
     - Saturation voltages peak at 85 C under a constant-gm bias, so the stage-2 pmos is in triode at the top of a full swing at slow_hot.
     - medium
     - Saturation headroom checked at slow_hot and at ff, 1.71 V, 85 C.
     - ``function`` and ``thd`` at every corner, and every bench at the ff, 1.71 V, 85 C crossing (``tools/crossings.py``, results in doc/crossings.md)
   * - DR8
     - The noise budget left out the pmos loads, which at gm_p near gm1 multiply the pair noise by 1.4.
     - medium
     - Loads at gm_p/gm_n of about 0.55, pair and loads with enough gate area for 1/f below thermal at 1 MHz.
     - ``noise`` (rows noise, noise_typical, printed resistor_share_pct and amplifier_share_pct)
   * - DR9
     - DC loop gain counted pmos gm that a coupling capacitor removes, which left 1.6 to 3.2 dB over the limit.
     - medium
     - DC-coupled stage 2 (DR2), so both output devices have gain at DC.
     - ``loopgain`` (row loop_gain at every corner, 54.6 dB at ff, 1.89 V, 85 C with res and cap high)
   * - DR10
     - A model with two open-loop poles and beta of 1/3 reads the closed-loop bandwidth 6 to 20% low, because it leaves out the summing-node pole.
     - medium
     - The model closes its loop through beta(s) with the input capacitance from an AC run at the same corner.
     - The model is not built yet and is listed as pending (row model_bandwidth).
   * - DR11
     - CI time was underestimated.
     - low
     - The estimate was corrected. A whole signoff run of the schematic at six corners takes about 100 s on eight cores here.
     - The time of each CI run, printed at the end of ``.ci/run``.
   * - SR1
     - The power-down current leaves out the clocked sequencer. With the 50 MHz clock running in PD, eight or more flops and their clock buffers draw several microamps, while the RTL in the bench draws nothing.
     - medium
     - The sequencer stops its clock at the root in PD with a latch-based glitch-free gate. Its synthesised power-down current, with the clock toggling at fast and 85 C, is to be added to the supply figure once the flow exists.
     - Clock gate in ``rtl/wake_sequencer.sv``. The synthesised current is not built yet and is listed as pending (flow).
   * - SR2
     - A clamp that barely works, or never closes, passes every row. With 0.375 V differential at the source, a 60 kohm switch leaves each output 0.18 V from vref.
     - medium
     - A clamp tolerance of 50 mV per output with the source at 0.375 V differential, which needs a switch under about 800 ohm. The clamp devices are 80 um nmos and 160 um pmos, with the pmos well switched to vref while held and to vdda while running, and their capacitance is part of the stage-2 load in every bench.
     - ``clamp``, 1 us after a power-down entry from running (own rows clamp_p and clamp_n at every corner, -44 and +41 mV at ss, 1.71 V, -40 C with res and cap low)
   * - SR3
     - Most rows that bind the extracted core are gated only on the schematic, because a configuration of kind analog holding just the differential margin lets a release through with a CM margin missed on the layout.
     - medium
     - signoff/core.toml will hold every row that the specification binds on the extracted core, at all four corners, and both CM overshoot rows.
     - Not built yet, listed as pending (core_analog_config).
