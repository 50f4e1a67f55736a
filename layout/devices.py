import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
}

LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

METALS = ["met1", "met2", "met3", "met4"]

# cut size, cut spacing, enclosure by the metal on either side
VIAS = {
    ("met1", "met2"): ("via1", 0.15, 0.17, 0.1),
    ("met2", "met3"): ("via2", 0.20, 0.20, 0.1),
    ("met3", "met4"): ("via3", 0.20, 0.20, 0.1),
}

GRID = 0.005

LICON = 0.17
MCON = 0.17
CONTACT_PITCH = 0.34
MCON_PITCH = 0.36
GATE_SPACE = 0.08
COLUMN = 2 * GATE_SPACE + LICON
END = 0.06 + LICON + GATE_SPACE
BUS = 0.40
BUS_GAP = 0.20
GATE_GAP = 0.14
TAP_HEIGHT = 0.41
MARGIN = 0.2
WELL = 0.25


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def layer(cell, name):
    number, datatype = LAYERS[name]
    return cell.layout().layer(number, datatype)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cuts(start, stop, size, pitch):
    count = max(1, int(math.floor((stop - start - size) / pitch + 1e-6)) + 1)
    first = snap((start + stop) / 2 - ((count - 1) * pitch + size) / 2)
    return [round(first + i * pitch, 4) for i in range(count)]


def cut_array(cell, name, box, size, pitch):
    for x in cuts(box.left, box.right, size, pitch):
        for y in cuts(box.bottom, box.top, size, pitch):
            rect(cell, name, x, y, x + size, y + size)


def via_stack(cell, box, bottom="met1", top="met2"):
    """Metal of box on every level from bottom to top, with cut arrays between.

    Box should be at least 0.4 um square (0.5 um where met3 or met4 is involved).
    """
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        rect(cell, METALS[index], box.left, box.bottom, box.right, box.top)
    for index in range(low, high):
        name, size, space, enclosure = VIAS[(METALS[index], METALS[index + 1])]
        inner = box.enlarged(-enclosure, -enclosure)
        cut_array(cell, name, inner, size, size + space)
    return box


def wire(cell, name, start, end, width):
    """Straight horizontal or vertical wire, extended by half its width at both ends."""
    (x1, y1), (x2, y2) = start, end
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        return rect(cell, name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
    if abs(x1 - x2) < 1e-9:
        return rect(cell, name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)
    raise ValueError("wire must be horizontal or vertical")


def label(cell, name, text, box):
    number, datatype = LABELS[name]
    index = cell.layout().layer(number, datatype)
    cell.shapes(index).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


def contact_strip(cell, box, horizontal):
    """A row of licons centred in box, with li and mcons over them.

    Returns the li strip of a horizontal row, or the met1 that must cover a vertical one.
    """
    if horizontal:
        y = snap(box.center().y - LICON / 2)
        xs = cuts(box.left + 0.12, box.right - 0.12, LICON, CONTACT_PITCH)
        for x in xs:
            rect(cell, "licon", x, y, x + LICON, y + LICON)
        li = rect(cell, "li", xs[0] - 0.08, y, xs[-1] + LICON + 0.08, y + LICON)
        for x in cuts(li.left, li.right, MCON, MCON_PITCH):
            rect(cell, "mcon", x, y, x + MCON, y + MCON)
        return li
    x = snap(box.center().x - LICON / 2)
    ys = cuts(box.bottom + 0.06, box.top - 0.06, LICON, CONTACT_PITCH)
    for y in ys:
        rect(cell, "licon", x, y, x + LICON, y + LICON)
    rect(cell, "li", x, ys[0] - 0.085, x + LICON, ys[-1] + LICON + 0.085)
    mcons = cuts(ys[0], ys[-1] + LICON, MCON, MCON_PITCH)
    for y in mcons:
        rect(cell, "mcon", x, y, x + MCON, y + MCON)
    return db.DBox(x - 0.03, mcons[0] - 0.06, x + LICON + 0.03, mcons[-1] + MCON + 0.06)


def tap(cell, x, y, length, kind="p", well=True):
    """Substrate (kind "p", ptap in psdm) or n-well (kind "n", ntap in nsdm) tie strip.

    (x, y) is the lower left corner of the tap diffusion, which is length x 0.41 um.
    An ntap draws its own n-well 0.25 um around the tap unless well is False.
    """
    body = rect(cell, "tap", x, y, x + length, y + TAP_HEIGHT)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - MARGIN, y - 0.125, x + length + MARGIN, y + TAP_HEIGHT + 0.125)
    if kind == "n" and well:
        rect(cell, "nwell", x - WELL, y - WELL, x + length + WELL, y + TAP_HEIGHT + WELL)
    contact_strip(cell, body, horizontal=True)
    return {"b": rect(cell, "met1", x, y, x + length, y + TAP_HEIGHT), "box": body.enlarged(WELL, WELL)}


def ptap(cell, x, y, length):
    return tap(cell, x, y, length, "p")


def ntap(cell, x, y, length, well=True):
    return tap(cell, x, y, length, "n", well)


def mos_width(l, nf):
    return round(2 * END + nf * l + (nf - 1) * COLUMN, 4)


def mos(cell, x, y, w, l, nf=1, kind="n", tie=False, drain_first=False):
    """One diffusion strip with nf vertical gates of width w and length l.

    (x, y) is the lower left corner of the returned box. From the bottom up, the cell holds
    the gate pad, the source bus, the diffusion, the drain bus and, with tie, a tap strip
    (ptap for nmos, ntap for pmos) on the bulk. Columns alternate source and drain, starting
    with a source unless drain_first. A pmos draws its n-well over the diffusion and the tie.
    """
    width = mos_width(l, nf)
    x0, y0 = x + MARGIN, y + 2 * BUS + BUS_GAP + GATE_GAP

    # diffusion and implant
    rect(cell, "diff", x0, y0, x0 + width, y0 + w)
    # implants run to the box edge so that abutted devices share one implant (nsdm.1, psdm.1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x, y0 - 0.125, x0 + width + MARGIN, y0 + w + 0.125)

    # gates
    pad_bottom = y0 - BUS_GAP - BUS - GATE_GAP - BUS
    pad_top = pad_bottom + BUS
    gates = []
    for i in range(nf):
        left = x0 + END + i * (l + COLUMN)
        gates.append(rect(cell, "poly", left, pad_top - 0.01, left + l, y0 + w + 0.13))
    bar = rect(cell, "poly", x0, pad_bottom, x0 + width, pad_top)
    li = contact_strip(cell, bar, horizontal=True)
    rect(cell, "npc", li.left - 0.02, li.bottom - 0.1, li.right + 0.02, li.top + 0.1)
    gate = rect(cell, "met1", x0, pad_bottom, x0 + width, pad_top)

    # source and drain columns
    source_bus = rect(cell, "met1", x0, y0 - BUS_GAP - BUS, x0 + width, y0 - BUS_GAP)
    drain_bus = rect(cell, "met1", x0, y0 + w + BUS_GAP, x0 + width, y0 + w + BUS_GAP + BUS)
    columns = []
    for i in range(nf + 1):
        center = x0 + END - GATE_SPACE - LICON / 2 + i * (l + COLUMN)
        strap = contact_strip(cell, db.DBox(center - LICON / 2, y0, center + LICON / 2, y0 + w), horizontal=False)
        is_drain = (i % 2 == 1) != drain_first
        if is_drain:
            rect(cell, "met1", strap.left, strap.bottom, strap.right, drain_bus.bottom)
        else:
            rect(cell, "met1", strap.left, source_bus.top, strap.right, strap.top)
        columns.append(("d" if is_drain else "s", strap))

    top = drain_bus.top
    terminals = {"g": gate, "s": source_bus, "d": drain_bus, "columns": columns, "gates": gates}
    if tie:
        strip = tap(cell, x0, top + BUS_GAP, width, "p" if kind == "n" else "n", well=False)
        terminals["b"] = strip["b"]
        top = strip["b"].top
    if kind == "p":
        rect(cell, "nwell", x, y0 - MARGIN, x0 + width + MARGIN, top + MARGIN)
    terminals["box"] = db.DBox(x, y, x0 + width + MARGIN, top + MARGIN)
    return terminals


def nmos(cell, x, y, w, l, nf=1, tie=False, drain_first=False):
    return mos(cell, x, y, w, l, nf, "n", tie, drain_first)


def pmos(cell, x, y, w, l, nf=1, tie=True, drain_first=False):
    return mos(cell, x, y, w, l, nf, "p", tie, drain_first)


RES_HEAD = 2.08
RES_SLOT = (0.19, 2.0)
RES_SLOT_PITCH = 0.71
RES_SPACE = 0.6


def res_high_po(cell, x, y, w, l, segments=1, space=RES_SPACE):
    """sky130_fd_pr__res_high_po of body w x l, folded into vertical segments joined on met1.

    (x, y) is the lower left corner of the first segment's poly. Each segment has its own
    2.08 um contact heads at both ends, and the returned "a" is the bottom head of the first
    segment, "b" the free head of the last one.
    """
    length = snap(l / segments)
    lengths = [length] * (segments - 1) + [round(l - length * (segments - 1), 4)]
    heads = []
    for i, body in enumerate(lengths):
        left = x + i * (w + space)
        top = y + body + 2 * RES_HEAD
        rect(cell, "poly", left, y, left + w, top)
        rect(cell, "polyres", left, y + RES_HEAD, left + w, top - RES_HEAD)
        ends = []
        for outer, inward in ((y, 1), (top, -1)):
            slot_start, slot_end = outer + inward * 0.08, outer + inward * RES_HEAD
            for sx in cuts(left + 0.08, left + w - 0.08, RES_SLOT[0], RES_SLOT_PITCH):
                rect(cell, "licon", sx, slot_start, sx + RES_SLOT[0], slot_end)
            li = rect(cell, "li", left, outer, left + w, outer + inward * (RES_HEAD + 0.08))
            cut_array(cell, "mcon", li.enlarged(-0.08, -0.08), MCON, MCON_PITCH)
            ends.append(rect(cell, "met1", left + 0.05, outer + inward * 0.03, left + w - 0.05, outer + inward * (RES_HEAD + 0.055)))
        heads.append(ends)

    # fold on met1
    for i in range(segments - 1):
        end = heads[i][1] if i % 2 == 0 else heads[i][0]
        start = heads[i + 1][1] if i % 2 == 0 else heads[i + 1][0]
        rect(cell, "met1", end.left, end.bottom, start.right, end.top)

    right = x + segments * w + (segments - 1) * space
    top = y + max(lengths) + 2 * RES_HEAD
    rect(cell, "psdm", x - 0.11, y - 0.11, right + 0.11, top + 0.11)
    rect(cell, "npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)
    rect(cell, "rpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    last = heads[-1][1] if segments % 2 == 1 else heads[-1][0]
    return {"a": heads[0][0], "b": last, "box": db.DBox(x - 0.2, y - 0.2, right + 0.2, top + 0.2)}


def mim(cell, x, y, w, l):
    """sky130_fd_pr__cap_mim_m3_1 with a capm of w x l um.

    (x, y) is the lower left corner of the met3 bottom plate, which carries a 1.2 um tab on the
    right ("bottom") for vias down. "top" is the met4 top plate. Other met3 must stay 1.2 um
    from the plate (capm.2b), so the top plate is taken down only away from the capacitor.
    """
    capm = rect(cell, "capm", x + 0.2, y + 0.2, x + 0.2 + w, y + 0.2 + l)
    rect(cell, "met3", x, y, x + w + 1.6, y + l + 0.4)
    top = rect(cell, "met4", capm.left + 0.2, capm.bottom + 0.2, capm.right - 0.2, capm.top - 0.2)
    cut_array(cell, "via3", capm.enlarged(-0.3, -0.3), 0.2, 0.4)
    tab = db.DBox(x + w + 0.4, y, x + w + 1.6, y + l + 0.4)
    return {"top": top, "bottom": tab, "box": db.DBox(x, y, x + w + 1.6, y + l + 0.4)}


RISER = 0.5
TRACK = 0.5
TRACK_GAP = 0.6
MET2_SPACE = 0.14
STEP = 0.05


class Crowded(Exception):
    pass


class Channel:
    """Horizontal met3 tracks, one per net, reached by met2 risers from the rows on either side.

    Nets named together in one entry of tracks ("o1p o1n") share a track in separate x ranges.
    Each riser is claimed before it is drawn, and a claim that meets an earlier riser on met2 fails.
    """

    def __init__(self, cell, bottom, tracks, widths=None):
        self.cell = cell
        self.width = {}
        self.y = {}
        y = bottom
        for entry in tracks:
            nets = entry.split()
            size = max((widths or {}).get(net, TRACK) for net in nets)
            for net in nets:
                self.width[net] = size
                self.y[net] = y + size / 2
            y += size + TRACK_GAP
        self.top = y - TRACK_GAP
        self.reach = {net: [] for net in self.y}
        self.risers = []

    def extent(self, starts, target, width):
        ys = list(starts) + [target]
        return min(ys) - width / 2, max(ys) + width / 2

    def clear(self, x, low, high, width):
        return all(abs(ox - x) >= (width + owidth) / 2 + MET2_SPACE
                   or low >= ohigh + MET2_SPACE or olow >= high + MET2_SPACE
                   for ox, olow, ohigh, owidth in self.risers)

    def free(self, net, x, start):
        """True when a riser at x from start to the net's track would clear every claimed one."""
        return self.clear(x, *self.extent([start], self.y[net], RISER), RISER)

    def claim(self, x, low, high, width):
        if not self.clear(x, low, high, width):
            raise ValueError("riser at %.2f meets another" % x)
        self.risers.append((x, low, high, width))

    def place(self, name, slot, terminals, target, width):
        """Claims the first x in the slot where a riser from the terminals to target is clear."""
        low, high = self.extent([box.center().y for box in terminals], target, width)
        x = slot[0] + width / 2
        while x + width / 2 <= slot[1] + 1e-6:
            if self.clear(x, low, high, width):
                self.claim(x, low, high, width)
                return snap(x)
            x += STEP
        raise Crowded(name)

    def riser(self, x, terminals, target, width, foot=None):
        """met2 at x from met1 terminal boxes to target, with a via stack foot wide on each box."""
        foot = width if foot is None else foot
        for box in terminals:
            cover = rect(self.cell, "met1", min(box.left, x - foot / 2), box.bottom,
                         max(box.right, x + foot / 2), box.top)
            via_stack(self.cell, db.DBox(x - foot / 2, cover.bottom, x + foot / 2, cover.top), "met1", "met2")
        low, high = self.extent([box.center().y for box in terminals], target, width)
        rect(self.cell, "met2", x - width / 2, low, x + width / 2, high)

    def land(self, net, x, width, top="met3"):
        """Via stack from met2 (or met4 with top) onto the net's track at x."""
        y = self.y[net]
        half = min(width, self.width[net]) / 2
        bottom = "met3" if top == "met4" else "met2"
        via_stack(self.cell, db.DBox(x - width / 2, y - half, x + width / 2, y + half), bottom, top)
        self.reach[net].append((x - width / 2, x + width / 2))

    def connect(self, net, x, terminal, layer="met1", foot=0.4):
        """Claims and draws a riser of one terminal on met1, or on a met3 plate above, to its track."""
        if layer == "met1":
            start = terminal.center().y
        else:
            via_stack(self.cell, db.DBox(x - RISER / 2, terminal.bottom, x + RISER / 2, terminal.bottom + 0.6),
                      "met2", "met3")
            start = terminal.bottom + 0.3
        self.claim(x, *self.extent([start], self.y[net], RISER), RISER)
        if layer == "met1":
            self.riser(x, [terminal], self.y[net], RISER, foot)
        else:
            wire(self.cell, "met2", (x, start), (x, self.y[net]), RISER)
        self.land(net, x, RISER)

    def drop(self, net, x, plate):
        """met4 from a MIM top plate down to the net's track."""
        wire(self.cell, "met4", (x, plate.bottom + 0.5), (x, self.y[net]), 1.0)
        self.land(net, x, RISER, top="met4")

    def finish(self, left, right, to_left=(), to_right=()):
        """Draws each track over its risers, and on to the cell's edges for the nets named."""
        for net, spans in self.reach.items():
            spans = spans + [(left, left)] * (net in to_left) + [(right, right)] * (net in to_right)
            if spans:
                y, half = self.y[net], self.width[net] / 2
                rect(self.cell, "met3", min(low for low, _ in spans), y - half, max(high for _, high in spans), y + half)
