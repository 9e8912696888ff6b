"""Device drawing functions for the comparator blocks (sky130, klayout.db).

Coordinates are in um on the 5 nm grid; every function returns the boxes a
block wires to, as Pin(net, layer, box).
"""

from collections import namedtuple

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "li1_pin": (67, 16),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
}

Pin = namedtuple("Pin", "net layer box")

# cut sizes, spacings and metal enclosures in nm
CUTS = {
    "licon": (170, 170),
    "mcon": (170, 190),
    "via": (150, 170),
}
METALS = ["li1", "met1", "met2"]
CUT_BETWEEN = {("li1", "met1"): "mcon", ("met1", "met2"): "via"}
ENCLOSE = {  # (all sides, one pair of opposite sides)
    ("mcon", "li1"): (0, 0),
    ("mcon", "met1"): (30, 60),
    ("via", "met1"): (55, 85),
    ("via", "met2"): (55, 85),
}

GATE_TO_CONTACT = 60
SD = 290            # contacted source/drain column width
ENDCAP = 130
STRAP_GAP = 170     # diffusion edge to gate strap
STRAP = 330
IMPLANT = 125
WELL = 180


def nm(value):
    n = int(round(value * 1000))
    return n - n % 5 if n % 5 else n


def um(value):
    return value / 1000.0


def dbox(x1, y1, x2, y2):
    return db.DBox(um(x1), um(y1), um(x2), um(y2))


class Drawing:
    """A cell with its layer indexes; every coordinate given in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}

    def rect(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        self.cell.shapes(self.index[layer]).insert(db.Box(x1, y1, x2, y2))
        return dbox(x1, y1, x2, y2)

    def rect_um(self, layer, box):
        return self.rect(layer, nm(box.left), nm(box.bottom), nm(box.right), nm(box.top))

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a region with an array of cuts, centred on the 5 nm grid."""
        size, space = CUTS[cut]
        pitch = size + space
        nx = max(1, (x2 - x1 - size) // pitch + 1)
        ny = max(1, (y2 - y1 - size) // pitch + 1)
        ox = x1 + half(x2 - x1 - (nx - 1) * pitch - size)
        oy = y1 + half(y2 - y1 - (ny - 1) * pitch - size)
        for i in range(nx):
            for j in range(ny):
                x = ox + i * pitch
                y = oy + j * pitch
                self.rect(cut, x, y, x + size, y + size)
        return nx * ny

    def label(self, net, box, layer="met2"):
        """Port label: a pin shape and its text on the metal's pin purpose."""
        pin = layer + "_pin"
        self.rect_um(pin, box)
        centre = box.center()
        text = db.DText(net, db.DTrans(centre.x, centre.y))
        self.cell.shapes(self.index[pin]).insert(text)


def half(value):
    """Half of a nm value, rounded down to the 5 nm grid."""
    return (value // 10) * 5


def new_drawing(layout, name):
    return Drawing(layout, layout.create_cell(name))


# via stack

def via_stack(drawing, box, bottom, top, net=None):
    """Cuts and metal from bottom to top over box (um), each metal
    enclosing its cuts. Returns the top metal as a Pin."""
    x1, y1, x2, y2 = nm(box.left), nm(box.bottom), nm(box.right), nm(box.top)
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        cut = CUT_BETWEEN[(lower, upper)]
        inset_x, inset_y = _inset(cut, x2 - x1, y2 - y1)
        drawing.cuts(cut, x1 + inset_x, y1 + inset_y, x2 - inset_x, y2 - inset_y)
    for metal in levels:
        drawing.rect(metal, x1, y1, x2, y2)
    return Pin(net, top, dbox(x1, y1, x2, y2))


def _inset(cut, width, height):
    """Inset of the cut array that meets every metal's enclosure."""
    small = max(ENCLOSE[(cut, m)][0] for m in METALS if (cut, m) in ENCLOSE)
    large = max(ENCLOSE[(cut, m)][1] for m in METALS if (cut, m) in ENCLOSE)
    if width >= height:
        return large, small
    return small, large


# MOSFET

def diffusion(drawing, kind, X, Y, length, W, well=True):
    """Diffusion with its implant, and for a PMOS its n-well unless the caller draws one (nm)."""
    drawing.rect("diff", X, Y, X + length, Y + W)
    implant = "nsdm" if kind == "n" else "psdm"
    drawing.rect(implant, X - IMPLANT, Y - IMPLANT, X + length + IMPLANT, Y + W + IMPLANT)
    if kind == "p" and well:
        drawing.rect("nwell", X - WELL, Y - WELL, X + length + WELL, Y + W + WELL)


class Device:
    def __init__(self, pins, bbox):
        self.pins = pins
        self.bbox = bbox


class Mosfet:
    """Pins by role: S, D (met1 columns), G (gate straps and pads), SBAR and
    DBAR (met1 bars), DG (dummy gate pads, li1)."""

    def __init__(self):
        self.roles = {}
        self.nets = {}
        self.bbox = None
        self.columns = []

    def add(self, role, layer, box, net=None):
        if net is None:
            net = self.nets[role[0]]
        self.roles.setdefault(role, []).append(Pin(net, layer, box))

    def __getitem__(self, role):
        return self.roles.get(role, [])

    def pins(self):
        return [pin for pins in self.roles.values() for pin in pins]


def diff_length(l, nf, dummies=0):
    """Length (um) of a mosfet's diffusion along x."""
    return um(SD + (nf + 2 * dummies) * (nm(l) + SD))


def column(device, net):
    """A mosfet's first met1 column on net."""
    return [box for role, box in device.columns if device.nets[role] == net][0]


def mosfet(drawing, kind, w, l, nf, x=0.0, y=0.0, nets=("S", "D", "G"),
           strap="top", gate_pads="both", dummies=0, bars="SD", bar=0.4,
           well=True, first="S"):
    """Multi-finger nfet_01v8 ("n") or pfet_01v8 ("p"), fingers along x.

    (x, y) is the lower-left corner of the diffusion. Columns alternate
    from `first` (S or D); each column has licon, li1, mcon and a met1 strip.
    strap: gate poly joined and contacted on "top", "bottom" or "both".
    gate_pads: met1 pads at the strap's "left", "right" or "both" ends (on the
    top strap when there is one).
    dummies: fingers at each end, gate, source and drain all tied to the
    neighbouring column's net, so LVS drops them.
    bars: met1 bars joining the S columns (below) and D columns (above).
    """
    W, L = nm(w), nm(l)
    X, Y = nm(x), nm(y)
    source, drain, gate = nets
    dev = Mosfet()
    dev.nets = {"S": source, "D": drain, "G": gate}
    pitch = L + SD
    total = nf + 2 * dummies
    length = SD + total * pitch
    top_strap = strap in ("top", "both")
    bottom_strap = strap in ("bottom", "both")

    # diffusion, implant, well
    diffusion(drawing, kind, X, Y, length, W, well)

    # columns
    roles = []
    for i in range(total + 1):
        k = i - dummies
        if k < 0:
            k = 0
        if k > nf:
            k = nf
        roles.append(("S" if (k % 2 == 0) == (first == "S") else "D"))
    # a dummy's endcap sits under the top strap, so the strap moves up
    strap_gap = STRAP_GAP + (170 if dummies else 0)
    top_bar_y = Y + W + (strap_gap + STRAP + 200 if top_strap else 300)
    bottom_bar_y = Y - (STRAP_GAP + STRAP + 200 if bottom_strap or dummies else 300)
    licon_y1 = Y + 40
    licon_y2 = Y + W - 40
    ncontacts = max(1, (licon_y2 - licon_y1 - 170) // 340 + 1)
    span = (ncontacts - 1) * 340 + 170
    cy1 = Y + half(W - span)
    cy2 = cy1 + span
    li_y1, li_y2 = cy1 - 80, cy2 + 80
    if li_y2 - li_y1 < 330:
        grow = half(330 - (li_y2 - li_y1) + 5)
        li_y1, li_y2 = li_y1 - grow, li_y2 + grow
    for i, role in enumerate(roles):
        cx = X + i * pitch + GATE_TO_CONTACT
        drawing.cuts("licon", cx, cy1, cx + 170, cy2)
        drawing.rect("li1", cx, li_y1, cx + 170, li_y2)
        drawing.cuts("mcon", cx, li_y1, cx + 170, li_y2)
        m1_y1, m1_y2 = li_y1 - 60, li_y2 + 60
        if role in bars:
            if role == "S":
                m1_y1 = bottom_bar_y - nm(bar)
            else:
                m1_y2 = top_bar_y + nm(bar)
        box = drawing.rect("met1", cx - 30, m1_y1, cx + 200, m1_y2)
        dev.add(role, "met1", box)
        dev.columns.append((role, box))

    # gates
    for i in range(dummies, dummies + nf):
        gx = X + SD + i * pitch
        y1 = Y - STRAP_GAP if bottom_strap else Y - ENDCAP
        y2 = Y + W + strap_gap if top_strap else Y + W + ENDCAP
        drawing.rect("poly", gx, y1, gx + L, y2)

    # dummies: gate padded below and tied on li1 to the outer column
    pad_w = max(L, 270)
    py1 = Y - STRAP_GAP - STRAP
    py2 = Y - STRAP_GAP
    for i in list(range(dummies)) + list(range(dummies + nf, total)):
        gx = X + SD + i * pitch
        outer = i if i < dummies else i + 1
        net = dev.nets[roles[outer]]
        px = gx + half(L - pad_w)
        lx = px + half(pad_w - 170)
        ox = X + outer * pitch + GATE_TO_CONTACT
        drawing.rect("poly", gx, py2, gx + L, Y + W + ENDCAP)
        drawing.rect("poly", px, py1, px + pad_w, py2)
        drawing.rect("licon", lx, py1 + 80, lx + 170, py1 + 250)
        drawing.rect("li1", ox, py1 + 80, ox + 170, li_y2)
        if ox < lx:
            box = drawing.rect("li1", ox, py1 + 80, lx + 250, py1 + 250)
        else:
            box = drawing.rect("li1", lx - 80, py1 + 80, ox + 170, py1 + 250)
        dev.add("DG", "li1", box, net)
    if dummies:
        drawing.rect("npc", X - 50, py1 - 20, X + length + 50, py2 + 20)

    real_x1 = X + SD + dummies * pitch
    real_x2 = real_x1 + nf * pitch - SD
    pad_room = 480
    pad_side = "top" if top_strap else "bottom"
    if dummies and pad_side == "bottom" and gate_pads:
        raise ValueError("dummy fingers need the top strap for gate pads")
    for side, on in (("top", top_strap), ("bottom", bottom_strap)):
        if not on:
            continue
        sy1 = Y + W + strap_gap if side == "top" else Y - STRAP_GAP - STRAP
        sy2 = sy1 + STRAP
        sx1, sx2 = real_x1, real_x2
        pads = []
        if side == pad_side and gate_pads:
            if gate_pads in ("left", "both"):
                sx1 = min(sx1, X - pad_room)
                pads.append(sx1)
            if gate_pads in ("right", "both"):
                sx2 = max(sx2, X + length + pad_room)
                pads.append(sx2 - 330)
        drawing.rect("poly", sx1, sy1, sx2, sy2)
        drawing.cuts("licon", sx1 + 80, sy1 + 80, sx2 - 80, sy2 - 80)
        drawing.rect("npc", sx1 - 50, sy1 - 20, sx2 + 50, sy2 + 20)
        dev.add("G", "li1", drawing.rect("li1", sx1, sy1 + 80, sx2, sy2 - 80))
        for px in pads:
            drawing.rect("mcon", px + 80, sy1 + 80, px + 250, sy2 - 80)
            dev.add("GPAD", "met1", drawing.rect("met1", px, sy1 + 20, px + 330, sy2 - 20))

    # bars
    s_cols = [b for r, b in dev.columns if r == "S"]
    d_cols = [b for r, b in dev.columns if r == "D"]
    if "S" in bars and s_cols:
        box = drawing.rect("met1", nm(s_cols[0].left), bottom_bar_y - nm(bar),
                           nm(s_cols[-1].right), bottom_bar_y)
        dev.add("SBAR", "met1", box)
    if "D" in bars and d_cols:
        box = drawing.rect("met1", nm(d_cols[0].left), top_bar_y,
                           nm(d_cols[-1].right), top_bar_y + nm(bar))
        dev.add("DBAR", "met1", box)

    region = db.DBox()
    for pin in dev.pins():
        region += pin.box
    region += dbox(X - IMPLANT, Y - IMPLANT, X + length + IMPLANT, Y + W + IMPLANT)
    if kind == "p" and well:
        region += dbox(X - WELL, Y - WELL, X + length + WELL, Y + W + WELL)
    dev.bbox = region
    dev.diff = dbox(X, Y, X + length, Y + W)
    return dev


# res_high_po

RES_HEAD = 2080     # contact slot 2.0 um plus 0.08 um of poly
RES_SLOT = 190
RES_SLOT_PITCH = 710


def res_high_po(drawing, w, l, x=0.0, y=0.0, nets=(("A", "B"),), gap=0.6):
    """Row of vertical res_high_po strips sharing one RPM, implant and NPC;
    (x, y) is the lower-left corner of the first poly strip and nets gives
    (bottom, top) for each strip. Returns one Device a strip, pins on met1.

    Magic extracts l as the drawn length of the body (poly.res), which runs
    between the contact slots.
    """
    W, L = nm(w), nm(l)
    X, Y = nm(x), nm(y)
    pitch = W + nm(gap)
    length = 2 * RES_HEAD + L
    count = len(nets)
    right = X + (count - 1) * pitch + W
    rpm_x = max(200, half(1270 - W + 5))
    drawing.rect("rpm", X - rpm_x, Y - 200, right + rpm_x, Y + length + 200)
    drawing.rect("psdm", X - 110, Y - 110, right + 110, Y + length + 110)
    drawing.rect("npc", X - 95, Y - 95, right + 95, Y + length + 95)
    nslots = max(1, (W - RES_SLOT - 400) // RES_SLOT_PITCH + 1)
    span = (nslots - 1) * RES_SLOT_PITCH + RES_SLOT
    devices = []
    for k, pair in enumerate(nets):
        x0 = X + k * pitch
        drawing.rect("poly", x0, Y, x0 + W, Y + length)
        drawing.rect("polyres", x0, Y + RES_HEAD, x0 + W, Y + RES_HEAD + L)
        sx = x0 + half(W - span)
        pins = []
        heads = ((Y + 80, Y, Y + RES_HEAD + 80),
                 (Y + RES_HEAD + L, Y + RES_HEAD + L - 80, Y + length))
        for net, (slot_y, li_y1, li_y2) in zip(pair, heads):
            for i in range(nslots):
                cx = sx + i * RES_SLOT_PITCH
                drawing.rect("licon", cx, slot_y, cx + RES_SLOT, slot_y + 2000)
            drawing.rect("li1", x0, li_y1, x0 + W, li_y2)
            m1 = (x0 + 20, li_y1 + 60, x0 + W - 20, li_y2 - 60)
            drawing.cuts("mcon", m1[0] + 30, m1[1] + 60, m1[2] - 30, m1[3] - 60)
            pins.append(Pin(net, "met1", drawing.rect("met1", *m1)))
        devices.append(Device(pins, dbox(x0, Y, x0 + W, Y + length)))
    return devices


# taps

TAP = 290


def tap_strip(drawing, x1, y1, x2, y2, kind="p", net="VSS", well=True):
    """Substrate (p, psdm) or well (n, nsdm in nwell) tap over a box in um,
    contacted on li1 and met1 along its length."""
    X1, Y1, X2, Y2 = nm(x1), nm(y1), nm(x2), nm(y2)
    drawing.rect("tap", X1, Y1, X2, Y2)
    implant = "psdm" if kind == "p" else "nsdm"
    drawing.rect(implant, X1 - IMPLANT, Y1 - IMPLANT, X2 + IMPLANT, Y2 + IMPLANT)
    if kind == "n" and well:
        wx = max(WELL, half(840 - (X2 - X1) + 5))
        wy = max(WELL, half(840 - (Y2 - Y1) + 5))
        drawing.rect("nwell", X1 - wx, Y1 - wy, X2 + wx, Y2 + wy)
    horizontal = X2 - X1 >= Y2 - Y1
    ex, ey = (120, 60) if horizontal else (60, 120)
    drawing.cuts("licon", X1 + ex, Y1 + ey, X2 - ex, Y2 - ey)
    drawing.rect("li1", X1, Y1, X2, Y2)
    ex, ey = (60, 60)
    drawing.cuts("mcon", X1 + ex, Y1 + ey, X2 - ex, Y2 - ey)
    return Pin(net, "met1", drawing.rect("met1", X1, Y1, X2, Y2))


def tap_ring(drawing, inner, kind="p", net="VSS", width=0.29, well=True):
    """Tap ring just outside the box inner (um). Returns its four met1 sides
    (bottom, top, left, right)."""
    X1, Y1, X2, Y2 = nm(inner.left), nm(inner.bottom), nm(inner.right), nm(inner.top)
    T = nm(width)
    sides = [
        (X1 - T, Y1 - T, X2 + T, Y1),
        (X1 - T, Y2, X2 + T, Y2 + T),
        (X1 - T, Y1 + 200, X1, Y2 - 200),
        (X2, Y1 + 200, X2 + T, Y2 - 200),
    ]
    pins = [tap_strip(drawing, *(um(v) for v in side), kind=kind, net=net, well=well)
            for side in sides]
    # close the corners
    for layer in ("tap", "li1", "met1"):
        drawing.rect(layer, X1 - T, Y1, X1, Y2)
        drawing.rect(layer, X2, Y1, X2 + T, Y2)
    return pins


# shared finger rows

ROW_STRAP_GAP = 340     # diffusion to strap, room for the other side's endcaps


class FingerRow:
    """Columns (net, met1 box) and gate straps (net, side, met1 box) of a
    finger row."""

    def __init__(self):
        self.columns = []
        self.straps = []
        self.diff = None
        self.bbox = None
        self.strap_y = {}

    def column_boxes(self, net):
        return [box for name, box in self.columns if name == net]

    def strap_boxes(self, net, side=None):
        return [box for name, s, box in self.straps
                if name == net and (side is None or s == side)]


def finger_row(drawing, kind, w, l, x, y, columns, gates, well=True):
    """One diffusion holding the fingers of several devices, fingers along x.

    columns lists the net of each source/drain column (one more than the
    fingers); gates lists (net, side) for each finger, side "top" or "bottom".
    Consecutive fingers of one net on one side share a contacted poly strap
    with a met1 bar. A finger whose net is None is a dummy: its gate is
    contacted on its side and tied on li1 to the outer neighbouring column,
    whose net must equal the inner one so that LVS drops it. (x, y) is the
    lower-left corner of the diffusion.
    """
    W, L = nm(w), nm(l)
    X, Y = nm(x), nm(y)
    assert len(columns) == len(gates) + 1
    assert L >= 330, "heads and straps need poly at least 0.33 um long"
    row = FingerRow()
    pitch = L + SD
    length = SD + len(gates) * pitch

    diffusion(drawing, kind, X, Y, length, W, well)

    # source and drain columns
    ncontacts = max(1, (W - 80 - 170) // 340 + 1)
    span = (ncontacts - 1) * 340 + 170
    cy1 = Y + half(W - span)
    li_y1, li_y2 = cy1 - 80, cy1 + span + 80
    if li_y2 - li_y1 < 330:
        grow = half(330 - (li_y2 - li_y1) + 5)
        li_y1, li_y2 = li_y1 - grow, li_y2 + grow
    column_x = []
    for i, net in enumerate(columns):
        cx = X + i * pitch + GATE_TO_CONTACT
        column_x.append(cx)
        drawing.cuts("licon", cx, cy1, cx + 170, cy1 + span)
        drawing.rect("li1", cx, li_y1, cx + 170, li_y2)
        drawing.cuts("mcon", cx, li_y1, cx + 170, li_y2)
        box = drawing.rect("met1", cx - 30, li_y1 - 60, cx + 200, li_y2 + 60)
        row.columns.append((net, box))

    strap_y = {"top": (Y + W + ROW_STRAP_GAP, Y + W + ROW_STRAP_GAP + STRAP),
               "bottom": (Y - ROW_STRAP_GAP - STRAP, Y - ROW_STRAP_GAP)}
    row.strap_y = {side: (um(a), um(b)) for side, (a, b) in strap_y.items()}

    # gate poly, to the strap on its side and an endcap on the other
    for i, (net, side) in enumerate(gates):
        gx = X + SD + i * pitch
        y1 = strap_y["bottom"][0] if side == "bottom" else Y - ENDCAP
        y2 = strap_y["top"][1] if side == "top" else Y + W + ENDCAP
        drawing.rect("poly", gx, y1, gx + L, y2)

    # straps
    for side in ("top", "bottom"):
        sy1, sy2 = strap_y[side]
        fingers = [i for i, (net, s) in enumerate(gates) if s == side and net is not None]
        segments = []
        for i in fingers:
            if segments and gates[segments[-1][-1]][0] == gates[i][0]:
                segments[-1].append(i)
            else:
                segments.append([i])
        for segment in segments:
            net = gates[segment[0]][0]
            sx1 = X + SD + segment[0] * pitch
            sx2 = X + SD + segment[-1] * pitch + L
            drawing.rect("poly", sx1, sy1, sx2, sy2)
            drawing.cuts("licon", sx1 + 80, sy1 + 80, sx2 - 80, sy2 - 80)
            drawing.rect("li1", sx1, sy1 + 80, sx2, sy2 - 80)
            drawing.cuts("mcon", sx1 + 60, sy1 + 80, sx2 - 60, sy2 - 80)
            box = drawing.rect("met1", sx1, sy1 + 20, sx2, sy2 - 20)
            row.straps.append((net, side, box))
        if any(s == side for _, s in gates):
            drawing.rect("npc", X - 50, sy1 - 20, X + length + 50, sy2 + 20)

    # dummies tied to their outer column
    for i, (net, side) in enumerate(gates):
        if net is not None:
            continue
        outer = i if i < len(gates) / 2 else i + 1
        inner = i + 1 if outer == i else i
        assert columns[outer] == columns[inner], "a dummy must be shorted"
        gx = X + SD + i * pitch
        sy1, sy2 = strap_y[side]
        lx = gx + half(L - 170)
        drawing.rect("licon", lx, sy1 + 80, lx + 170, sy2 - 80)
        ox = column_x[outer]
        if side == "top":
            drawing.rect("li1", ox, li_y1, ox + 170, sy2 - 80)
        else:
            drawing.rect("li1", ox, sy1 + 80, ox + 170, li_y2)
        drawing.rect("li1", min(ox, lx - 80), sy1 + 80, max(ox + 170, lx + 250), sy2 - 80)

    row.diff = dbox(X, Y, X + length, Y + W)
    region = db.DBox(row.diff)
    region += dbox(X - IMPLANT, strap_y["bottom"][0] - 20, X + length + IMPLANT,
                   strap_y["top"][1] + 20)
    if kind == "p" and well:
        region += dbox(X - WELL, Y - WELL, X + length + WELL, Y + W + WELL)
    row.bbox = region
    return row


def via1(drawing, cx, cy, net=None, m1="v", m2="h"):
    """One via between met1 and met2 centred on (cx, cy) in um; each metal
    pad has its long side along the direction given ("h" or "v")."""
    X, Y = nm(cx), nm(cy)
    X, Y = X - X % 5, Y - Y % 5
    drawing.rect("via", X - 75, Y - 75, X + 75, Y + 75)
    pads = {"v": (130, 160), "h": (160, 130)}
    for metal, orient in (("met1", m1), ("met2", m2)):
        hx, hy = pads[orient]
        drawing.rect(metal, X - hx, Y - hy, X + hx, Y + hy)
    return Pin(net, "met2", dbox(X - 160, Y - 160, X + 160, Y + 160))


# shielded switch rows

SHIELD_PITCH = 680      # gate, column, shield and their spaces on li1


class ShieldedRow:
    """Bars and pads of a shielded switch, by name, as met1 (or li1) boxes."""

    def __init__(self):
        self.boxes = {}
        self.diff = None
        self.bbox = None
        self.li1_run = 0.0


def shielded_switch(drawing, kind, w, l, nf, x, y, outer, inner, outer_side="top",
                    pad_side="right", reach=0.5, shield_to=None, well=True):
    """Multi-finger switch with its source and drain columns on li1 and an
    li1 shield over every gate, fingers along x, (x, y) the lower-left
    corner of the diffusion.

    The outer columns (net outer, both ends) are collected on a met1 bar
    beyond the outer_side end of the fingers, where the gate strap also
    lies, and the inner columns beyond the other end. met1 covers each
    column only over the share reach of the fingers next to its own bar, so
    no met1 of one net runs beside met1 of the other. The shields run out
    past the inner bar on li1 to shield_to (a y in um) for the caller to tie.
    """
    L, W = nm(l), nm(w)
    X, Y = nm(x), nm(y)
    assert nf % 2 == 0 and L == 150
    sd = SHIELD_PITCH - L
    pitch = SHIELD_PITCH
    length = sd + nf * pitch
    top = outer_side == "top"
    sign = 1 if top else -1
    row = ShieldedRow()

    diffusion(drawing, kind, X, Y, length, W, well)

    # contacts along every column
    ncontacts = max(1, (W - 80 - 170) // 340 + 1)
    span = (ncontacts - 1) * 340 + 170
    cy1 = Y + half(W - span)
    li_y1, li_y2 = cy1 - 80, cy1 + span + 80

    # gate strap on the outer side, pad at one end
    if top:
        sy1, sy2 = Y + W + STRAP_GAP, Y + W + STRAP_GAP + STRAP
        ob1, ob2 = sy2 + 150, sy2 + 750
        ib1, ib2 = Y - 900, Y - 300
    else:
        sy1, sy2 = Y - STRAP_GAP - STRAP, Y - STRAP_GAP
        ob1, ob2 = sy1 - 750, sy1 - 150
        ib1, ib2 = Y + W + 300, Y + W + 900
    for i in range(nf):
        gx = X + sd + i * pitch
        if top:
            drawing.rect("poly", gx, Y - ENDCAP, gx + L, sy2)
        else:
            drawing.rect("poly", gx, sy1, gx + L, Y + W + ENDCAP)
    sx1, sx2 = X + sd, X + length - sd
    if pad_side == "right":
        sx2 = X + length + 480
        px = sx2 - 330
    else:
        sx1 = X - 480
        px = sx1
    drawing.rect("poly", sx1, sy1, sx2, sy2)
    drawing.rect("npc", px - 50, sy1 - 20, px + 380, sy2 + 20)
    drawing.rect("licon", px + 80, sy1 + 80, px + 250, sy2 - 80)
    drawing.rect("li1", px, sy1 + 80, px + 330, sy2 - 80)
    drawing.rect("mcon", px + 80, sy1 + 80, px + 250, sy2 - 80)
    row.boxes["pad"] = drawing.rect("met1", px, sy1 + 20, px + 330, sy2 - 20)

    # columns
    share = nm(reach * w)
    split_outer = Y + W - share if top else Y + share
    split_inner = Y + share if top else Y + W - share
    outer_x, inner_x = [], []
    for i in range(nf + 1):
        cx = X + i * pitch + half(sd - 170)
        drawing.cuts("licon", cx, cy1, cx + 170, cy1 + span)
        if i % 2 == 0:
            outer_x.append(cx)
            if top:
                drawing.rect("li1", cx, li_y1, cx + 170, Y + W + 100)
                drawing.rect("li1", cx - 140, Y + W + 100, cx + 310, ob2)
                m1 = (max(split_outer, li_y1), ob2)
            else:
                drawing.rect("li1", cx, Y - 100, cx + 170, li_y2)
                drawing.rect("li1", cx - 140, ob1, cx + 310, Y - 100)
                m1 = (ob1, min(split_outer, li_y2))
        else:
            inner_x.append(cx)
            if top:
                drawing.rect("li1", cx, ib1, cx + 170, li_y2)
                m1 = (ib1, min(split_inner, li_y2))
            else:
                drawing.rect("li1", cx, li_y1, cx + 170, ib2)
                m1 = (max(split_inner, li_y1), ib2)
        if m1[1] > m1[0]:
            drawing.cuts("mcon", cx, m1[0] + 60, cx + 170, m1[1] - 60)
            drawing.rect("met1", cx - 30, m1[0], cx + 200, m1[1])
    row.li1_run = um(li_y2 - li_y1 - share)

    # bars
    row.boxes["outer"] = drawing.rect("met1", outer_x[0] - 140, ob1, outer_x[-1] + 310, ob2)
    row.boxes["inner"] = drawing.rect("met1", inner_x[0] - 30, ib1, inner_x[-1] + 200, ib2)

    # shields over the gates, out past the inner bar
    end = nm(shield_to) if shield_to is not None else (ib1 - 200 if top else ib2 + 200)
    for i in range(nf):
        gx = X + sd + i * pitch + half(L - 170)
        if top:
            drawing.rect("li1", gx, end, gx + 170, li_y2)
        else:
            drawing.rect("li1", gx, li_y1, gx + 170, end)
    row.boxes["shields"] = dbox(X + sd + half(L - 170), min(end, li_y1),
                                X + length - sd - half(L - 170), max(end, li_y2))
    row.shield_x = [um(X + sd + i * pitch + half(L - 170)) for i in range(nf)]

    row.diff = dbox(X, Y, X + length, Y + W)
    region = db.DBox(row.diff)
    region += dbox(sx1, min(ob1, ib1, end), sx2, max(ob2, ib2, end))
    if kind == "p" and well:
        region += dbox(X - WELL, Y - WELL, X + length + WELL, Y + W + WELL)
    row.bbox = region
    return row
