"""StrongARM latch and SR latch layouts."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import diff_length, mosfet, new_drawing, tap_strip, via_stack  # noqa: E402


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def via_at(drawing, x, y, net=None, bottom="met1", top="met2", width=0.26, height=0.32):
    """A single via stack centred on (x, y), narrow across a vertical wire."""
    return via_stack(drawing, box(x - width / 2, y - height / 2, x + width / 2, y + height / 2),
                     bottom, top, net)


def add_pin(pins, net, rect):
    pins.setdefault(net, []).append(rect)


def rails(drawing, pins, x1, x2, y, net, kind, height=0.7, sections=3):
    """Tap strip under a met1/met2 rail, with several met2 pin boxes."""
    tap_strip(drawing, x1 + 0.2, y + 0.2, x2 - 0.2, y + 0.49, kind, net)
    via_stack(drawing, box(x1, y, x2, y + height), "met1", "met2", net)
    step = (x2 - x1) / sections
    for k in range(sections):
        add_pin(pins, net, box(x1 + k * step, y, x1 + (k + 1) * step, y + height))


def finish(drawing, pins, labels):
    if labels:
        for net, boxes in pins.items():
            drawing.label(net, boxes[0], "met2")
    return drawing.cell, pins


# StrongARM

def draw_strongarm(layout, labels=True):
    """Two halves mirrored about x = centre: the left half holds XN, DN and
    OUTP, the right half XP, DP and OUTN. Offsets u are measured outward
    from the centre line. Every device has two fingers (the tail four)
    around a middle column, which carries the regenerative node where the
    device has one."""
    drawing = new_drawing(layout, "strongarm")
    pins = {}
    centre = 7.3
    width = 2 * centre
    row_a, row_b, row_c, row_p = 1.2, 4.5, 7.5, 13.4
    tail_bar = (3.85, 4.15)
    t_clk, t_d, t_main, t_upper, t_out = (9.3, 9.9), (10.2, 10.5), (10.8, 11.1), (11.4, 11.7), (12.0, 12.6)
    vdd_y = 15.7
    sides = (-1, 1)

    # columns of the pairs, the reset group and the inverter, outward
    pair_u = 1.46
    reset_u = 3.3
    # the inverter shares the resets' last VDD column
    inverter_u = reset_u + diff_length(0.15, 4) - diff_length(0.15, 0)
    out_pin_u = 6.285

    def x(side, u):
        return centre + side * u

    def half_device(kind, w, nf, side, u_inner, y, ends, middle, gate, pads, **options):
        """Device whose inner diffusion edge lies u_inner from the centre;
        pads "outer", "inner" or ""."""
        length = diff_length(0.15, nf)
        origin = centre - u_inner - length if side < 0 else centre + u_inner
        pad = {"outer": "left" if side < 0 else "right",
               "inner": "right" if side < 0 else "left", "": ""}[pads]
        return mosfet(drawing, kind, w, 0.15, nf, origin, y, (ends, middle, gate),
                      gate_pads=pad, first="S", **options)

    def ordered(device):
        """Columns from the centre line outward."""
        return sorted((rect for _, rect in device.columns), key=lambda r: abs(r.center().x - centre))

    def riser(rect, y1, y2):
        drawing.rect_um("met1", box(rect.left, min(y1, rect.bottom), rect.right, max(y2, rect.top)))

    def mid(track):
        return (track[0] + track[1]) / 2

    # clocked tail, centred: VSS | TAIL | VSS | TAIL | VSS
    tail_length = diff_length(0.15, 4)
    tail = mosfet(drawing, "n", 2.0, 0.15, 4, centre - tail_length / 2, row_a,
                  ("VSS", "TAIL", "CLK"), bars="S")
    rails(drawing, pins, 0.0, width, 0.0, "VSS", "p")
    rails(drawing, pins, 0.0, width, vdd_y, "VDD", "n")
    drawing.rect_um("nwell", box(0.1, row_p - 0.3, width - 0.1, vdd_y + 0.7))
    drawing.rect_um("psdm", box(x(-1, 6.6), row_p - 0.125, x(1, 6.6), row_p + 2.125))
    for role, rect in tail.columns:
        if role == "D":
            riser(rect, rect.bottom, tail_bar[1])

    half_nets = {
        -1: dict(x="XN", y="XP", d="DN", out="OUTP", inp="INP"),
        1: dict(x="XP", y="XN", d="DP", out="OUTN", inp="INN"),
    }
    crossings = {"XN": [], "XP": []}
    tail_columns = []
    clock_pads = []
    for side in sides:
        n = half_nets[side]

        # input pair, cross-coupled NMOS above it in the same columns
        m1 = half_device("n", 2.0, 2, side, pair_u, row_b, n["d"], "TAIL", n["inp"], "outer", bars="")
        m3 = half_device("n", 1.0, 2, side, pair_u, row_c, n["d"], n["x"], n["y"], "inner", bars="")
        m1_columns, m3_columns = ordered(m1), ordered(m3)
        tail_columns.append(m1_columns[1])
        riser(m1_columns[1], tail_bar[0], m1_columns[1].top)
        for k in (0, 2):
            riser(m1_columns[k], m1_columns[k].bottom, m3_columns[k].bottom)
        # both DN columns joined under the regenerative pair
        drawing.rect_um("met1", box(min(m1_columns[0].left, m1_columns[2].left), row_c - 0.48,
                                    max(m1_columns[0].right, m1_columns[2].right), row_c - 0.23))

        # output inverter NMOS beside the regenerative pair, under its PMOS
        inv_n = half_device("n", 0.5, 2, side, inverter_u, row_c, "VSS", n["out"], n["x"], "outer", bars="")
        inv_n_columns = ordered(inv_n)
        for k in (0, 2):
            riser(inv_n_columns[k], 0.35, inv_n_columns[k].top)

        # PMOS: cross-coupled pair, then the two resets and the output
        # inverter on one diffusion, sharing VDD columns
        m5 = half_device("p", 2.0, 2, side, pair_u, row_p, "VDD", n["x"], n["y"], "inner",
                         strap="bottom", bars="", well=False)
        resets = half_device("p", 1.0, 4, side, reset_u, row_p, "VDD", n["x"], "CLK", "inner",
                             strap="bottom", bars="", well=False)
        inv_p = half_device("p", 1.0, 2, side, inverter_u, row_p, "VDD", n["out"], n["x"], "outer",
                            strap="bottom", bars="", well=False)
        m5_columns, reset_columns, inv_p_columns = ordered(m5), ordered(resets), ordered(inv_p)
        # The reset and inverter straps sit 0.19 um apart across the shared
        # column, so their NPC is drawn as one piece (npc.2).
        shared = reset_columns[4]
        drawing.rect_um("npc", box(shared.left - 0.1, row_p - 0.52, shared.right + 0.1, row_p - 0.15))
        for rect in m5_columns[0::2] + reset_columns[0::2] + inv_p_columns[2:]:
            riser(rect, rect.bottom, vdd_y + 0.35)

        # straight risers through the channel
        gate_m3 = m3["GPAD"][0].box
        riser(gate_m3, gate_m3.bottom, m5["GPAD"][0].box.top)
        riser(m3_columns[1], m3_columns[1].bottom, m5_columns[1].bottom)
        riser(inv_n_columns[1], inv_n_columns[1].bottom, inv_p_columns[1].bottom)
        gate_inv = inv_n["GPAD"][0].box
        riser(gate_inv, gate_inv.bottom, inv_p["GPAD"][0].box.top)

        # risers ending on a track
        reset_x, reset_d = reset_columns[1], reset_columns[3]
        riser(m3_columns[2], m3_columns[2].bottom, t_d[1])
        riser(reset_x, t_main[0], reset_x.top)
        riser(reset_d, t_d[0], reset_d.top)
        pad = resets["GPAD"][0].box
        riser(pad, t_clk[0], pad.top)
        clock_pads.append(via_at(drawing, pad.center().x, mid(t_clk)).box)

        # DN or DP track
        a = via_at(drawing, m3_columns[2].center().x, mid(t_d))
        b = via_at(drawing, reset_d.center().x, mid(t_d))
        drawing.rect_um("met2", box(min(a.box.left, b.box.left), t_d[0], max(a.box.right, b.box.right), t_d[1]))

        # regenerative node: a main track in its own half, and a short crossing
        # to the other half's gates, above the main tracks for XN and below for XP
        own = [m3_columns[1], reset_x, gate_inv]
        rects = [via_at(drawing, rect.center().x, mid(t_main)).box for rect in own]
        drawing.rect_um("met2", box(min(r.left for r in rects), t_main[0], max(r.right for r in rects), t_main[1]))
        crossing = t_upper if n["x"] == "XN" else t_d
        crossings[n["x"]].append(via_at(drawing, own[0].center().x, mid(crossing)).box)
        crossings[n["y"]].append(via_at(drawing, gate_m3.center().x, mid(t_upper if n["y"] == "XN" else t_d)).box)

        # clock from the tail's pad to a met2 bar under the tail bar
        pad = tail["GPAD"][0 if side < 0 else 1].box
        via_at(drawing, pad.center().x, pad.center().y)

        # ports
        pad = m1["GPAD"][0].box
        via_at(drawing, pad.center().x, pad.center().y)
        rect = box(pad.center().x - 0.3, pad.center().y - 0.3, pad.center().x + 0.3, pad.center().y + 0.3)
        drawing.rect_um("met2", rect)
        add_pin(pins, n["inp"], rect)
        out = via_at(drawing, inv_p_columns[1].center().x, mid(t_out)).box
        rect = box(x(side, out_pin_u) - 0.3, t_out[0], x(side, out_pin_u) + 0.3, t_out[1])
        drawing.rect_um("met2", box(min(rect.left, out.left), t_out[0], max(rect.right, out.right), t_out[1]))
        add_pin(pins, n["out"], rect)

    drawing.rect_um("met1", box(tail_columns[0].left, tail_bar[0], tail_columns[1].right, tail_bar[1]))
    for net, track in (("XN", t_upper), ("XP", t_d)):
        rects = crossings[net]
        drawing.rect_um("met2", box(min(r.left for r in rects), track[0], max(r.right for r in rects), track[1]))

    # clock: both tail pads, up the centre line to its track, and a second
    # track above the crossings, so that XN and XP see the clock alike
    pads = tail["GPAD"]
    pad_y = pads[0].box.center().y
    drawing.rect_um("met2", box(pads[0].box.center().x - 0.13, pad_y - 0.16,
                                pads[-1].box.center().x + 0.13, pad_y + 0.16))
    drawing.rect_um("met2", box(centre - 0.15, pad_y - 0.16, centre + 0.15, t_clk[1]))
    drawing.rect_um("met2", box(clock_pads[0].left, t_clk[0], clock_pads[1].right, t_clk[1]))
    via_at(drawing, centre, mid(t_clk))
    via_at(drawing, centre, mid(t_out))
    drawing.rect_um("met1", box(centre - 0.13, mid(t_clk), centre + 0.13, mid(t_out)))
    reach = max(abs(r.center().x - centre) + 0.13 for rects in crossings.values() for r in rects)
    drawing.rect_um("met2", box(x(-1, reach), t_out[0], x(1, reach), t_out[1]))
    add_pin(pins, "CLK", box(centre - 0.3, t_clk[0], centre + 0.3, t_clk[1]))
    return finish(drawing, pins, labels)


# SR latch

def draw_sr_latch(layout, labels=True):
    drawing = new_drawing(layout, "sr_latch")
    pins = {}
    nmos_y, pmos_y = 1.2, 5.2
    q_track, qb_track = (3.0, 3.6), (3.9, 4.5)
    width = 7.8

    # NOR pull-downs (S, D, G) and pull-ups, one column pair a gate net
    columns = [1.0, 2.8, 4.6, 6.4]
    nmos = [
        mosfet(drawing, "n", 0.5, 0.15, 1, x, nmos_y, nets, gate_pads="left", bars="S", first=first)
        for x, nets, first in zip(columns, [("VSS", "Q", "R"), ("VSS", "Q", "QB"),
                                            ("VSS", "QB", "Q"), ("VSS", "QB", "S")],
                                  ["S", "S", "D", "D"])
    ]
    pmos = [
        mosfet(drawing, "p", 2.0, 0.15, 1, x, pmos_y, nets, strap="bottom", gate_pads="left",
               bars=bars, first=first, well=False)
        for x, nets, first, bars in zip(columns, [("Q1", "VDD", "R"), ("Q1", "Q", "QB"),
                                                  ("QB1", "QB", "Q"), ("QB1", "VDD", "S")],
                                        ["D", "S", "D", "S"], ["D", "", "", "D"])
    ]
    drawing.rect_um("nwell", box(0.2, pmos_y - 0.18, width - 0.2, 8.4))

    # rails
    rails(drawing, pins, 0.0, width, 0.0, "VSS", "p")
    rails(drawing, pins, 0.0, width, 7.5, "VDD", "n")

    # gates: one met1 riser from each NMOS pad to the PMOS pad above it
    for n, p in zip(nmos, pmos):
        a, b = n["GPAD"][0].box, p["GPAD"][0].box
        drawing.rect_um("met1", box(a.left, a.bottom, a.right, b.top))

    # series nodes
    for left, right in ((pmos[0], pmos[1]), (pmos[2], pmos[3])):
        a = [c for r, c in left.columns if left.nets[r] in ("Q1", "QB1")][0]
        b = [c for r, c in right.columns if right.nets[r] in ("Q1", "QB1")][0]
        drawing.rect_um("met1", box(a.left, pmos_y + 0.2, b.right, pmos_y + 0.5))

    # outputs
    def column(dev, net):
        return [c for r, c in dev.columns if dev.nets[r] == net][0]

    q_mid = sum(q_track) / 2
    qb_mid = sum(qb_track) / 2
    out_q = column(nmos[1], "Q")
    drawing.rect_um("met1", box(out_q.left, out_q.top, out_q.right, column(pmos[1], "Q").bottom))
    out_qb = column(nmos[2], "QB")
    drawing.rect_um("met1", box(out_qb.left, out_qb.top, out_qb.right, column(pmos[2], "QB").bottom))
    side_q = column(nmos[0], "Q")
    drawing.rect_um("met1", box(side_q.left, side_q.top, side_q.right, q_track[1]))
    side_qb = column(nmos[3], "QB")
    drawing.rect_um("met1", box(side_qb.left, side_qb.top, side_qb.right, qb_track[1]))

    q_vias = [via_at(drawing, c.center().x, q_mid) for c in (side_q, out_q, nmos[2]["GPAD"][0].box)]
    qb_vias = [via_at(drawing, c.center().x, qb_mid) for c in (nmos[1]["GPAD"][0].box, out_qb, side_qb)]
    for vias, track, net in ((q_vias, q_track, "Q"), (qb_vias, qb_track, "QB")):
        rect = box(vias[0].box.left, track[0], vias[-1].box.right, track[1])
        drawing.rect_um("met2", rect)
        add_pin(pins, net, rect)

    # inputs
    for dev, net, track in ((nmos[0], "R", qb_track), (nmos[3], "S", q_track)):
        x = dev["GPAD"][0].box.center().x
        y = sum(track) / 2
        via_at(drawing, x, y)
        rect = box(x - 0.3, track[0], x + 0.3, track[1])
        drawing.rect_um("met2", rect)
        add_pin(pins, net, rect)

    return finish(drawing, pins, labels)

