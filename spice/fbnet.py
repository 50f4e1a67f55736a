#!/usr/bin/env python3
"""Types out spice/fbnet.spice: one string of 100 ohm res_high_po units per side, from the input
pin to the opposite output, with taps T4 (550 ohm) and T2 (950 ohm) and a Kelvin selection of
the tap onto the summing node."""
from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po w=10 l=1.83"

# selection switches, nfet_01v8 in an isolated p-well tied to the summing node
SWITCH_T2_W = 200
SWITCH_T4_W = 80
SWITCH_L = 0.15
FINGER_W = 5

# gate resistor, 100 kohm of res_high_po, so the gates float above about 10 MHz
GATE_RESISTOR = "sky130_fd_pr__res_high_po w=0.35 l=110"

# drawing estimate of the isolated p-well holding both switches of one side
FINGER_PITCH = 0.7
WELL_MARGIN = 1.5


def device(name, drain, gate, source, body, kind, w, l, fingers=1):
    per_finger = w / fingers
    # inner diffusions are shared between fingers, so each side has about half of them
    area = round(0.29 * per_finger * (fingers // 2 + 1), 4)
    perimeter = round((2 * 0.29 + per_finger) * (fingers // 2 + 1), 4)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 w={w} l={l} nf={fingers} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def well():
    fingers = (SWITCH_T2_W + SWITCH_T4_W) / FINGER_W
    length = fingers * FINGER_PITCH + 2 * WELL_MARGIN
    height = FINGER_W + 2 * WELL_MARGIN
    return round(length * height, 1), round(2 * (length + height), 1)


# The kit's p-well to deep n-well diode aborts ngspice transients under the models that the
# benches load (its bottom wall at any area above about 40 um2, its sidewall at the clock's
# 100 ps edges), so the junction is carried as the capacitance it has at the 0.9 V reverse bias
# of the summing node at tt: 0.284 fF/um2 of bottom wall and 0.297 fF/um of sidewall.
WELL_F_PER_UM2 = 0.284e-15
WELL_F_PER_UM = 0.297e-15


def units(tag, start, end, first, count):
    """count units in series from start to end, numbered from first, inner nodes named by number"""
    nodes = [start] + [f"s{tag}_{k}" for k in range(first, first + count - 1)] + [end]
    return [f"xr{tag}_{first + k} {nodes[k]} {nodes[k + 1]} vssa {UNIT} $ 100 ohm unit" for k in range(count)]


def side(tag, pin, summing, output):
    t4, t2 = f"t4{tag}", f"t2{tag}"
    lines = [f"* string {tag}: pin, T4 at 550 ohm, T2 at 950 ohm, 2950 ohm to the opposite output"]
    lines += units(tag, pin, f"s{tag}_5", 1, 5)
    lines += [f"xr{tag}_6a s{tag}_5 {t4} vssa {UNIT} $ half unit, two in parallel",
              f"xr{tag}_6b s{tag}_5 {t4} vssa {UNIT} $ half unit, two in parallel"]
    lines += units(tag, t4, t2, 7, 4)
    lines += units(tag, t2, output, 11, 20)

    area, perimeter = well()
    lines += ["", f"* kelvin selection {tag}: no dc current flows in the switches, so their resistance sets no gain",
              f"xrg2{tag} select_t2 gate2{tag} vssa {GATE_RESISTOR} $ bootstraps the gate, so its capacitance does not load the summing node",
              f"xrg4{tag} select_t4 gate4{tag} vssa {GATE_RESISTOR} $ same for the t4 switch",
              device(f"sw2{tag}", t2, f"gate2{tag}", summing, summing, "nfet", SWITCH_T2_W, SWITCH_L,
                     SWITCH_T2_W // FINGER_W) +
              " $ 6 dB path, 16 ohm at tt, under the 25 ohm that the noise allows",
              device(f"sw4{tag}", t4, f"gate4{tag}", summing, summing, "nfet", SWITCH_T4_W, SWITCH_L,
                     SWITCH_T4_W // FINGER_W) +
              " $ 12 dB path, narrower because the 12 dB loop has phase to spare",
              f"cpw{tag} {summing} vdda {round((WELL_F_PER_UM2 * area + WELL_F_PER_UM * perimeter) * 1e15, 1)}f"
              f" $ isolated p-well to deep n-well junction, {area} um2 and {perimeter} um by the drawing estimate",
              f"xddn{tag} vssa vdda sky130_fd_pr__model__parasitic__diode_ps2dn area={round(area * 1.6, 1)} "
              f"perim={round(perimeter * 1.2, 1)} $ deep n-well to substrate, between the supplies",
              ""]
    return lines


def netlist():
    lines = ["* cuediffdriver feedback network, typed out by spice/fbnet.py", "",
             ".subckt fbnet vdda vssa gain vip vin inp inn vop von", "",
             "* selects, t2 while gain is low and t4 while it is high",
             device("inv_t2_p", "select_t2", "gain", "vdda", "vdda", "pfet", 1, 0.15) + " $ small, drives four gates",
             device("inv_t2_n", "select_t2", "gain", "vssa", "vssa", "nfet", 0.5, 0.15) + " $ small, drives four gates",
             device("inv_t4_p", "select_t4", "select_t2", "vdda", "vdda", "pfet", 1, 0.15) + " $ small, drives four gates",
             device("inv_t4_n", "select_t4", "select_t2", "vssa", "vssa", "nfet", 0.5, 0.15) + " $ small, drives four gates",
             ""]
    lines += side("p", "vip", "inp", "von")
    lines += side("n", "vin", "inn", "vop")
    lines += ["* estimated wire loads", "cw_inp inp vssa 20f", "cw_inn inn vssa 20f", "", ".ends fbnet"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("fbnet.spice").write_text(netlist())
