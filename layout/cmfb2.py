import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

RISER_PITCH = 0.9

# channel tracks, bottom up. The CM2 loop's inner nets lie lowest, where the risers from the row
# are shortest, vcs lies between the outputs so that it sees both alike, and the stage-1 outputs
# share the top track from either end.
TRACKS = ["sd", "sa2", "inj", "lim", "cm2i", "cm2o", "tail2", "e1", "vssa", "vdda", "pd", "pdb", "vbn", "vbp", "rx",
          "rd", "cm2z", "vop", "vcs", "von", "vref", "o1p o1n"]

# ports by the edge of their pin; port tracks run to that edge, and vop, von, vssa and vref run
# the full width, vref because it lies under the stage-1 outputs at both ends. cm2o and cm2i end
# at the right edge to keep the CM2 loop short.
PINS_LEFT = ["vdda", "vssa", "pd", "vop", "vref", "vbn", "vbp"]
PINS_RIGHT = ["von", "cm2o", "cm2i"]

# transistors: (name, kind, w per finger, l, fingers, {terminal: net})
XSA = ("xsa", "n", 2, 2, 1, {"g": "cm2i", "s": "lim", "d": "inj", "b": "vssa"})
XSA2 = ("xsa2", "n", 2, 2, 1, {"g": "cm2i", "s": "lim", "d": "sa2", "b": "vssa"})
XSK_P = ("xsk_p", "n", 6, 0.5, 1, {"g": "sd", "s": "vssa", "d": "vop", "b": "vssa"})
XSK_N = ("xsk_n", "n", 6, 0.5, 1, {"g": "sd", "s": "vssa", "d": "von", "b": "vssa"})
XIJ_P = ("xij_p", "p", 6, 0.3, 6, {"g": "inj", "s": "vdda", "d": "vop", "b": "vdda"})
XIJ_N = ("xij_n", "p", 6, 0.3, 6, {"g": "inj", "s": "vdda", "d": "von", "b": "vdda"})
XRU_P = ("xru_p", "p", 8, 0.3, 6, {"g": "rd", "s": "vdda", "d": "vop", "b": "vdda"})
XRU_N = ("xru_n", "p", 8, 0.3, 6, {"g": "rd", "s": "vdda", "d": "von", "b": "vdda"})
XRD_A = ("xrd_a", "n", 0.5, 2, 1, {"g": "o1p", "b": "vssa", "s": "rx", "d": "rd"})
XRD_B = ("xrd_b", "n", 0.5, 2, 1, {"g": "o1n", "b": "vssa", "s": "vssa", "d": "rx"})

# left of the pairs: mirror inputs, rescue threshold and the power-down devices
BIASES = [
    ("xia", "p", 6, 0.3, 1, {"g": "inj", "s": "vdda", "d": "inj", "b": "vdda"}),
    ("xsf", "p", 8, 1, 2, {"g": "vbp", "s": "vdda", "d": "sd", "b": "vdda"}),
    ("xrr", "p", 2, 1, 1, {"g": "vbp", "s": "vdda", "d": "rd", "b": "vdda"}),
    ("xpdrd", "p", 1, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "rd", "b": "vdda"}),
    ("xpdsi", "p", 1, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "inj", "b": "vdda"}),
    ("xpdi_p", "p", 1, 0.15, 1, {"g": "pd", "s": "vdda", "d": "pdb", "b": "vdda"}),
    ("xpdi_n", "n", 0.5, 0.15, 1, {"g": "pd", "s": "vssa", "d": "pdb", "b": "vssa"}),
    ("xpdss", "n", 1, 0.15, 1, {"g": "pdb", "s": "sd", "d": "sa2", "b": "vssa"}),
    ("xpdsw", "p", 2, 0.15, 1, {"g": "pdb", "s": "vdda", "d": "cm2o", "b": "vdda"}),
]
# right of the pairs: sink drive, limiter and error amplifier
AMPLIFIER = [
    ("xsd", "n", 1, 0.5, 1, {"g": "sd", "s": "vssa", "d": "sd", "b": "vssa"}),
    ("xpdsd", "n", 1, 0.15, 1, {"g": "pd", "s": "vssa", "d": "sd", "b": "vssa"}),
    ("xsl", "n", 5, 1, 2, {"g": "vbn", "s": "vssa", "d": "lim", "b": "vssa"}),
    ("xe2", "n", 5, 1, 2, {"g": "vcs", "s": "tail2", "d": "cm2o", "b": "vssa"}),
    ("xet", "n", 4, 1, 2, {"g": "vbn", "s": "vssa", "d": "tail2", "b": "vssa"}),
    ("xe1", "n", 5, 1, 2, {"g": "vref", "s": "tail2", "d": "e1", "b": "vssa"}),
    ("xem1", "p", 8, 1, 1, {"g": "e1", "s": "vdda", "d": "e1", "b": "vdda"}),
    ("xem2", "p", 8, 1, 1, {"g": "e1", "s": "vdda", "d": "cm2o", "b": "vdda"}),
]

# the row from its axis outwards, as (left, right) lists that run outwards; a level of one device a
# side is a pair drawn as mirror images, risers included, with the vop side on the left. The steering
# pair and both output pairs sit at the axis to keep inj, sd and lim short.
LEVELS = [
    ([XSA], [XSA2]),
    ([XSK_P], [XSK_N]),
    ([XIJ_P], [XIJ_N]),
    (BIASES, AMPLIFIER),
    ([XRU_P], [XRU_N]),
    ([XRD_A], [XRD_B]),
]


def slot_width(device):
    name, kind, w, l, nf, nets = device
    return max(dev.mos_width(l, nf) + 0.4, len(nets) * RISER_PITCH + 0.1)


def gap(first, second):
    return 1.3 if "p" in (first[1], second[1]) else 0.4


def row_slots():
    """(device, left edge of its slot from the row's axis, mirrored), and the row's half width."""
    slots = []
    first = LEVELS[0]
    edge = {side: gap(first[0][0], first[1][0]) / 2 for side in (-1, 1)}
    last = {}
    for left, right in LEVELS:
        pair = len(left) == len(right) == 1
        start = {side: edge[side] + (gap(last[side], devices[0]) if last else 0.0)
                 for side, devices in ((-1, left), (1, right))}
        if pair:
            start[-1] = start[1] = max(start.values())
        for side, devices in ((-1, left), (1, right)):
            x = start[side]
            for index, device in enumerate(devices):
                if index:
                    x += gap(devices[index - 1], device)
                size = slot_width(device)
                slots.append((device, x if side > 0 else -x - size, pair and side > 0))
                x += size
            edge[side], last[side] = x, devices[-1]
    return slots, max(edge.values())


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
    row_top = max(device[2] for level in LEVELS for side in level for device in side) + 2.55
    channel = dev.Channel(cell, row_top + 1.0, TRACKS)
    slots, row_half = row_slots()
    reach = dev.snap(max(reach, row_half + 1.0))

    # passives above the channel: the sink drive's resistor at the far end, where its riser down to
    # sd misses the row, the sense resistors side by side, then the sense capacitors, then the
    # compensation on the side of the error amplifier
    passives = (("res", 150), ("res", 100), ("res", 100), ("mim", 8), ("mim", 8), ("mim", 20), ("res", 30))
    segments = {100: 10, 30: 3, 150: 10}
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
    res_sd, res_p, res_n, sense_p, sense_n, comp, res_z = placed

    # passive risers first, then the row slides from the centre until its risers clear them
    channel.connect("vop", res_p["a"].center().x, res_p["a"])
    channel.connect("vcs", res_p["b"].center().x, res_p["b"])
    channel.connect("cm2z", res_z["a"].center().x, res_z["a"])
    channel.connect("cm2o", res_z["b"].center().x, res_z["b"])
    channel.connect("sd", res_sd["a"].center().x, res_sd["a"])
    channel.connect("vssa", res_sd["b"].center().x, res_sd["b"])
    channel.connect("von", res_n["a"].center().x, res_n["a"])
    channel.connect("vcs", res_n["b"].center().x, res_n["b"])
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

    channel.finish(0.0, width, to_left=PINS_LEFT + ["von"], to_right=PINS_RIGHT + ["vop", "vssa", "vref"])

    pins = {}
    for net in PINS_LEFT + PINS_RIGHT:
        y = channel.y[net]
        side = width - 1.0 if net in PINS_RIGHT else 0.0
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
