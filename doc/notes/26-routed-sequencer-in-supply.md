# Routed sequencer in the supply bench

The supply bench runs the sequencer as its routed netlist on the kit's standard-cell SPICE (build/seq/wake_sequencer_sc.spice, written by flow/netlist_spice.py), so that its power-down current with the clock running is part of ipd_ua. Two things failed on the way. Both are from the extracted core with bias and fbnet on their schematics.

## Twenty minutes a corner

With the power-down tail of 20 us that the bench had with the RTL, `signoff sim signoff/cuediffdriver.toml supply --corner tt` took 21 minutes, against about 1.5 minutes with the RTL through d_cosim. The logic cells of that netlist added about 3,000 equations to the 2,500 of the rest, and every clock edge forces short time steps through all of them. Development decks of the same circuit, 3 us long on a loaded machine, took 146 s with pd held high (about 45 s a microsecond of power-down) and 259 s for a wake-up.

The tail is now 4 us: the current is averaged from 2 to 3 us after pd rises, as before, and the outputs are read at 2 us and 4 us into power-down. The reading at 20 us is no longer made. The clamp's own rows, clamp_p and clamp_n, judge the outputs 1 us after a power-down entry from running.

## Flops that pass data while the clock is high

Slower clock edges (1 ns in place of 100 ps) made a 3 us run 28% faster, but the full bench at tt then printed t_ready_us = 1.586 where 2.046 was expected. A development deck of the same run with the logic's nets saved showed bias_ok rising at 584 ns, the clamp falling 34 periods later and READY 50 periods later, against 41 and 73 in the RTL, while the gated clock rose every 20 ns. The edges went back to 100 ps, and the bench gained clamp_cycles and ready_cycles, the clock periods from bias_ok to the clamp release and to READY, held by the project's rows supply_clamp_count (40 to 43) and supply_ready_count (72 to 75) at every corner.

The second whole sign-off (`make signoff`, after the change of delay cells below) missed both rows at fast_hot_passives_high, 39.9 and 71.9 periods, one period short. A development deck of that run showed why. bias_ok rose 3 ns after a clock edge, and the first synchroniser flop went high 0.9 ns later and the second 3.3 ns after that, both with the clock still high. The leaf clock rang between 1.85 and 1.93 V in steps of about 1 ns, the trapezoidal integration's ringing, and the flops' latches followed their inputs. The same deck with `option method=gear` put the first flop's rise at the next clock edge (585.4 ns) and the second's one period later (605.5 ns), as the RTL does, in the same run time. Removing the deck's `set xtrtol=7` changed nothing (the same 1,082 time points). The supply bench now integrates with gear.

## Leaking delay cells at the slow corners

The first whole sign-off with the routed sequencer (`make signoff`) missed the project's row pd_current_logic at slow_hot, 1.24 uA against 0.3 uA, and read 0.107 uA at slow_cold, while fast_hot gave 0.012 uA. An operating point of the same deck at slow_hot with the clock stopped gave the same 1.24 uA, so nothing was switching, and the device currents put 0.62 uA in each of the two hold-repair cells, dlygate4sd3_1, on the reset release. The current runs through the cell's second inverter, whose 0.42/0.5 um hvt pmos leaks 0.62 uA with its gate at VPWR under the kit's ss models.

The flow now leaves out dlygate4sd3_1 and the clkdlybuf4s50 cells, which have the same 0.5 um hvt pmos, and hold repair uses clkdlybuf4s25 cells instead (flow/config.mk). An operating point of the new routed netlist alone in power-down gives 0.00058 uA at slow_hot, 0.00053 uA at slow_cold, 0.00066 uA at tt and 0.0065 uA at fast_hot (`signoff sim` of a scratch deck with pd high and the clock low).

## A skipped count at slow_cold, not resolved

With gear, the whole sign-off of the README's results table met every row, and the supply bench read 41.2 to 42.0 periods to the clamp release and 72.3 to 73.9 to READY. At slow_cold, READY came 31 periods after the clamp release where the counter needs 32, while the trapezoidal runs before had read 73.35 there. A development deck of that slow_cold run with the count saved showed the count stepping from 65 to 67 at 1985 ns, with bit 0 staying high. OpenSTA gives 13.2 ns of setup slack at the ss view of 1.60 V and -40 C, so a timing failure of the routed block is not expected, but the cause was not found in this work. The windows of supply_clamp_count and supply_ready_count allow one period for the asynchronous bias_ok and do not catch a single lost count, so the finding stands in signoff/pending as the project's own row supply_logic_count.

The cause, the integration of the flops' nodes, and the fix are given in note 27.
