import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RISER_PITCH = 0.9

# channel tracks, bottom up; port nets run the full width of the cell
TRACKS = ["vssa", "pd", "pdb", "vbn", "tail2", "vref", "e1", "cm2o", "cm2i", "vcs", "cm2z", "vop", "von", "vdda"]
PORTS = ["vdda", "vssa", "pd", "vop", "von", "vref", "vbn", "cm2o", "cm2i"]

# transistors in one row, left to right: (name, kind, w per finger, l, fingers, {terminal: net})
ROW = [
    ("xij_p", "p", 8, 0.5, 4, {"g": "cm2i", "s": "vdda", "d": "vop", "b": "vdda"}),
    ("xpdi_p", "p", 1, 0.15, 1, {"g": "pd", "s": "vdda", "d": "pdb", "b": "vdda"}),
    ("xpdsw", "p", 2, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "cm2o", "b": "vdda"}),
    ("xem1", "p", 4, 0.5, 1, {"g": "e1", "s": "vdda", "d": "e1", "b": "vdda"}),
    ("xem2", "p", 4, 0.5, 1, {"g": "e1", "s": "vdda", "d": "cm2o", "b": "vdda"}),
    ("xe1", "n", 5, 1, 2, {"g": "vcs", "s": "tail2", "d": "e1", "b": "vssa"}),
    ("xet", "n", 4, 1, 2, {"g": "vbn", "s": "vssa", "d": "tail2", "b": "vssa"}),
    ("xe2", "n", 5, 1, 2, {"g": "vref", "s": "tail2", "d": "cm2o", "b": "vssa"}),
    ("xpdi_n", "n", 0.5, 0.15, 1, {"g": "pd", "s": "vssa", "d": "pdb", "b": "vssa"}),
    ("xij_n", "p", 8, 0.5, 4, {"g": "cm2i", "s": "vdda", "d": "von", "b": "vdda"}),
]


def draw_cmfb2(layout):
    cell = layout.create_cell("cmfb2")
    row_top = max(w for _, _, w, _, _, _ in ROW) + 2.55
    channel = dev.Channel(cell, row_top + 1.0, TRACKS)

    # passives above the channel, left to right in the order of their nets
    y2 = channel.top + 1.6
    x2 = 0.5
    placed = []
    for kind, size in (("mim", 8), ("res", 100), ("mim", 20), ("res", 30), ("res", 100), ("mim", 8)):
        if kind == "mim":
            item = dev.mim(cell, x2, y2, size, size)
        else:
            segments = 10 if size == 100 else 3
            item = dev.res_high_po(cell, x2 + 0.2, y2, 1, size, segments=segments)
        placed.append(item)
        x2 = item["box"].right + 2.0
    sense_p, res_p, comp, res_z, res_n, sense_n = placed
    width = x2 - 1.5

    # transistor row, centred below the passives
    slots = []
    previous = None
    row_width = 0.0
    for name, kind, w, l, nf, nets in ROW:
        if previous is not None:
            row_width += 1.3 if "p" in (previous, kind) else 0.4
        slots.append(row_width)
        row_width += max(dev.mos_width(l, nf) + 0.4, len(nets) * RISER_PITCH + 0.1)
        previous = kind
    # passive risers first, then the row slides from the centre until its risers clear them
    channel.connect("vop", res_p["a"].center().x, res_p["a"])
    channel.connect("vcs", res_p["b"].center().x, res_p["b"])
    channel.connect("cm2z", res_z["a"].center().x, res_z["a"])
    channel.connect("cm2o", res_z["b"].center().x, res_z["b"])
    channel.connect("vcs", res_n["a"].center().x, res_n["a"])
    channel.connect("von", res_n["b"].center().x, res_n["b"])
    channel.connect("vcs", sense_p["bottom"].center().x, sense_p["bottom"], layer="met3")
    channel.connect("cm2z", comp["bottom"].center().x, comp["bottom"], layer="met3")
    channel.connect("vcs", sense_n["bottom"].center().x, sense_n["bottom"], layer="met3")

    centre = round((width - row_width) / 2, 2)
    for step in range(40):
        offset = centre + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1) if step else centre
        scratch = layout.create_cell("cmfb2_trial")
        spans = []
        for (name, kind, w, l, nf, nets), x in zip(ROW, slots):
            device = dev.mos(scratch, offset + x, 0, w, l, nf, kind, tie=True)
            for k, (terminal, net) in enumerate(nets.items()):
                spans.append((net, offset + x + 0.5 + k * RISER_PITCH, device[terminal]))
        layout.delete_cell(scratch.cell_index())
        if all(channel.free(net, x, box.center().y) for net, x, box in spans):
            break
    else:
        raise ValueError("no row offset clears the passive risers")

    devices = {}
    for (name, kind, w, l, nf, nets), x in zip(ROW, slots):
        device = dev.mos(cell, offset + x, 0, w, l, nf, kind, tie=True)
        devices[name] = device
        for k, (terminal, net) in enumerate(nets.items()):
            channel.connect(net, offset + x + 0.5 + k * RISER_PITCH, device[terminal])

    channel.drop("vop", sense_p["top"].center().x, sense_p["top"])
    channel.drop("vdda", comp["top"].center().x, comp["top"])
    channel.drop("von", sense_n["top"].center().x, sense_n["top"])

    channel.finish(0.0, width, to_left=PORTS, to_right=PORTS)

    pins = {}
    for net in PORTS:
        y = channel.y[net]
        side = width - 1.0 if net == "von" else 0.0
        pins[net] = db.DBox(side, y - dev.TRACK / 2, side + 1.0, y + dev.TRACK / 2)
        dev.label(cell, "met3", net, pins[net])
    return cell, pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_cmfb2(layout)
    output = os.path.join(ROOT, "build", "layout", "cmfb2.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(output, cell.dbbox())
