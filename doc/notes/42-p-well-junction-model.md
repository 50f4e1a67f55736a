# Transients aborted by the p-well junction model

## What failed

With the isolated p-well of each selection carried as the kit's diode sky130_fd_pr__model__parasitic__diode_pw2dn (337.6 um2 and 100.4 um by the drawing estimate, from the summing node to vdda), every transient bench stopped at its first time point: slew and settle at tt ended with "Timestep too small ... trouble with node vgain#branch" at about 2 ps. The loop-gain, closed-loop and noise benches ran.

## Cause

Under the models that the benches load (signoff's header, the kit's combined ngspice library) the diode aborts a transient from its bottom-wall term. In the slew deck at tt it ran with 40 um2 per side and aborted with 337.6 um2, also split into eight diodes, and a one-diode deck driven through 10 kohm aborted with 100 um2 and 337.6 um2, from a DC source as well as from a step. A linear 100 fF capacitor in its place ran. Carried as sidewall alone (the same capacitance as 424 um of perimeter) it ran in the slew deck but aborted the wakeup and gainstep decks at the first 100 ps clock edge. The kit's plain ngspice library runs the same diode (1.9 ns rise through 10 kohm, about 130 fF). Its card differs in the series resistance, 900 against 900e-12 in the combined card, and a one-diode deck with a copy of the combined card whose series resistance is zero ran, so the internal node behind that resistance is where the transient fails. In a DC run under the combined library a 140 um off switch and the diode on the same node drew 20 uA where the plain library gives 12 pA.

Under the combined library the diode is a subcircuit that reads area and perim, and an instance written as a d model with pj, as the kit notes describe it, loses its perimeter without a warning.

## Fix

fbnet carries the junction as a capacitor of the value the diode has at the 0.9 V reverse bias of the summing node at tt, 0.284 fF/um2 of bottom wall and 0.297 fF/um of sidewall from the kit's diode parameters, 125.7 fF per side by the drawing estimate. Its leakage, 6.8 pA at ff, 1.89 V, 85 C on the plain library, is left out. The deep n-well to substrate diode stays the kit's, because it sits between the two supplies and runs. When fbnet is drawn, the extraction's junction replaces the estimate.
