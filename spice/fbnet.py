#!/usr/bin/env python3
"""Types out spice/fbnet.spice: Rin and Rf per side from one 500 ohm res_high_po unit."""
from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po w=4 l=4.88"


def side(tag, source, summing, output):
    lines = [f"* Rin {tag}: one unit in series with one unit across a string of nine, 950 ohm",
             f"xri{tag}_a {source} ri{tag}_m vssa {UNIT} $ 500 ohm unit",
             f"xri{tag}_b ri{tag}_m {summing} vssa {UNIT} $ shunt unit, 500 ohm against 4.5 kohm"]
    nodes = [f"ri{tag}_m"] + [f"ri{tag}_s{k}" for k in range(1, 9)] + [summing]
    lines += [f"xri{tag}_s{k + 1} {nodes[k]} {nodes[k + 1]} vssa {UNIT} $ string unit" for k in range(9)]
    lines += ["", f"* Rf {tag}: string of four units, 2 kohm"]
    nodes = [summing] + [f"rf{tag}_{k}" for k in range(1, 4)] + [output]
    lines += [f"xrf{tag}_{k + 1} {nodes[k]} {nodes[k + 1]} vssa {UNIT} $ string unit" for k in range(4)]
    return lines + [""]


def netlist():
    lines = ["* cuediffdriver feedback network, typed out by spice/fbnet.py from one 500 ohm unit", "",
             ".subckt fbnet vssa vip vin inp inn vop von", ""]
    lines += side("p", "vip", "inp", "von")
    lines += side("n", "vin", "inn", "vop")
    lines += ["* estimated wire loads", "cw_inp inp vssa 20f", "cw_inn inn vssa 20f", "", ".ends fbnet"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("fbnet.spice").write_text(netlist())
