# Sequencer outputs unknown at time zero in simulation

## Cause

With the reset as a plain continuous assignment, Icarus evaluated it at time zero before the flops waited on its edge. The edge was missed and clamp stayed unknown while pd was high and the clock gated.

## Fix

The reset is computed in an always_comb block, which runs at time zero after the flops have started. Gate-level simulation of the mapped netlist shows no unknown state either way.
