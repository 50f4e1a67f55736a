import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RISER_PITCH = 0.9

# channel tracks, bottom up; port nets run the full width of the cell, and the stage-1 outputs
# share the top track from either end
TRACKS = ["vssa", "vdda", "pd", "pdb", "vbn", "vbp", "tail2", "e1", "lim", "sd", "inj", "rx", "rd", "cm2i",
          "cm2o", "cm2z", "vcs", "vop", "von", "vref", "o1p o1n"]
PORTS = ["vdda", "vssa", "pd", "vop", "von", "vref", "vbn", "vbp", "cm2o", "cm2i"]

# transistors: (name, kind, w per finger, l, fingers, {terminal: net})
# pairs at the ends, from the edge inwards, the vop side on the left and the von side drawn
# as its mirror image, risers included
OUTER = [
    (("xrd_a", "n", 0.5, 2, 1, {"g": "o1p", "b": "vssa", "s": "rx", "d": "rd"}),
     ("xrd_b", "n", 0.5, 2, 1, {"g": "o1n", "b": "vssa", "s": "vssa", "d": "rx"})),
    (("xij_p", "p", 6, 0.3, 6, {"g": "inj", "s": "vdda", "d": "vop", "b": "vdda"}),
     ("xij_n", "p", 6, 0.3, 6, {"g": "inj", "s": "vdda", "d": "von", "b": "vdda"})),
    (("xru_p", "p", 8, 0.3, 2, {"g": "rd", "s": "vdda", "d": "vop", "b": "vdda"}),
     ("xru_n", "p", 8, 0.3, 2, {"g": "rd", "s": "vdda", "d": "von", "b": "vdda"})),
    (("xsk_p", "n", 8, 0.5, 1, {"g": "sd", "s": "vssa", "d": "vop", "b": "vssa"}),
     ("xsk_n", "n", 8, 0.5, 1, {"g": "sd", "s": "vssa", "d": "von", "b": "vssa"})),
]

# the rest, left to right, centred on the gap after AXIS
INNER = [
    ("xem1", "p", 8, 1, 1, {"g": "e1", "s": "vdda", "d": "e1", "b": "vdda"}),
    ("xem2", "p", 8, 1, 1, {"g": "e1", "s": "vdda", "d": "cm2o", "b": "vdda"}),
    ("xpdsw", "p", 2, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "cm2o", "b": "vdda"}),
    ("xpdi_p", "p", 1, 0.15, 1, {"g": "pd", "s": "vdda", "d": "pdb", "b": "vdda"}),
    ("xpdi_n", "n", 0.5, 0.15, 1, {"g": "pd", "s": "vssa", "d": "pdb", "b": "vssa"}),
    ("xe1", "n", 5, 1, 2, {"g": "vref", "s": "tail2", "d": "e1", "b": "vssa"}),
    ("xet", "n", 4, 1, 2, {"g": "vbn", "s": "vssa", "d": "tail2", "b": "vssa"}),
    ("xe2", "n", 5, 1, 2, {"g": "vcs", "s": "tail2", "d": "cm2o", "b": "vssa"}),
    ("xsa", "n", 1, 2, 1, {"g": "cm2i", "s": "lim", "d": "inj", "b": "vssa"}),
    ("xsa2", "n", 1, 2, 1, {"g": "cm2i", "s": "lim", "d": "sd", "b": "vssa"}),
    ("xsl", "n", 5, 1, 4, {"g": "vbn", "s": "vssa", "d": "lim", "b": "vssa"}),
    ("xsd", "n", 1, 0.5, 1, {"g": "sd", "s": "vssa", "d": "sd", "b": "vssa"}),
    ("xpdsd", "n", 1, 0.15, 1, {"g": "pd", "s": "vssa", "d": "sd", "b": "vssa"}),
    ("xia", "p", 6, 0.3, 1, {"g": "inj", "s": "vdda", "d": "inj", "b": "vdda"}),
    ("xsf", "p", 8, 1, 1, {"g": "vbp", "s": "vdda", "d": "sd", "b": "vdda"}),
    ("xrr", "p", 2, 1, 1, {"g": "vbp", "s": "vdda", "d": "rd", "b": "vdda"}),
    ("xpdrd", "p", 1, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "rd", "b": "vdda"}),
]
AXIS = "xsa"


def slot_width(device):
    name, kind, w, l, nf, nets = device
    return max(dev.mos_width(l, nf) + 0.4, len(nets) * RISER_PITCH + 0.1)


def gap(first, second):
    return 1.3 if "p" in (first[1], second[1]) else 0.4


def row_slots():
    """(device, left edge of its slot from the row's axis, mirrored), and the row's half width."""
    xs, end = [], 0.0
    for index, device in enumerate(INNER):
        if index:
            end += gap(INNER[index - 1], device)
        xs.append(end)
        end += slot_width(device)
    index = [device[0] for device in INNER].index(AXIS)
    axis = (xs[index] + slot_width(INNER[index]) + xs[index + 1]) / 2
    slots = [(device, x - axis, False) for device, x in zip(INNER, xs)]

    # the outer pairs sit at mirrored places, clear of the wider side of the middle
    edge = max(axis, end - axis)
    left, right = INNER[0], INNER[-1]
    for first, second in reversed(OUTER):
        edge += max(gap(first, left), gap(second, right))
        size = slot_width(first)
        slots += [(first, -edge - size, False), (second, edge, True)]
        edge += size
        left, right = first, second
    return slots, edge


def draw_row(cell, slots, axis):
    """Draws the transistors; returns each riser as (net, x, terminal)."""
    risers = []
    for (name, kind, w, l, nf, nets), x, mirrored in slots:
        left, size = axis + x, slot_width((name, kind, w, l, nf, nets))
        box = dev.mos_width(l, nf) + 2 * dev.MARGIN
        device = dev.mos(cell, left + size - box if mirrored else left, 0, w, l, nf, kind, tie=True)
        for k, (terminal, net) in enumerate(nets.items()):
            offset = 0.5 + k * RISER_PITCH
            risers.append((net, left + size - offset if mirrored else left + offset, device[terminal]))
    return risers


def draw_cmfb2(layout, reach=0.0):
    """Draws cmfb2 about its vertical centre line; o1p and o1n land on met4 reach either side of it."""
    cell = layout.create_cell("cmfb2")
    row_top = max(device[2] for device in INNER + [pair[0] for pair in OUTER]) + 2.55
    channel = dev.Channel(cell, row_top + 1.0, TRACKS)
    slots, row_half = row_slots()
    reach = dev.snap(max(reach, row_half + 1.0))

    # passives above the channel, in the order of their nets
    passives = (("mim", 8), ("res", 100), ("mim", 20), ("res", 30), ("res", 100), ("mim", 8))
    segments = {100: 10, 30: 3}
    sizes = [size + 1.6 if kind == "mim" else segments[size] * (1 + dev.RES_SPACE) - dev.RES_SPACE + 0.4
             for kind, size in passives]
    span = sum(sizes) + 2.0 * (len(sizes) - 1)
    centre = dev.snap(max(span / 2 + 0.5, row_half + 0.5, reach + 1.5))
    width = 2 * centre

    y2 = channel.top + 1.6
    x2 = dev.snap(centre - span / 2)
    placed = []
    for kind, size in passives:
        if kind == "mim":
            item = dev.mim(cell, x2, y2, size, size)
        else:
            item = dev.res_high_po(cell, x2 + 0.2, y2, 1, size, segments=segments[size])
        placed.append(item)
        x2 = item["box"].right + 2.0
    sense_p, res_p, comp, res_z, res_n, sense_n = placed

    # passive risers first, then the row slides from the centre until its risers clear them
    channel.connect("vop", res_p["a"].center().x, res_p["a"])
    channel.connect("vcs", res_p["b"].center().x, res_p["b"])
    channel.connect("cm2z", res_z["a"].center().x, res_z["a"])
    channel.connect("cm2o", res_z["b"].center().x, res_z["b"])
    channel.connect("vcs", res_n["a"].center().x, res_n["a"])
    channel.connect("von", res_n["b"].center().x, res_n["b"])
    channel.connect("vcs", sense_p["bottom"].center().x, sense_p["bottom"], layer="met3")
    channel.connect("vssa", comp["bottom"].center().x, comp["bottom"], layer="met3")
    channel.connect("vcs", sense_n["bottom"].center().x, sense_n["bottom"], layer="met3")

    for step in range(60):
        offset = centre + (step // 2 + 1) * 0.1 * (1 if step % 2 else -1) if step else centre
        scratch = layout.create_cell("cmfb2_trial")
        risers = draw_row(scratch, slots, offset)
        layout.delete_cell(scratch.cell_index())
        if all(channel.free(net, x, box.center().y) for net, x, box in risers):
            break
    else:
        raise ValueError("no row offset clears the passive risers")

    for net, x, terminal in draw_row(cell, slots, offset):
        channel.connect(net, x, terminal)

    channel.drop("vop", sense_p["top"].center().x, sense_p["top"])
    channel.drop("cm2z", comp["top"].center().x, comp["top"])
    channel.drop("von", sense_n["top"].center().x, sense_n["top"])

    # stage-1 outputs, drawn as mirror images so that both see the same track
    for net, side in (("o1p", -1), ("o1n", 1)):
        channel.land(net, centre + side * reach, 1.0, top="met4")
    left, right = channel.reach["o1p"], channel.reach["o1n"]
    channel.reach["o1p"] = left + [(2 * centre - high, 2 * centre - low) for low, high in right]
    channel.reach["o1n"] = right + [(2 * centre - high, 2 * centre - low) for low, high in left]

    channel.finish(0.0, width, to_left=PORTS, to_right=PORTS)

    pins = {}
    for net in PORTS:
        y = channel.y[net]
        side = width - 1.0 if net == "von" else 0.0
        pins[net] = db.DBox(side, y - dev.TRACK / 2, side + 1.0, y + dev.TRACK / 2)
    for net, side in (("o1p", -1), ("o1n", 1)):
        x, y = centre + side * reach, channel.y[net]
        pins[net] = db.DBox(x - 0.5, y - dev.TRACK / 2, x + 0.5, y + dev.TRACK / 2)
    for net, box in pins.items():
        dev.label(cell, "met3", net, box)
    return cell, pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_cmfb2(layout)
    output = os.path.join(ROOT, "build", "layout", "cmfb2.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(output, cell.dbbox())
