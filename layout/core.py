"""Draws the core (switches, combiner, trim and the two drive paths) on SKY130 layers: python3 layout/core.py OUT.gds"""

import sys

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "hvi": (75, 20),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# cut size, spacing and the margin that covers both enclosures
CUTS = {"via": (0.15, 0.17, 0.085), "via2": (0.2, 0.2, 0.085), "via3": (0.2, 0.2, 0.09)}
METALS = ["met1", "met2", "met3", "met4"]

# finger width, length and fingers of every drive path device, as in spice/driver.sp
PATH = {
    "XMCKN2": (8.0, 0.15, 4), "XMCKP2": (1.0, 0.15, 1),
    "XMCKN1": (8.0, 0.15, 2), "XMCKP1": (1.0, 0.15, 1),
    "XMNORN2": (1.0, 0.15, 1), "XMNORP1": (5.0, 0.18, 12),
    "XMNORN1": (5.0, 0.15, 1), "XMNORP2": (5.0, 0.15, 8),
    "XMT1N": (5.0, 0.15, 7), "XMT1P": (5.0, 0.15, 9),
    "XMT2N": (5.0, 0.15, 14), "XMT2P": (5.0, 0.18, 27),
    "XMCEN": (1.0, 0.15, 1), "XMCEP": (4.0, 0.18, 1),
    "XMSGN2": (4.0, 0.15, 2), "XMSGP2": (2.0, 0.15, 1),
    "XMSGN1": (4.0, 0.15, 2), "XMSGP1": (2.0, 0.15, 1),
    "XMSAN": (5.0, 0.15, 2), "XMSAP": (5.0, 0.18, 6),
    "XMSBN": (8.0, 0.15, 25), "XMSBP": (5.0, 0.15, 6),
    "XMDN": (7.3, 0.15, 46),  # XMDN1 and XMDN2 alike, on one diffusion
    "XMDP2": (8.0, 0.15, 56), "XMDP1": (5.0, 0.15, 2),
    "XMT4N": (8.0, 0.15, 44), "XMT4P": (8.0, 0.18, 106),
    "XMSW": (10.0, 0.15, 92),
    "XMCAS": (20.0, 0.5, 430),
}

# the paths' frames start this far either side of the centre line, which leaves room for the trim between them
HALF_GAP = 26.5


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    """Draws into a cell, mirrored about x = 0 if flip and then moved by dx, or mirrored about y = axis."""

    def __init__(self, cell, dx=0.0, flip=False, axis=None):
        self.cell, self.dx, self.flip, self.axis = cell, dx, flip, axis

    def x(self, value):
        return self.dx + (-value if self.flip else value)

    def y(self, value):
        return value if self.axis is None else 2 * self.axis - value

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        x0, x1, y0, y1 = self.x(x0), self.x(x1), self.y(y0), self.y(y1)
        box = (snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(*box, layer=layer, datatype=datatype))

    def label(self, layer, text, x, y):
        layer, texttype = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(self.x(x)), snap(self.y(y))), layer=layer, texttype=texttype))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        sx = snap(x0 + (x1 - x0 - nx * size - (nx - 1) * space) / 2)
        sy = snap(y0 + (y1 - y0 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via(self, lower, box):
        """Cuts from metal `lower` to the next one up over box, with both pads."""
        upper = METALS[METALS.index(lower) + 1]
        cut = {"met1": "via", "met2": "via2", "met3": "via3"}[lower]
        size, space, margin = CUTS[cut]
        x0, y0, x1, y1 = box
        self.rect(lower, *box)
        self.rect(upper, *box)
        self.cuts(cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def stack(self, lower, upper, x, y, half=0.25):
        """Vias from `lower` up to `upper`, centred on (x, y)."""
        box = (x - half, y - half, x + half, y + half)
        for metal in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(metal, box)

    def strap(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)


class Device:
    pass


def contact_columns(c, columns, y, width):
    """Source and drain columns contacted from diffusion up to met1."""
    for cx in columns:
        c.cuts("licon", cx - 0.085, y + 0.08, cx + 0.085, y + width - 0.08, 0.17, 0.17)
        c.rect("li", cx - 0.085, y, cx + 0.085, y + width)
        c.cuts("mcon", cx - 0.085, y + 0.08, cx + 0.085, y + width - 0.08, 0.17, 0.19)
        c.rect("met1", cx - 0.115, y, cx + 0.115, y + width)


def gate_contacts(c, xs, cy):
    """Poly contacts up to li along a gate bar."""
    for gx in xs:
        c.rect("licon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)
        c.rect("npc", gx - 0.185, cy - 0.185, gx + 0.185, cy + 0.185)
        c.rect("li", gx - 0.165, cy - 0.165, gx + 0.165, cy + 0.165)
        c.rect("mcon", gx - 0.085, cy - 0.085, gx + 0.085, cy + 0.085)


def mos(c, kind, x, y, width, length, fingers, gate="top", bus=0.32, both=False):
    """Finger array along x from (x, y). Sources face away from the gate, drains face it,
    or with both, sources strapped at both ends of the fingers and drains in the middle."""
    thick = kind == "thick"
    sd = 0.31 if thick else 0.29
    pitch = length + sd
    span = fingers * length + (fingers + 1) * sd
    c.rect("diff", x, y, x + span, y + width)
    c.rect("psdm" if kind == "pfet" else "nsdm", x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)
    if kind == "lvt":
        c.rect("lvtn", x - 0.18, y - 0.18, x + span + 0.18, y + width + 0.18)
    if kind == "pfet":
        c.rect("nwell", x - 0.2, y - 0.8, x + span + 0.2, y + width + 0.8)
    if thick:
        c.rect("hvi", x - 0.6, y - 0.9, x + span + 0.6, y + width + 0.9)

    # source and drain columns
    columns = [x + k * pitch + sd / 2 for k in range(fingers + 1)]
    contact_columns(c, columns, y, width)

    # buses on met2
    low = (y + 0.05, y + 0.05 + bus)
    high = (y + width - 0.05 - bus, y + width - 0.05)
    source_y, drain_y = (low, high) if gate == "top" else (high, low)
    far_y = drain_y
    if both:
        drain_y = (y + (width - bus) / 2, y + (width + bus) / 2)
    sources, drains = columns[0::2], columns[1::2]
    # a finger too narrow for one bus over the other has them side by side, on slimmer pads
    half = 0.13 if width < 2 * bus + 0.14 else 0.16
    d = Device()
    d.source = (sources[0] - half, source_y[0], sources[-1] + half, source_y[1])
    d.drain = (drains[0] - half, drain_y[0], drains[-1] + half, drain_y[1])
    buses = [(sources, d.source), (drains, d.drain)]
    if both:
        d.far_source = (sources[0] - half, far_y[0], sources[-1] + half, far_y[1])
        buses.append((sources, d.far_source))
    for taps, box in buses:
        for cx in taps:
            c.via("met1", (cx - half, box[1], cx + half, box[3]))
        c.rect("met2", *box)

    # gates joined by a poly bar, contacted along it on a met1 pad
    gates = [x + sd + k * pitch for k in range(fingers)]
    b0, b1 = (y + width + 0.13, y + width + 0.58) if gate == "top" else (y - 0.58, y - 0.13)
    for g in gates:
        c.rect("poly", g, min(y - 0.13, b0), g + length, max(y + width + 0.13, b1))
    c.rect("poly", gates[0] - 0.1, b0, gates[-1] + length + 0.1, b1)
    step = max(1, int(1.5 / pitch))
    contacts = [g + length / 2 for g in gates[::step]]
    cy = (b0 + b1) / 2 + (0.06 if gate == "top" else -0.06)
    gate_contacts(c, contacts, cy)

    d.x0, d.x1, d.y0, d.y1, d.span = x, x + span, y, y + width, span
    d.sources, d.drains = sources, drains
    # the pad reaches 0.6 um left of the diffusion, where the gate is joined
    d.pad = (x - 0.6, cy - 0.16, contacts[-1] + 0.16, cy + 0.16)
    c.rect("met1", *d.pad)
    d.gate_x = x - 0.44
    d.gate_y = cy
    return d


def dummy(c, kind, x, y, width, gate):
    """One finger with gate, source and drain on the same net, one met2 box as its source."""
    d = mos(c, kind, x, y, width, 0.15, 1, gate)
    top = d.pad[3] if gate == "top" else d.y1 - 0.05
    bottom = d.y0 + 0.05 if gate == "top" else d.pad[1]
    box = (d.x0 - 0.6, bottom, d.x1, top)
    c.rect("met2", *box)
    c.via("met1", (d.x0 - 0.6, d.pad[1], d.x0 - 0.28, d.pad[3]))
    d.source = box
    return d


def stack(c, x, y, width, units):
    """Two nfets in series on one diffusion, columns source, middle, drain, middle, ... so that each
    finger pair shares its middle node. The top device's gates meet on a poly bar above, the bottom
    device's on a bar below; buses: source low, middle in the centre, drain high."""
    sd, length = 0.29, 0.15
    pitch = length + sd
    gates = 4 * units
    span = gates * length + (gates + 1) * sd
    c.rect("diff", x, y, x + span, y + width)
    c.rect("nsdm", x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)

    columns = [x + k * pitch + sd / 2 for k in range(gates + 1)]
    contact_columns(c, columns, y, width)
    bus = 0.32
    d = Device()
    sources, drains, middles = columns[0::4], columns[2::4], columns[1::2]
    d.source = (sources[0] - 0.16, y + 0.05, sources[-1] + 0.16, y + 0.05 + bus)
    d.drain = (drains[0] - 0.16, y + width - 0.05 - bus, drains[-1] + 0.16, y + width - 0.05)
    d.middle = (middles[0] - 0.16, y + (width - bus) / 2, middles[-1] + 0.16, y + (width + bus) / 2)
    for taps, box in ((sources, d.source), (drains, d.drain), (middles, d.middle)):
        for cx in taps:
            c.via("met1", (cx - 0.16, box[1], cx + 0.16, box[3]))
        c.rect("met2", *box)

    # bars kept 0.22 um clear of the other device's finger ends
    lower, upper = [], []
    for k in range(gates):
        g = x + sd + k * pitch
        if k % 4 in (0, 3):
            lower.append(g)
            c.rect("poly", g, y - 0.8, g + length, y + width + 0.13)
        else:
            upper.append(g)
            c.rect("poly", g, y - 0.13, g + length, y + width + 0.8)
    d.pads = []
    for fingers, (b0, b1), left in ((upper, (y + width + 0.35, y + width + 0.8), 0.6),
                                    (lower, (y - 0.8, y - 0.35), 1.2)):
        c.rect("poly", fingers[0] - 0.1, b0, fingers[-1] + length + 0.1, b1)
        cy = (b0 + b1) / 2
        contacts = [g + length / 2 for g in fingers[::3]]
        gate_contacts(c, contacts, cy)
        d.pads.append((x - left, cy - 0.16, contacts[-1] + 0.16, cy + 0.16))
    for pad in d.pads:
        c.rect("met1", *pad)
    d.top_pad, d.bottom_pad = d.pads
    d.x0, d.x1, d.y0, d.y1, d.span = x, x + span, y, y + width, span
    d.drains = drains
    return d


def tap_strip(c, kind, x0, x1, y0, y1, inset=0.0):
    """Substrate (ptap) or n-well (ntap) tie, contacted up to met1; inset keeps the cuts off an abutting strip's."""
    c.rect("tap", x0, y0, x1, y1)
    c.rect("nsdm" if kind == "ntap" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if kind == "ntap":
        c.rect("nwell", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    c.cuts("licon", x0 + 0.12 + inset, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
    c.rect("li", x0, y0, x1, y1)
    c.cuts("mcon", x0 + 0.06 + inset, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
    c.rect("met1", x0, y0, x1, y1)


def mim(c, x, y, width, length):
    """cap_mim_m3_1: met3 bottom plate around capm, top plate on met4 over via3."""
    c.rect("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    c.rect("capm", x, y, x + width, y + length)
    c.cuts("via3", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2, 0.2, 0.2)
    c.rect("met4", x + 0.1, y + 0.1, x + width - 0.1, y + length - 0.1)
    return (x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)


B_CAP = 1.1     # side of the b-path capacitor, as in the combiner's schematic
GAP = 2.0       # n diffusion top to p diffusion bottom in a row pair
SPACE = 1.2     # between the columns of a row pair
TRACKS = (0.5, 1.0, 1.5)  # met2 tracks above the tallest n diffusion


class Pair:
    """A row of nfets over a substrate tie and a row of pfets under an n-well tie, in columns."""

    def __init__(self, c, x, y, n_width, p_width):
        self.c, self.x, self.y = c, x, y
        self.yn = y + 0.95
        self.yp = self.yn + n_width + GAP
        self.ytop = self.yp + p_width
        self.tracks = [self.yn + n_width + t for t in TRACKS]
        self.n_tie = (y, y + 0.6)
        self.p_tie = (self.ytop + 0.35, self.ytop + 0.95)

    @property
    def right(self):
        return self.x - SPACE + 0.5

    def column(self, n, p, gate=True):
        """n and p are (kind, finger width, length, fingers) or "dummy"; gate joins their pads."""
        c, x = self.c, self.x
        col = Device()
        if n == "dummy":
            col.n = dummy(c, "nfet", x, self.yn, 1.0, "top")
            col.p = dummy(c, "pfet", x, self.ytop - 1.0, 1.0, "bottom")
            span = 0.73
        else:
            col.n = mos(c, n[0], x, self.yn, n[1], n[2], n[3], "top")
            col.p = mos(c, p[0], x, self.ytop - p[1], p[1], p[2], p[3], "bottom")
            span = max(col.n.span, col.p.span)
            if gate:
                c.rect("met1", x - 0.6, col.n.pad[1], x - 0.28, col.p.pad[3])
        col.x0, col.x1, col.gate_x = x, x + span, x - 0.44
        self.x = x + span + SPACE
        return col

    def stub(self, col, x, to_track=None, side="both"):
        """met2 from a drain bus to the other device's drain bus, or to a track."""
        low = col.n.drain[1] if side in ("both", "n") else self.tracks[to_track] - 0.16
        high = col.p.drain[3] if side in ("both", "p") else self.tracks[to_track] + 0.16
        self.c.rect("met2", x - 0.16, low, x + 0.16, high)

    def route(self, track, x0, x1):
        y = self.tracks[track]
        self.c.rect("met2", x0 - 0.16, y - 0.16, x1 + 0.16, y + 0.16)

    def land(self, col, track, up=None):
        """Via from a track onto the column's gate jumper, and on up to met3 or met4 if asked."""
        y = self.tracks[track]
        self.c.via("met1", (col.gate_x - 0.16, y - 0.16, col.gate_x + 0.16, y + 0.16))
        if up:
            landing(self.c, col.gate_x, y, up)

    def link(self, here, after, track=0):
        """One column's drains to the next column's gates; returns where the drains were joined."""
        x = min(here.n.drains[-1], here.p.drains[-1])
        self.stub(here, x)
        self.route(track, x, after.gate_x)
        self.land(after, track)
        return x

    def gather(self, cols, side, x):
        """Drains of parallel devices to a track, 0 over the nfets or 2 under the pfets, and along it to x."""
        track = 0 if side == "n" else 2
        xs = [(col.n if side == "n" else col.p).drains[-1] for col in cols]
        for col, xd in zip(cols, xs):
            self.stub(col, xd, track, side)
        self.route(track, min(xs + [x]), max(xs + [x]))

    def ties(self, x0, x1, inset=0.0):
        tap_strip(self.c, "ptap", x0, x1, *self.n_tie, inset=inset)
        tap_strip(self.c, "ntap", x0 + 2.0, x1, *self.p_tie, inset=inset)
        self.c.rect("nwell", x0 + 1.8, self.yp - 0.8, x1 + 0.2, self.p_tie[1] + 0.2)

    def rail(self, side, x0, x1, tied):
        """met2 rail over a tie strip, 0.4 um wider outwards; tied rails get vias to the strip."""
        strip = self.n_tie if side == "n" else self.p_tie
        outward = (-0.4, 0.0) if side == "n" else (0.0, 0.4)
        self.c.rect("met2", x0, strip[0] + outward[0], x1, strip[1] + outward[1])
        if tied:
            self.c.cuts("via", x0 + 0.2, strip[0] + 0.085, x1 - 0.2, strip[1] - 0.085, 0.15, 0.17)

    def plane(self, device, side):
        """Joins a device's source bus to its row's rail."""
        x0, y0, x1, y1 = device.source
        if side == "n":
            self.c.rect("met2", x0, self.n_tie[0], x1, y1)
        else:
            self.c.rect("met2", x0, y0, x1, self.p_tie[1])


def landing(c, x, y, top="met3"):
    """From a 0.32 um met2 track up to met3 (or met4) at (x, y)."""
    c.rect("met2", x - 0.25, y - 0.16, x + 0.25, y + 0.16)
    c.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    c.rect("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    if top == "met4":
        c.via("met3", (x - 0.25, y - 0.25, x + 0.25, y + 0.25))


def bar(c, y, xs, track, left=None):
    """One net on met4 at y, with met3 straps down to landings on a track at xs."""
    for x in xs:
        c.strap("met3", x, track, y, 0.5)
        c.via("met3", (x - 0.25, y - 0.25, x + 0.25, y + 0.25))
    c.rect("met4", min(xs) - 0.25 if left is None else left, y - 0.25, max(xs) + 0.25, y + 0.25)


def zigzag(c, upper, lower, x):
    """Joins the right end of one bus to the left end of a bus at another height, through x."""
    c.rect("met2", max(upper[0], upper[2] - 0.3), upper[1], x + 0.16, upper[3])
    c.rect("met2", x - 0.16, min(upper[1], lower[1]), x + 0.16, max(upper[3], lower[3]))
    c.rect("met2", x - 0.16, lower[1], min(lower[2], lower[0] + 0.3), lower[3])




def pin(c, name, x, y0, y1):
    """A met3 strap from y0 up to a met4 pad at y1, labelled there."""
    c.strap("met3", x, y0, y1 + 0.25, 0.5)
    c.via("met3", (x - 0.25, y1 - 0.25, x + 0.25, y1 + 0.25))
    c.label("met4", name, x, y1)


def drive_path(c, drain, select):
    """One drive path in its own frame: the driver row pair, the class-C switch under its output stage, the
    thick-oxide cascode under the switch and the supply straps at its inner end. Returns where the shared
    nets meet it."""
    def col(n, p):
        return drive.column(("nfet",) + PATH[n], ("pfet",) + PATH[p])

    # heights of the class-c stack: three cascode rows with substrate ties between them, then the switch
    cas_width, cas_length, cas_fingers = PATH["XMCAS"]
    rows = [cas_fingers // 3, cas_fingers // 3, cas_fingers - 2 * (cas_fingers // 3)]
    y_rows = [5.0, 6.6 + cas_width, 9.1 + 2 * cas_width]
    ties = [(-1.4, -0.8), (y_rows[0] + cas_width + 0.5, y_rows[0] + cas_width + 1.1),
            (y_rows[1] + cas_width + 1.0, y_rows[1] + cas_width + 1.6),
            (y_rows[2] + cas_width + 0.5, y_rows[2] + cas_width + 1.1)]
    y_switch = ties[3][1] + 1.3
    switch_width, switch_length, switch_fingers = PATH["XMSW"]

    # driver row pair: not-ckd behind its enable, the start nor and stages, the stop gate's enable, the stop nand
    # and stages, the drive nand, the output stage
    rows_n = max(PATH[k][0] for k in ("XMCKN2", "XMCKN1", "XMT2N", "XMSBN", "XMT4N"))
    rows_p = max(PATH[k][0] for k in ("XMNORP1", "XMT2P", "XMDP2", "XMT4P"))
    drive = Pair(c, 5.0, y_switch + switch_width + 0.35, rows_n, rows_p)
    sel = col("XMCKN2", "XMCKP2")
    ck = col("XMCKN1", "XMCKP1")
    nor_a = col("XMNORN2", "XMNORP1")
    nor_b = col("XMNORN1", "XMNORP2")
    start = [col("XMT1N", "XMT1P"), col("XMT2N", "XMT2P")]
    enable = col("XMCEN", "XMCEP")
    stop_b = col("XMSGN2", "XMSGP2")
    stop_a = col("XMSGN1", "XMSGP1")
    stop = [col("XMSAN", "XMSAP"), col("XMSBN", "XMSBP")]

    # drive nand: the series pair on one diffusion under its two pfets, the stop pfet first
    drive.x += 0.6
    nand = Device()
    n_width, n_length, n_fingers = PATH["XMDN"]
    nand.n = stack(c, drive.x, drive.yn + rows_n - n_width, n_width, n_fingers // 2)
    p_width, p_length, p_fingers = PATH["XMDP2"]
    nand.p = mos(c, "pfet", drive.x, drive.ytop - p_width, p_width, p_length, p_fingers, "bottom")
    h_width, h_length, h_fingers = PATH["XMDP1"]
    hold = mos(c, "pfet", nand.p.x1 + 1.2, drive.ytop - h_width, h_width, h_length, h_fingers, "bottom")
    nand.x0, nand.x1, nand.gate_x = drive.x, max(nand.n.x1, hold.x1), drive.x - 0.44
    drive.x = nand.x1 + SPACE
    last = col("XMT4N", "XMT4P")
    width = drive.right
    drive.ties(0.0, width)
    drive.rail("n", 0.0, width, True)
    drive.rail("p", 2.0, width, True)
    for col_ in [sel, nor_a, nor_b, enable] + start + stop + [last]:
        drive.plane(col_.n, "n")
    for col_ in [sel, ck, nor_a, enable] + start + [stop_b, stop_a] + stop + [nand, last]:
        drive.plane(col_.p, "p")
    drive.plane(nand.n, "n")
    drive.plane(hold, "p")

    # class-c switch centred under the output stage
    x_switch = snap(last.x0 + (last.p.span - switch_fingers * (switch_length + 0.29) - 0.29) / 2)
    switch = mos(c, "nfet", x_switch, y_switch, switch_width, switch_length, switch_fingers, "bottom",
                 bus=0.5, both=True)

    # cascode rows ending 10.9 um past the output stage, with their mid and drain straps every 4 um
    cas_span = rows[2] * (cas_length + 0.31) + 0.31
    x_stack = snap(last.x1 + 10.89 - cas_span)
    mid_straps = [x_stack + 2 + 4 * k for k in range(int(cas_span / 4))]
    drain_straps = [x_stack + 4 + 4 * k for k in range(int(cas_span / 4) - 1)]
    cascode = []
    for fingers, y, gate in zip(rows, y_rows, ("bottom", "top", "bottom")):
        cascode.append(mos(c, "thick", x_stack, y, cas_width, cas_length, fingers, gate, bus=1.0))
    for y0, y1 in ties[1:]:
        tap_strip(c, "ptap", x_stack, cascode[2].x1, y0, y1)
        c.rect("hvi", x_stack - 0.6, y0 - 0.4, cascode[2].x1 + 0.6, y1 + 0.4)
        c.rect("met1", 0.0, y0, x_stack, y1)

    # not-ckd: the enable nfet under the ckd nfet, the enable pfet's drain along track 2 to the output
    zigzag(c, sel.n.drain, ck.n.source, sel.x1 + 0.36)
    x_ckb = min(ck.n.drains[-1], ck.p.drains[-1])
    drive.stub(sel, sel.p.drains[-1], 2, "p")
    drive.route(2, sel.p.drains[-1], x_ckb)
    drive.link(ck, nor_a)

    # the nor's own stack node, its output to the start stages on track 0
    zigzag(c, nor_a.p.drain, nor_b.p.source, nor_a.x1 + 0.36)
    xn = nor_a.n.drains[-1]
    drive.stub(nor_a, xn, 0, "n")
    drive.stub(nor_b, nor_b.n.drains[-1])
    drive.route(0, xn, start[0].gate_x)
    drive.land(start[0], 0)
    drive.link(start[0], start[1])

    # not-ckd over met4 to the stop gate's enable, and its output on track 0 to the stop nand
    y_ckb = drive.yp + 2.75
    landing(c, x_ckb, drive.tracks[1])
    drive.land(enable, 1, "met3")
    for x in (x_ckb, enable.gate_x):
        c.strap("met3", x, drive.tracks[1], y_ckb, 0.5)
        c.via("met3", (x - 0.25, y_ckb - 0.25, x + 0.25, y_ckb + 0.25))
    c.rect("met4", x_ckb - 0.25, y_ckb - 0.25, enable.gate_x + 0.25, y_ckb + 0.25)
    drive.link(enable, stop_b)

    # stop nand, its output on track 2 as the combiner's nand, then the stop stages
    zigzag(c, stop_b.n.drain, stop_a.n.source, stop_b.x1 + 0.36)
    drive.stub(stop_b, stop_b.p.drains[-1], 2, "p")
    drive.route(2, stop_b.p.drains[-1], min(stop_a.n.drains[-1], stop_a.p.drains[-1]))
    drive.link(stop_a, stop[0])
    drive.link(stop[0], stop[1])

    # shared nets arrive on met4 lines across the centre: tail in the n row, nandb, delay2 and ckd in the p row,
    # nandb level with t2, which starts beyond it, so that the three lines lie 3 um apart and couple little
    p = Device()
    p.c, p.drive = c, drive
    p.y_tail, p.y_nandb, p.y_delay, p.y_ckd = drive.yn + 2.25, drive.yp + 1.5, drive.yp + 5.0, drive.ytop
    p.y_pin = drive.ytop + 1.1
    p.x_tail, p.x_nandb, p.x_ckd, p.x_delay = stop_b.n.drains[0], nor_b.gate_x, ck.gate_x, stop_a.gate_x
    y_source = (stop_b.n.source[1] + stop_b.n.source[3]) / 2
    landing(c, p.x_tail, y_source)
    c.strap("met3", p.x_tail, y_source, p.y_tail, 0.5)
    c.via("met3", (p.x_tail - 0.25, p.y_tail - 0.25, p.x_tail + 0.25, p.y_tail + 0.25))
    for col_, track, y in ((nor_b, 2, p.y_nandb), (ck, 1, p.y_ckd), (stop_a, 1, p.y_delay)):
        drive.land(col_, track, "met3")
        c.strap("met3", col_.gate_x, drive.tracks[track], y, 0.5)
        c.via("met3", (col_.gate_x - 0.25, y - 0.25, col_.gate_x + 0.25, y + 0.25))

    # the path's enable straight up to its pin
    drive.land(sel, 1, "met3")
    pin(c, select, sel.gate_x, drive.tracks[1], p.y_pin)

    # stopb to the lower bar of the series pair and to the stop pfet, by a jumper left of the pair
    x_sb = min(stop[1].n.drains[-1], stop[1].p.drains[-1])
    x_jump = nand.x0 - 1.04
    drive.stub(stop[1], x_sb)
    drive.route(0, x_sb, x_jump)
    c.via("met1", (x_jump - 0.16, drive.tracks[0] - 0.16, x_jump + 0.16, drive.tracks[0] + 0.16))
    c.rect("met1", x_jump - 0.16, nand.n.bottom_pad[1], x_jump + 0.16, nand.p.pad[3])
    c.rect("met1", nand.x0 - 1.2, nand.p.pad[1], nand.x0, nand.p.pad[3])

    # t2 over met4 to the upper bar of the series pair and to the holding pfet
    x_t2 = min(start[1].n.drains[-1], start[1].p.drains[-1])
    x_hold = hold.x0 - 0.44
    y_t2 = drive.yp + 1.5
    drive.stub(start[1], x_t2)
    # the holding pfet's jumper lands on track 2, clear of the upper bar's pad below track 1
    for x, track in ((x_t2, 1), (nand.gate_x, 1), (x_hold, 2)):
        landing(c, x, drive.tracks[track])
        c.strap("met3", x, drive.tracks[track], y_t2, 0.5)
        c.via("met3", (x - 0.25, y_t2 - 0.25, x + 0.25, y_t2 + 0.25))
    c.rect("met4", x_t2 - 0.25, y_t2 - 0.25, x_hold + 0.25, y_t2 + 0.25)
    c.via("met1", (nand.gate_x - 0.16, drive.tracks[1] - 0.16, nand.gate_x + 0.16, drive.tracks[1] + 0.16))
    c.via("met1", (x_hold - 0.16, drive.tracks[2] - 0.16, x_hold + 0.16, drive.tracks[2] + 0.16))
    c.rect("met1", nand.x0 - 0.6, nand.n.top_pad[1], nand.x0 - 0.28, drive.tracks[1] + 0.16)
    c.rect("met1", hold.x0 - 0.6, drive.tracks[2] - 0.16, hold.x0 - 0.28, hold.pad[3])

    # t3: the pair's drains up to the pfets' drains, and past them up to track 0 and on to the output stage
    over = [x for x in nand.n.drains[::3] if nand.p.x0 + 0.3 < x < nand.p.x1 - 0.3]
    beyond = [x for x in nand.n.drains[::3] if x > hold.x1 + 0.5]
    for x in over:
        drive.stub(nand, x)
    x_hold_drain = hold.drains[-1]
    c.rect("met2", x_hold_drain - 0.16, nand.n.drain[1], x_hold_drain + 0.16, hold.drain[3])
    for x in beyond:
        drive.stub(nand, x, 0, "n")
    drive.route(0, beyond[0], last.gate_x)
    drive.land(last, 0)

    # drvg: stubs of the last stage onto track 1, straps down to the switch's gate
    drops = [x for x in drain_straps if switch.x0 + 1.5 < x < switch.x1 - 1.5]
    xs = [x for x in last.n.drains[::9] if min(abs(x - d) for d in drops) > 0.7]
    for x in xs:
        drive.stub(last, x)
    for x in drops:
        drive.stub(last, x, 1, "p")
    drive.route(1, xs[0], drops[-1])
    for x in drops:
        landing(c, x, drive.tracks[1])
        c.via("met1", (x - 0.16, switch.pad[1], x + 0.16, switch.pad[3]))
        landing(c, x, switch.gate_y)
        c.strap("met3", x, switch.gate_y, drive.tracks[1], 0.5)

    # switch sources to the driver's substrate rail, the far strap through metal 3
    c.rect("met2", switch.source[0], switch.source[1], switch.source[2], drive.y + 0.6)
    for x in [d + 0.82 for d in drain_straps]:
        if switch.x0 + 1.0 < x < switch.x1 - 1.0:
            c.strap("met3", x, switch.far_source[1], drive.y + 0.6, 0.5)
            for bus in (switch.far_source, switch.source, (x - 0.25, drive.y - 0.4, x + 0.25, drive.y + 0.6)):
                c.via("met2", (x - 0.25, bus[1], x + 0.25, bus[3]))

    # mid and drain straps over the cascode rows, the drain straps joined at the foot
    bottom, middle, top = cascode
    for x in mid_straps:
        inside = switch.drain[0] + 0.6 < x < switch.drain[2] - 0.6
        upper = switch.drain if inside else top.source
        c.strap("met3", x, bottom.source[1], upper[3], 1.2)
        for bus in (upper, top.source, middle.source, bottom.source):
            c.via("met2", (x - 0.6, bus[1], x + 0.6, bus[3]))
    for x in drain_straps:
        c.strap("met3", x, 1.0, top.drain[3], 1.2)
        for bus in (top.drain, middle.drain, bottom.drain):
            c.via("met2", (x - 0.6, bus[1], x + 0.6, bus[3]))
    c.rect("met3", drain_straps[0] - 0.6, 1.0, drain_straps[-1] + 0.6, 2.6)
    c.label("met3", drain, drain_straps[0], 1.8)

    # cascode gates to vdd, substrate tie under the stack
    for row in cascode:
        c.rect("met1", 2.0, row.pad[1], row.x0, row.pad[3])
    tap_strip(c, "ptap", 0.0, max(width, cascode[2].x1), *ties[0])

    # supply straps at the inner end, vss up to the driver's substrate tie and vdd up to its n-well tie
    c.strap("met3", 0.8, -1.4, drive.y + 0.6, 1.2)
    c.strap("met3", 2.6, bottom.pad[1] - 0.1, drive.ytop + 0.95, 1.2)
    for y0, y1 in ties:
        c.stack("met1", "met3", 0.8, (y0 + y1) / 2)
    c.stack("met2", "met3", 0.8, drive.y + 0.3)
    c.stack("met2", "met3", 2.6, drive.ytop + 0.65)
    for row in cascode:
        c.stack("met1", "met3", 2.6, row.gate_y)
    return p


def draw(path):
    lib = gdstk.Library()
    cell = lib.new_cell("core")
    c = Canvas(cell)

    # path a drives DRAIN on the right, path b its mirror image on the left, so the drains sit alike at the foot
    a = drive_path(Canvas(cell, dx=HALF_GAP), "DRAIN", "SELA")
    b = drive_path(Canvas(cell, dx=-HALF_GAP, flip=True), "DRAINB", "SELB")
    drive = a.drive

    # shared nets on met4 lines from one path to the other
    for y, x in ((a.y_tail, a.x_tail), (a.y_nandb, a.x_nandb), (a.y_ckd, a.x_ckd), (a.y_delay, a.x_delay)):
        c.rect("met4", b.c.x(x) - 0.25, y - 0.25, a.c.x(x) + 0.25, y + 0.25)

    # combiner row pair between the paths, on the driver's substrate tie: switches, then the a and b paths
    # between dummies, then the nand
    x_logic = -HALF_GAP + 1.5
    logic = Pair(c, x_logic + 5.0, drive.y, 4.5, 5.0)
    switches = logic.column(("nfet", 4.0, 0.15, 12), ("pfet", 5.0, 0.25, 28), gate=False)
    ends = [logic.column("dummy", "dummy")]
    chain = [logic.column(("lvt", 1.0, 0.15, 1), ("pfet", 2.0, 0.15, 1)),
             logic.column(("lvt", 2.1, 0.15, 1), ("pfet", 4.0, 0.15, 4)),
             logic.column(("lvt", 4.0, 0.15, 1), ("pfet", 3.0, 0.15, 2)),
             logic.column(("lvt", 1.4, 0.15, 1), ("pfet", 3.625, 0.15, 4)),
             logic.column(("lvt", 3.5, 0.15, 1), ("pfet", 5.0, 0.15, 1))]
    ends.append(logic.column("dummy", "dummy"))
    nand_b = logic.column(("lvt", 4.5, 0.15, 2), ("pfet", 2.75, 0.15, 4))
    nand_a = logic.column(("lvt", 4.5, 0.15, 2), ("pfet", 4.0, 0.15, 1))
    end = logic.right
    split = switches.x1 + 0.4
    # the tied rails reach path b's substrate rail and vdd strap
    logic.ties(-HALF_GAP, end, inset=0.2)
    logic.rail("n", -HALF_GAP, split, True)
    logic.rail("p", -HALF_GAP + 2.0, split, True)
    c.rect("met2", b.c.x(3.2), logic.p_tie[0], -HALF_GAP + 2.0, logic.p_tie[1] + 0.4)
    b.c.stack("met2", "met3", 2.6, logic.ytop + 0.65)
    logic.rail("n", split + 0.2, end, False)
    logic.rail("p", split + 0.2, end, False)
    logic.plane(switches.n, "n")
    logic.plane(switches.p, "p")
    for col in ends + chain + [nand_b]:
        logic.plane(col.n, "n")
        logic.plane(col.p, "p")
    logic.plane(nand_a.p, "p")

    # header drain to vvdd and footer drain to vgnd, through the left dummy
    left = ends[0]
    xj = left.x0 + 0.2
    footer, header = switches.n, switches.p
    c.rect("met2", footer.drain[2] - 0.3, footer.drain[1], xj + 0.16, footer.drain[3])
    c.rect("met2", xj - 0.16, left.n.source[3] - 0.3, xj + 0.16, footer.drain[3])
    c.rect("met2", header.drain[2] - 0.3, header.drain[1], xj + 0.16, header.drain[3])
    c.rect("met2", xj - 0.16, header.drain[1], xj + 0.16, left.p.source[1] + 0.3)

    # combiner chain on track 0
    for here, after in zip(chain, chain[1:] + [nand_b]):
        logic.link(here, after)

    # nand: series stack, then nandb on track 2
    zigzag(c, nand_b.n.drain, nand_a.n.source, nand_b.x1 + 0.36)
    xs = min(nand_a.n.drains[-1], nand_a.p.drains[-1])
    logic.stub(nand_a, xs)
    logic.stub(nand_b, nand_b.p.drains[-1], 2, "p")
    logic.route(2, nand_b.p.drains[-1], xs)

    # edge_a over met4 to the nand
    xa = chain[1].n.drains[-1]
    ytrack = logic.tracks[1]
    landing(c, xa, ytrack, "met4")
    logic.land(nand_a, 1, "met4")
    c.rect("met4", xa - 0.25, ytrack - 0.25, nand_a.gate_x + 0.25, ytrack + 0.25)

    # b-path capacitor, top plate on delay1, bottom plate on vgnd
    xd = chain[2].x1 + 0.3
    yb = logic.y - 1.1
    plate = mim(c, xd - B_CAP / 2, yb, B_CAP, B_CAP)
    c.rect("met3", plate[0] - 1.0, plate[1], plate[0], plate[3])
    c.via("met2", (plate[0] - 0.9, logic.y - 0.3, plate[0] - 0.2, logic.y + 0.5))
    ytop = plate[3] + 1.6
    landing(c, xd, logic.tracks[0])
    c.strap("met3", xd, ytop, logic.tracks[0], 0.5)
    c.via("met3", (xd - 0.25, ytop - 0.25, xd + 0.25, ytop + 0.25))
    c.rect("met4", xd - 0.25, yb + B_CAP - 0.3, xd + 0.25, ytop + 0.25)

    # nandb and delay2 up to their lines, ckd from its pin down through its line to the input inverter
    x_d2 = chain[4].gate_x
    for x, track, y in ((xs, 2, a.y_nandb), (x_d2, 0, a.y_delay)):
        landing(c, x, logic.tracks[track])
        c.strap("met3", x, logic.tracks[track], y, 0.5)
        c.via("met3", (x - 0.25, y - 0.25, x + 0.25, y + 0.25))
    x_ckd = chain[0].gate_x
    logic.land(chain[0], 1, "met3")
    pin(c, "CKD", x_ckd, logic.tracks[1], a.y_pin)
    c.via("met3", (x_ckd - 0.25, a.y_ckd - 0.25, x_ckd + 0.25, a.y_ckd + 0.25))

    # pulse-width trim on the always-on rails: a row pair hung upside down 2 um under the combiner's substrate
    # tie, clear of the b-path capacitor, its tail array on the centre line and its decode on either side,
    # positive codes left, negative right
    flip = Canvas(cell, axis=drive.y - 2.0)
    # a leg spans 0.78 um with its drain column 0.635 um in, an input column 0.76 um
    x_legs = snap(-(8 * (0.78 + SPACE) - SPACE) / 2)
    trim = Pair(flip, x_legs - 9 * (0.76 + SPACE), drive.y - 2.0, 3.005, 0.42)
    minimum = (("nfet", 0.42, 0.15, 1), ("pfet", 0.42, 0.18, 1))
    sign = trim.column(*minimum)
    p2 = [trim.column(*minimum) for _ in range(3)]
    p1 = [trim.column(*minimum) for _ in range(2)]
    zero = [trim.column(*minimum) for _ in range(3)]

    # legs in the decode's order, the always-on base in the middle
    legs = []
    for size in (0.6, 0.66, 0.805, 2.87, 0.6, 0.7, 0.875, 1.155):
        leg = Device()
        leg.n = mos(flip, "nfet", trim.x, trim.yn, size, 0.2, 1, "top")
        leg.gate_x = trim.x - 0.44
        trim.x = leg.n.x1 + SPACE
        legs.append(leg)
    base = legs[3]
    driven = legs[:3] + legs[4:]

    m1 = trim.column(*minimum)
    m2 = [trim.column(*minimum) for _ in range(3)]
    m3 = [trim.column(*minimum) for _ in range(2)]
    m4 = [trim.column(*minimum) for _ in range(3)]
    # ties and rails out to both paths' supply straps
    reach = HALF_GAP + 3.2
    tap_strip(flip, "ptap", -reach + 1.8, reach - 1.8, *trim.n_tie)
    tap_strip(flip, "ntap", -reach, reach, *trim.p_tie)
    flip.rect("nwell", -reach - 0.2, trim.yp - 0.8, reach + 0.2, trim.p_tie[1] + 0.2)
    trim.rail("n", -reach + 1.8, reach - 1.8, True)
    trim.rail("p", -reach, reach, True)
    for side in (a.c, b.c):
        side.stack("met2", "met3", 0.8, flip.y(trim.y + 0.3))
        side.stack("met2", "met3", 2.6, flip.y(trim.ytop + 0.65))
    for col in [sign, p2[0], p1[0], zero[0], zero[1], m1, m2[0], m2[2], m3[0], m3[1]] + m4 + legs:
        trim.plane(col.n, "n")
    for col in [sign] + p2 + p1 + [zero[0], zero[2], m1, m2[0], m2[1], m3[0], m4[0]]:
        trim.plane(col.p, "p")

    # series nodes
    for here, after in ((p2[0], p2[1]), (p2[1], p2[2]), (p1[0], p1[1]), (zero[1], zero[2]), (m2[0], m2[1])):
        zigzag(flip, here.n.drain, after.n.source, here.x1 + 0.36)
    for here, after in ((zero[0], zero[1]), (m2[1], m2[2]), (m3[0], m3[1]), (m4[0], m4[1]), (m4[1], m4[2])):
        zigzag(flip, here.p.drain, after.p.source, here.x1 + 0.36)

    # outputs on full stubs, parallel drains gathered onto them or onto each other
    outputs = [sign, p2[2], p1[1], zero[2], m1, m2[2], m3[1], m4[2]]
    x_out = {col: min(col.n.drains[-1], col.p.drains[-1]) for col in outputs}
    for col in outputs:
        trim.stub(col, x_out[col])
        landing(flip, x_out[col], trim.tracks[1])
    trim.gather(p2[:2], "p", x_out[p2[2]])
    trim.gather(p1[:1], "p", x_out[p1[1]])
    trim.gather(zero[1:2], "p", x_out[zero[2]])
    trim.gather(zero[:2], "n", zero[1].n.drains[-1])
    trim.gather(m2[:2], "p", m2[1].p.drains[-1])
    trim.gather(m2[1:2], "n", x_out[m2[2]])
    trim.gather(m3[:1], "n", x_out[m3[1]])
    trim.gather(m4[:2], "n", x_out[m4[2]])

    # decode outputs to the legs' gates, the base leg's gate up to the n-well tie
    for leg in driven:
        flip.rect("met1", leg.gate_x - 0.16, leg.n.pad[1], leg.gate_x + 0.16, trim.tracks[1] + 0.16)
        trim.land(leg, 1, "met3")
    flip.rect("met1", base.gate_x - 0.16, base.n.pad[1], base.gate_x + 0.16, trim.p_tie[1])

    # one met4 bar a net; the inputs' bars run left past the decode and step down, each to its pin at the foot
    inputs = {"TRIM1": [p2[0], p1[0], zero[0], m2[0], m3[0], m4[0]], "TRIM0": [p2[1], zero[1], m2[1], m4[1]],
              "TRIM2": [sign], "sign_n": [p2[2], p1[1], zero[2], m1, m2[2], m3[1], m4[2]]}
    for cols in inputs.values():
        for col in cols:
            trim.land(col, 1, "met3")
    y_bars = [trim.yn + 0.7 + 0.9 * k for k in range(11)]
    for y, col, leg in zip(y_bars, outputs[1:], driven):
        bar(flip, y, [x_out[col], leg.gate_x], trim.tracks[1])
    bar(flip, y_bars[7], [x_out[sign]] + [col.gate_x for col in inputs["sign_n"]], trim.tracks[1])
    for k, (y, name) in enumerate(zip(y_bars[8:], ("TRIM0", "TRIM1", "TRIM2"))):
        x = sign.gate_x - 3.3 + 1.0 * k
        bar(flip, y, [col.gate_x for col in inputs[name]], trim.tracks[1], x)
        c.rect("met4", x, -1.4, x + 0.5, flip.y(y) + 0.25)
        c.label("met4", name, x + 0.25, -1.15)

    # tail: the legs' drains on a met2 bus past the narrow legs, then up on metal 3 to its line
    y_bus = trim.yn + 0.8
    for leg in legs:
        x = leg.n.drains[0]
        flip.rect("met2", x - 0.16, y_bus, x + 0.16, (leg.n.drain[1] + leg.n.drain[3]) / 2)
    flip.rect("met2", legs[0].n.drains[0] - 0.16, y_bus - 0.16, legs[-1].n.drains[0] + 0.16, y_bus + 0.16)
    x_tail = base.n.drains[0]
    landing(flip, x_tail, y_bus)
    c.strap("met3", x_tail, flip.y(y_bus), a.y_tail, 0.5)
    c.via("met3", (x_tail - 0.25, a.y_tail - 0.25, x_tail + 0.25, a.y_tail + 0.25))

    # ports
    x_pin = x_logic
    c.rect("met1", x_pin, header.pad[1], header.x0, header.pad[3])
    c.rect("met1", x_pin, footer.pad[1], footer.x0, footer.pad[3])
    for name, x, device in (("PMB", x_pin + 0.5, footer), ("PM", x_pin + 2.0, header)):
        c.stack("met1", "met3", x, device.gate_y)
        pin(c, name, x, device.gate_y, a.y_pin)
    a.c.label("met3", "VDD", 2.6, drive.ytop + 0.65)
    a.c.label("met3", "VSS", 0.8, -1.1)

    lib.write_gds(path)


if __name__ == "__main__":
    draw(sys.argv[1])
