# Inner-net probes on the extracted core

## Cause

With the core's layout key set, the closedloop bench failed at every corner with `RHS "v(xdut.xcore.xstage1.tail)" invalid`. The extracted core is one flat subcircuit in which the net xstage1/tail is named xstage1_tail, and signoff did not rewrite the probe, because the drawn cell sits one level below the bench's device under test.

## Fix

Probes of nets inside the core use the flattened names (v(xdut.xcore.xstage1_tail), v(xdut.xcore.xstage2_xp_cwell)), which are the names in the netlist that every sign-off run simulates. Nets of the core's own level, such as o1p, keep their names. Such a bench no longer runs with `--schematic`, where the names are hierarchical.
