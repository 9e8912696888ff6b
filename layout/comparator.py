"""levcal4 comparator layout: the blocks in a row, wired on met3 and met4."""

import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from front import draw_dda, draw_preamp  # noqa: E402
from latch import draw_sr_latch, draw_strongarm  # noqa: E402
from switch import draw_cal_switch  # noqa: E402
from trim_dac import draw_trim_dac  # noqa: E402

PORTS = ["INP", "INN", "TAPP", "TAPN", "CAL", "CALB", "CLK", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4",
         "NREF", "NBIAS", "OUT", "VDD", "VSS"]

LAYERS = {
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "met3_pin": (70, 16),
}

# the signal chain in a row, in signal order, with their ports on the comparator's nets
ROW = [
    ("switch", draw_cal_switch, {}),
    ("dda", draw_dda, {"INP": "GATEP", "INN": "GATEN", "REFP": "TAPP", "REFN": "TAPN",
                       "OUTP": "D1P", "OUTN": "D1N"}),
    ("pre1", draw_preamp, {"INP": "D1P", "INN": "D1N", "OUTP": "P1P", "OUTN": "P1N"}),
    ("pre2", draw_preamp, {"INP": "P1P", "INN": "P1N", "OUTP": "P2P", "OUTN": "P2N"}),
    ("pre3", draw_preamp, {"INP": "P2P", "INN": "P2N", "OUTP": "P3P", "OUTN": "P3N"}),
    ("latch", draw_strongarm, {"INP": "P3P", "INN": "P3N", "OUTP": "LP", "OUTN": "LN"}),
    ("hold", draw_sr_latch, {"S": "LP", "R": "LN", "Q": "OUT", "QB": "OUTB"}),
]
# the trim DAC below the row, its outputs under the first two preamplifiers
TRIM = ("trim", draw_trim_dac, {"B0": "TRIM0", "B1": "TRIM1", "B2": "TRIM2", "B3": "TRIM3", "B4": "TRIM4",
                                "OUTP": "P1P", "OUTN": "P1N"})
GAP = 2.0           # between blocks, clears wells and guard rings

# Each net is one met3 line at a height above the row's bottom, with a met4
# drop from every pin to it. Signal pairs run low across neighbouring blocks,
# the rest in a channel above the row.
LINES = {
    "GATEP": 20.0, "GATEN": 20.8,
    "D1P": 18.2, "D1N": 17.2,
    "P1P": 14.2, "P2P": 15.2, "P3P": 14.2,
    "P1N": 11.0, "P2N": 12.0, "P3N": 13.4,
    "LP": 11.0, "LN": 10.2,
}
CHANNEL = ["TAPP", "TAPN", "NREF", "CAL", "CALB", "NBIAS", "VDD"]
# ports with a pin on one block only get a labelled pad there
PADS = ["INP", "INN", "CLK", "OUT", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4"]
# a met3 jog (dx, dy) from a pin to its drop, where two drops would meet
JOGS = {
    ("TAPN", "dda"): (-1.0, 0.0), ("NREF", "dda"): (-2.0, 0.0), ("TAPP", "dda"): (1.2, 0.0),
    ("CALB", "switch"): (1.0, 0.0),
    ("NBIAS", "pre1"): (-1.0, 0.0), ("NBIAS", "pre2"): (-1.0, 0.0), ("NBIAS", "pre3"): (-1.0, 0.0),
    ("D1N", "pre1"): (1.2, 0.0), ("NREF", "trim"): (-6.4, 0.0),
    ("CAL", "trim"): (8.0, 0.0), ("CALB", "trim"): (-7.0, 0.0),
}
# the VDD pins that get a drop, where the first and last would meet another net
VDD_PICKS = {"hold": [1], "trim": [1, 2]}
GAPS = {"pre2": 5.0}    # room before a block for the drops beside it
WIRE = 0.4
SUPPLY_WIRE = 1.6
SUPPLY_DROP = 0.8
RAIL = 0.9          # VSS on met3 along the bottom of each row
PITCH = 1.0
SPACE = 0.3         # met3 and met4 spacing
PAD = 0.6           # met3 and met4 pads over a via2/via3 stack
CUT = 0.2
CUT_PITCH = 0.5
SUPPLY_DROPS = 2    # met4 drops to each block's VDD rail
STRAPS = (0.1, 0.5, 0.72)  # VSS straps between the rails, as shares of their overlap


def snap(value):
    """Nearest point of the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


class Top:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("comparator")
        self.index = {name: layout.layer(*ld) for name, ld in LAYERS.items()}
        self.shapes = {"met3": [], "met4": []}

    def rect(self, layer, box, net=None):
        self.cell.shapes(self.index[layer]).insert(box)
        if layer in self.shapes:
            self.shapes[layer].append((net, box))

    def cut(self, layer, x, y):
        self.rect(layer, db.DBox(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))

    def pad(self, layer, x, y, net, width=PAD):
        self.rect(layer, db.DBox(x - width / 2, y - PAD / 2, x + width / 2, y + PAD / 2), net)

    def label(self, net, box):
        self.rect("met3_pin", box)
        centre = box.center()
        self.cell.shapes(self.index["met3_pin"]).insert(db.DText(net, db.DTrans(centre.x, centre.y)))

    def check_spacing(self):
        """Shapes of different nets on met3 or met4 keep the minimum space."""
        faults = []
        for layer, shapes in self.shapes.items():
            for i, (net_a, a) in enumerate(shapes):
                grown = a.enlarged(SPACE - 0.001, SPACE - 0.001)
                for net_b, b in shapes[i + 1:]:
                    if net_a != net_b and grown.overlaps(b):
                        faults.append(f"{layer} of {net_a} at {a} too close to {net_b} at {b}")
            # notches and gaps within one net
            for net in {net for net, _ in shapes}:
                region = db.Region([db.Box(round(b.left * 1000), round(b.bottom * 1000),
                                           round(b.right * 1000), round(b.top * 1000))
                                    for n, b in shapes if n == net]).merged()
                for pair in region.space_check(round(SPACE * 1000)).each():
                    faults.append(f"{layer} of {net} has a gap or notch at {pair.bbox().center()} (nm)")
        if faults:
            raise SystemExit("comparator: " + "\ncomparator: ".join(faults))


def instance(layout, top, cells, draw, nets, name, x, y, pins):
    if draw not in cells:
        cells[draw] = draw(layout, labels=False)
    cell, local = cells[draw]
    bbox = cell.dbbox()
    dx, dy = snap(x - bbox.left), snap(y - bbox.bottom)
    top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
    for net, boxes in local.items():
        target = nets.get(net, net)
        pins.setdefault(target, []).append((name, [b.moved(dx, dy) for b in boxes]))
    return bbox.moved(dx, dy)


def place(layout, top):
    """The trim DAC at the bottom, the chain in a row above it; returns the
    pins on comparator nets and the row's bottom."""
    cells = {}
    pins = {}
    trim_name, trim_draw, trim_nets = TRIM
    cells[trim_draw] = trim_draw(layout, labels=False)
    trim_height = cells[trim_draw][0].dbbox().height()
    row_y = snap(trim_height + GAP)
    x = 0.0
    for name, draw, nets in ROW:
        x += GAPS.get(name, GAP) if x else 0.0
        placed = instance(layout, top, cells, draw, nets, name, x, row_y, pins)
        x = placed.right
        if name == "pre1":
            pre1_right = placed.right

    # trim outputs in the gap after the first preamplifier
    outputs = [b for net in ("OUTP", "OUTN") for b in cells[trim_draw][1][net]]
    middle = (min(b.left for b in outputs) + max(b.right for b in outputs)) / 2
    trim_x = pre1_right + GAPS["pre2"] / 2 - middle
    instance(layout, top, cells, trim_draw, trim_nets, trim_name, trim_x, 0.0, pins)
    return pins, row_y


def drop(top, net, block, pin, line_y, width):
    """via2 and met3 on the pin, a met3 jog where one is listed, then met4 to the line."""
    x, y = snap(pin.center().x), snap(pin.center().y)
    top.cut("via2", x, y)
    top.pad("met3", x, y, net)
    jx, jy = JOGS.get((net, block), (0.0, 0.0))
    if jx or jy:
        top.rect("met3", db.DBox(min(x, x + jx) - WIRE / 2, min(y, y + jy) - WIRE / 2,
                                 max(x, x + jx) + WIRE / 2, max(y, y + jy) + WIRE / 2), net)
        x, y = x + jx, y + jy
        top.pad("met3", x, y, net)
    if abs(y - line_y) < PAD + SPACE:
        # pin next to its line: join them on met3
        top.rect("met3", db.DBox(x - PAD / 2, min(y, line_y), x + PAD / 2, max(y, line_y)), net)
        return x
    top.cut("via3", x, y)
    top.pad("met4", x, y, net, max(width, PAD))
    top.rect("met4", db.DBox(x - width / 2, min(y, line_y), x + width / 2, max(y, line_y)), net)
    top.cut("via3", x, line_y)
    top.pad("met4", x, line_y, net, max(width, PAD))
    return x


def route(top, pins, row_y, channel):
    """VSS on met3 rails, single-block ports on pads, every other net on its line."""
    line_y = {net: (snap(row_y + y), WIRE) for net, y in LINES.items()}
    y = channel
    for net in CHANNEL:
        width = SUPPLY_WIRE if net == "VDD" else WIRE
        line_y[net] = (snap(y + width / 2), width)
        y += width + PITCH
    known = set(line_y) | set(PADS) | {"VSS", "OUTB"}
    missing = sorted(set(pins) - known)
    if missing:
        raise SystemExit(f"comparator: no route for {', '.join(missing)}")

    for net, places in pins.items():
        if net == "OUTB":
            continue
        if net == "VSS":
            rails(top, places)
        elif net in PADS:
            if len(places) != 1:
                raise SystemExit(f"comparator: {net} has pins on {len(places)} blocks")
            block, boxes = places[0]
            b = boxes[0]
            x, y = snap(b.center().x), snap(b.center().y)
            top.cut("via2", x, y)
            top.pad("met3", x, y, net)
            top.label(net, db.DBox(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2))
        else:
            ly, width = line_y[net]
            supply = net == "VDD"
            xs = []
            for block, boxes in places:
                if supply:
                    chosen = spread(boxes, VDD_PICKS.get(block))
                else:
                    chosen = [nearest(boxes, ly)]
                for b in chosen:
                    if any(abs(b.center().x - x) < 1.0 for x in xs):
                        continue
                    xs.append(drop(top, net, block, b, ly, SUPPLY_DROP if supply else WIRE))
            left, right = min(xs) - PAD / 2, max(xs) + PAD / 2
            if net in PORTS:
                left -= 1.5
            top.rect("met3", db.DBox(left, ly - width / 2, right, ly + width / 2), net)
            if net in PORTS:
                top.label(net, db.DBox(left, ly - width / 2, left + 1.0, ly + width / 2))
    return y


def nearest(boxes, y):
    return min(boxes, key=lambda b: abs(b.center().y - y))


def rails(top, places):
    """A met3 VSS rail along the bottom of each row, with via2 rows on the
    blocks' VSS pins, and met4 straps between the rails."""
    rows = {}
    for block, boxes in places:
        rows.setdefault(block == TRIM[0], []).extend(boxes)
    rail_boxes = []
    for below, boxes in sorted(rows.items(), reverse=True):
        for b in boxes:
            y = snap((b.bottom + b.top) / 2)
            count = int((b.width() - 0.4) // CUT_PITCH) + 1
            x0 = snap(b.center().x - (count - 1) * CUT_PITCH / 2)
            for k in range(count):
                top.cut("via2", x0 + k * CUT_PITCH, y)
        left = min(b.left for b in boxes)
        right = max(b.right for b in boxes)
        rail = db.DBox(left, min(b.bottom for b in boxes), right, min(b.bottom for b in boxes) + RAIL)
        top.rect("met3", rail, "VSS")
        rail_boxes.append(rail)
    top.label("VSS", db.DBox(rail_boxes[0].left, rail_boxes[0].bottom, rail_boxes[0].left + 1.0,
                             rail_boxes[0].top))
    for lower, upper in zip(rail_boxes, rail_boxes[1:]):
        left, right = max(lower.left, upper.left), min(lower.right, upper.right)
        for share in STRAPS:
            x = snap(left + share * (right - left))
            for rail in (lower, upper):
                top.cut("via3", x, rail.center().y)
            top.rect("met4", db.DBox(x - SUPPLY_DROP / 2, lower.bottom, x + SUPPLY_DROP / 2, upper.top), "VSS")


def spread(boxes, picks=None):
    """Up to SUPPLY_DROPS pin boxes of a rail, spread along it, or those picked."""
    ordered = sorted(boxes, key=lambda b: (b.center().x, b.center().y))
    if picks:
        return [ordered[k] for k in picks]
    if len(ordered) <= SUPPLY_DROPS:
        return ordered
    step = (len(ordered) - 1) / (SUPPLY_DROPS - 1)
    return [ordered[round(k * step)] for k in range(SUPPLY_DROPS)]


def write_blocks(folder):
    """Each block alone with its port labels, for checking it on its own."""
    os.makedirs(folder, exist_ok=True)
    drawn = set()
    for name, draw, _ in ROW + [TRIM]:
        if draw in drawn:
            continue
        drawn.add(draw)
        layout = db.Layout()
        layout.dbu = 0.001
        cell, pins = draw(layout, labels=True)
        path = os.path.join(folder, cell.name + ".gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"{cell.name}: {box.width():.2f} x {box.height():.2f} um, {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout/comparator.gds")
    parser.add_argument("--blocks", help="also write each block alone, labelled, into this folder")
    args = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = Top(layout)
    pins, row_y = place(layout, top)
    height = max(inst.dbbox().top for inst in top.cell.each_inst())
    route(top, pins, row_y, snap(height + 1.0))
    top.check_spacing()

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    layout.write(args.out)
    box = top.cell.dbbox()
    print(f"comparator: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2, {args.out}")
    if args.blocks:
        write_blocks(args.blocks)


if __name__ == "__main__":
    main()
