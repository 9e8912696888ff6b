"""DDA and preamplifier layouts."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (finger_row, new_drawing, res_high_po, tap_ring,  # noqa: E402
                     tap_strip, via1, via_stack)

WIRE = 0.26


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def centre_x(rect):
    return (rect.left + rect.right) / 2


def centre_y(rect):
    return (rect.bottom + rect.top) / 2


class Block:
    """A block cell with its pin dict and a few wiring helpers (um)."""

    def __init__(self, layout, name):
        self.drawing = new_drawing(layout, name)
        self.pins = {}

    def rect(self, layer, x1, y1, x2, y2):
        return self.drawing.rect_um(layer, box(x1, y1, x2, y2))

    def hline(self, x1, x2, y, layer="met2", width=WIRE):
        return self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, x, y1, y2, layer="met1", width=WIRE):
        return self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def via(self, x, y, m1="v", m2="h"):
        return via1(self.drawing, x, y, m1=m1, m2=m2)

    def track(self, columns, y, end_x):
        """met2 track at y joining met1 columns, run on to end_x."""
        xs = [centre_x(c) for c in columns]
        for x in xs:
            self.via(x, y)
        self.hline(min(xs + [end_x]) - 0.16, max(xs + [end_x]) + 0.16, y)

    def trunk(self, x, ys):
        """Vertical met1 at x with a via at every y in ys."""
        for y in ys:
            self.via(x, y)
        self.vline(x, min(ys) - 0.16, max(ys) + 0.16)

    def pin(self, net, x1, y1, x2, y2):
        rect = self.rect("met2", x1, y1, x2, y2)
        self.pins.setdefault(net, []).append(rect)
        return rect

    def finish(self, labels):
        cell = self.drawing.cell
        corner = cell.dbbox().p1
        shift = db.DTrans(-corner.x, -corner.y)
        cell.transform(shift)
        self.pins = {net: [rect.transformed(shift) for rect in rects]
                     for net, rects in self.pins.items()}
        if labels:
            for net, rects in self.pins.items():
                self.drawing.label(net, rects[0], "met2")
        return self.drawing.cell, self.pins


def supply_rail(block, x1, x2, y1, y2, net, count=3):
    """met1 and met2 rail joined by vias, with count pin boxes along it."""
    via_stack(block.drawing, box(x1, y1, x2, y2), "met1", "met2", net)
    side = y2 - y1
    step = (x2 - x1 - side) / (count - 1)
    for k in range(count):
        block.pin(net, x1 + k * step, y1, x1 + k * step + side, y2)


def gate_straps(b, row, first, second):
    """Two (net, x) gate straps of a finger row out to their trunks at x, on
    met2 at the first strap's height, which is returned."""
    y = centre_y(row.strap_boxes(first[0])[0])
    for net, x in (first, second):
        strap = row.strap_boxes(net)[0]
        b.via(centre_x(strap), y, m1="h")
        b.hline(min(x, centre_x(strap)) - 0.16, max(x, centre_x(strap)) + 0.16, y)
    return y


# preamplifier

def draw_preamp(layout, labels=True):
    b = Block(layout, "preamp")
    core = (2.75, 14.1)
    width, height = core[1] + 2.29, 32.2
    xc = (core[0] + core[1]) / 2
    left = {"XP": 2.25, "OUTP": 1.75, "NBIAS": 1.25}
    right = {"XN": core[1] + 0.5, "OUTN": core[1] + 1.0, "SF": core[1] + 1.5}
    pad_left, pad_right = (0.45, 1.05), (core[1] + 1.2, core[1] + 1.8)

    # tails at both sides of the pairs, XTF below them
    y_t = 1.3
    tail1 = finger_row(b.drawing, "n", 10.0, 0.5, core[0], y_t, ["VSS", "S1", "VSS"],
                       [("NBIAS", "top")] * 2)
    tail2 = finger_row(b.drawing, "n", 10.0, 0.5, core[1] - 1.87, y_t, ["VSS", "S2", "VSS"],
                       [("NBIAS", "top")] * 2)
    tail_f = finger_row(b.drawing, "n", 1.8, 0.5, xc - 0.935, y_t, ["VSS", "SF", "VSS"],
                        [("NBIAS", "top")] * 2)

    # input pair, A B B A with a dummy at each end; the drains sit at the
    # diffusion ends so that XP and XN see the same junctions
    y_a = 4.9
    pair1 = [finger_row(b.drawing, "n", 3.0, 0.5, xc - 3.205 + k * 2.27, y_a, columns, gates)
             for k, (columns, gates) in enumerate((
                 (["S1", "S1", "XN"], [(None, "bottom"), ("INP", "top")]),
                 (["XP", "S1", "XP"], [("INN", "bottom")] * 2),
                 (["XN", "S1", "S1"], [("INP", "top"), (None, "bottom")])))]

    # one implant across the gaps, which are below the implant spacing
    b.rect("nsdm", tail1.diff.right, y_a - 0.125, tail2.diff.left, y_a + 3.125)

    # second stage and feedback pairs, mirrored about xc
    y_b = 9.3
    pair2 = finger_row(b.drawing, "n", 3.0, 0.35, xc - 0.785, y_b, ["OUTN", "S2", "OUTP"],
                       [("XP", "top"), ("XN", "top")])
    y_f = 13.95
    pairf = finger_row(b.drawing, "n", 1.0, 0.5, xc - 0.935, y_f,
                       ["XP", "SF", "XN"], [("OUTP", "top"), ("OUTN", "top")])

    # load resistors with a dummy strip at each end
    y_r = 16.6
    strips = res_high_po(b.drawing, 0.69, 10.52, xc - 3.57, y_r,
                         nets=(("VDD", "VDD"), ("XP", "VDD"), ("OUTP", "VDD"),
                               ("OUTN", "VDD"), ("XN", "VDD"), ("VDD", "VDD")))
    for dummy in (strips[0], strips[-1]):
        b.rect("met1", dummy.pins[0].box.left, dummy.pins[0].box.bottom,
               dummy.pins[1].box.right, dummy.pins[1].box.top)
    heads = {pin.net: pin.box for strip in strips[1:-1] for pin in strip.pins[:1]}

    # supplies
    tap_ring(b.drawing, box(0.29, 0.29, width - 0.29, height - 0.29))
    supply_rail(b, 0.0, width, 0.0, 0.8, "VSS")
    for row in (tail1, tail2, tail_f):
        for net, col in row.columns:
            if net == "VSS":
                b.rect("met1", col.left, 0.5, col.right, col.bottom + 0.1)
    # VDD pins at both ends of a rail that runs on to the left, clear of the
    # trim DAC's CAL and CALB drops in the comparator
    rail_right = strips[-1].pins[1].box.right
    via_stack(b.drawing, box(3.75, 29.6, rail_right, 30.6), "met1", "met2", "VDD")
    for x in (3.75, (3.75 + rail_right - 1.0) / 2, rail_right - 1.0):
        b.pin("VDD", x, 29.6, x + 1.0, 30.6)

    # NBIAS: tail straps on met2 across the second stage, XTF to the trunk
    strap1 = tail1.strap_boxes("NBIAS")[0]
    strap2 = tail2.strap_boxes("NBIAS")[0]
    strap_f = tail_f.strap_boxes("NBIAS")[0]
    y_nb, y_nbf, y_nb_pin = centre_y(strap1), centre_y(strap_f), 6.805
    b.via(centre_x(strap1), y_nb, m1="h")
    b.via(centre_x(strap2), y_nb, m1="h")
    b.hline(left["NBIAS"] - 0.16, centre_x(strap2) + 0.16, y_nb)
    b.track([strap_f], y_nbf, left["NBIAS"])
    b.trunk(left["NBIAS"], [y_nbf, y_nb_pin, y_nb])
    b.hline(pad_left[0], left["NBIAS"], y_nb_pin)
    b.pin("NBIAS", pad_left[0], y_nb_pin - 0.3, pad_left[1], y_nb_pin + 0.3)

    # tail and input pair nets
    s1 = tail1.column_boxes("S1") + [c for row in pair1 for c in row.column_boxes("S1")]
    a_xn, a_s1, a_xp = y_a + 0.5, y_a + 1.5, y_a + 2.5
    b.track(s1, a_s1, centre_x(s1[0]))
    b.track([c for row in pair1 for c in row.column_boxes("XN")], a_xn, right["XN"])
    b.track([c for row in pair1 for c in row.column_boxes("XP")], a_xp, left["XP"])
    b.track(tail_f.column_boxes("SF"), y_t + 0.9, right["SF"])
    inp = [row.strap_boxes("INP", "top")[0] for row in (pair1[0], pair1[2])]
    b.rect("met1", inp[0].left, inp[0].bottom, inp[1].right, inp[0].top)
    y_inp = centre_y(inp[0])
    b.via(inp[0].left + 0.2, y_inp, m1="h")
    b.hline(pad_left[0], inp[0].left + 0.36, y_inp)
    b.pin("INP", pad_left[0], y_inp - 0.3, pad_left[1], y_inp + 0.3)
    inn = pair1[1].strap_boxes("INN", "bottom")[0]
    y_inn = centre_y(inn)
    b.via(inn.right - 0.2, y_inn, m1="h")
    b.hline(inn.right - 0.36, pad_right[1], y_inn)
    b.pin("INN", pad_right[0], y_inn - 0.3, pad_right[1], y_inn + 0.3)

    # second stage nets, S2 between the outputs
    b_outp, b_s2, b_outn = y_b + 0.4, y_b + 1.05, y_b + 1.7
    b.track(pair2.column_boxes("S2") + tail2.column_boxes("S2"), b_s2, xc)
    b.track(pair2.column_boxes("OUTP"), b_outp, left["OUTP"])
    b.track(pair2.column_boxes("OUTN"), b_outn, right["OUTN"])
    y_g2 = gate_straps(b, pair2, ("XP", left["XP"]), ("XN", right["XN"]))

    # feedback pair nets
    f_x, f_sf = y_f + 0.2, y_f + 0.7
    b.track(pairf.column_boxes("XP"), f_x, left["XP"])
    b.track(pairf.column_boxes("XN"), f_x, right["XN"])
    b.track(pairf.column_boxes("SF"), f_sf, right["SF"])
    y_gf = gate_straps(b, pairf, ("OUTP", left["OUTP"]), ("OUTN", right["OUTN"]))

    # resistor heads
    r_x, r_out = 17.1, 17.8
    for net, y, x in (("XP", r_x, left["XP"]), ("OUTP", r_out, left["OUTP"]),
                      ("XN", r_x, right["XN"]), ("OUTN", r_out, right["OUTN"])):
        b.track([heads[net]], y, x)

    # trunks
    y_out_pin = 16.2
    b.trunk(left["XP"], [a_xp, y_g2, f_x, r_x])
    b.trunk(right["XN"], [a_xn, y_g2, f_x, r_x])
    b.trunk(left["OUTP"], [b_outp, y_gf, y_out_pin, r_out])
    b.trunk(right["OUTN"], [b_outn, y_gf, y_out_pin, r_out])
    b.trunk(right["SF"], [y_t + 0.9, f_sf])
    for net, x in (("OUTP", left["OUTP"]), ("OUTN", right["OUTN"])):
        b.pin(net, x - 0.3, y_out_pin - 0.3, x + 0.3, y_out_pin + 0.3)

    return b.finish(labels)


def res_array_across(block, name, w, l, nets, x, y):
    """res_high_po strips in a cell of their own, turned to run along x with
    the first strip on top and each strip's first net at its left end; (x, y)
    is the lower-left corner of the RPM. A strip with nets (None, None) is a
    dummy, shorted on met1. Returns (left head, right head, body) a strip."""
    layout = block.drawing.layout
    sub = new_drawing(layout, name)
    strips = res_high_po(sub, w, l, 0.0, 0.0, nets=[(a or "DUMMY", b or "DUMMY") for a, b in nets])
    for strip, (a, b) in zip(strips, nets):
        if a is None:
            sub.rect_um("met1", box(strip.pins[0].box.left, strip.pins[0].box.bottom,
                                    strip.pins[1].box.right, strip.pins[1].box.top))
    turn = db.DTrans(db.DTrans.R270, db.DVector(0, 0))
    extent = sub.cell.dbbox().transformed(turn)
    place = db.DTrans(db.DTrans.R270, db.DVector(x - extent.left, y - extent.bottom))
    block.drawing.cell.insert(db.DCellInstArray(sub.cell.cell_index(), place))
    return [(strip.pins[0].box.transformed(place), strip.pins[1].box.transformed(place),
             strip.bbox.transformed(place)) for strip in strips]


# differential-difference stage

def draw_dda(layout, labels=True):
    b = Block(layout, "dda")
    cl = 2.75
    width, height = cl + 28.4 + 1.1, 46.85
    left = {"OUTP": 2.25, "SA1": 1.75, "OUTN": 1.25, "SB1": 0.75}
    right = {"SA2": cl + 25.8, "SB2": cl + 26.3}
    pad_left, pad_right = (0.45, 1.05), (cl + 27.2, cl + 27.8)

    # tails, T1 T2 T3 T4 T4 T3 T2 T1: pairs of one finger each on a shared
    # source, with a dummy on the drain at both ends of a diffusion
    y_t = 1.3
    tails = []
    for k, (first, second) in enumerate((("SA1", "SA2"), ("SB1", "SB2"),
                                         ("SB2", "SB1"), ("SA2", "SA1"))):
        tails.append(finger_row(b.drawing, "n", 9.5, 1.0, cl + k * 6.05, y_t,
                                [first, first, "VSS", second, second],
                                [(None, "bottom"), ("NREF", "top"), ("NREF", "top"),
                                 (None, "bottom")]))

    # input quad, chains of M1/M4 (A) and M2/M3 (B) in the order A B B A with
    # the second A and B mirrored, so every device has its centroid in the middle
    y_r = 12.8
    chain_a = (["SA1", "SA1", "OUTN", "SB2", "SB2"],
               [(None, "bottom"), ("INP", "top"), ("REFN", "bottom"), (None, "bottom")])
    chain_b = (["SA2", "SA2", "OUTP", "SB1", "SB1"],
               [(None, "bottom"), ("REFP", "top"), ("INN", "bottom"), (None, "bottom")])

    def mirrored(chain):
        return chain[0][::-1], chain[1][::-1]

    x_r = cl + 0.495
    chains = [finger_row(b.drawing, "n", 6.0, 0.5, x_r + k * 4.05, y_r, *spec)
              for k, spec in enumerate((chain_a, chain_b, mirrored(chain_b), mirrored(chain_a)))]

    for rows, y, w in ((tails, y_t, 9.5), (chains, y_r, 6.0)):
        b.rect("nsdm", rows[0].diff.left, y - 0.125, rows[-1].diff.right, y + w + 0.125)

    # substrate tap above the quad, tied to the ring on li1 under the trunks
    y_tap = y_r + 7.4
    tap_strip(b.drawing, cl - 0.2, y_tap, cl + 25.3, y_tap + 0.29)
    b.rect("li1", 0.29, y_tap, cl, y_tap + 0.29)

    # degeneration and load resistors, dummy strips at both ends
    lift = 8.05
    rs = res_array_across(b, "dda_rs", 2.0, 21.0,
                          [(None, None), ("SA1", "SA2"), ("SB1", "SB2"), (None, None)], cl, 13.1 + lift)
    rd = res_array_across(b, "dda_rd", 2.85, 24.0,
                          [(None, None), ("OUTP", "VDD"), ("OUTN", "VDD"), (None, None)], cl, 24.2 + lift)

    # supplies
    tap_ring(b.drawing, box(0.29, 0.29, width - 0.29, height - 0.29))
    supply_rail(b, 0.0, width, 0.0, 0.8, "VSS")
    for row in tails:
        for net, col in row.columns:
            if net == "VSS":
                b.rect("met1", col.left, 0.5, col.right, col.bottom + 0.1)
    vdd = box(rd[0][1].left, rd[-1][1].bottom, rd[0][1].right, rd[0][1].top)
    via_stack(b.drawing, vdd, "met1", "met2", "VDD")
    for k in range(3):
        y = vdd.bottom + k * (vdd.height() - vdd.width()) / 2
        b.pin("VDD", vdd.left, y, vdd.right, y + vdd.width())
    tie = cl + 12.7
    b.vline(tie, centre_y(rs[-1][2]), centre_y(rd[-1][2]), width=0.5)

    # tail nets
    t_y = {"SA1": y_t + 1.5, "SB1": y_t + 3.5, "SA2": y_t + 5.5, "SB2": y_t + 7.5}
    for net, y in t_y.items():
        columns = [c for row in tails for c in row.column_boxes(net)]
        b.track(columns, y, left.get(net, right.get(net)))
    straps = [row.strap_boxes("NREF")[0] for row in tails]
    b.rect("met1", straps[0].left, straps[0].bottom, straps[-1].right, straps[0].top)
    y_nref = centre_y(straps[0])
    b.via(straps[0].left + 0.2, y_nref, m1="h")
    b.hline(pad_left[0], straps[0].left + 0.36, y_nref)
    b.pin("NREF", pad_left[0], y_nref - 0.3, pad_left[1], y_nref + 0.3)

    # quad nets, the outputs at opposite edges of the chains
    r_y = {"OUTN": y_r + 0.5, "SA1": y_r + 1.5, "SB1": y_r + 2.5, "SA2": y_r + 3.5,
           "SB2": y_r + 4.5, "OUTP": y_r + 5.5}
    for net, y in r_y.items():
        boxes = [c for chain in chains for c in chain.column_boxes(net)]
        b.track(boxes, y, left.get(net, right.get(net)))

    # gates: one net of each side joined on its strap line, the other a step out
    def gate_line(net, side, step, end):
        bars = [bar for chain in chains for bar in chain.strap_boxes(net, side)]
        y = centre_y(bars[0]) + step
        for bar in bars:
            x = centre_x(bar)
            if step:
                edge = bar.top if step > 0 else bar.bottom
                b.vline(x, edge - 0.1 * (1 if step > 0 else -1), y + 0.16 * (1 if step > 0 else -1))
                b.via(x, y)
            else:
                b.via(x, y, m1="h")
        xs = [centre_x(bar) for bar in bars] + list(end)
        b.hline(min(xs) - 0.16, max(xs) + 0.16, y)
        b.pin(net, end[0], y - 0.3, end[1], y + 0.3)

    gate_line("INP", "top", 0.0, pad_left)
    gate_line("REFP", "top", 0.45, pad_right)
    gate_line("REFN", "bottom", 0.0, pad_left)
    gate_line("INN", "bottom", -0.45, (cl + 26.1, cl + 26.7))

    # resistor heads
    heads = {"SA1": rs[1][0], "SA2": rs[1][1], "SB1": rs[2][0], "SB2": rs[2][1],
             "OUTP": rd[1][0], "OUTN": rd[2][0]}
    head_y = {net: centre_y(rect) for net, rect in heads.items()}
    for net, rect in heads.items():
        b.track([rect], head_y[net], left.get(net, right.get(net)))

    # trunks and output pins, OUTN's pin on its track beside the SA1 trunk
    for net in ("SA1", "SB1", "SA2", "SB2"):
        x = left.get(net, right.get(net))
        b.trunk(x, [t_y[net], r_y[net], head_y[net]])
    out_pin = {"OUTP": (2.25, 23.7), "OUTN": (1.75, r_y["OUTN"])}
    for net in ("OUTP", "OUTN"):
        x, y = out_pin[net]
        b.trunk(left[net], [r_y[net], y, head_y[net]])
        b.hline(min(x, left[net]) - 0.16, max(x, left[net]), y)
        b.pin(net, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    return b.finish(labels)

