"""Layout of the CTIA amplifier, its feedback and the sample-and-hold, drawn with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

# Device sizes, in the schematics' own terms (w and l in um)
SIZES = {
    # ctia_ota
    "xtail":   dict(w=70, l=2, nf=35),
    "xtailc":  dict(w=210, l=0.5, nf=14),
    "xin":     dict(w=80, l=1, nf=8),        # xin_p and xin_n
    "xsink":   dict(w=61, l=2, nf=4),        # xsink1 and xsink2
    "xrs":     dict(w=0.35, l=5.23),         # xrs1 and xrs2
    "xcasn":   dict(w=30, l=3, nf=2),        # xcasn1 and xcasn2
    "xload":   dict(w=16, l=2, nf=2),        # xload1 and xload2
    "xcasp":   dict(w=30, l=0.5, nf=2),      # xcasp1 and xcasp2
    "xcp2":    dict(w=3.9, l=3.9),
    "xcore":   dict(w=19.08, l=38.8),
    "xrcore":  dict(w=0.35, l=56),
    "xbypass": dict(w=1, l=0.15, nf=1),
    # ctia_feedback
    "xcf":     dict(w=6.92, l=6.92),
    "xrstn":   dict(w=0.42, l=0.15, nf=1),
    "xrstp":   dict(w=0.42, l=0.5, nf=1),
    # cds_sh
    "xcr":     dict(w=19.08, l=25.85, units=4),
    "xcs":     dict(w=19.08, l=25.85, units=4),
    "xnr":     dict(w=2, l=0.15, nf=1),
    "xns":     dict(w=2, l=0.15, nf=1),
    "xps":     dict(w=5, l=0.35, nf=1),
    "xbr":     dict(w=1, l=0.15, nf=1),
    "xbs":     dict(w=1, l=0.15, nf=1),
}

# Strips of the tail, whose 2 um fingers would stack too tall in one
TAIL_STRIPS = 5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005
SD = 0.36           # source and drain strip, along the gate length
SPINE_GAP = 0.36    # diffusion edge to the gate spine
SPINE = 0.37        # gate spine width
ENDCAP = 0.13
STRAP = 0.33        # met2 strap width
TRACK = 1.2         # pitch of the amplifier's vertical met2 tracks
RING = 0.41         # guard ring tap width
RING_GAP = 1.0      # guard ring to the diffusions inside it
ROW_GAP = 0.8       # between rows of devices
WELL_GAP = 0.61     # p-tap ring to an n-well ring: well enclosure, tap to well, margin

LICON, LICON_SPACE = 0.17, 0.17
MCON, MCON_SPACE = 0.17, 0.19
VIA1, VIA1_SPACE = 0.15, 0.17
VIA3, VIA3_SPACE = 0.2, 0.2


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """One top cell, with rectangles in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def label(self, layer, net, x1, y1, x2, y2):
        """A port: the metal, a pin shape on it and its name."""
        x1, y1, x2, y2 = self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.cell.shapes(self.layout.layer(*LABELS[layer])).insert(text)

    def array(self, layer, x1, y1, x2, y2, size, space, margin=0.0):
        """Cuts of one size at their minimum pitch, centred in a box less its margin."""
        x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
        pitch = size + space
        nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        sx = x1 + (x2 - x1 - (nx - 1) * pitch - size) / 2
        sy = y1 + (y2 - y1 - (ny - 1) * pitch - size) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def bbox(self):
        box = self.cell.dbbox()
        return box.left, box.bottom, box.right, box.top


# Vias with their landings

def via1(d, x, y):
    d.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.box("met2", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via2(d, x, y):
    d.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met2", x - 0.15, y - 0.185, x + 0.15, y + 0.185)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def via3(d, x, y):
    d.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    d.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    d.box("met4", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def stack(d, x, y, top):
    """Vias from met1 up to met2, met3 or met4 at one point."""
    via1(d, x, y)
    if top >= 3:
        via2(d, x, y)
    if top >= 4:
        via3(d, x, y)


def contact_row(d, x1, x2, yc):
    """Licons along x1 to x2 at yc, with li, mcons and met1 over them."""
    d.array("licon", x1, yc - LICON / 2, x2, yc + LICON / 2, LICON, LICON_SPACE)
    d.box("li", x1 - 0.08, yc - 0.085, x2 + 0.08, yc + 0.085)
    d.array("mcon", x1, yc - MCON / 2, x2, yc + MCON / 2, MCON, MCON_SPACE)
    d.box("met1", x1 - 0.06, yc - 0.13, x2 + 0.06, yc + 0.13)


def contact_column(d, xc, y1, y2):
    """Licons up y1 to y2 at xc, with li, mcons and met1 over them."""
    d.array("licon", xc - LICON / 2, y1, xc + LICON / 2, y2, LICON, LICON_SPACE)
    d.box("li", xc - 0.085, y1 - 0.08, xc + 0.085, y2 + 0.08)
    d.array("mcon", xc - MCON / 2, y1, xc + MCON / 2, y2, MCON, MCON_SPACE)
    # at least 0.36 um of met1, for a via and the area rule
    grow = max(0.06, (0.36 - (y2 - y1)) / 2)
    d.box("met1", xc - 0.13, y1 - grow, xc + 0.13, y2 + grow)


# Devices

class Mos:
    """Fingers across one or more diffusion columns, stacked upwards from y0.

    regions is the net of each source or drain strip from the bottom, gates the side of each
    finger's poly spine: "L", "R", or "D" for a dummy at either end, which gets a contact of its
    own on the left tied to the strip beside it. Columns lie gap apart and share the gates.
    """

    def __init__(self, d, kind, x0, y0, width, length, regions, gates, lvt=False, columns=1, gap=0.6):
        self.d, self.x0, self.y0, self.width, self.length = d, x0, y0, width, length
        pitch = SD + length
        self.top = y0 + len(gates) * pitch + SD
        self.span = columns * width + (columns - 1) * gap
        lefts = [x0 + c * (width + gap) for c in range(columns)]
        for x in lefts:
            d.box("diff", x, y0, x + width, self.top)
        d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + self.span + 0.125, self.top + 0.125)
        if lvt:
            d.box("lvtn", x0 - 0.18, y0 - 0.18, x0 + self.span + 0.18, self.top + 0.18)
        self.strips = []
        for k, net in enumerate(regions):
            yc = y0 + k * pitch + SD / 2
            for x in lefts:
                contact_row(d, x + 0.06, x + width - 0.06, yc)
                self.strips.append((net, yc, x, x + width))
        right = x0 + self.span
        spine_x = {"L": x0 - SPINE_GAP - SPINE / 2, "R": right + SPINE_GAP + SPINE / 2}
        spans = {}
        for k, side in enumerate(gates):
            y1 = y0 + SD + k * pitch
            y2 = y1 + length
            if side == "R":
                d.box("poly", x0 - ENDCAP, y1, right + SPINE_GAP + SPINE, y2)
            else:
                d.box("poly", x0 - SPINE_GAP - SPINE, y1, right + ENDCAP, y2)
            key = (side, k) if side == "D" else side
            low, high = spans.get(key, (y1, y2))
            spans[key] = (min(low, y1), max(high, y2))
        self.spines = {}
        for key, (y1, y2) in spans.items():
            xc = spine_x["R" if key == "R" else "L"]
            # A short gate gets a spine tall enough for one contact.
            if y2 - y1 < SPINE:
                y1, y2 = (y1 + y2 - SPINE) / 2, (y1 + y2 + SPINE) / 2
            d.box("poly", xc - SPINE / 2, y1, xc + SPINE / 2, y2)
            ylo, yhi = y1 + 0.1, y2 - 0.1
            contact_column(d, xc, ylo, yhi)
            d.box("npc", xc - SPINE / 2, ylo - 0.1, xc + SPINE / 2, yhi + 0.1)
            self.spines[key] = (xc, ylo, yhi)
            if key[0] == "D":
                # tie the dummy's gate to the end strip beside it
                ye = y0 + SD / 2 if key[1] == 0 else self.top - SD / 2
                d.box("met1", xc - 0.13, min(ye, ylo) - 0.13, xc + 0.13, max(ye, yhi) + 0.13)
                d.box("met1", xc - 0.13, ye - 0.13, x0 + 0.2, ye + 0.13)

    def left(self):
        return self.x0 - SPINE_GAP - SPINE if any(key != "R" for key in self.spines) else self.x0 - ENDCAP

    def right(self):
        return self.x0 + self.span + (SPINE_GAP + SPINE if "R" in self.spines else ENDCAP)

    def vias(self, net, x):
        """via1s at x on every strip of net that x lies on."""
        for strip, yc, x1, x2 in self.strips:
            if strip == net and x1 + 0.13 <= x <= x2 - 0.13:
                self.d.box("via1", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)

    def strap(self, net, x, y1=None, y2=None):
        """A met2 strap up the fingers at x, with a via on every strip of net."""
        y1 = self.y0 if y1 is None else y1
        y2 = self.top if y2 is None else y2
        self.d.box("met2", x - STRAP / 2, y1, x + STRAP / 2, y2)
        self.vias(net, x)

    def spine_strap(self, side, y1=None, y2=None):
        """A met2 strap along a gate spine, with vias up it. Returns its x."""
        xc, ylo, yhi = self.spines[side]
        middle = (ylo + yhi) / 2
        y1 = min(ylo - 0.06, middle - 0.18) if y1 is None else y1
        y2 = max(yhi + 0.06, middle + 0.18) if y2 is None else y2
        self.d.box("met2", xc - STRAP / 2, y1, xc + STRAP / 2, y2)
        self.d.array("via1", xc - VIA1 / 2, ylo + 0.03, xc + VIA1 / 2, yhi - 0.03, VIA1, VIA1_SPACE)
        return xc


def tap_ring(d, kind, x1, y1, x2, y2, width=RING):
    """A guard ring of p-tap ("p") or n-tap ("n") just inside the box, contacted all round."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2))
    for a, b, c, e in sides:
        d.box("tap", a, b, c, e)
        d.box(implant, a - 0.125, b - 0.125, c + 0.125, e + 0.125)
        d.box("li", a + 0.12, b + 0.12, c - 0.12, e - 0.12)
        d.box("met1", a + 0.075, b + 0.075, c - 0.075, e - 0.075)
    half = width / 2
    for yc in (y1 + half, y2 - half):
        contact_row(d, x1 + half + 0.3, x2 - half - 0.3, yc)
    for xc in (x1 + half, x2 - half):
        contact_column(d, xc, y1 + half + 0.3, y2 - half - 0.3)
    if kind == "n":
        d.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)


def mim(d, x, y, w, l, at, surround=0.2):
    """A cap_mim_m3_1 with its capm's lower left corner at x, y and its top plate taken off at the point at.

    Magic counts met4 over a capm as coupling between the plates, on top of the device (about 4% of
    the capacitance under a full sheet), so the top plate is reached through one small via3 cluster.
    Returns the box of the met4 island over it.
    """
    d.box("capm", x, y, x + w, y + l)
    d.box("met3", x - surround, y - surround, x + w + surround, y + l + surround)
    cx, cy = at
    d.array("via3", cx - 0.3, cy - 0.3, cx + 0.3, cy + 0.3, VIA3, VIA3_SPACE)
    return d.box("met4", cx - 0.365, cy - 0.365, cx + 0.365, cy + 0.365)


def poly_resistor(d, xc, y, length, width=0.35):
    """A res_high_po upwards from y, its body length long between 2 um contact heads. Returns the heads' met1 spans."""
    head = 2.08
    top = y + length + 2 * head
    d.box("poly", xc - width / 2, y, xc + width / 2, top)
    d.box("polyres", xc - width / 2, y + head, xc + width / 2, y + head + length)
    d.box("rpm", xc - 0.635, y - 0.2, xc + 0.635, top + 0.2)
    d.box("psdm", xc - 0.285, y - 0.11, xc + 0.285, top + 0.11)
    d.box("npc", xc - 0.27, y - 0.095, xc + 0.27, top + 0.095)
    ends = []
    for low in (y + 0.08, top - 0.08 - 2.0):
        d.box("licon", xc - 0.095, low, xc + 0.095, low + 2.0)
        d.box("li", xc - width / 2, low - 0.08, xc + width / 2, low + 2.08)
        d.array("mcon", xc - MCON / 2, low + 0.01, xc + MCON / 2, low + 1.99, MCON, MCON_SPACE)
        d.box("met1", xc - 0.125, low - 0.055, xc + 0.125, low + 2.05)
        ends.append((low - 0.055, low + 2.05))
    return ends


def centroid(count):
    """Units of two devices in pairs AB BA AB BA, a common centroid for an even count."""
    order = []
    for k in range(count):
        order += ["A", "B"] if k % 2 == 0 else ["B", "A"]
    return order


def islands(d, kind, x0, y0, width, length, layouts, gap=0.6, lvt=False):
    """Diffusions of one finger width stacked upwards, each a (regions, gates) pair. Returns them."""
    devices = []
    for regions, gates in layouts:
        devices.append(Mos(d, kind, x0, y0, width, length, regions, gates, lvt))
        y0 = devices[-1].top + gap
    # one implant over the whole stack, as the gaps are narrower than its spacing rule
    bottom, top = devices[0].y0, devices[-1].top
    d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, bottom - 0.125, x0 + width + 0.125, top + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, bottom - 0.18, x0 + width + 0.18, top + 0.18)
    return devices


def track(d, net, x, devices, y1=None, y2=None):
    """A met2 strap at x over a set of diffusions, with a via on every strip of net."""
    y1 = min(one.y0 for one in devices) if y1 is None else y1
    y2 = max(one.top for one in devices) if y2 is None else y2
    d.box("met2", x - STRAP / 2, y1, x + STRAP / 2, y2)
    for one in devices:
        one.vias(net, x)


def gate_track(d, devices, side, y1=None, y2=None):
    """A met2 strap along the spines of stacked diffusions. Returns its x."""
    xs = [one.spine_strap(side) for one in devices]
    y1 = min(one.spines[side][1] for one in devices) - 0.06 if y1 is None else y1
    y2 = max(one.spines[side][2] for one in devices) + 0.06 if y2 is None else y2
    d.box("met2", xs[0] - STRAP / 2, y1, xs[0] + STRAP / 2, y2)
    return xs[0]


def to_edge(d, x, y, edge, net=None):
    """met3 from a met2 strap at x, y to the block edge, labelled as a port when net is given."""
    via2(d, x, y)
    d.box("met3", x, y - 0.25, edge, y + 0.25)
    if net:
        end = edge + (0.5 if edge < x else -0.5)
        d.label("met3", net, edge, y - 0.25, end, y + 0.25)


# ctia_ota

def draw_ctia_ota(layout):
    """From the bottom: the PMOS in an n-tap ring on avdd (tail, tail cascode, loads, PMOS cascodes)
    with p2's capacitor to its right, a p-tap ring (NMOS cascodes with the resistor's reset bypass to
    their right, the core capacitor, sinks and their resistors, with the core to out resistor up its
    right side), and the input pair on top in its own n-well on the tail, where inn leaves at the top
    edge.

    Every device is centred on x = 0, and the nets run vertically on met2 tracks at fixed x across
    the diffusions, with a via wherever a track crosses a strip of its own net.
    """
    d = Drawing(layout, "ctia_ota")
    tail, tailc, pair = SIZES["xtail"], SIZES["xtailc"], SIZES["xin"]
    sink, res, casn = SIZES["xsink"], SIZES["xrs"], SIZES["xcasn"]
    load, casp = SIZES["xload"], SIZES["xcasp"]
    cap, rcore = SIZES["xcore"], SIZES["xrcore"]
    for one in (pair, sink, casn, load, casp):
        assert one["nf"] % 2 == 0, "paired devices need an even finger count"
    assert tail["nf"] % TAIL_STRIPS == 0, "the tail's fingers are split evenly over its strips"

    def finger(size):
        return size["w"] / size["nf"]

    widest = max(finger(tailc), finger(casp), finger(casn), finger(sink))
    left = -widest / 2 - SPINE_GAP - SPINE - 0.35 - RING

    # tail, fingers across TAIL_STRIPS strips
    per_strip = tail["nf"] // TAIL_STRIPS
    span = TAIL_STRIPS * finger(tail) + (TAIL_STRIPS - 1) * 0.6
    regions = ["avdd" if k % 2 == 0 else "tcas" for k in range(per_strip + 1)]
    tl = Mos(d, "p", -span / 2, RING + RING_GAP, finger(tail), tail["l"], regions, ["L"] * per_strip, columns=TAIL_STRIPS)
    strips = [-span / 2 + c * (finger(tail) + 0.6) for c in range(TAIL_STRIPS)]
    tcas_x = [x + 0.75 * finger(tail) for x in strips]
    avdd_x = [x + 0.25 * finger(tail) for x in strips]

    # tail cascode, drains on tail
    regions = ["tcas" if k % 2 == 0 else "tail" for k in range(tailc["nf"] + 1)]
    tc = Mos(d, "p", -finger(tailc) / 2, tl.top + ROW_GAP, finger(tailc), tailc["l"], regions, ["L"] * tailc["nf"])

    # load mirror, one finger of each device in each island about the shared avdd strip
    layouts = []
    for k in range(load["nf"]):
        first, second = ("p1", "p2") if k % 2 == 0 else ("p2", "p1")
        layouts.append(([first, "avdd", second], ["L", "L"]))
    loads = islands(d, "p", -finger(load) / 2, tc.top + ROW_GAP, finger(load), load["l"], layouts, lvt=True)

    # PMOS cascodes, one island of paired fingers each way from its drain
    def cascode_layouts(count, a, b):
        return [([a[0], a[1], a[0]], ["L", "L"]) if unit == "A" else ([b[0], b[1], b[0]], ["L", "L"])
                for unit in centroid(count)]

    cp = islands(d, "p", -finger(casp) / 2, loads[-1].top + ROW_GAP, finger(casp), casp["l"],
                 cascode_layouts(casp["nf"] // 2, ("p1", "x"), ("p2", "core")))
    pmos_top = cp[-1].top + RING + RING_GAP
    pmos_right = widest / 2 + ENDCAP + 0.35 + RING
    tap_ring(d, "n", left, 0.0, pmos_right, pmos_top)

    # p-tap ring: NMOS cascodes, the core capacitor, then the sinks with their resistors to the right
    nmos_bottom = pmos_top + WELL_GAP
    cn = islands(d, "n", -finger(casn) / 2, nmos_bottom + RING + RING_GAP, finger(casn), casn["l"],
                 cascode_layouts(casn["nf"] // 2, ("f1", "x"), ("f2", "core")))

    # core capacitor, taken off at its corner nearest the resistor
    # f1, f2 and tail pass under it on met2, where its avss plate screens them from core. The
    # core met3 below it keeps capm.11's 1.34 um.
    y_core = cn[-1].top + 0.6
    cap_x, cap_y = left + 0.755, y_core + 0.25 + 1.35
    cap_at = (cap_x + cap["w"] - 0.44, cap_y + 0.44)
    cap_island = mim(d, cap_x, cap_y, cap["w"], cap["l"], cap_at)
    cap_top = cap_y + cap["l"]

    layouts = [(["s1", "f1", "s1"], ["L", "L"]) if unit == "A" else (["s2", "f2", "s2"], ["L", "L"])
               for unit in centroid(sink["nf"] // 2)]
    sk = islands(d, "n", -finger(sink) / 2, cap_top + 0.2 + ROW_GAP, finger(sink), sink["l"], layouts)
    # 0.6 um clear of the sinks, at the rpm's width and spacing
    res_x = [finger(sink) / 2 + 0.6 + 0.635, finger(sink) / 2 + 0.6 + 0.635 + 2.2]
    res_y = sk[-1].top - 0.5 - res["l"] - 4.16
    heads = [poly_resistor(d, x, res_y, res["l"], res["w"]) for x in res_x]
    y_s = [sk[-1].top + 0.6, sk[-1].top + 1.5]

    # core to out resistor up the right side, its core head level with the core met3
    rcore_x = res_x[1] + 2.2
    rcore_heads = poly_resistor(d, rcore_x, y_core - 1.0, rcore["l"], rcore["w"])
    rcore_top = y_core - 1.0 + rcore["l"] + 4.16
    nmos_top = max(y_s[1] + 0.25 + 0.6, rcore_top + 0.2 + 0.3) + RING
    nmos_right = rcore_x + 0.635 + 0.3 + RING
    tap_ring(d, "p", left, nmos_bottom, nmos_right, nmos_top)

    # input pair in one diffusion on its own well, dummies at the ends
    regions, gates = ["tail", "tail"], ["D"]
    for unit in centroid(pair["nf"] // 2):
        gates += ["L", "L"] if unit == "A" else ["R", "R"]
        regions += ["f1" if unit == "A" else "f2", "tail"]
    gates.append("D")
    regions.append("tail")
    well_bottom = nmos_top + WELL_GAP
    ip = Mos(d, "p", -finger(pair) / 2, well_bottom + RING + RING_GAP, finger(pair), pair["l"], regions, gates, lvt=True)
    pair_edge = finger(pair) / 2 + SPINE_GAP + SPINE + 0.35 + RING
    well_top = ip.top + RING + RING_GAP
    tap_ring(d, "n", -pair_edge, well_bottom, pair_edge, well_top)

    # tracks
    nmos = cn + sk
    pmos = loads + cp
    track(d, "tail", 0.0, [ip, *nmos, *pmos, tc])
    ip.vias("tail", 0.0)
    d.box("via1", -0.075, well_bottom + 0.13, 0.075, well_bottom + 0.28)
    # f, p and the loads' avdd at odd and even multiples of TRACK, x and core at two TRACK and on
    # the line of the loads' gate spine, which the x track runs down to
    x_gate = -finger(load) / 2 - SPINE_GAP - SPINE / 2
    assert finger(load) / 2 > 3 * TRACK + 0.3 and finger(pair) / 2 > 3 * TRACK + 0.3, "tracks need wider fingers"
    for x in (-TRACK, -3 * TRACK):
        track(d, "f1", x, [*nmos, ip])
        track(d, "f2", -x, [*nmos, ip])
        track(d, "p1", x, pmos)
        track(d, "p2", -x, pmos)
    for x in (x_gate, -2 * TRACK):
        track(d, "x", x, cn + cp)
        track(d, "core", -x, cn + cp, None, y_core + 0.185)
    d.box("met2", x_gate - STRAP / 2, loads[0].y0, x_gate + STRAP / 2, cp[0].y0)
    gate_track(d, loads, "L")
    for x in (-2 * TRACK, 2 * TRACK):
        track(d, "tail", x, [ip])
        track(d, "avdd", x, loads)
    for x in tcas_x:
        track(d, "tcas", x, [tl, tc])
    edge = finger(tailc) / 2 - 0.5
    for x in (-edge, edge):
        track(d, "tcas", x, [tc])
    # more tail straps on the tail cascode, midway between its tcas straps
    ends = sorted(tcas_x + [-edge, edge])
    for a, b in zip(ends, ends[1:]):
        assert abs(a + b) / 2 > 0.6, "a tail strap would meet the tail track"
        track(d, "tail", (a + b) / 2, [tc])
    for x in avdd_x:
        track(d, "avdd", x, [tl], 0.04)
        d.box("via1", x - 0.075, 0.13, x + 0.075, 0.28)
    s_x = finger(sink) / 2 - 1.35
    track(d, "s1", -s_x, sk, None, y_s[0] + 0.185)
    track(d, "s2", s_x, sk, None, y_s[1] + 0.185)

    # sinks' resistors: tops to s1 and s2 on met3, bottoms to the ring
    for net, x, (low, high), y, x_track in zip(("s1", "s2"), res_x, heads, y_s, (-s_x, s_x)):
        yh = high[0] + 0.3
        via1(d, x, yh)
        d.box("met2", x - 0.15, yh, x + 0.15, y + 0.185)
        via2(d, x, y)
        via2(d, x_track, y)
        d.box("met3", x_track, y - 0.25, x, y + 0.25)
    y_low = heads[0][0][0] + 0.3
    d.box("met1", res_x[0] - 0.125, y_low - 0.13, nmos_right - 0.075, y_low + 0.13)

    # core: cascode drains, capacitor top plate and the resistor's lower head
    for x in (-x_gate, 2 * TRACK):
        via2(d, x, y_core)
    d.box("met3", 2 * TRACK - 0.25, y_core - 0.25, rcore_x + 0.25, y_core + 0.25)
    stack(d, rcore_x, y_core, 3)
    via3(d, cap_at[0], y_core)
    d.box("met4", cap_at[0] - 0.25, y_core, cap_at[0] + 0.25, cap_island[1] + 0.1)

    # capacitor's avss plate to the ring on the left
    d.box("met3", left - 0.05, cap_y - 0.2, cap_x, cap_top + 0.2)
    for y in (cap_y + 1.0, cap_y + cap["l"] / 2, cap_top - 1.0):
        stack(d, left + 0.205, y, 3)

    # avdd of the loads to the ring, across the middle of the islands
    y_avdd = (loads[0].top + loads[1].y0) / 2
    for x in (-2 * TRACK, 2 * TRACK):
        via2(d, x, y_avdd)
    d.box("met3", left + 0.205 - 0.25, y_avdd - 0.25, pmos_right - 0.205 + 0.25, y_avdd + 0.25)
    for x in (left + 0.205, pmos_right - 0.205):
        stack(d, x, y_avdd, 3)

    # p2's capacitor right of the PMOS ring, under the p-tap ring's lower side
    # p2 leaves its track on met3 along the upper p2 strip and climbs to met4 1.34 um short of
    # the capm. The avss plate reaches up to the ring.
    cp2 = SIZES["xcp2"]
    y_p2 = cp[-1].strips[-1][1]
    cp2_x = nmos_right - 0.2 - cp2["w"]
    cp2_y = y_p2 + 0.44 - cp2["l"]
    x_p2 = cp2_x - 1.34 - 0.25 - 0.05
    via2(d, 3 * TRACK, y_p2)
    d.box("met3", 3 * TRACK, y_p2 - 0.25, x_p2, y_p2 + 0.25)
    via3(d, x_p2, y_p2)
    cp2_island = mim(d, cp2_x, cp2_y, cp2["w"], cp2["l"], (cp2_x + 0.44, y_p2))
    d.box("met4", x_p2, y_p2 - 0.25, cp2_island[0], y_p2 + 0.25)
    x_plate = cp2_x + cp2["w"] / 2
    d.box("met3", x_plate - 0.25, cp2_y + cp2["l"], x_plate + 0.25, nmos_bottom + RING / 2 + 0.25)
    stack(d, x_plate, nmos_bottom + RING / 2, 3)

    # second-pole bypass right of the NMOS cascodes, below the resistor: core up to the core
    # met3, out on met2 up the right side to the out met3, rst to the right edge on met3
    bypass = SIZES["xbypass"]
    bx = finger(casn) / 2 + ENDCAP + 0.21 + SPINE_GAP + SPINE + 0.6
    by = y_core - 3.0
    bp = Mos(d, "n", bx, by, bypass["w"], bypass["l"], ["out", "core"], ["L"])
    xc = bx + bypass["w"] / 2
    via1(d, xc, bp.strips[1][1])
    d.box("met2", xc - 0.15, bp.strips[1][1], xc + 0.15, y_core)
    via2(d, xc, y_core)
    x_out = rcore_x - 0.96
    y_bp_out = bp.strips[0][1]
    d.box("met1", xc, y_bp_out - 0.13, x_out + 0.13, y_bp_out + 0.13)
    via1(d, x_out, y_bp_out)
    y_out = rcore_heads[1][1] - 0.3
    d.box("met2", x_out - 0.15, y_bp_out, x_out + 0.15, y_out)
    via2(d, x_out, y_out)
    xg = bp.spine_strap("L", by - 0.8)
    to_edge(d, xg, by - 0.8 + 0.185, nmos_right, "rst")

    # bias gates to the left edge, out to the right
    x = gate_track(d, sk, "L")
    to_edge(d, x, (sk[0].y0 + sk[-1].top) / 2, left, "vbn")
    x = gate_track(d, cn, "L")
    to_edge(d, x, (cn[0].y0 + cn[-1].top) / 2, left, "vbnc")
    x = gate_track(d, cp, "L", tc.spines["L"][1] - 0.06)
    tc.spine_strap("L")
    to_edge(d, x, (tc.y0 + tc.top) / 2, left, "vbpc")
    x = tl.spine_strap("L")
    to_edge(d, x, (tl.y0 + tl.top) / 2, left, "vbp")
    stack(d, rcore_x, y_out, 3)
    d.box("met3", x_out - 0.25, y_out - 0.25, nmos_right, y_out + 0.25)
    d.label("met3", "out", nmos_right - 0.5, y_out - 0.25, nmos_right, y_out + 0.25)

    # input gates up to the top edge
    top = well_top + 0.18
    for side, net in (("L", "inp"), ("R", "inn")):
        x = ip.spine_strap(side, None, top)
        d.label("met2", net, x - 0.15, top - 0.4, x + 0.15, top)
    d.label("met1", "avdd", left + 0.075, 0.075, left + 0.335, pmos_top - 0.075)
    d.label("met1", "avss", left + 0.075, nmos_bottom + 0.075, left + 0.335, nmos_top - 0.075)
    return d


# ctia_feedback

def draw_ctia_feedback(layout):
    """Cf above its reset gates: inn on the met4 top plate, out on the met3 bottom plate."""
    d = Drawing(layout, "ctia_feedback")
    cf, rn, rp = SIZES["xcf"], SIZES["xrstn"], SIZES["xrstp"]

    # reset gates, NMOS in a p-tap ring and PMOS in an n-tap ring on out
    y0 = 1.2
    n = Mos(d, "n", 1.6, y0, rn["w"], rn["l"], ["inn", "out"], ["L"])
    ring_n = n.x0 + rn["w"] + ENDCAP + 0.6 + RING
    px = ring_n + 0.5 + RING + 0.8
    p = Mos(d, "p", px, y0, rp["w"], rp["l"], ["inn", "out"], ["R"])
    top = max(n.top, p.top) + 1.0
    tap_ring(d, "p", 0.0, y0 - 1.0, ring_n, top)
    tap_ring(d, "n", ring_n + 0.5, y0 - 1.0, p.right() + 0.4 + RING, top)

    # inn: met2 across both inn strips, then up between the rings to met4
    y_inn, y_out_n = n.strips[0][1], n.strips[1][1]
    y_out_p = p.strips[1][1]
    xn, xp = n.x0 + rn["w"] / 2, p.x0 + rp["w"] / 2
    via1(d, xn, y_inn)
    via1(d, xp, y_inn)
    d.box("met2", xn - 0.15, y_inn - 0.16, xp + 0.15, y_inn + 0.16)
    x_up, y_up = ring_n + 0.25, y_out_p + 0.25 + 0.3 + 0.25
    d.box("met2", x_up - 0.15, y_inn - 0.16, x_up + 0.15, y_up + 0.185)
    via2(d, x_up, y_up)
    via3(d, x_up, y_up)

    # out: met3 across both out strips and the well tap, joined to the bottom plate
    for x, y in ((xn, y_out_n), (xp, y_out_p), (ring_n + 0.5 + 0.205, y_out_p)):
        stack(d, x, y, 3)
    d.box("met3", xn - 0.2, y_out_n - 0.2, xp + 0.2, y_out_p + 0.2)

    # Cf: met3 not on a plate keeps 1.34 um from its capm
    cy = y_up + 0.25 + 1.4
    cx = 0.2
    island = mim(d, cx, cy, cf["w"], cf["l"], (x_up, cy + 0.44))
    d.box("met3", xp - 0.2, y_out_p, xp + 0.2, cy)
    d.box("met4", x_up - 0.25, y_up, x_up + 0.25, island[1] + 0.1)

    # ports
    xg = n.spine_strap("L", y0 - 1.0)
    d.label("met2", "rst", xg - 0.15, y0 - 1.0, xg + 0.15, y0 - 0.6)
    xg = p.spine_strap("R", y0 - 1.0)
    d.label("met2", "rst_b", xg - 0.15, y0 - 1.0, xg + 0.15, y0 - 0.6)
    d.label("met1", "avss", 0.075, y0 - 0.925, 0.335, top - 0.075)
    d.label("met4", "inn", *island)
    d.label("met3", "out", xp - 0.2, y_out_p + 0.5, xp + 0.2, cy - 0.5)
    return d


# cds_sh

def unit_order(count):
    """C_R and C_S units in pairs RS SR RS SR, a common centroid for an even count, with a dummy at each end."""
    order = []
    for k in range(count):
        order += ["R", "S"] if k % 2 == 0 else ["S", "R"]
    return ["D"] + order + ["D"]


def draw_cds_sh(layout):
    """The gates in a row at the bottom, with the capacitor units in a column above them.

    C_R's buses run up the left side and C_S's up the right, and each unit is the mirror image of
    one of the other kind, so the two capacitors see the same wiring.
    """
    d = Drawing(layout, "cds_sh")
    cr, cs = SIZES["xcr"], SIZES["xcs"]
    assert (cr["w"], cr["l"], cr["units"]) == (cs["w"], cs["l"], cs["units"]), "C_R and C_S are drawn alike"
    w, l = cr["w"], cr["l"]

    # columns: met4 top-plate bus, met3 bottom-plate bus, units, and the same mirrored.
    # met3 that is not a unit's own plate keeps 1.34 um from its capm.
    bus = 0.6
    x_cra, x_crb = 0.0, 0.9
    capm_x = x_crb + bus + 1.34
    x_csb = capm_x + w + 1.34
    x_cst = x_csb + bus + 0.3

    # gates: C_R's on the left, C_S's on the right
    y_vref, y_in = 0.6, 1.5
    ring_y = 2.2
    y0 = ring_y + 1.72
    ring_x = x_crb + bus + 0.3
    br = Mos(d, "n", ring_x + 1.3, y0, SIZES["xbr"]["w"], SIZES["xbr"]["l"], ["vref", "cr_b"], ["L"])
    nr = Mos(d, "n", br.x0 + br.width + 1.2, y0, SIZES["xnr"]["w"], SIZES["xnr"]["l"], ["in", "cr_a"], ["L"])
    ns = Mos(d, "n", nr.x0 + nr.width + 0.7, y0, SIZES["xns"]["w"], SIZES["xns"]["l"], ["in", "cs_t"], ["R"], lvt=True)
    well_x = ns.x0 + ns.width + 1.2
    ps = Mos(d, "p", well_x + 1.1, y0, SIZES["xps"]["w"], SIZES["xps"]["l"], ["in", "cs_t"], ["R"], lvt=True)
    well_right = ps.right() + 0.76
    bs = Mos(d, "n", well_right + 0.8, y0, SIZES["xbs"]["w"], SIZES["xbs"]["l"], ["vref", "cs_b"], ["R"])
    top = max(one.top for one in (br, nr, ns, ps, bs))
    tap_ring(d, "n", well_x, y0 - 0.9, well_right, top + 0.9)
    ring_right = bs.right() + 0.76
    ring_top = top + 1.72
    tap_ring(d, "p", ring_x, ring_y, ring_right, ring_top)

    # in and vref run below the ring on met3
    for one, x in ((nr, nr.x0 + 0.3), (ns, ns.x0 + 0.3), (ps, ps.x0 + 0.3)):
        y = one.strips[0][1]
        stack(d, x, y, 3)
        d.box("met3", x - 0.25, y_in - 0.25, x + 0.25, y)
    d.box("met3", nr.x0 + 0.05, y_in - 0.25, ps.x0 + 0.55, y_in + 0.25)
    for one, x in ((br, br.x0 + 0.25), (bs, bs.x0 + 0.25)):
        y = one.strips[0][1]
        via1(d, x, y)
        d.box("met2", x - 0.15, y_vref, x + 0.15, y)
        via2(d, x, y_vref)
    d.box("met3", br.x0, y_vref - 0.25, bs.x0 + 0.5, y_vref + 0.25)

    # plate connections of the gates, across to the buses
    y = br.strips[1][1]
    stack(d, br.x0 + 0.75, y, 3)
    d.box("met3", x_crb, y - 0.25, br.x0 + 1.0, y + 0.25)
    y = bs.strips[1][1]
    stack(d, bs.x0 + 0.75, y, 3)
    d.box("met3", bs.x0 + 0.5, y - 0.25, x_csb + bus, y + 0.25)
    y = nr.strips[1][1]
    stack(d, nr.x0 + 1.7, y, 4)
    d.box("met4", x_cra, y - 0.25, nr.x0 + 1.95, y + 0.25)
    y_ns, y_ps = ns.strips[1][1], ps.strips[1][1]
    stack(d, ns.x0 + 1.7, y_ns, 4)
    stack(d, ps.x0 + ps.width - 0.3, y_ps, 4)
    d.box("met4", ns.x0 + 1.45, y_ns - 0.25, x_cst + bus, y_ps + 0.25)

    # units, each with its plates tabbed out to its own side
    pitch = l + 1.6
    y_unit = ring_top + 1.5
    ends = {}
    order = unit_order(cr["units"])
    for k, kind in enumerate(order):
        y = y_unit + k * pitch
        yc = y + l / 2
        if kind == "S":
            island = mim(d, capm_x, y, w, l, (capm_x + w - 0.44, yc))
            d.box("met3", capm_x + w, yc - 0.3, x_csb + bus, yc + 0.3)
            d.box("met4", island[0], island[1], x_cst + bus, island[3])
        else:
            island = mim(d, capm_x, y, w, l, (capm_x + 0.44, yc))
        if kind == "R":
            d.box("met3", x_crb, yc - 0.3, capm_x, yc + 0.3)
            d.box("met4", x_cra, island[1], island[2], island[3])
        if kind == "D":
            # a dummy has both plates on avss
            xt = capm_x - 0.5
            d.box("met3", capm_x - 0.8, yc - 0.5, capm_x, yc + 0.5)
            d.box("met4", xt - 0.25, island[1], island[2], island[3])
            via3(d, xt, yc)
            via2(d, xt, yc)
            for x in (x_cra, x_cst):
                d.box("met2", min(x, xt), yc - 0.185, max(x + bus, xt), yc + 0.185)
        ends.setdefault(kind, []).append(yc)

    # buses, and avss under the top-plate buses for the dummies
    # All four end at the same height, since their coupling to each other counts in C_R and C_S.
    low = min(br.strips[1][1], nr.strips[1][1]) - 0.25
    high = max(ends["R"][-1], ends["S"][-1]) + 0.365
    for x, layer in ((x_cra, "met4"), (x_crb, "met3"), (x_csb, "met3"), (x_cst, "met4")):
        d.box(layer, x, low, x + bus, high)
    y_tap = y0 + 0.3
    for x, x_ring in ((x_cra, ring_x + 0.205), (x_cst, ring_right - 0.205)):
        d.box("met2", x, y_tap - 0.16, x + bus, ends["D"][-1] + 0.185)
        d.box("met2", min(x, x_ring), y_tap - 0.16, max(x + bus, x_ring), y_tap + 0.16)
        via1(d, x_ring, y_tap)

    # ports
    for one, side, net in ((br, "L", "shr_bot"), (nr, "L", "shr"), (ns, "R", "shs"), (ps, "R", "shs_b"), (bs, "R", "shs_bot")):
        x = one.spine_strap(side, 0.0)
        d.label("met2", net, x - 0.15, 0.0, x + 0.15, 0.3)
    d.label("met3", "vref", br.x0, y_vref - 0.25, br.x0 + 0.5, y_vref + 0.25)
    d.label("met3", "in", nr.x0 + 0.05, y_in - 0.25, nr.x0 + 0.55, y_in + 0.25)
    d.label("met1", "avss", ring_x + 0.075, ring_y + 0.075, ring_x + 0.335, ring_top - 0.075)
    d.label("met1", "vwell", well_x + 0.075, y0 - 0.825, well_x + 0.335, top + 0.825)
    d.label("met4", "cr_a", x_cra, low, x_cra + bus, low + 0.5)
    d.label("met3", "cr_b", x_crb, low, x_crb + bus, low + 0.5)
    d.label("met3", "cs_b", x_csb, low, x_csb + bus, low + 0.5)
    d.label("met4", "cs_t", x_cst, low, x_cst + bus, low + 0.5)
    return d


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for draw in (draw_ctia_ota, draw_ctia_feedback, draw_cds_sh):
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = draw(layout)
        name = drawing.cell.name
        layout.write(str(folder / f"{name}.gds"))
        x1, y1, x2, y2 = drawing.bbox()
        print(f"{name}: {x2 - x1:.2f} x {y2 - y1:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
