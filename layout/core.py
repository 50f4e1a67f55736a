import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev
import stage1
import stage2
import cmfb2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

GAP = 8.0
TRACK = 1.0
TRACK_PITCH = 2.4
VERTICAL = 1.0

# core channel between the amplifier row and cmfb2, bottom up
CHANNEL = ["vssa", "vbn", "vbp", "pd", "clamp", "gain", "vref", "von", "vop", "vdda"]
WIDE = ("vssa", "vop", "von", "vdda")

# cmfb2 ports that join the channel beside its left edge, inside out; vssa and von join beside
# the right edge as mirror images of vssa and vop, so that o1p and o1n pass the same neighbours
SENSE_LEFT = ["vssa", "vbn", "vbp", "pd", "vref", "vop", "vdda"]
SENSE_RIGHT = {"vssa": 0, "von": SENSE_LEFT.index("vop")}

dev.LAYERS.update({"via4": (71, 44), "met5": (72, 20)})


def place(parent, cell, x, y, mirror=False):
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def moved(pins, trans):
    return {net: trans * box for net, box in pins.items()}


def via(cell, x, y, bottom, top, size=TRACK):
    half = size / 2
    return dev.via_stack(cell, db.DBox(x - half, y - half, x + half, y + half), bottom, top)


def via45(cell, x, y):
    dev.rect(cell, "met4", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    dev.rect(cell, "via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    dev.rect(cell, "met5", x - 0.8, y - 0.8, x + 0.8, y + 0.8)


def edge_stub(cell, pin, x):
    """met3 from a pin on a block's side edge out to x; returns the height it runs at."""
    dev.rect(cell, "met3", min(pin.left, x - TRACK / 2), pin.bottom, max(pin.right, x + TRACK / 2), pin.top)
    return pin.center().y


def strap_taps(strap, blocked, count=5, clearance=1.0):
    """Points along a supply strap that keep clear of a block's met3 and vias near it."""
    xs = []
    step = (strap.width() - 4.0) / (count - 1)
    for i in range(count):
        x = strap.left + 2.0 + i * step
        while any(box.left - clearance - 0.5 < x < box.right + clearance + 0.5 for box in blocked):
            x += 0.25
        if x < strap.right - 1.0 and all(abs(x - other) > 3.0 for other in xs):
            xs.append(round(x, 2))
    return xs


def keepouts(layout, cell, trans, strap, reach=4.0):
    """Boxes of a block's met3, via2 and MIM that lie near one of its supply straps."""
    band = (trans.inverted() * strap).enlarged(0, reach)
    boxes = []
    for name in ("met3", "via2", "capm"):
        index = layout.find_layer(*dev.LAYERS[name])
        if index is None:
            continue
        shapes = cell.begin_shapes_rec_touching(index, band)
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                if name == "capm":
                    box = box.enlarged(1.5, 1.5)
                boxes.append(trans * box)
            shapes.next()
    return boxes


def draw_core(layout):
    core = layout.create_cell("core")
    first, first_pins = stage1.draw_stage1(layout)[:2]
    half, half_pins = stage2.draw_stage2_half(layout)
    edge = first.dbbox().width() / 2
    near, far = GAP / 3, 2 * GAP / 3
    sense, sense_pins = cmfb2.draw_cmfb2(layout, edge + near)

    # amplifier row: stage 1 in the middle, the vop half left of it, the von half mirrored right
    b1, bh, bc = first.dbbox(), half.dbbox(), sense.dbbox()
    t1 = place(core, first, -b1.center().x, -b1.bottom)
    tp = place(core, half, -edge - GAP - bh.right, -bh.bottom)
    tn = place(core, half, edge + GAP + bh.right, -bh.bottom, mirror=True)
    p1, pp, pn = moved(first_pins, t1), moved(half_pins, tp), moved(half_pins, tn)

    # core channel and cmfb2 below the row
    ys = {net: -2.5 - TRACK_PITCH / 2 - i * TRACK_PITCH for i, net in enumerate(reversed(CHANNEL))}
    bottom = min(ys.values()) - TRACK_PITCH / 2
    tc = place(core, sense, -bc.center().x, bottom - 3.0 - bc.top)
    pc = moved(sense_pins, tc)
    reach = {net: [] for net in CHANNEL}

    def down(net, x, y):
        """met4 from a met3 point of the row down to the net's channel track."""
        via(core, x, y, "met3", "met4")
        dev.wire(core, "met4", (x, y), (x, ys[net]), VERTICAL)
        via(core, x, ys[net], "met3", "met4")
        reach[net].append(x)

    for net in ("pd", "clamp", "vbn"):
        down(net, p1[net].center().x, p1[net].bottom + TRACK / 2)
    for pins in (pp, pn):
        for net in ("pd", "clamp", "gain", "vref"):
            down(net, pins[net].center().x, pins[net].bottom + TRACK / 2)
    down("vop", pp["vo"].center().x, pp["vo"].bottom + TRACK / 2)
    down("von", pn["vo"].center().x, pn["vo"].bottom + TRACK / 2)

    # vbp from its pin on top of stage 1 down the axis, stepping beside the vbn drop at the bottom
    x, y = p1["vbp"].center().x, p1["vbp"].bottom + TRACK / 2
    knee = p1["vssa"].top + 2.5
    leg = p1["vbn"].right + 2.0
    path = [(x, y), (0.0, y), (0.0, knee), (leg, knee), (leg, ys["vbp"])]
    via(core, x, y, "met3", "met4")
    for start, end in zip(path, path[1:]):
        dev.wire(core, "met4", start, end, VERTICAL)
    via(core, leg, ys["vbp"], "met3", "met4")
    reach["vbp"].append(leg)
    vbp_leg = db.DBox(leg - VERTICAL / 2, p1["vssa"].bottom, leg + VERTICAL / 2, knee)

    # cmfb2 joins the channel on met4 just outside its side edges, under the inner ends of the
    # stage-2 straps, which take no tap there
    drops = [(net, pc[net], pc[net].left - 1.5 - 2.0 * index) for index, net in enumerate(SENSE_LEFT)]
    for net, index in SENSE_RIGHT.items():
        pin = pc[net] if net == "von" else pc[net].transformed(db.DTrans.M90)
        drops.append((net, pin, pc["von"].right + 1.5 + 2.0 * index))
    zone = db.DBox(min(x for _, _, x in drops) - VERTICAL, p1["vssa"].bottom, pc["vssa"].left, p1["vssa"].top)

    # supplies: bottom straps down to the channel, top straps up to a rail that comes down outside
    top = max(p1["vdda"].top, pp["vdda"].top)
    rail = top + 2.5
    outer = pp["vdda"].left - 3.0
    blocks = ((first, t1, p1, vbp_leg), (half, tp, pp, zone), (half, tn, pn, zone.transformed(db.DTrans.M90)))
    for cell, trans, pins, clear in blocks:
        for net, y_end in (("vssa", None), ("vdda", rail)):
            strap = pins[net]
            blocked = keepouts(layout, cell, trans, strap) + ([clear] if net == "vssa" else [])
            for x in strap_taps(strap, blocked):
                via(core, x, strap.center().y, "met2", "met3")
                if y_end is None:
                    down("vssa", x, strap.center().y)
                else:
                    dev.rect(core, "met3", x - 0.5, strap.center().y, x + 0.5, y_end)
    dev.wire(core, "met3", (outer, rail), (-outer, rail), 2.0)
    for x in (outer, -outer):
        via(core, x, rail, "met3", "met4", 2.0)
        dev.wire(core, "met4", (x, rail), (x, ys["vdda"]), 2.0)
        via(core, x, ys["vdda"], "met3", "met4", 2.0)
        reach["vdda"].append(x)

    for net, pin, x in drops:
        down(net, x, edge_stub(core, pin, x))

    for net, xs in reach.items():
        width = 2.0 if net in WIDE else TRACK
        dev.wire(core, "met3", (min(xs), ys[net]), (max(xs), ys[net]), width)

    # stage-1 outputs: each half takes both, the far one across stage 1 on met5, and cmfb2 takes
    # each from below its own side
    cross = {"o1p": rail + 5.0, "o1n": rail + 9.0}
    for sign, pins, mine, other in ((-1, pp, "o1p", "o1n"), (1, pn, "o1n", "o1p")):
        x_mine, x_other = sign * (edge + near), sign * (edge + far)
        y1 = edge_stub(core, p1[mine], x_mine)
        ya = edge_stub(core, pins["o1a"], x_mine)
        yb = edge_stub(core, pins["o1b"], x_other)
        for x, y in ((x_mine, y1), (x_mine, ya), (x_other, yb)):
            via(core, x, y, "met3", "met4")
        dev.wire(core, "met4", (x_mine, pc[mine].center().y), (x_mine, cross[mine]), VERTICAL)
        dev.wire(core, "met4", (x_other, yb), (x_other, cross[other]), VERTICAL)
        via45(core, x_mine, cross[mine])
        via45(core, x_other, cross[other])
    dev.wire(core, "met5", (-(edge + near), cross["o1p"]), (edge + far, cross["o1p"]), 1.6)
    dev.wire(core, "met5", (-(edge + far), cross["o1n"]), (edge + near, cross["o1n"]), 1.6)

    # ports, each labelled on metal of the top cell or on a block's pin
    labels = {"vdda": db.DBox(-1.0, rail - 1.0, 1.0, rail + 1.0)}
    for net in ("vssa", "pd", "clamp", "gain", "vref", "vbn", "vop", "von"):
        x = min(reach[net])
        labels[net] = db.DBox(x - 0.5, ys[net] - 0.5, x + 0.5, ys[net] + 0.5)
    for net in ("inp", "inn", "vcm1", "vbp", "cm1o", "cm1i"):
        labels[net] = p1[net]
    for net in ("cm2o", "cm2i"):
        labels[net] = pc[net]
    for net, box in labels.items():
        dev.label(core, "met3", net, box)
    return core


if __name__ == "__main__":
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "core.gds")
    layout = db.Layout()
    layout.dbu = 0.001
    core = draw_core(layout)
    os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
    layout.write(output)
    print(output, core.dbbox())
