import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "stage1.gds")

# drawn unit of each schematic device: finger width, length, fingers, units (per side for pairs)
UNITS = {
    "tail": (4, 1, 2, 15),
    "in": (9, 1.2, 8, 4),
    "cn": (10, 0.5, 2, 2),
    "cp": (12, 0.5, 2, 2),
    "lf": (8, 1, 2, 2),
    "ld": (7.2, 1, 2, 5),
    "bcn_s": (8, 1, 1, 1),
    "bcn_d": (1, 2, 1, 1),
    "bcp_s": (4, 1, 1, 1),
    "bcp_d": (0.7, 1, 1, 1),
    "ddt": (4, 1, 2, 1),
    "dd": (10, 0.5, 2, 2),
    "cmd": (6.4, 1, 2, 1),
    "sbt": (4, 1, 3, 1),
    "sbd1": (1, 0.5, 1, 1),
    "sbd2": (8, 0.5, 2, 1),
    "sbz": (2, 1, 1, 1),
    "sbm": (2, 0.3, 1, 1),
    "sbu": (10, 0.3, 4, 1),
    "sbc": (3.5, 0.3, 1, 1),
    "sbk": (0.5, 0.15, 1, 1),
    "sbx": (10, 0.15, 2, 1),
    "sbl": (2.5, 0.15, 2, 1),
    "sbr": (1, 1, 1, 1),
    "fl": (5, 1, 2, 1),
    "flg": (10, 0.15, 1, 1),
    "pdsw": (2, 0.15, 1, 1),
    "pdsb": (1, 0.15, 1, 1),
    "pdi_p": (1, 0.15, 1, 1),
    "pdi_n": (0.5, 0.15, 1, 1),
    "in_dummy": (9, 1.2, 1, 1),
}

# res_high_po: width, length, segments
RES = (1, 27, 4)

# input pair rows and the load row, left to right
PAIR = ("abba", "baab")
LOADS = ["fp", "fn", "sp", "sn", "sp", "sn", "sp", "sn", "sp", "sn", "sp", "sn", "fn", "fp"]
CASCODES = "pnnp"

assert all(row.count(side) == UNITS["in"][3] // 2 for row in PAIR for side in "ab")
assert LOADS.count("fp") == LOADS.count("fn") == UNITS["lf"][3]
assert LOADS.count("sp") == LOADS.count("sn") == UNITS["ld"][3]
assert CASCODES.count("p") == UNITS["cn"][3] == UNITS["cp"][3]

TRACK = 0.5
PITCH = 0.9
RISER = 0.3
CORRIDOR = 29.0
SLOT = 0.7
SIDE = 35.6
HALF = 61.5
GATE_TAPS = (3.5, 9.0)
DRAIN_TAPS = (2.3, 10.2)
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3}

# neighbours whose widths differ by about 1 um sit a step apart, because their tap implants
# would otherwise leave a notch under the 0.38 um implant spacing (nsdm.1, psdm.1)
STEP = 0.4

# side nets, p side on the left (-1) and n side on the right (+1)
SIDES = {
    -1: dict(o1="o1p", t="ta", s1="sa1", s2="sa2", sbt="sbtp", sb="sbp", sbk="sbnp", sbl="sblp", near="inp", far="inn",
             fld="fld_p", flg="flg_p"),
    1: dict(o1="o1n", t="tb", s1="sb1", s2="sb2", sbt="sbtn", sb="sbn", sbk="sbnn", sbl="sbln", near="inn", far="inp",
            fld="fld_n", flg="flg_n"),
}


def width(name):
    w, l, nf, _ = UNITS[name]
    return dev.mos_width(l, nf) + 2 * dev.MARGIN


def height(name):
    return UNITS[name][0] + 2.55


def mirrored(sign, inner, size):
    """Left edge of a box whose edge nearest the axis is inner away from it."""
    return inner if sign > 0 else -inner - size


def ordered(*units):
    return sorted(units, key=lambda unit: unit["x0"])


def channel(bottom, slots):
    """Track heights of a routing channel; nets named in one slot share it in separate x ranges."""
    ys = {}
    for index, nets in enumerate(slots):
        for net in nets.split():
            ys[net] = round(bottom + 0.75 + index * PITCH, 4)
    return ys, round(bottom + 1.5 + (len(slots) - 1) * PITCH, 4)


class Block:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes = []
        self.reach = {}
        self.flipped = {}

    def metal(self, net, name, box):
        self.shapes.append((net, name, box))
        return box

    def rect(self, net, name, x1, y1, x2, y2):
        return self.metal(net, name, dev.rect(self.cell, name, x1, y1, x2, y2))

    def wire(self, net, name, start, end, width):
        return self.metal(net, name, dev.wire(self.cell, name, start, end, width))

    def bar(self, net, first, last, key):
        """met1 along the same bus of neighbouring units."""
        return self.rect(net, "met1", first[key].left, first[key].bottom, last[key].right, first[key].top)

    def via1(self, net, x, bus):
        y = bus.center().y
        box = dev.via_stack(self.cell, db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2), "met1", "met2")
        self.metal(net, "met1", box)
        self.metal(net, "met2", box)

    def via2(self, net, x, y):
        # a via of the same net closer than 0.6 um would merge cuts (via2.1a), so join that one instead
        key = (net, round(y, 4))
        near = [other for other in self.reach.get(key, []) if abs(other - x) < 0.6]
        if near:
            if abs(near[0] - x) > 1e-6:
                self.wire(net, "met2", (x, y), (near[0], y), RISER)
            return
        box = dev.via_stack(self.cell, db.DBox(x - 0.25, y - 0.25, x + 0.25, y + 0.25), "met2", "met3")
        self.metal(net, "met2", box)
        self.metal(net, "met3", box)
        self.reach.setdefault(key, []).append(x)

    def riser(self, net, bus, x, y, track=True):
        """met2 from a met1 bus to a track at y, or onto a strap."""
        self.via1(net, x, bus)
        self.wire(net, "met2", (x, bus.center().y), (x, y), RISER)
        if track:
            self.via2(net, x, y)

    def spine(self, net, x, ys, ends=()):
        """Vertical met2 with a via on each track it joins."""
        span = list(ys) + list(ends)
        self.wire(net, "met2", (x, min(span)), (x, max(span)), RISER)
        for y in ys:
            self.via2(net, x, y)

    def tracks(self):
        for (net, y), xs in self.reach.items():
            if max(xs) - min(xs) > 1e-6:
                self.wire(net, "met3", (min(xs), y), (max(xs), y), TRACK)

    def mos(self, kind, name, x, y, nets=None, flip=False):
        """One unit with its tie; nets are gate, source and drain. A flipped unit has its gate on top.

        Without nets the unit is a dummy, tied to its own tap by a met1 strip over the first column.
        """
        w, l, nf, _ = UNITS[name]
        if not flip:
            terminals = dev.mos(self.cell, x, y, w, l, nf, kind, tie=True)
        else:
            key = (kind, w, l, nf)
            if key not in self.flipped:
                child = self.layout.create_cell(f"{self.cell.name}_flip{len(self.flipped)}")
                self.flipped[key] = (child, dev.mos(child, 0, 0, w, l, nf, kind, tie=True))
            child, local = self.flipped[key]
            trans = db.DTrans(db.DTrans.M0, db.DVector(x, y + local["box"].height()))
            self.cell.insert(db.DCellInstArray(child.cell_index(), trans))
            terminals = {key: box.transformed(trans) for key, box in local.items() if isinstance(box, db.DBox)}
        bulk = "vssa" if kind == "n" else "vdda"
        if nets is None:
            nets = (bulk, bulk, bulk)
            ends = (terminals["g"], terminals["b"])
            left = terminals["g"].left
            self.rect(bulk, "met1", left, min(box.bottom for box in ends), left + 0.3, max(box.top for box in ends))
        for key, net in zip("gsd", nets):
            self.metal(net, "met1", terminals[key])
        self.metal(bulk, "met1", terminals["b"])
        terminals["x0"] = terminals["g"].left
        terminals["w"] = terminals["g"].width()
        return terminals


def check(shapes):
    """Metal of different nets closer than the spacing rule."""
    problems = []
    for layer, space in SPACE.items():
        items = sorted((box.left, net, box) for net, name, box in shapes if name == layer)
        for index, (left, net, box) in enumerate(items):
            for other_left, other_net, other in items[index + 1:]:
                if other_left - box.right >= space:
                    break
                if other_net == net:
                    continue
                dx = max(0, other.left - box.right, box.left - other.right)
                dy = max(0, other.bottom - box.top, box.bottom - other.top)
                if math.hypot(dx, dy) < space - 1e-6:
                    problems.append(f"{layer} {net} {box} against {other_net} {other}")
    return problems


def draw_stage1(layout):
    """Draw the stage1 cell; returns the cell and its port pins (met3, straps on met1/met2)."""
    block = Block(layout, "stage1")
    cell = block.cell
    pins = {}

    def slot(sign, index):
        return sign * (CORRIDOR + index * SLOT)

    # vssa strap over a substrate tie
    strap = db.DBox(-HALF, 0, HALF, 1.2)
    dev.ptap(cell, -HALF + 0.5, 0.4, 2 * HALF - 1.0)
    block.metal("vssa", "met1", dev.via_stack(cell, strap, "met1", "met2"))
    block.metal("vssa", "met2", strap)
    pins["vssa"] = strap

    # bottom pins
    stub = 2.35
    bottom = {"inp": slot(-1, 0), "vcm1": slot(-1, 2), "vbn": -1.0, "inn": slot(1, 0), "pd": slot(1, 8),
              "clamp": slot(-1, 8)}
    for net, x in bottom.items():
        pins[net] = block.rect(net, "met3", x - 0.5, 0, x + 0.5, stub + 0.25)
        block.via2(net, x, stub)

    # vbn mirror row: tail in the middle, detector and boost tails beside it
    y1 = 3.2
    tail = [block.mos("n", "tail", (i - 7.5) * width("tail"), y1, ("vbn", "vssa", "tail")) for i in range(UNITS["tail"][3])]
    block.bar("vbn", tail[0], tail[-1], "g")
    block.bar("vssa", tail[0], tail[-1], "s")
    block.bar("tail", tail[0], tail[-1], "d")

    n1 = {}
    for sign, side in SIDES.items():
        row = {}
        inner = SIDE
        extra = ("bcp_s", ("vbn", "vssa", "vbcp")) if sign < 0 else ("pdi_n", ("pd", "vssa", "pdb"))
        for name, nets in (("ddt", ("vbn", "vssa", side["t"])), ("sbt", ("vbn", "vssa", side["sbt"])),
                           ("sbr", ("vbn", "vssa", side["sbk"])), extra,
                           ("sbl", (side["sbk"], "vssa", side["sbl"])), ("sbk", (side["sbk"], "vssa", side["sbk"])),
                           ("dummy", None)):
            size = width("bcp_s") if name in ("pdi_n", "dummy") else width(name)
            left = mirrored(sign, inner, size)
            unit = "bcp_s" if name == "dummy" else name
            row[name] = block.mos("n", unit, left + (size - width(unit)) / 2, y1, nets)
            inner += size + (STEP if name == extra[0] else 0)
        n1[sign] = row
        block.bar(side["sbk"], *ordered(row["sbl"], row["sbk"]), "g")
        block.bar("vssa", *ordered(row["dummy"], tail[0] if sign < 0 else tail[-1]), "s")
        block.bar("vbn", *ordered(row["bcp_s"] if sign < 0 else row["sbr"], tail[0] if sign < 0 else tail[-1]), "g")

    block.riser("vbn", tail[7]["g"], bottom["vbn"], stub, track=False)
    for unit in tail[::2]:
        block.riser("vssa", unit["s"], unit["x0"] + unit["w"] / 2 + 0.8, 0.6, track=False)
    for row in n1.values():
        block.riser("vssa", row["dummy"]["s"], row["dummy"]["x0"] + row["dummy"]["w"] / 2, 0.6, track=False)

    # pd runs under the mirror row to the inverter
    inverter = n1[1]["pdi_n"]
    pd_gate = inverter["x0"] + inverter["w"] / 2
    block.riser("pd", inverter["g"], pd_gate, stub)

    # channel 1
    c1, top = channel(y1 + max(height(name) for name in ("ddt", "sbt", "sbr", "bcp_s", "sbl", "sbk")), ["vbcp pdb", "sbnp sbnn", "tail ta tb", "sbtp sbtn", "sblp sbln", "inp",
                                           "inn", "vcm1", "sa1 sb1", "sa2 sb2", "o1p o1n", "vbcn"])
    for unit in tail[1::3]:
        block.riser("tail", unit["d"], unit["x0"] + unit["w"] / 2, c1["tail"])
    for sign, row in n1.items():
        side = SIDES[sign]
        extra = "bcp_s" if sign < 0 else "pdi_n"
        for name, net in (("ddt", side["t"]), ("sbt", side["sbt"]), ("sbk", side["sbk"]), ("sbr", side["sbk"]),
                          (extra, "vbcp" if sign < 0 else "pdb")):
            unit = row[name]
            block.riser(net, unit["d"], unit["x0"] + unit["w"] / 2, c1[net])
        unit = row["sbl"]
        block.riser(side["sbk"], unit["g"], unit["x0"] + 0.2, c1[side["sbk"]])
        block.riser(side["sbl"], unit["d"], unit["x0"] + 1.05, c1[side["sbl"]])

    # input pair, common centroid over two rows with dummies at the ends
    pair_half = 2 * width("in") + width("in_dummy")

    def pair_row(y, pattern):
        block.mos("n", "in_dummy", -pair_half, y)
        block.mos("n", "in_dummy", pair_half - width("in_dummy"), y)
        units = []
        for index, side in enumerate(pattern):
            nets = ("inp", "tail", "d1p") if side == "a" else ("inn", "tail", "d1n")
            units.append(block.mos("n", "in", (index - 2) * width("in"), y, nets))
        middle = ("inp", "d1p") if pattern[1] == "a" else ("inn", "d1n")
        block.bar("tail", units[0], units[-1], "s")
        block.bar(middle[0], units[1], units[2], "g")
        block.bar(middle[1], units[1], units[2], "d")
        return units

    def pair_inputs(units, pattern, ys):
        for unit, side in zip(units, pattern):
            gate = "inp" if side == "a" else "inn"
            for offset in GATE_TAPS:
                block.riser(gate, unit["g"], unit["x0"] + offset, ys[gate])
            block.riser("tail", unit["s"], unit["x0"] + 6.26, ys["tail"])

    def pair_drains(units, pattern, ys):
        for unit, side in zip(units, pattern):
            drain = "d1p" if side == "a" else "d1n"
            for offset in DRAIN_TAPS:
                block.riser(drain, unit["d"], unit["x0"] + offset, ys[drain])

    y2 = top
    row2 = pair_row(y2, PAIR[0])
    pair_inputs(row2, PAIR[0], c1)

    # cm1 detector, its source resistors and the boost inputs beside the pair
    res_width = RES[2] * RES[0] + (RES[2] - 1) * dev.RES_SPACE + 0.4
    n2 = {}
    for sign, side in SIDES.items():
        row = {"detector": [], "resistors": []}
        inner = SIDE
        for role in "orro":
            nets = (side["o1"], side["s1"], "vdda") if role == "o" else ("vcm1", side["s2"], "cm1o")
            row["detector"].append((role, block.mos("n", "dd", mirrored(sign, inner, width("dd")), y2, nets)))
            inner += width("dd")
        inner += 1.2
        for net in (side["s2"], side["s1"]):
            left = mirrored(sign, inner, res_width) + 0.2
            row["resistors"].append((net, dev.res_high_po(cell, left, y2 + 0.2, RES[0], RES[1], segments=RES[2])))
            inner += res_width + 1.0
        inner += 0.6
        for name, nets in (("sbx", ("vbcn", side["sbl"], side["o1"])), ("sbd2", (side["far"], side["sbt"], "vdda")),
                           ("sbd1", (side["near"], side["sbt"], side["sb"]))):
            row[name] = block.mos("n", name, mirrored(sign, inner, width(name)), y2, nets)
            inner += width(name)
        n2[sign] = row

        reference = ordered(*[unit for role, unit in row["detector"]])[1:3]
        block.bar("vcm1", *reference, "g")
        block.bar(side["s2"], *reference, "s")
        block.bar("cm1o", *reference, "d")
        for role, unit in row["detector"]:
            if role == "o":
                block.riser(side["o1"], unit["g"], unit["x0"] + 0.3, c1[side["o1"]])
                block.riser(side["s1"], unit["s"], unit["x0"] + 1.2, c1[side["s1"]])
        block.riser("vcm1", reference[0]["g"], reference[0]["x0"] + 0.3, c1["vcm1"])
        block.riser(side["s2"], reference[0]["s"], reference[0]["x0"] + 1.2, c1[side["s2"]])
        for net, res in row["resistors"]:
            block.riser(side["t"], res["a"], res["a"].center().x, c1[side["t"]])
            block.riser(net, res["b"], res["b"].center().x, c1[net])
        unit = row["sbx"]
        block.riser("vbcn", unit["g"], unit["x0"] + 0.2, c1["vbcn"])
        block.riser(side["sbl"], unit["s"], unit["x0"] + 1.05, c1[side["sbl"]])
        block.bar(side["sbt"], *ordered(row["sbd2"], row["sbd1"]), "s")
        unit = row["sbd2"]
        block.riser(side["far"], unit["g"], unit["x0"] + 0.3, c1[side["far"]])
        block.riser(side["sbt"], unit["s"], unit["x0"] + 1.2, c1[side["sbt"]])
        unit = row["sbd1"]
        block.riser(side["near"], unit["g"], unit["x0"] + 0.2, c1[side["near"]])

    # channel 2
    c2, top = channel(y2 + height("dd"), ["d1p", "d1n o1p o1n", "vdda", "cm1o", "sbp sbn", "tail", "inp", "inn"])
    pair_drains(row2, PAIR[0], c2)
    for sign, row in n2.items():
        side = SIDES[sign]
        for role, unit in row["detector"]:
            if role == "o":
                block.riser("vdda", unit["d"], unit["x0"] + 1.0, c2["vdda"])
        reference = ordered(*[unit for role, unit in row["detector"]])[1]
        block.riser("cm1o", reference["d"], reference["x0"] + 1.0, c2["cm1o"])
        block.riser(side["o1"], row["sbx"]["d"], row["sbx"]["x0"] + 0.6, c2[side["o1"]])
        block.riser("vdda", row["sbd2"]["d"], row["sbd2"]["x0"] + 1.0, c2["vdda"])
        block.riser(side["sb"], row["sbd1"]["d"], row["sbd1"]["x0"] + 0.6, c2[side["sb"]])
    block.spine("inp", -width("in"), [c1["inp"], c2["inp"]])
    block.spine("inn", width("in"), [c1["inn"], c2["inn"]])

    y3 = top
    row3 = pair_row(y3, PAIR[1])
    pair_inputs(row3, PAIR[1], c2)

    # channel 3
    c3, top = channel(y3 + height("in"), ["d1p", "d1n", "vbcn", "tail"])
    pair_drains(row3, PAIR[1], c3)
    block.spine("tail", 0.0, [c1["tail"], c2["tail"], c3["tail"]])
    block.spine("d1p", -2 * width("in"), [c2["d1p"], c3["d1p"]])
    block.spine("d1n", 2 * width("in"), [c2["d1n"], c3["d1n"]])

    # nmos cascodes, the vbcn diode and a dummy
    y4 = top
    cascode = []
    for index, side in enumerate(CASCODES):
        nets = ("vbcn", "d1p", "o1p") if side == "p" else ("vbcn", "d1n", "o1n")
        cascode.append(block.mos("n", "cn", (index - 2) * width("cn"), y4, nets))
    diode = block.mos("n", "bcn_d", -2 * width("cn") - width("bcn_d"), y4, ("vbcn", "tail", "vbcn"))
    block.mos("n", "bcn_d", 2 * width("cn"), y4)
    block.bar("vbcn", diode, cascode[-1], "g")
    block.bar("d1n", cascode[1], cascode[2], "s")
    block.bar("o1n", cascode[1], cascode[2], "d")
    block.riser("tail", diode["s"], diode["x0"] + 0.4, c3["tail"])
    block.via1("vbcn", diode["x0"] + 1.6, diode["g"])
    block.riser("vbcn", diode["d"], diode["x0"] + 1.6, c3["vbcn"])
    for unit, net in zip(cascode[:2] + cascode[3:], ("d1p", "d1n", "d1p")):
        block.riser(net, unit["s"], unit["x0"] + 1.0, c3[net])

    # channel below the n-well; the outputs run between two quiet nets of mirrored extent, so that
    # both see the same neighbours
    cn, top = channel(y4 + height("cn"), ["vbcp", "o1p", "o1n", "pdb", "cm1o", "sbp sbn", "sbnp sbnn"])
    for unit, side in zip(cascode, CASCODES):
        block.riser("o1" + side, unit["d"], unit["x0"] + 1.0, cn["o1" + side])

    # pmos cascodes and boost outputs, flipped so that gates and sources face the loads
    t1 = top + height("cp")
    center = [("bcp_d", ("vbcp", "vdda", "vbcp")), ("sbu", ("sbn", "vdda", "o1p"))]
    center += [("cp", ("vbcp", "pa_" + side, "o1" + side)) for side in CASCODES]
    center += [("sbu", ("sbp", "vdda", "o1n")), ("cmd", ("cm1o", "vdda", "cm1o")), ("pdsw", ("pdb", "vdda", "cm1o")),
               ("pdi_p", ("pd", "vdda", "pdb"))]
    x = -2 * width("cp") - width("sbu") - width("bcp_d")
    row = []
    for name, nets in center:
        row.append(block.mos("p", name, x, t1 - height(name), nets, flip=True))
        x += width(name) + (STEP if name == "pdsw" else 0)
    bcp_d, sbu_n, cp, sbu_p, cmd, pdsw, pdi_p = row[0], row[1], row[2:6], row[6], row[7], row[8], row[9]
    block.bar("vdda", bcp_d, sbu_n, "s")
    block.bar("vbcp", cp[0], cp[3], "g")
    block.bar("pa_n", cp[1], cp[2], "s")
    block.bar("o1n", cp[1], cp[2], "d")
    block.bar("vdda", sbu_p, pdi_p, "s")
    for unit, net in ((bcp_d, "vbcp"), (sbu_n, "o1p"), (sbu_p, "o1n"), (cmd, "cm1o"), (pdsw, "cm1o"), (pdi_p, "pdb")):
        block.riser(net, unit["d"], unit["x0"] + min(1.4, unit["w"] / 2), cn[net])
    for unit, side in zip(cp, CASCODES):
        block.riser("o1" + side, unit["d"], unit["x0"] + unit["w"] / 2, cn["o1" + side])

    # boost pmos, then the output floor with its two switches in the well and its follower outside
    boost = {}
    for sign, side in SIDES.items():
        units = {}
        inner = SIDE
        for key, name, nets in (("sbc", "sbc", (side["sb"], "vdda", side["sbk"])),
                                ("sbm", "sbm", (side["sb"], "vdda", side["sb"])),
                                ("sbz", "sbz", ("vbp", "vdda", side["sb"])),
                                ("pdsb", "pdsb", ("pdb", "vdda", side["sb"])),
                                ("flg1", "flg", ("pd", "vdda", side["flg"])),
                                ("flg2", "flg", ("clamp", side["fld"], side["flg"]))):
            units[key] = block.mos("p", name, mirrored(sign, inner, width(name)), t1 - height(name), nets, flip=True)
            inner += width(name) + (STEP if name == "sbz" else 0)
        well = inner + 0.8
        units["fl"] = block.mos("n", "fl", mirrored(sign, well + 1.0, width("fl")), t1 - height("fl"),
                                ("vbcn", side["fld"], side["o1"]), flip=True)
        boost[sign] = units
        block.bar("vdda", *ordered(units["sbc"], units["flg1"]), "s")
        block.bar(side["sb"], *ordered(units["sbc"], units["sbm"]), "g")
        block.bar(side["sb"], *ordered(units["sbm"], units["sbz"]), "d")
        block.bar(side["flg"], *ordered(units["flg1"], units["flg2"]), "d")
        block.bar(side["fld"], *ordered(units["flg2"], units["fl"]), "s")
        unit = units["fl"]
        block.riser(side["o1"], unit["d"], unit["x0"] + unit["w"] / 2, cn[side["o1"]])
        for name, net in (("sbc", side["sbk"]), ("sbm", side["sb"]), ("pdsb", side["sb"])):
            unit = units[name]
            block.riser(net, unit["d"], unit["x0"] + unit["w"] / 2, cn[net])

    # channel between the pmos rows; the load drains come down into the pa tracks, which lie between
    # two bias tracks that span them both
    cp_, top = channel(t1, ["vdda", "vbcp", "sbp", "sbn", "cm1o", "pdb", "pd", "clamp", "vbp", "pa_p", "pa_n", "vbcn"])
    for unit, net, offset in ((bcp_d, "vbcp", 0.3), (bcp_d, "vdda", 1.3), (sbu_n, "sbn", 0.3), (sbu_n, "vdda", 1.6),
                              (cp[1], "vbcp", 0.3), (sbu_p, "sbp", 0.3), (sbu_p, "vdda", 1.6), (cmd, "cm1o", 0.3),
                              (cmd, "vdda", 1.6), (pdsw, "pdb", 0.385), (pdi_p, "pd", 0.385)):
        block.riser(net, unit["s"] if net == "vdda" else unit["g"], unit["x0"] + offset, cp_[net])
    for unit, net in ((cp[0], "pa_p"), (cp[1], "pa_n"), (cp[3], "pa_p")):
        block.riser(net, unit["s"], unit["x0"] + 1.2, cp_[net])
    for sign, units in boost.items():
        side = SIDES[sign]
        block.riser(side["sb"], units["sbm"]["g"], units["sbm"]["x0"] + units["sbm"]["w"] / 2, cp_[side["sb"]])
        block.riser("vbp", units["sbz"]["g"], units["sbz"]["x0"] + 0.3, cp_["vbp"])
        block.riser("vdda", units["sbz"]["s"], units["sbz"]["x0"] + 1.3, cp_["vdda"])
        block.riser("pdb", units["pdsb"]["g"], units["pdsb"]["x0"] + units["pdsb"]["w"] / 2, cp_["pdb"])
        for name, net in (("flg1", "pd"), ("flg2", "clamp"), ("fl", "vbcn")):
            unit = units[name]
            block.riser(net, unit["g"], unit["x0"] + unit["w"] / 2, cp_[net])

    # loads, flipped, with the vbcn source at the left end
    t2 = top + height("lf")
    changes = sum(1 for first, second in zip(LOADS, LOADS[1:]) if first[0] != second[0])
    x = -(len(LOADS) * width("lf") + changes * STEP) / 2
    loads = []
    for index, kind in enumerate(LOADS):
        name = "lf" if kind[0] == "f" else "ld"
        if index and kind[0] != LOADS[index - 1][0]:
            x += STEP
        nets = ("vbp" if name == "lf" else "cm1i", "vdda", "pa_" + kind[1])
        loads.append(block.mos("p", name, x, t2 - height(name), nets, flip=True))
        x += width("lf")
    bias = block.mos("p", "bcn_s", loads[0]["box"].left - width("bcn_s"), t2 - height("bcn_s"), ("vbp", "vdda", "vbcn"),
                     flip=True)
    end = block.mos("p", "bcn_s", loads[-1]["box"].right, t2 - height("bcn_s"), flip=True)
    steered = [index for index, kind in enumerate(LOADS) if kind[0] == "s"]
    block.bar("vbp", bias, loads[steered[0] - 1], "g")
    block.bar("cm1i", loads[steered[0]], loads[steered[-1]], "g")
    block.bar("vbp", loads[steered[-1] + 1], loads[-1], "g")
    block.bar("vdda", bias, end, "s")
    for unit, kind in zip(loads, LOADS):
        block.riser("pa_" + kind[1], unit["d"], unit["x0"] + 1.5, cp_["pa_" + kind[1]])
    block.riser("vbcn", bias["d"], bias["x0"] + 0.8, cp_["vbcn"])

    # vbp track, top pins and the vdda strap
    vbp = round(t2 + 0.75, 4)
    pin_via = round(t2 + 1.6, 4)
    ytop = round(t2 + 3.3, 4)
    strap = db.DBox(-HALF, ytop - 1.2, HALF, ytop)
    block.metal("vdda", "met1", dev.via_stack(cell, strap, "met1", "met2"))
    block.metal("vdda", "met2", strap)
    pins["vdda"] = strap
    for unit in (loads[0], loads[-1]):
        block.riser("vbp", unit["g"], unit["x0"] + 0.4, vbp)
    for unit in loads[1::2] + [bias]:
        block.riser("vdda", unit["s"], unit["x0"] + (1.3 if unit is bias else 2.5), ytop - 0.6, track=False)
    cm1i = loads[steered[1]]["x0"] + 0.4
    block.riser("cm1i", loads[steered[1]]["g"], cm1i, pin_via)
    pins["cm1i"] = block.rect("cm1i", "met3", cm1i - 0.5, pin_via - 0.25, cm1i + 0.5, ytop)
    vbp_pin = loads[2]["x0"] + 1.5
    pins["vbp"] = block.rect("vbp", "met3", vbp_pin - 0.5, vbp - 0.25, vbp_pin + 0.5, ytop)
    block.reach[("vbp", vbp)].append(vbp_pin)
    for sign in (-1, 1):
        block.spine("vbp", sign * 26.8, [cp_["vbp"], vbp])
        block.spine("vdda", sign * 27.5, [cp_["vdda"]], ends=[ytop - 0.6])
        block.spine("vdda", sign * (HALF - 1.1), [c2["vdda"], cp_["vdda"]], ends=[ytop - 0.6])

    # corridor spines between the pair and the side blocks
    block.spine("inp", slot(-1, 0), [stub, c1["inp"], c2["inp"]])
    block.spine("vcm1", slot(-1, 2), [stub, c1["vcm1"]])
    block.spine("inn", slot(1, 0), [stub, c1["inn"], c2["inn"]])
    block.spine("pd", slot(1, 8), [stub, cp_["pd"]])
    block.spine("clamp", slot(-1, 8), [stub, cp_["clamp"]])
    block.reach[("pd", stub)].append(pd_gate)
    for sign, side in SIDES.items():
        block.spine(side["o1"], slot(sign, 1), [c1[side["o1"]], c2[side["o1"]], cn[side["o1"]]])
        block.spine("vbcn", slot(sign, 3), [c1["vbcn"], c3["vbcn"], cp_["vbcn"]])
        block.spine(side["sbk"], slot(sign, 5), [c1[side["sbk"]], cn[side["sbk"]]])
        block.spine(side["sb"], slot(sign, 7), [c2[side["sb"]], cn[side["sb"]], cp_[side["sb"]]])
    block.spine("vbcp", slot(-1, 4), [c1["vbcp"], cn["vbcp"], cp_["vbcp"]])
    block.spine("pdb", slot(1, 4), [c1["pdb"], cn["pdb"], cp_["pdb"]])
    block.spine("cm1o", slot(-1, 6), [c2["cm1o"], cn["cm1o"]])
    block.spine("cm1o", slot(1, 6), [c2["cm1o"], cn["cm1o"], cp_["cm1o"], pin_via])
    pins["cm1o"] = block.rect("cm1o", "met3", slot(1, 6) - 0.5, pin_via - 0.25, slot(1, 6) + 0.5, ytop)

    # outputs leave on the side edges, and their tracks are drawn as mirror images of each other
    for sign, net in ((-1, "o1p"), (1, "o1n")):
        block.reach[(net, cn[net])].append(sign * (HALF - TRACK / 2))
        pins[net] = block.rect(net, "met3", sign * HALF, cn[net] - 0.5, sign * (HALF - 2.0), cn[net] + 0.5)
    for ys in (c1, c2, cn):
        left, right = block.reach[("o1p", ys["o1p"])], block.reach[("o1n", ys["o1n"])]
        block.reach[("o1p", ys["o1p"])], block.reach[("o1n", ys["o1n"])] = left + [-x for x in right], right + [-x for x in left]

    block.reach[("vbcp", cn["vbcp"])].append(-slot(-1, 4))
    block.reach[("pdb", cn["pdb"])].append(-slot(1, 4))
    block.tracks()

    # one n-well over both pmos rows
    dev.rect(cell, "nwell", -well, t1 - height("cp") - 0.2, well, t2)

    for net, box in pins.items():
        dev.label(cell, "met1" if net in ("vssa", "vdda") else "met3", net, box)

    problems = check(block.shapes)
    if problems:
        raise ValueError("stage1 wiring too close:\n" + "\n".join(problems))

    cell.flatten(True)
    shift = db.DTrans(db.DVector(HALF, 0))
    cell.transform(shift)
    return cell, {net: box.transformed(shift) for net, box in pins.items()}


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    cell, pins = draw_stage1(layout)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(OUTPUT, cell.dbbox())
    for net, box in pins.items():
        print(f"{net:5s} {box}")
