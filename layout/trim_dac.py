"""Trim DAC layout: common-centroid unit array, its unit bias and the steering switches."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (RES_HEAD, column, diff_length, finger_row, mosfet, new_drawing,  # noqa: E402
                     res_high_po, tap_ring, tap_strip, via_stack)

# unit current source, as in the schematic's XU0 to XU4, XUC and XBD0 to XBD5
UNIT_W = 1.5
UNIT_L = 5.4
UNIT_FINGERS = 1
UNIT_GATE = "NUNIT"

# unit bias
MIRROR_W, MIRROR_L, MIRROR_FINGERS = 16.0, 2.0, 4      # XBP1 and XBP2
SINK_W, SINK_L = 3.0, 4.0                              # XBN
FEED_W, FEED_L = 1.0, 1.0                              # XBF
RES_W = 1.0
FEED_STRIPS, FEED_STRIP_L = 20, 21.0                   # XRF, 420 um in all
SHIFT_L = 18.0                                         # XRS
RES_GAP = 0.6
# The NREF pin sits this far left of XBN's gate, where the comparator's met4
# drop from it clears the drops of the preamplifiers and the latch.
NREF_REACH = 11.4

# Units by row (bottom up) and column; digits are bits, C the centring unit.
# Every bit's units pair off point-symmetrically about the array centre, and
# B0 and C sit on the two cells next to it.
ARRANGEMENT = [
    "43434342",
    "34240414",
    "414C4243",
    "24343434",
]
# The six bias diodes (B) get a row of their own just inside the bottom
# dummies, so they see the same surroundings as the units they mirror into.
BIAS_ROW = "-BBBBBB-"
DRAIN = {str(bit): f"D{bit}" for bit in range(5)}
DRAIN["C"] = "DCENTRE"

UNIT_GAP = 0.4
TRACK, TRACK_PITCH = 0.3, 0.5
VERTICAL_PITCH = 0.6


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def via_at(drawing, x, y, width=0.26, height=0.32):
    return via_stack(drawing, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2),
                     "met1", "met2")


def add_pin(pins, net, rect):
    pins.setdefault(net, []).append(rect)


def cell_nets(code):
    """(source, drain, gate) of an array cell: a unit, a bias diode or a dummy."""
    if code == "B":
        return "SHIFT", UNIT_GATE, UNIT_GATE
    if code in DRAIN:
        return "VSS", DRAIN[code], UNIT_GATE
    return "VSS", "VSS", "VSS"


def drain_nets(row):
    return sorted({DRAIN[c] for c in row if c in DRAIN}) if row else []


def runs(values):
    """(start, end) of each run of equal neighbours."""
    start = 0
    for end in range(1, len(values) + 1):
        if end == len(values) or values[end] != values[start]:
            yield start, end
            start = end


def draw_bias(drawing, pins, left, rail_y, line_y):
    """Unit bias to the right of the switch column: XRF and XRS along the
    bottom, XBF and the mirror above them under the VDD rail, XBN at the
    right end. SHIFT (met2) and NUNIT (met1) come down a channel along the
    left side to the lines under the array at line_y. Returns the block's
    right edge and the x of the two channel lines."""
    head = RES_HEAD / 1000
    strip_length = 2 * head + FEED_STRIP_L
    y_res = 1.2
    shift_x = left + 0.6
    unit_x = left + 1.4
    res_x = left + 2.6

    # XRF in series strips, XRS beside them, a dummy at each end
    pitch = RES_W + RES_GAP
    ends = ["FEED"] + [f"XRF{k}" for k in range(1, FEED_STRIPS)] + ["SHIFT"]
    nets = [("VSS", "VSS")]
    for k in range(FEED_STRIPS):
        nets.append((ends[k + 1], ends[k]) if k % 2 == 0 else (ends[k], ends[k + 1]))
    feed = res_high_po(drawing, RES_W, FEED_STRIP_L, res_x, y_res, nets=nets, gap=RES_GAP)
    shift = res_high_po(drawing, RES_W, SHIFT_L, res_x + (FEED_STRIPS + 1) * pitch,
                        y_res + FEED_STRIP_L - SHIFT_L, nets=[("VSS", "SHIFT"), ("VSS", "VSS")],
                        gap=RES_GAP)
    res_right = res_x + (FEED_STRIPS + 2) * pitch + RES_W
    for layer, margin in (("rpm", 0.2), ("psdm", 0.11), ("npc", 0.095)):
        drawing.rect_um(layer, box(res_x - margin, y_res - margin, res_right + margin,
                                   y_res + strip_length + margin))
    # An even count of XRF strips leaves SHIFT on a top head, beside XRS's.
    assert FEED_STRIPS % 2 == 0
    strips = feed[1:] + shift[:1]
    for k, (a, b) in enumerate(zip(strips, strips[1:])):
        end = k % 2
        lower, upper = a.pins[end].box, b.pins[end].box
        drawing.rect_um("met1", box(lower.left, lower.bottom, upper.right, lower.top))
    for dummy in (feed[0], shift[-1]):
        bottom, head_top = dummy.pins[0].box, dummy.pins[1].box
        drawing.rect_um("met1", box(bottom.left, 0.0, head_top.right, head_top.top))
    bottom = shift[0].pins[0].box
    drawing.rect_um("met1", box(bottom.left, 0.0, bottom.right, bottom.top))

    # SHIFT along the top heads and down the channel
    head_y = y_res + strip_length - head / 2
    joint = strips[-1].pins[1].box
    via = via_at(drawing, (feed[-1].pins[1].box.left + joint.right) / 2, head_y).box
    drawing.rect_um("met2", box(shift_x - 0.15, head_y - 0.15, via.right, head_y + 0.15))
    drawing.rect_um("met2", box(shift_x - 0.15, line_y["SHIFT"] - 0.15, shift_x + 0.15, head_y + 0.15))

    # XBF over the FEED head, drain and gate up to the rail
    mirror_y = rail_y - 5.0
    feed_head = feed[1].pins[1].box
    feeder = mosfet(drawing, "n", FEED_W, FEED_L, 1, feed_head.left + 0.1, mirror_y,
                    ("FEED", "VDD", "VDD"), gate_pads="right", bars="")
    source = column(feeder, "FEED")
    drawing.rect_um("met1", box(source.left, feed_head.center().y, source.right, source.top))
    drain = column(feeder, "VDD")
    drawing.rect_um("met1", box(drain.left, drain.bottom, drain.right, rail_y))
    feed_pad = feeder["GPAD"][0].box
    drawing.rect_um("met1", box(feed_pad.left, feed_pad.bottom, feed_pad.right, rail_y))

    # XBF is too far from the bottom tap for LU.2, so it gets a substrate
    # tap of its own on the end dummy's VSS strip
    dummy = feed[0].pins[1].box
    tap_x = dummy.center().x
    tap = tap_strip(drawing, tap_x - 0.145, mirror_y, tap_x + 0.145, mirror_y + 1.5, "p", "VSS").box
    drawing.rect_um("met1", box(tap.left, dummy.top - 0.3, tap.right, tap.bottom))

    # mirror: A A B B B B A A between dummies, sources shared, gates strapped below
    x_m = feed_pad.right + 1.6
    order = "A" * (MIRROR_FINGERS // 2) + "B" * MIRROR_FINGERS + "A" * (MIRROR_FINGERS // 2)
    drains = {"A": "PGATE", "B": UNIT_GATE}
    columns = ["VDD", "VDD"]
    for pair in range(0, len(order), 2):
        columns += [drains[order[pair]], "VDD"]
    columns.append("VDD")
    gates = [(None, "top")] + [("PGATE", "bottom")] * len(order) + [(None, "top")]
    mirror = finger_row(drawing, "p", MIRROR_W / MIRROR_FINGERS, MIRROR_L, x_m, mirror_y, columns, gates)
    diff = mirror.diff
    drawing.rect_um("nwell", box(diff.left - 0.6, diff.bottom - 0.4, diff.right + 0.6, rail_y + 0.7))
    strap = mirror.strap_boxes("PGATE")[0]
    unit_y = mirror_y + MIRROR_W / MIRROR_FINGERS / 2
    unit_vias = []
    for net, col in mirror.columns:
        if net == "VDD":
            drawing.rect_um("met1", box(col.left, col.top, col.right, rail_y))
        elif net == "PGATE":
            drawing.rect_um("met1", box(col.left, strap.bottom, col.right, col.bottom))
        else:
            unit_vias.append(via_at(drawing, col.center().x, unit_y).box)

    # NUNIT over to the channel, down it on met1
    drawing.rect_um("met2", box(unit_x - 0.15, unit_y - 0.15, unit_vias[-1].right, unit_y + 0.15))
    via_at(drawing, unit_x, unit_y)
    via_at(drawing, unit_x, line_y["NUNIT"])
    drawing.rect_um("met1", box(unit_x - 0.15, line_y["NUNIT"] - 0.16, unit_x + 0.15, unit_y + 0.16))

    # XBN beside the resistors, its gate on the NREF pin
    sink = mosfet(drawing, "n", SINK_W, SINK_L, 1, res_right + 2.2, 1.6, ("VSS", "PGATE", "NREF"),
                  gate_pads="left", bars="")
    right = sink.diff.right + 0.6
    tap_strip(drawing, res_right + 1.0, 0.41, right - 0.2, 0.7, "p", "VSS")
    source = column(sink, "VSS")
    drawing.rect_um("met1", box(source.left, 0.0, source.right, source.bottom))
    sink_drain = column(sink, "PGATE")
    x_pg = sink_drain.center().x
    via_at(drawing, x_pg, 3.1)
    strap_via = via_at(drawing, strap.right - 0.2, strap.center().y).box
    drawing.rect_um("met2", box(x_pg - 0.15, 2.95, x_pg + 0.15, strap.center().y + 0.15))
    drawing.rect_um("met2", box(strap_via.left, strap.center().y - 0.15, x_pg + 0.15,
                                strap.center().y + 0.15))
    pad = sink["GPAD"][0].box
    px, py = pad.center().x, pad.center().y
    pad_via = via_at(drawing, px, py).box
    drawing.rect_um("met2", box(px - NREF_REACH, py - 0.15, pad_via.right, py + 0.15))
    rect = box(px - NREF_REACH - 0.3, py - 0.3, px - NREF_REACH + 0.3, py + 0.3)
    drawing.rect_um("met2", rect)
    add_pin(pins, "NREF", rect)

    return right, {"SHIFT": shift_x, "NUNIT": unit_x}


def draw_trim_dac(layout, labels=True):
    drawing = new_drawing(layout, "trim_dac")
    pins = {}
    unit_length = diff_length(UNIT_L, UNIT_FINGERS)
    unit_pitch = unit_length + UNIT_GAP
    columns = len(ARRANGEMENT[0]) + 2
    x0 = 1.5
    array_right = x0 + (columns - 1) * unit_pitch + unit_length
    strap_top = UNIT_W / UNIT_FINGERS + 0.5
    pad_x = x0 - 0.315

    verticals = {net: array_right + 0.9 + k * VERTICAL_PITCH
                 for k, net in enumerate(["D0", "D1", "D2", "D3", "D4", "DCENTRE"])}
    ring_right = array_right + 0.9 + len(verticals) * VERTICAL_PITCH + 0.3
    ring_outer = ring_right + 0.29
    sp = ring_outer + 1.2
    sn = sp + 2.0
    inv_n = sn + 2.0
    inv_p = inv_n + 2.2
    width = inv_p + 1.9

    # SHIFT rises to the diodes near the row's right end
    shift_x = x0 + (BIAS_ROW.rindex("B") + 1) * unit_pitch + unit_length - 1.0

    # rows bottom up: dummy row, bias diodes, unit rows, dummy row
    rows = [None, "-" + BIAS_ROW + "-"] + ["-" + row + "-" for row in ARRANGEMENT] + [None]
    row_y = []
    y = 1.5
    for row in rows:
        row_y.append(y)
        y += max(3.2, strap_top + 1.1 + TRACK_PITCH * len(drain_nets(row)))
    top_row = row_y[-1]

    vertical_vias = {net: [] for net in verticals}
    gate_pads = []
    shift_bar = None

    # unit array
    for r, (row, yr) in enumerate(zip(rows, row_y)):
        codes = row or "-" * columns
        nets = drain_nets(row)
        track_y = {net: yr + strap_top + 0.3 + TRACK_PITCH * i for i, net in enumerate(nets)}
        track_x = {net: [] for net in nets}
        strap_y = yr + UNIT_W / UNIT_FINGERS + 0.17
        units = []
        for c, code in enumerate(codes):
            x = x0 + c * unit_pitch
            source, drain, gate = cell_nets(code)
            pads = None
            if c == 0:
                pads = "left"
            elif c == columns - 1 and row:
                pads = "right"
            unit = mosfet(drawing, "n", UNIT_W / UNIT_FINGERS, UNIT_L, UNIT_FINGERS, x, yr,
                          (source, drain, gate), gate_pads=pads, bars="S")
            units.append(unit)
            for pad in unit["GPAD"]:
                rect = pad.box
                drawing.rect_um("met1", box(rect.left, yr - 0.35, rect.right, rect.top))
            for role, rect in unit.columns:
                if role != "D":
                    continue
                if drain == "VSS":
                    drawing.rect_um("met1", box(rect.left, yr - 0.35, rect.right, rect.top))
                elif drain == UNIT_GATE:
                    drawing.rect_um("met1", box(rect.left, rect.bottom, rect.right, strap_y + 0.31))
                    drawing.rect_um("mcon", box(rect.left + 0.03, strap_y + 0.08, rect.left + 0.2,
                                                strap_y + 0.25))
                else:
                    ty = track_y[drain]
                    drawing.rect_um("met1", box(rect.left, rect.bottom, rect.right, ty + TRACK))
                    track_x[drain].append(via_at(drawing, rect.center().x, ty + TRACK / 2).box)

        # gate straps, one a run of equal gates; a lone end dummy keeps its own
        gates = [cell_nets(code)[2] for code in codes]
        for start, end in runs(gates):
            if end - start < 2:
                continue
            first, last = units[start], units[end - 1]
            left = first.diff.left + 0.29 if row else x0 - 0.48
            right = last.diff.right - 0.29
            if "B" in codes[start:end]:
                right = last.diff.right + 0.05
            drawing.rect_um("poly", box(left, strap_y, right, strap_y + 0.33))
            drawing.rect_um("li1", box(left, strap_y + 0.08, right, strap_y + 0.25))
            drawing.rect_um("npc", box(left - 0.05, strap_y - 0.02, right + 0.05, strap_y + 0.35))
            if gates[start] == UNIT_GATE:
                px = first.diff.left + 0.40
                drawing.rect_um("mcon", box(px + 0.08, strap_y + 0.08, px + 0.25, strap_y + 0.25))
                drawing.rect_um("met1", box(px, strap_y + 0.02, px + 0.33, strap_y + 0.31))
                gate_pads.append(via_at(drawing, px + 0.165, strap_y + 0.165).box)
        drawing.rect_um("nsdm", box(x0 - 0.125, yr - 0.125, array_right + 0.125,
                                    yr + UNIT_W / UNIT_FINGERS + 0.125))

        # source bars, into the ring where they carry VSS
        sources = [cell_nets(code)[0] for code in codes]
        for start, end in runs(sources):
            left = 0.21 if start == 0 else units[start].diff.left + 0.03
            right = array_right + 0.48 if end == columns else units[end - 1].diff.right - 0.03
            bar = drawing.rect_um("met1", box(left, yr - 0.7, right, yr - 0.3))
            if sources[start] == "SHIFT":
                shift_bar = bar
        if r > 0 and "SHIFT" not in sources:
            tap_strip(drawing, 0.8, yr - 0.65, array_right, yr - 0.36, "p", "VSS")
            drawing.rect_um("psdm", box(0.5, yr - 0.775, 0.8, yr - 0.235))

        # drain tracks out to the verticals
        for net in nets:
            ty = track_y[net]
            vx = verticals[net]
            via = via_at(drawing, vx + TRACK / 2, ty + TRACK / 2).box
            vertical_vias[net].append(via)
            left = min(b.left for b in track_x[net])
            drawing.rect_um("met2", box(left, ty, via.right, ty + TRACK))

    # gate line and diode sources, out to the bias along the bottom dummy row
    lines = {UNIT_GATE: row_y[0] + 0.55, "SHIFT": row_y[0] + 1.45}
    for pad in gate_pads:
        drawing.rect_um("met2", box(pad_x - 0.15, pad.bottom, pad.right, pad.top))
    drawing.rect_um("met2", box(pad_x - 0.15, lines[UNIT_GATE] - 0.15, pad_x + 0.15, gate_pads[-1].top))
    bar_y = shift_bar.center().y
    via_at(drawing, shift_x, bar_y)
    drawing.rect_um("met2", box(shift_x - 0.15, lines["SHIFT"] - 0.15, shift_x + 0.15, bar_y + 0.16))

    # guard ring
    ring = tap_ring(drawing, box(0.5, row_y[0] - 0.7, ring_right, top_row + strap_top + 0.4), "p", "VSS")

    # switches: one slot a row from the diode row up, centring unit first, then bits 0 to 4
    slot_nets = ["DCENTRE", "D0", "D1", "D2", "D3", "D4"]
    slot_y = row_y[-len(slot_nets):]
    outp_cols, outn_cols, vss_cols, vdd_cols = [], [], [], []
    for slot, (net, yr) in enumerate(zip(slot_nets, slot_y)):
        exit_y = yr - 0.55
        t_b = yr + 1.5
        t_bb = yr + 2.1
        vx = verticals[net]
        vertical_vias[net].append(via_at(drawing, vx + TRACK / 2, exit_y + TRACK / 2).box)
        if net == "DCENTRE":
            left = mosfet(drawing, "n", 0.42, 0.15, 1, sp, yr, (net, "VDD", "CALB"),
                          gate_pads="left", bars="")
            right = mosfet(drawing, "n", 0.42, 0.15, 1, sn, yr, (net, "OUTN", "CAL"),
                           gate_pads="left", bars="")
            outn_cols.append(column(right, "OUTN"))
            vdd = column(left, "VDD")
            drawing.rect_um("met1", box(vdd.left, vdd.bottom, vdd.right, t_bb + TRACK))
            via_at(drawing, vdd.center().x, t_bb + TRACK / 2)
            drawing.rect_um("met2", box(vdd.left - 0.015, t_bb, inv_p + 1.39, t_bb + TRACK))
            via_at(drawing, inv_p + 0.93, t_bb + TRACK / 2)
            vdd_bottom = t_bb - 0.1
            for device, port in ((left, "CALB"), (right, "CAL")):
                pad = device["GPAD"][0].box
                cx = pad.center().x
                drawing.rect_um("met1", box(pad.left, pad.bottom, pad.right, yr + 1.95))
                via_at(drawing, cx, yr + 1.65)
                rect = box(cx - 0.3, yr + 1.35, cx + 0.3, yr + 1.95)
                drawing.rect_um("met2", rect)
                add_pin(pins, port, rect)
        else:
            bit = net[1]
            left = mosfet(drawing, "n", 0.42, 0.15, 1, sp, yr, (net, "OUTP", "B" + bit),
                          gate_pads="left", bars="")
            right = mosfet(drawing, "n", 0.42, 0.15, 1, sn, yr, (net, "OUTN", "BB" + bit),
                           gate_pads="left", bars="")
            nmos = mosfet(drawing, "n", 0.42, 0.15, 1, inv_n, yr, ("VSS", "BB" + bit, "B" + bit),
                          gate_pads="left", bars="")
            pmos = mosfet(drawing, "p", 0.84, 0.15, 1, inv_p, yr, ("VDD", "BB" + bit, "B" + bit),
                          gate_pads="left", bars="", first="D", well=False)
            outp_cols.append(column(left, "OUTP"))
            outn_cols.append(column(right, "OUTN"))
            vss_cols.append(column(nmos, "VSS"))
            vdd_cols.append(column(pmos, "VDD"))

            # bit: both gates and the switch gate
            pads = [left["GPAD"][0].box, nmos["GPAD"][0].box, pmos["GPAD"][0].box]
            vias = []
            for pad in pads:
                drawing.rect_um("met1", box(pad.left, pad.bottom, pad.right, t_b + TRACK))
                vias.append(via_at(drawing, pad.center().x, t_b + TRACK / 2).box)
            drawing.rect_um("met2", box(vias[0].left, t_b, vias[-1].right, t_b + TRACK))
            cx = pads[1].center().x
            rect = box(cx - 0.3, yr + 1.35, cx + 0.3, yr + 1.95)
            drawing.rect_um("met2", rect)
            add_pin(pins, "B" + bit, rect)

            # inverted bit to the other switch
            targets = [right["GPAD"][0].box, column(nmos, "BB" + bit), column(pmos, "BB" + bit)]
            vias = []
            for rect in targets:
                drawing.rect_um("met1", box(rect.left, rect.bottom, rect.right, t_bb + TRACK))
                vias.append(via_at(drawing, rect.center().x, t_bb + TRACK / 2).box)
            drawing.rect_um("met2", box(vias[0].left, t_bb, vias[-1].right, t_bb + TRACK))

        # steered drain from the array
        vias = [vertical_vias[net][-1]]
        for device in (left, right):
            col = column(device, net)
            drawing.rect_um("met1", box(col.left, exit_y, col.right, col.top))
            vias.append(via_at(drawing, col.center().x, exit_y + TRACK / 2).box)
        drawing.rect_um("met2", box(vias[0].left, exit_y, vias[-1].right, exit_y + TRACK))

    # drain verticals
    for net, vx in verticals.items():
        ys = [v.center().y for v in vertical_vias[net]]
        drawing.rect_um("met1", box(vx, min(ys) - 0.16, vx + TRACK, max(ys) + 0.16))

    # unit bias beside the switch column
    top = top_row + max(strap_top + 1.3, 2.9)
    right, channel = draw_bias(drawing, pins, width, top + 1.0, lines)
    for net, y in lines.items():
        x = channel[net]
        drawing.rect_um("met2", box(pad_x if net == UNIT_GATE else shift_x, y - 0.15, x + 0.15, y + 0.15))

    # rails; the supply pins over the array and switches keep their places
    # when the bias block changes
    vss_rail = box(0.0, 0.0, right, 0.7)
    vdd_rail = box(0.0, top + 1.0, right, top + 1.7)
    via_stack(drawing, vss_rail, "met1", "met2")
    via_stack(drawing, vdd_rail, "met1", "met2")
    tap_strip(drawing, ring_outer + 0.3, 0.51, width - 0.2, 0.8, "p", "VSS")
    drawing.rect_um("psdm", box(ring_outer, 0.385, ring_outer + 0.3, 0.925))
    tap_strip(drawing, 0.2, top + 1.2, right - 0.2, top + 1.49, "n", "VDD")
    step = width / 4
    for k in range(4):
        add_pin(pins, "VSS", box(k * step, 0.0, (k + 1) * step, 0.7))
        add_pin(pins, "VDD", box(k * step, top + 1.0, (k + 1) * step, top + 1.7))
    add_pin(pins, "VDD", box(width, top + 1.0, right, top + 1.7))

    line = vss_cols[0]
    drawing.rect_um("met1", box(line.left, 0.0, line.right, vss_cols[-1].top))
    for cols, port in ((outp_cols, "OUTP"), (outn_cols, "OUTN")):
        line = cols[0]
        drawing.rect_um("met1", box(line.left, line.bottom, line.right, top + 0.3))
        via_at(drawing, line.center().x, top)
        rect = box(line.center().x - 0.3, top - 0.3, line.center().x + 0.3, top + 0.3)
        drawing.rect_um("met2", rect)
        add_pin(pins, port, rect)

    # pull-up column: its well and tap joined to the source line
    vdd_x = inv_p + 0.47
    drawing.rect_um("nwell", box(inv_p - 0.6, slot_y[1] - 0.4, width, top + 1.7))
    tap_strip(drawing, inv_p + 1.1, slot_y[1] - 0.1, inv_p + 1.39, top + 0.9, "n", "VDD")
    drawing.rect_um("nsdm", box(inv_p + 0.975, top + 0.9, inv_p + 1.515, top + 1.2))
    drawing.rect_um("met1", box(vdd_x, vdd_bottom, inv_p + 1.39, top + 1.7))

    if labels:
        for net, rects in pins.items():
            drawing.label(net, rects[0], "met2")
    return drawing.cell, pins

