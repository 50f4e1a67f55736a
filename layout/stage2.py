import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

dev.LAYERS.update({"dnwell": (64, 18)})

RISER = dev.RISER
WIDE = 1.0
STRAP = 1.2

# other met3 keeps 1.2 um from the MIM bottom plate (capm.2b)
PLATE_SPACE = 1.3

PORTS = ["vdda", "vssa", "pd", "clamp", "gain", "o1a", "o1b", "vo", "vref"]

# channel tracks, bottom up; vo is wide because it carries the output current
# z and zb are two tracks apart, so that the met4 from each capacitor plate reaches its own
TRACKS = ["vref", "pd", "clamp", "gain", "o1b", "z", "o1a", "zb", "vo", "pw", "gainb", "hold", "holdb", "hold_out",
          "holdn", "gp", "cwell", "hx"]
WIDTHS = {"vo": 1.2}
RIGHT_PINS = ["o1a", "o1b"]

# lower row, left to right: (name, kind, w per finger, l, fingers, {terminal: net})
# kind "r" is the zero resistor, "iso" the Cc_b switch with its p-well tie in a deep n-well,
# "pin" a drop from the channel to a pin on the lower edge
LOWER = [
    ("xrz", "r", 1, 2.25, 1, {"a": "o1a", "b": "z"}),
    ("xsw", "iso", 2.5, 0.15, 16, {"g": "gainb", "d": "z", "s": "zb", "b": "pw", "ring": "vdda"}),
    ("xso", "n", 1, 0.15, 1, {"g": "gain", "s": "vssa", "d": "pw", "b": "vssa"}),
    ("xtn", "n", 1, 0.15, 1, {"g": "gain", "s": "vo", "d": "zb", "b": "vssa"}),
    ("xgi_n", "n", 0.5, 0.15, 1, {"g": "gain", "s": "vssa", "d": "gainb", "b": "vssa"}),
    ("gain", "pin", 0, 0, 0, {}),
    ("vref", "pin", 0, 0, 0, {}),
    ("xcl_n", "n", 5, 0.15, 20, {"g": "hold", "s": "vref", "d": "vo", "b": "vssa"}),
    ("xcw_dn", "n", 4, 0.15, 1, {"g": "hold_out", "s": "vref", "d": "cwell", "b": "vssa"}),
    ("xno", "n", 2, 0.3, 6, {"g": "o1a", "s": "vssa", "d": "vo", "b": "vssa"}),
    ("xna", "n", 2, 0.3, 1, {"g": "o1b", "s": "vssa", "d": "gp", "b": "vssa"}),
    ("xho", "n", 2, 0.15, 1, {"g": "hold_out", "s": "vssa", "d": "o1a", "b": "vssa"}),
    ("pd", "pin", 0, 0, 0, {}),
    ("xhn_na", "n", 0.5, 0.15, 1, {"g": "pd", "s": "vssa", "d": "holdb", "b": "vssa"}),
    ("xhn_nb", "n", 0.5, 0.15, 1, {"g": "clamp", "s": "vssa", "d": "holdb", "b": "vssa"}),
    ("clamp", "pin", 0, 0, 0, {}),
    ("xho_in", "n", 1, 0.15, 1, {"g": "holdb", "s": "vssa", "d": "hold_out", "b": "vssa"}),
    ("xhi_n", "n", 0.42, 12, 1, {"g": "holdb", "s": "vssa", "d": "hold", "b": "vssa"}),
    ("xhb_n", "n", 2, 0.15, 1, {"g": "hold", "s": "vssa", "d": "holdn", "b": "vssa"}),
]

# upper row of pmos; xcl_p and xcw_dp sit in cwell, the rest in wells on vdda
UPPER = [
    ("xtp", "p", 2, 0.15, 1, {"g": "gainb", "s": "vo", "d": "zb", "b": "vdda"}),
    ("xgi_p", "p", 1, 0.15, 1, {"g": "gain", "s": "vdda", "d": "gainb", "b": "vdda"}),
    ("xcl_p", "p", 5, 0.15, 40, {"g": "holdn", "s": "vref", "d": "vo", "b": "cwell"}),
    ("xcw_dp", "p", 4, 0.15, 1, {"g": "holdb", "s": "vref", "d": "cwell", "b": "cwell"}),
    ("xpo", "p", 4, 0.3, 12, {"g": "gp", "s": "vdda", "d": "vo", "b": "vdda"}),
    ("xpd", "p", 4, 0.3, 2, {"g": "gp", "s": "vdda", "d": "gp", "b": "vdda"}),
    ("xhg", "p", 2, 0.15, 1, {"g": "holdb", "s": "vdda", "d": "gp", "b": "vdda"}),
    ("xcw_up", "p", 2, 0.15, 1, {"g": "hold_out", "s": "vdda", "d": "cwell", "b": "vdda"}),
    ("xho_ip", "p", 2, 0.15, 1, {"g": "holdb", "s": "vdda", "d": "hold_out", "b": "vdda"}),
    ("xhi_p", "p", 2, 0.15, 1, {"g": "holdb", "s": "vdda", "d": "hold", "b": "vdda"}),
    ("xhb_p", "p", 4, 0.15, 1, {"g": "hold", "s": "vdda", "d": "holdn", "b": "vdda"}),
    ("xhn_pa", "p", 2, 0.15, 1, {"g": "pd", "s": "vdda", "d": "hx", "b": "vdda"}),
    ("xhn_pb", "p", 2, 0.15, 1, {"g": "clamp", "s": "hx", "d": "holdb", "b": "vdda"}),
]

CC = 33
UNIT = 10.875
PIN_SLOT = 1.6
PIN_TOP = 2.0
GAPS = {"n": 0.4, "p": 1.3, "r": 1.0, "pin": 0.4, "iso": 1.0}

# deep n-well ring: nwell 0.4 um outside the deep n-well and 1.03 um inside (nwell.5, nwell.6)
RING_OUT = 0.4
RING_IN = 1.03
RING_SPACE = 0.6


def riser_width(net):
    return WIDE if net == "vo" else RISER


def groups(nets, width):
    """Risers of one device: (net, width), one per net, with extra wide ones on long vo buses."""
    result = []
    for net in dict.fromkeys(nets.values()):
        count = max(1, int(width // 8)) if net == "vo" else 1
        result += [(net, riser_width(net))] * count
    return result


def footprint(kind, w, l, nf):
    if kind == "r":
        return w + 0.4
    if kind == "pin":
        return 0.0
    if kind == "iso":
        return dev.mos_width(l, nf) + dev.mos_width(l, 1) + 0.8 + 2 * (RING_OUT + RING_IN + RING_SPACE)
    return dev.mos_width(l, nf) + 0.4


def row_height(kind, w, l):
    if kind == "n":
        return w + 2.55
    if kind == "iso":
        return w + 2.55 + 2 * (RING_OUT + RING_IN + RING_SPACE)
    return l + 2 * dev.RES_HEAD + 0.4


def island(cell, x, y, w, l, nf):
    """The switch and its p-well tie in one isolated p-well, the tie sharing the switch's width per finger.

    Returns the joined gates ("g"), the switch drain ("d"), the joined sources ("s"), the p-well
    tap with the tie's drain ("b") and the ring's ntap ("ring"), and the slot span of the switch,
    where the risers must stay so that no met1 cover reaches across the tie.
    """
    ring = RING_OUT + RING_IN
    width = footprint("iso", w, l, nf)
    height = row_height("iso", w, l)
    outer = db.DBox(x, y, x + width, y + height)
    deep = outer.enlarged(-RING_OUT, -RING_OUT)
    inner = deep.enlarged(-RING_IN, -RING_IN)
    dev.rect(cell, "dnwell", deep.left, deep.bottom, deep.right, deep.top)
    dev.rect(cell, "nwell", outer.left, outer.bottom, outer.right, inner.bottom)
    dev.rect(cell, "nwell", outer.left, inner.top, outer.right, outer.top)
    dev.rect(cell, "nwell", outer.left, inner.bottom, inner.left, inner.top)
    dev.rect(cell, "nwell", inner.right, inner.bottom, outer.right, inner.top)
    tap = dev.ntap(cell, inner.left, dev.snap(outer.top - ring / 2 - dev.TAP_HEIGHT / 2), inner.width(), well=False)

    left, bottom = inner.left + RING_SPACE, inner.bottom + RING_SPACE
    switch = dev.mos(cell, left, bottom, w, l, nf, "n", tie=True)
    tie = dev.mos(cell, switch["box"].right, bottom, w, l, 1, "n")

    # gates and sources join on met1 between the two; the tie's drain rises to the p-well tap
    for name in ("g", "s"):
        a, b = switch[name], tie[name]
        dev.rect(cell, "met1", a.right, a.bottom, b.left, a.top)
    drain, well = tie["d"], switch["b"]
    dev.rect(cell, "met1", drain.left, drain.bottom, drain.right, well.top)
    dev.rect(cell, "met1", well.right, well.bottom, drain.right, well.top)

    span = (switch["box"].left, switch["box"].right)
    return {"g": switch["g"], "d": switch["d"], "s": switch["s"], "b": switch["b"], "ring": tap["b"], "span": span}


def slot_width(kind, w, l, nf, nets):
    box = footprint(kind, w, l, nf)
    if kind == "pin":
        return PIN_SLOT
    need = sum(width + 0.4 for _, width in groups(nets, box)) - 0.3
    return max(box, need)


def lay_out(row, left, padding):
    """Left and right edges of the slots in a row."""
    slots = []
    x = left
    previous = None
    for name, kind, w, l, nf, nets in row:
        if previous is not None:
            x += max(GAPS[kind], GAPS[previous])
        width = slot_width(kind, w, l, nf, nets) + padding.get(name, 0.0)
        slots.append((x, x + width))
        x += width
        previous = kind
    return slots, x


def draw_stage2_half(layout):
    """Draws the half, widening the slot of any device whose risers find no room."""
    padding = {}
    for _ in range(60):
        cell = layout.create_cell("stage2_half")
        try:
            pins = draw(cell, padding)
        except dev.Crowded as crowded:
            layout.delete_cell(cell.cell_index())
            name = crowded.args[0]
            padding[name] = padding.get(name, 0.0) + 0.5
            continue
        return cell, pins
    raise ValueError("risers do not fit: %s" % padding)


def draw(cell, padding):
    pins = {}

    # rows and channel, bottom up
    lower_y = PIN_TOP + 0.4
    lower_top = lower_y + max(row_height(kind, w, l) for _, kind, w, l, _, _ in LOWER if kind != "pin")
    channel = dev.Channel(cell, lower_top + 1.0, TRACKS, WIDTHS)
    upper_y = channel.top + 1.0
    upper_top = upper_y + max(w + 2.55 for _, _, w, _, _, _ in UPPER)
    height = upper_top + 0.5 + STRAP

    # compensation capacitor on the outer edge in three equal units on one bottom plate (vo),
    # the outer unit switched (zb), the inner two fixed (z)
    plate_y = dev.snap((height - CC - 0.4) / 2)
    units = [dev.mim(cell, 0.5 + i * (UNIT + 1.6), plate_y, UNIT, CC) for i in range(3)]
    tab = units[-1]["bottom"]
    left = tab.right + PLATE_SPACE

    lower_slots, lower_end = lay_out(LOWER, left, padding)
    upper_slots, upper_end = lay_out(UPPER, left, padding)
    width = dev.snap(max(lower_end, upper_end) + 0.5)

    # supply straps
    vssa = dev.via_stack(cell, db.DBox(0, 0, width, STRAP), "met1", "met2")
    vdda = dev.via_stack(cell, db.DBox(0, height - STRAP, width, height), "met1", "met2")
    pins["vssa"], pins["vdda"] = vssa, vdda
    strap_y = {"vssa": vssa.center().y, "vdda": vdda.center().y}

    # pins on the lower edge drop first so that the rows route around them
    for (name, kind, w, l, nf, nets), slot in zip(LOWER, lower_slots):
        if kind != "pin":
            continue
        x = dev.snap((slot[0] + slot[1]) / 2)
        # the via to met2 sits above the vssa strap, which is on met2 too
        pin = dev.rect(cell, "met3", x - 0.5, 0, x + 0.5, PIN_TOP)
        foot = PIN_TOP - RISER / 2
        dev.via_stack(cell, db.DBox(x - RISER / 2, foot - RISER / 2, x + RISER / 2, PIN_TOP), "met2", "met3")
        channel.claim(x, foot - RISER / 2, channel.y[name] + RISER / 2, RISER)
        dev.wire(cell, "met2", (x, foot), (x, channel.y[name]), RISER)
        channel.land(name, x, RISER)
        pins[name] = pin

    # devices and their risers
    for row, slots, y in ((LOWER, lower_slots, lower_y), (UPPER, upper_slots, upper_y)):
        for (name, kind, w, l, nf, nets), slot in zip(row, slots):
            if kind == "pin":
                continue
            box = footprint(kind, w, l, nf)
            x = dev.snap(slot[0] + (slot[1] - slot[0] - box) / 2)
            span = slot
            if kind == "r":
                device = dev.res_high_po(cell, x + 0.2, y + 0.2, w, l)
            elif kind == "iso":
                device = island(cell, x, y, w, l, nf)
                span = device["span"]
            else:
                device = dev.mos(cell, x, y, w, l, nf, kind, tie=True)
            for net, riser in groups(nets, box):
                terminals = [device[terminal] for terminal, other in nets.items() if other == net]
                target = strap_y[net] if net in strap_y else channel.y[net]
                position = channel.place(name, span, terminals, target, riser)
                channel.riser(position, terminals, target, riser)
                if net not in strap_y:
                    channel.land(net, position, riser)

    # top plates to z and zb on met4, clear of the bottom plate by the plate spacing; the two
    # fixed plates join across their gap, and zb runs above the plates to its own track
    z = dev.snap(left + 0.3)
    top = units[2]["top"]
    dev.wire(cell, "met4", (top.right - 0.5, channel.y["z"]), (z, channel.y["z"]), 1.0)
    channel.land("z", z, RISER, top="met4")
    bridge = units[1]["top"]
    dev.rect(cell, "met4", bridge.right - 0.5, channel.y["z"] - 0.5, top.left + 0.5, channel.y["z"] + 0.5)
    outer = units[0]["top"]
    above = dev.snap(plate_y + CC + 0.9)
    dev.wire(cell, "met4", (outer.left + 1.0, outer.top - 0.5), (outer.left + 1.0, above), 1.0)
    dev.wire(cell, "met4", (outer.left + 1.0, above), (z, above), 0.8)
    dev.wire(cell, "met4", (z, above), (z, channel.y["zb"]), 1.0)
    channel.land("zb", z, RISER, top="met4")

    # vo runs into the capacitor tab and down to its pin
    channel.finish(tab.left, width, to_left=["vo"], to_right=RIGHT_PINS)
    pins["vo"] = dev.rect(cell, "met3", tab.left, 0, tab.right, plate_y)
    for net in RIGHT_PINS:
        y = channel.y[net]
        pins[net] = dev.rect(cell, "met3", width - 1.0, y - 0.5, width, y + 0.5)

    for net in PORTS:
        dev.label(cell, "met1" if net in strap_y else "met3", net, pins[net])
    return pins


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_stage2_half(layout)
    output = os.path.join(ROOT, "build", "layout", "stage2_half.gds")
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)
    print(output, cell.dbbox())
    for net in PORTS:
        print(net, pins[net])
