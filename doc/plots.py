"""Writes the datasheet's plots from a converter bench run (make plots)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import converter_post as post  # noqa: E402


def ramp_plot(data, vdd, start, stop, samples, output, label):
    time, columns = post.load(data, ["v(clk)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(inp)", "v(inn)"])
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    edges = post.rising_edges(time, waves["clk"], vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) != samples:
        raise post.WaveformError(f"{len(edges)} sampling edges, {samples} expected")
    codes = post.read_codes(time, waves, vdd, edges, 3, 2e-9)
    level = np.interp(edges, time, waves["inp"] - waves["inn"]) * 1e3
    valid = [(x, code) for x, code in zip(level, codes) if code is not None]

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.step([x for x, _ in valid], [code for _, code in valid], where="post", label=label)
    ideal = np.clip(np.floor(level / 50 + 8), 0, 15)
    axes.plot(level, ideal, color="0.6", linestyle=":", label="ideal, 50 mV LSB")
    axes.set_xlabel("differential input at the pins (mV)")
    axes.set_ylabel("output code (Gray decoded)")
    axes.set_yticks(range(0, 16, 3))
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", required=True, help="converter.dat of a converter bench run")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--label", required=True, help="the run that made the data")
    parser.add_argument("--output", default=str(Path(__file__).resolve().parent / "converter_ramp.png"))
    args = parser.parse_args(argv)
    ramp_plot(args.data, args.vdd, 6e-9, 206e-9, 100, args.output, args.label)


if __name__ == "__main__":
    main()
