"""Calibration switch layout."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import mosfet, shielded_switch, tap_ring, tap_strip  # noqa: E402
from front import Block, box, centre_x, centre_y, supply_rail  # noqa: E402

AXIS = 13.0         # mirror line of the two halves, in the half's coordinates
SHIFT = AXIS - 11.55
REACH = 0.45        # share of each input switch column under met1


def draw_switch_half(layout):
    """INP/GATEP half, mirrored about x = AXIS for the INN/GATEN half. Bands
    from the bottom: NMOS and the WELLTP well, the VDD well at the axis,
    the WELLP well. Returns the cell, its pin boxes by role and levels."""
    b = Block(layout, "cal_switch_half")
    d = b.drawing
    # VSS sits between the IN and GATE trunks as a shield
    trunk = {"CAL": 0.6, "IN": 1.1, "VSS": 1.6, "GATE": 2.1}
    pins = {}

    # band B: input NMOS, tap NMOS, tap switch in its own well
    y_b = 1.0
    n_in = shielded_switch(d, "n", 5.0, 0.15, 2, 2.4, y_b, "IN", "GATE", reach=REACH,
                           shield_to=-0.9)
    n_tap = mosfet(d, "n", 4.0, 0.15, 1, 4.3 + SHIFT, y_b, ("GATE", "TAP", "CAL"),
                   gate_pads="right")
    p_tap = mosfet(d, "p", 5.0, 0.15, 4, 5.78 + SHIFT, y_b, ("GATE", "TAP", "CALB"),
                   gate_pads="right", well=False)
    p_tap_well = mosfet(d, "p", 4.0, 0.15, 1, 9.29 + SHIFT, y_b + 1.0, ("WELLT", "TAP", "CALB"),
                        gate_pads="left", well=False)
    tap_strip(d, 10.42 + SHIFT, y_b, 10.71 + SHIFT, y_b + 5.0, "n", "WELLT", well=False)
    b.rect("nwell", 5.6 + SHIFT, y_b - 0.18, 10.89 + SHIFT, y_b + 5.18)

    # band A: well switches in the VDD well, which the mirror half shares
    y_a = 8.1
    well_vdd = mosfet(d, "p", 5.0, 0.15, 4, AXIS - 4.105, y_a, ("WELL", "VDD", "CALB"),
                      gate_pads="left", well=False)
    tap_well_vdd = mosfet(d, "p", 1.0, 0.15, 1, AXIS - 1.655, y_a + 4.0,
                          ("WELLT", "VDD", "CAL"), gate_pads="right", well=False)
    # one implant over both, as their gap is below the implant spacing
    b.rect("psdm", AXIS - 2.06, y_a + 3.875, AXIS - 1.65, y_a + 5.125)
    b.rect("nwell", AXIS - 4.285, y_a - 0.18, AXIS, y_a + 5.18)

    # band C: input PMOS and its well switch in the WELLP well
    y_c = 16.2
    p_in = shielded_switch(d, "p", 8.0, 0.15, 10, 2.4, y_c, "IN", "GATE", reach=REACH,
                           shield_to=14.9, well=False)
    # the well switch shares the strap pad of the input switch
    pad = p_in.boxes["pad"]
    x_well = pad.left + 0.48
    p_in_well = mosfet(d, "p", 1.0, 0.15, 1, x_well, y_c + 7.0, ("WELL", "IN", "CAL"),
                       gate_pads="left", well=False)
    x_tap = x_well + 0.73 + 0.4
    tap_strip(d, x_tap, y_c, x_tap + 0.29, y_c + 8.0, "n", "WELL", well=False)
    b.rect("nwell", p_in.diff.left - 0.18, y_c - 0.18, x_tap + 0.47, y_c + 8.18)

    def bar(device, role):
        return device[role][0].box

    # GATE: inner bars of bands B and C to the trunk
    gate_b = n_in.boxes["inner"]
    b.rect("met1", trunk["GATE"] - 0.13, bar(p_tap, "SBAR").bottom, bar(p_tap, "SBAR").right,
           bar(p_tap, "SBAR").top)
    b.rect("met1", trunk["GATE"] - 0.13, gate_b.bottom, gate_b.right, gate_b.top)
    gate_c = p_in.boxes["inner"]
    b.rect("met1", trunk["GATE"] - 0.13, gate_c.bottom, gate_c.left + 0.1, gate_c.top)
    b.vline(trunk["GATE"], gate_b.bottom, gate_c.top)
    b.via(trunk["GATE"], 10.0)
    pins["GATE"] = [b.rect("met2", trunk["GATE"] - 0.3, 9.7, trunk["GATE"] + 0.3, 10.3)]

    # VSS shield trunk from the substrate ring up to the band C shields
    shield_bar = b.rect("li1", trunk["VSS"] - 0.13, 14.85, p_in.shield_x[-1] + 0.17, 15.1)
    b.rect("mcon", trunk["VSS"] - 0.085, 14.89, trunk["VSS"] + 0.085, 15.06)
    b.vline(trunk["VSS"], -1.0, 15.15)

    # IN: outer bars of bands B and C to the trunk
    in_b = n_in.boxes["outer"]
    in_c = p_in.boxes["outer"]
    y_in_b = centre_y(in_b)
    b.via(in_b.left + 0.2, y_in_b, m1="h")
    b.hline(trunk["IN"] - 0.16, in_b.left + 0.36, y_in_b)
    b.rect("met1", trunk["IN"] - 0.13, in_c.bottom, in_c.left + 0.1, in_c.top)
    in_well = bar(p_in_well, "DBAR")
    b.rect("met1", in_c.right - 0.1, in_well.bottom, in_well.right, in_well.top)
    b.trunk(trunk["IN"], [y_in_b, 11.5])
    b.vline(trunk["IN"], 11.5, in_c.top)
    pins["IN"] = [b.rect("met2", trunk["IN"] - 0.3, 11.2, trunk["IN"] + 0.3, 11.8)]

    # TAP: drain bars of band B
    tap_bar = bar(p_tap, "DBAR")
    tap_col = bar(n_tap, "DBAR")
    b.rect("met1", tap_col.left, tap_col.bottom, tap_col.right, tap_bar.top)
    b.rect("met1", tap_col.left, tap_bar.bottom, tap_bar.left + 0.1, tap_bar.top)
    b.rect("met1", tap_bar.right - 0.1, tap_bar.bottom, bar(p_tap_well, "DBAR").left + 0.1,
           tap_bar.top)
    x_tap_pin = 5.9 + SHIFT
    b.via(x_tap_pin, centre_y(tap_bar) + 0.1)
    pins["TAP"] = [b.rect("met2", x_tap_pin - 0.3, centre_y(tap_bar) - 0.2, x_tap_pin + 0.3,
                          centre_y(tap_bar) + 0.4)]

    # WELLT: tap switch well to its switch in the VDD well
    welt = bar(p_tap_well, "SBAR")
    b.rect("met1", welt.left, welt.bottom, 10.71 + SHIFT, welt.top)
    tap_well_vdd_s = bar(tap_well_vdd, "SBAR")
    b.rect("met1", 10.42 + SHIFT, y_b + 5.0, 10.71 + SHIFT, tap_well_vdd_s.top)
    b.rect("met1", tap_well_vdd_s.left, tap_well_vdd_s.bottom, 10.71 + SHIFT, tap_well_vdd_s.top)

    # WELL: input switch well to its switch in the VDD well
    wel = bar(p_in_well, "SBAR")
    b.rect("met1", wel.left, wel.bottom, x_tap + 0.29, wel.top)
    well_vdd_s = bar(well_vdd, "SBAR")
    x_wire = AXIS - 1.925
    b.rect("met1", well_vdd_s.left, well_vdd_s.bottom, x_wire + 0.145, well_vdd_s.top)
    y_wire = y_c + 0.4
    b.via(x_wire, centre_y(well_vdd_s), m1="h", m2="v")
    b.vline(x_wire, centre_y(well_vdd_s) - 0.16, y_wire + 0.16, layer="met2")
    b.via(x_tap + 0.145, y_wire, m1="v", m2="h")
    b.hline(x_wire - 0.13, x_tap + 0.305, y_wire)

    # VDD: well switch drains to the axis
    vdd = bar(well_vdd, "DBAR")
    b.rect("met1", vdd.left, vdd.bottom, AXIS, vdd.top + 0.4)
    x_vdd = AXIS - 3.15
    b.via(x_vdd, centre_y(vdd) + 0.2)
    pins["VDD"] = [b.rect("met2", x_vdd - 0.4, vdd.bottom, x_vdd + 0.4, vdd.top + 0.4)]

    # CALB: band B pads on one line across the axis, band A pad down to it
    calb_pad = n_in.boxes["pad"]
    y_calb = centre_y(calb_pad)
    b.via(centre_x(calb_pad), y_calb, m1="h")
    for device in (p_tap, p_tap_well):
        b.via(centre_x(device["GPAD"][0].box), y_calb, m1="h")
    b.hline(centre_x(calb_pad) - 0.16, AXIS, y_calb)
    well_vdd_pad = well_vdd["GPAD"][0].box
    b.via(centre_x(well_vdd_pad), centre_y(well_vdd_pad), m1="h", m2="v")
    b.vline(centre_x(well_vdd_pad), y_calb, centre_y(well_vdd_pad) + 0.16, layer="met2")

    # CAL: band B and band C pads to the outer trunk, band A pad to the axis
    y_cal_b = centre_y(n_tap["GPAD"][0].box)
    b.via(centre_x(n_tap["GPAD"][0].box), y_cal_b, m1="h")
    b.hline(trunk["CAL"] - 0.16, centre_x(n_tap["GPAD"][0].box) + 0.16, y_cal_b)
    y_cal_c = centre_y(pad)
    b.via(centre_x(pad), y_cal_c, m1="h")
    b.hline(trunk["CAL"] - 0.16, AXIS, y_cal_c)
    b.trunk(trunk["CAL"], [y_cal_b, y_cal_c])
    tap_well_vdd_pad = tap_well_vdd["GPAD"][0].box
    y_cal_a = centre_y(tap_well_vdd_pad)
    b.via(centre_x(tap_well_vdd_pad), y_cal_a, m1="h")
    b.hline(centre_x(tap_well_vdd_pad) - 0.16, AXIS, y_cal_a)

    levels = {"CALB": y_calb, "CAL_A": y_cal_a, "CAL_C": y_cal_c,
              "VDD": (vdd.bottom, vdd.top + 0.4), "A": (y_a, y_a + 5.0),
              "li1_run": {"XPIP": p_in.li1_run, "XNIP": n_in.li1_run}}
    return b.drawing.cell, pins, levels


def draw_cal_switch(layout, labels=True):
    b = Block(layout, "cal_switch")
    half, half_pins, levels = draw_switch_half(layout)
    margin, lift = 0.8, 1.1
    axis = margin + AXIS
    width, height = 2 * axis, lift + 26.0
    left = db.DTrans(db.DVector(margin, lift))
    right = db.DTrans(db.DTrans.M90, db.DVector(axis + AXIS, lift))
    for place in (left, right):
        b.drawing.cell.insert(db.DCellInstArray(half.cell_index(), place))
    for role, (net_left, net_right) in {"IN": ("INP", "INN"), "GATE": ("GATEP", "GATEN"),
                                        "TAP": ("TAPP", "TAPN"),
                                        "VDD": ("VDD", "VDD")}.items():
        for net, place in ((net_left, left), (net_right, right)):
            for rect in half_pins[role]:
                b.pins.setdefault(net, []).append(rect.transformed(place))

    # VDD well tap on the axis, joined to both halves' drain bars
    a1, a2 = (y + lift for y in levels["A"])
    tap_strip(b.drawing, axis - 0.145, a1, axis + 0.145, a2, "n", "VDD", well=False)
    b.rect("met1", axis - 0.145, a2, axis + 0.145, levels["VDD"][1] + lift)

    # CAL from the band A pads up to the band C line
    y_a, y_c = levels["CAL_A"] + lift, levels["CAL_C"] + lift
    b.vline(axis, y_a - 0.13, y_c + 0.13, layer="met2")
    b.pin("CAL", axis - 0.3, y_a - 0.3, axis + 0.3, y_a + 0.3)
    y_calb = levels["CALB"] + lift
    b.pin("CALB", axis - 0.3, y_calb - 0.3, axis + 0.3, y_calb + 0.3)

    # substrate ring and VSS rail
    tap_ring(b.drawing, box(0.29, 0.29, width - 0.29, height - 0.29))
    supply_rail(b, 0.0, width, 0.0, 0.8, "VSS")

    b.li1_run = levels["li1_run"]
    return b.finish(labels)

