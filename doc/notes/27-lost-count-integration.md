# Lost count of the routed sequencer in the supply bench

The supply bench runs the routed sequencer at transistor level on the kit's standard-cell SPICE, with the 50 MHz clock running, and reads the clock periods from bias_ok to the clamp release and to READY. At slow_cold the count stepped from 65 to 67, so READY came 31 periods after the clamp release where the counter needs 32 (note 26). The cause is the integration, not the logic. Figures of the supply bench are from the extracted core with bias and fbnet on their schematics. The development decks of the sequencer alone contain the routed logic only.

## Cause

With gear at the default reltol of 1e-3 and `tran 2n 8u`, the time step before a clock edge had grown to 2 ns, the largest that `tran 2n` allows, and the step across the edge of a leaf clock net was 0.3 to 0.4 ns, longer than the edge itself. A flop's master latch could then settle in the wrong state within that one step. In a development copy of the slow_cold supply run with the count and the nodes of the count[0] flop saved, the steps at the clock edge of 1985 ns went from 1985.000 to 1985.161 and 1985.483 ns. In the second step the master latch of count[0] (nodes a_543_47# and a_761_289#) flipped from 1.71 V to 0.04 V and from 0 to 1.65 V, although its D input (count_next[0]) had been low for the whole period. The slave passed the 1, count[0] stayed high and the count went from 65 to 67.

The logic alone fails the same way at other edges. With the bench's settings and 100 ps clock edges, count[5] and ready, both on the leaf net clknet_1_0, took a 1 with their D inputs low at the edge of 965 ns, so the count jumped from 16 to 49 and READY rose one period before the clamp release. A real race is ruled out for these reasons: the failing flop and edge change from deck to deck, D is stable for the whole period before each failing edge, OpenSTA gives 13.2 ns of setup slack at the slow view, and every run with a tighter tolerance counts correctly.

The kit's cell netlists carry no junction areas and no wiring, so the charge on a flop's internal node is a few fC. ngspice bounds the truncation error of each charge by reltol times the larger of the charge and chgtol (1e-14 C by default), so these nodes are held to a tolerance several times looser than their own charge would give, and the step through a clock edge is set by the rest of the circuit. A tenfold smaller reltol tightens that bound tenfold.

## Runs

Each development deck of the sequencer alone is plain ngspice at slow_cold, with the kit's ss models, 1.71 V and -40 C as signoff writes them for the supply bench and the routed netlist build/seq/wake_sequencer_sc.spice, which carries the kit's cells. The clock has a 100 ohm source, pd falls at 0.5 us and bias_ok rises at 604.3 ns. The count bits were saved and read just before every rising clock edge. "Step across edge" is the longest time step during which the leaf clock net clknet_1_1 crossed between 0.2 and 1.5 V.

| Circuit | Clock edges | Settings | Count | hold_to_ready_cycles | Step across edge | Run time |
|---|---|---|---|---|---|---|
| Logic alone | 1 ns | gear, bench's tolerances | correct | 31.985 | 400 ps | 19 s |
| Logic alone | 100 ps | gear, bench's tolerances | 16 to 49 at 965 ns | -1.00 | 326 ps | 34 s |
| Logic alone | 1 ns | gear, reltol 1e-4, maximum step 20 ps | correct | 32.004 | 20 ps | 387 s |
| Logic alone | 100 ps | gear, reltol 1e-4, maximum step 20 ps | correct | 32.004 | 20 ps | 480 s |
| Logic alone | 100 ps | gear, reltol 1e-4 | correct | 32.004 | 23 ps | 109 s |
| Logic alone | 100 ps | gear, trtol 1 | correct | 32.005 | 25 ps | 78 s |
| Logic alone | 100 ps | gear, chgtol 1e-16 | correct | 32.004 | 13 ps | 159 s |
| Logic alone | 100 ps | gear, maximum step 100 ps | correct | 32.005 | 100 ps | 93 s |
| Supply bench, development copy | 100 ps | gear, bench's tolerances | 65 to 67 at 1985 ns | 30.994 | 326 ps | 380 s |
| Supply bench, development copy | 100 ps | gear, reltol 1e-4 | correct | 31.993 | 23 ps | 711 s |
| Supply bench, development copy | 100 ps | gear, trtol 1 | correct | 31.993 | 25 ps | 572 s |

The logic alone with 1 ns edges and the bench's tolerances counted correctly although its steps were as long as in the failing runs, so a correct count at one corner does not show that the integration is sound. The supply bench itself (`signoff sim signoff/cuediffdriver.toml supply --corner slow_cold`) gave clamp_cycles = 41.354 and ready_cycles = 72.348 in 333 s before the change, with READY 30.99 periods after the clamp release. A copy of the slow_cold_passives_low supply run with the old tolerance lost a count as well, with ready_cycles = 73.025 and READY 30.99 periods after the clamp release (281 s), which the rows of that time passed too. A maximum step of 20 ps was not tried on the supply bench, because its 8 us would need at least 400,000 time points, against 31,081 with reltol 1e-4 alone.

## Fix

The supply bench integrates with reltol 1e-4 on top of gear, which shortens the step across every clock edge to about 25 ps and removes the lost count. The bench also prints hold_to_ready_cycles, the clock periods from the clamp release to READY. Both edges are clocked by the same counter, so the figure carries no share of a period for the asynchronous bias_ok and must be READY_CYCLES - HOLD_CYCLES, 32 periods. The project's row supply_hold_to_ready holds it to 31.5 to 32.5 periods at every corner, so one lost count fails.

The supply bench with the new tolerance (`signoff sim signoff/cuediffdriver.toml supply --corner C`, two corners at a time on an eight-core machine shared with other runs) gave these figures.

| Corner | clamp_cycles | ready_cycles | hold_to_ready_cycles | Run time |
|---|---|---|---|---|
| tt | 41.178 | 73.169 | 31.991 | 457 s |
| slow_cold | 41.355 | 73.348 | 31.993 | 511 s |
| slow_hot | 41.297 | 73.285 | 31.988 | 516 s |
| fast_hot | 41.373 | 73.365 | 31.992 | 495 s |
| slow_cold_passives_low | 42.021 | 74.015 | 31.993 | 534 s |
| fast_hot_passives_high | 41.872 | 73.864 | 31.992 | 450 s |

The power-down figures at the nanoampere level depend on the integration. At slow_cold, ipd_ua went from 0.0038 to 0.0017 uA and ipd_logic_ua from 0.0011 to -0.0010 uA with the new tolerance. The logic's leakage from an operating point is 0.00053 uA there (note 26), so both transient readings are within about 0.002 uA of it, the error of averaging the clock's charge through the clock gate. That is under 1% of the logic's 0.3 uA budget.
