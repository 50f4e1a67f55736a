import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "devtest", "devtest.gds")

TRUNKS = {"vssa": 16.0, "vdda": 17.2, "vin": 18.4, "n1": 19.6, "n2": 20.8, "vout": 22.0}
TRUNK_WIDTH = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("devtest")
reach = {net: [] for net in TRUNKS}


def drop(net, x, *terminals):
    """met2 riser at x from the lowest terminal up to the net's met3 trunk."""
    for terminal in terminals:
        dev.via_stack(top, db.DBox(x - 0.2, terminal.bottom, x + 0.2, terminal.top), "met1", "met2")
    low = min(terminal.center().y for terminal in terminals)
    dev.wire(top, "met2", (x, low), (x, TRUNKS[net]), 0.3)
    half = TRUNK_WIDTH / 2
    dev.via_stack(top, db.DBox(x - half, TRUNKS[net] - half, x + half, TRUNKS[net] + half), "met2", "met3")
    reach[net].append(x)


# transistors
mn1 = dev.nmos(top, 0, 0, w=4, l=1, nf=2, tie=True)
mn2 = dev.nmos(top, 5, 0, w=9, l=0.9, nf=4, tie=True)
mp1 = dev.pmos(top, 13, 0, w=4, l=0.15, nf=3, tie=True)

for device, gate, source, drain, bulk in ((mn1, "vin", "vssa", "n1", "vssa"),
                                          (mn2, "n1", "vssa", "n2", "vssa"),
                                          (mp1, "n2", "vdda", "n1", "vdda")):
    left = device["g"].left
    drop(gate, left + 0.25, device["g"])
    drop(source, left + 0.87, device["s"], device["b"])
    drop(drain, left + 1.49, device["d"])

# resistors
r1 = dev.res_high_po(top, 17.5, 0, w=1, l=9)
r2 = dev.res_high_po(top, 20.5, 0, w=1, l=100, segments=10)

stub = r1["a"]
dev.rect(top, "met1", stub.left - 1.2, stub.bottom, stub.right, stub.bottom + 0.4)
drop("n2", stub.left - 1.0, db.DBox(stub.left - 1.2, stub.bottom, stub.left - 0.8, stub.bottom + 0.4))
drop("vdda", r1["b"].center().x, r1["b"])
drop("n2", r2["a"].center().x, r2["a"])
drop("vout", r2["b"].center().x, r2["b"])

# capacitor
c1 = dev.mim(top, 38.5, 0, w=8, l=8)
plate = c1["top"]
riser = plate.center().x
dev.wire(top, "met4", (riser, plate.top - 0.5), (riser, TRUNKS["vout"]), 1.0)
half = TRUNK_WIDTH / 2
dev.via_stack(top, db.DBox(riser - half, TRUNKS["vout"] - half, riser + half, TRUNKS["vout"] + half), "met3", "met4")
reach["vout"].append(riser)
tab = c1["bottom"]
dev.rect(top, "met3", tab.left, tab.top - 0.5, tab.right, TRUNKS["vssa"] + half)
reach["vssa"].append(tab.center().x)

# trunks
for net, y in TRUNKS.items():
    xs = reach[net]
    dev.wire(top, "met3", (min(xs), y), (max(xs), y), TRUNK_WIDTH)

# ports
dev.label(top, "met1", "vin", mn1["g"])
dev.label(top, "met1", "vssa", mn1["s"])
dev.label(top, "met1", "n1", mn1["d"])
dev.label(top, "met1", "n2", mn2["d"])
dev.label(top, "met1", "vdda", mp1["s"])
dev.label(top, "met1", "vout", r2["b"])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(OUTPUT, top.dbbox())
