# Gain-change scenarios of the sequencer bench tied to the count settings

The sequencer's testbench (tb/sequencer/sequencer_tb.sv) drives the RTL around the model through gain changes and expects READY to rise exactly once for each wake-up and each gain change. Every figure here is from Icarus runs of tb/sequencer/run.sh around the model with its typical defaults, the 12 dB set being the estimates that stand until the model bench fits them, each on a copy of the RTL with one parameter changed.

## Cause

Two kinds of scenario assumed the default counts. The double gain change set gsel back GAIN_EDGES + SETTLE_CYCLES/2 edges after the first gsel edge, and the scenarios in the ready count waited (READY_CYCLES - HOLD_CYCLES)/2 edges after the clamp release before changing gsel. With SETTLE_CYCLES at 2 or 3 the second change came after READY was back from the first. With READY_CYCLES_X4 at 52 or 56 a wake-up at 12 dB raised READY before gsel moved the gain to 6 dB. READY then rose twice where the bench expected one rise, and the bench printed failures = 1 ("READY rose 51 times for 36 wake-ups and 14 gain changes") for a sequencer that behaved correctly.

## Fix

The second change is set SETTLE_CYCLES/2 edges (at least one) after the first gsel edge, so that it lands before READY returns for any settle count. The ready-count scenarios wait half of the shorter of the two wake-up counts. After the fix the bench gives failures = 0 with SETTLE_CYCLES of 2, 8 and 16 and with READY_CYCLES_X4 of 44, 52, 72 and 90. It fails with SETTLE_CYCLES = 1 (17 failures), with READY_CYCLES_X4 = HOLD_CYCLES + 1 (9) and with the planted fault ready_across_gain_change (17).

## What the model bench cannot size

With the estimated 12 dB set, the model settles a gain change to 0.1% within two periods (SETTLE_CYCLES = 2 passes) and a wake-up at 12 dB within four periods of the clamp release (READY_CYCLES_X4 = 44 passes). The sequencer bench therefore checks the order of the events and not the margin of SETTLE_CYCLES or READY_CYCLES_X4. Those margins come from the transistor benches, gainstep (t_gain_settle_ns at most 120 ns against the 160 ns of SETTLE_CYCLES = 8) and the 12 dB wake-up of the wakeup bench.
