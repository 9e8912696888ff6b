"""Writes the datasheet's plots from the run folders of one sign-off run (make plots)."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import converter_post as post  # noqa: E402
import trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_VDD = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
COLOURS = {"tt": "C0", "ss_cold": "C1", "ff_hot": "C3"}


class PlotError(Exception):
    pass


def needed(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: not found")
    return path


def table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = needed(path).read_text().split("\n")
    names = lines[0].split()
    rows = [[float(v) for v in line.split()] for line in lines[1:] if line.strip()]
    data = np.array(rows)
    if data.ndim != 2 or data.shape[1] != len(names) or len(rows) < 2:
        raise PlotError(f"{path}: not a table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    print(f"plots: {output}")


def transfer(run, out, label):
    data = needed(run / "converter" / "tt" / "converter.dat")
    time, columns = post.load(data, ["v(clk)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(inp)", "v(inn)"])
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    edges = post.sampling_edges(time, waves["clk"], CORNER_VDD["tt"], 6e-9, 206e-9, 100, 3, 2e-9)
    codes = post.read_codes(time, waves, CORNER_VDD["tt"], edges, 3, 2e-9)
    level = np.interp(edges, time, waves["inp"] - waves["inn"]) * 1e3
    valid = [(x, code) for x, code in zip(level, codes) if code is not None]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.step([x for x, _ in valid], [code for _, code in valid], where="post", label=f"tt, {label}")
    ideal = np.clip(np.floor(level / 50 + 8), 0, 15)
    axes.plot(level, ideal, color="0.6", linestyle=":", label="ideal, 50 mV LSB")
    axes.set_xlabel("differential input at the pins (mV)")
    axes.set_ylabel("output code (Gray decoded)")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    save(figure, out / "converter_ramp.png")


def chain_ac(run, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        columns = table(run / "chain_ac" / corner / "chain_ac.dat")
        axes.semilogx(columns["frequency"] / 1e6, columns["gain"], color=COLOURS[corner], label=corner)
    axes.axhline(26, color="0.5", linestyle=":", label="26 dB")
    axes.axvline(500, color="0.5", linestyle="--", label="500 MHz")
    axes.set_xlim(1, 20e3)
    axes.set_ylim(0, 40)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("chain gain (dB)")
    axes.set_title(f"DDA and three preamplifiers, extracted, {label}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out / "chain_ac.png")


def resolve(run, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        columns = table(run / "resolve" / corner / "resolve.dat")
        time = columns["time"] * 1e9
        window = (time >= 4.5) & (time <= 9.5)
        axes.plot(time[window], columns["v(out)"][window], color=COLOURS[corner], label=f"OUT, {corner}")
    columns = table(run / "resolve" / "tt" / "resolve.dat")
    time = columns["time"] * 1e9
    window = (time >= 4.5) & (time <= 9.5)
    axes.plot(time[window], columns["v(clk)"][window], color="0.6", linestyle=":", label="CLK, tt")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"comparator 8, +/-35 mV alternating, extracted, {label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    save(figure, out / "resolve.png")


def trim_transfer(run, out, label, comparator=8):
    position = trim.COMPARATORS.index(comparator)
    folder = run / "trim" / "tt"
    seeds = sorted(folder.glob("seed*"), key=lambda path: int(path.name[4:]))
    if not seeds:
        raise PlotError(f"{folder}: no seed folders")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for seed in seeds:
        times, inputs, outputs = trim.read_ramps(needed(seed / "ramps.txt"))
        points = []
        for index, code in enumerate(trim.CODES):
            xs = trim.segment(times, inputs[position], index)
            ys = trim.segment(times, outputs[position], index)
            points.append((code, 1e3 * trim.crossing(xs, ys)))
        points.sort()
        axes.plot([c for c, _ in points], [v for _, v in points], color="C0", alpha=0.25, marker=".")
    codes = np.arange(32)
    axes.plot(codes, (codes - 15.5) * 2.5, color="0.3", linestyle=":", label="(c - 15.5) x 2.5 mV")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold of comparator 8 (mV)")
    axes.set_title(f"{len(seeds)} mismatch seeds at tt, codes 0, 15, 16, 17 and 31, {label}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out / "trim_transfer.png")


def rows(path):
    with open(needed(path), newline="") as handle:
        found = list(csv.DictReader(handle))
    if not found:
        raise PlotError(f"{path}: no rows")
    return found


def yield_histogram(run, out, label, corner="ss_cold"):
    instances = rows(run / "model" / corner / "instances.csv")
    errors = []
    for row in instances:
        levels = [float(row[f"threshold_{k}_mv"]) for k in range(1, 16)]
        errors += [level - (k - 8) * 50 for k, level in zip(range(1, 16), levels)]
    passed = sum(int(row["passes"]) for row in instances)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(errors, bins=np.arange(-8, 8.01, 0.25), color="C0")
    for limit in (-7.5, 7.5):
        axes.axvline(limit, color="C3", linestyle="--")
    axes.set_xlabel("threshold error after calibration (mV)")
    axes.set_ylabel("comparators")
    axes.set_title(f"model at {corner}, {len(instances)} instances x 15 comparators, "
                   f"{passed} instances pass, {label}", fontsize=8)
    axes.grid(alpha=0.3)
    save(figure, out / "yield_histogram.png")


def spectrum(run, out, label, corner="ss_cold"):
    found = rows(run / "model" / corner / "spectrum.csv")
    frequency = np.array([float(row["frequency_mhz"]) for row in found])
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for column, name, colour in (("nominal_dbc", "nominal instance", "C0"), ("lowest_dbc", "lowest of 200", "C3")):
        axes.plot(frequency, [float(row[column]) for row in found], color=colour, linewidth=0.8, label=name)
    axes.set_xlim(0, 250)
    axes.set_ylim(-80, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_title(f"model at {corner}, -1 dBFS at 237.8 MHz, 1024 samples at 500 MS/s, {label}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, out / "spectrum.png")


def layout_picture(gds, out):
    import picture

    picture.write_picture(needed(gds), out / "comparator_layout.png", 1400)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True, type=Path, help="spec folder of a signoff run of levcal4.toml")
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "comparator.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    transfer(args.run, args.out, args.label)
    chain_ac(args.run, args.out, args.label)
    resolve(args.run, args.out, args.label)
    trim_transfer(args.run, args.out, args.label)
    yield_histogram(args.run, args.out, args.label)
    spectrum(args.run, args.out, args.label)
    layout_picture(args.gds, args.out)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, post.WaveformError) as error:
        sys.exit(f"plots: {error}")
