"""Reads the memory bench's staircase and prints the comparator's thresholds."""

import argparse
import math
import os
import sys

import numpy as np

from converter_post import WaveformError, load, logic_level, rising_edges


def decisions(time, waves, vdd, period):
    """Input differential and decision at every latch edge."""
    edges = rising_edges(time, waves["ckl"], vdd / 2)
    edges = edges[edges + 0.75 * period <= time[-1]]
    differential = np.interp(edges, time, waves["inp"] - waves["inn"])
    levels = [logic_level(float(np.interp(edge + 0.75 * period, time, waves["out"])), vdd) for edge in edges]
    return differential, levels


def flips(inputs, levels, before):
    """Thresholds where a staircase's decisions leave the value they start from, and every later change."""
    if None in levels:
        raise WaveformError("a decision is no valid logic level")
    if levels[0] != before:
        raise WaveformError("the staircase starts past the threshold")
    points = [(inputs[n] + inputs[n + 1]) / 2 for n in range(len(levels) - 1) if levels[n] != levels[n + 1]]
    if not points:
        raise WaveformError("the staircase never crosses the threshold")
    return points


def thresholds(inputs, levels, lead, steps, hold):
    """Threshold points of the three cases: after 0s (rising), after 1s (falling), after one opposite decision."""
    needed = lead + 4 * steps + 2 * hold
    if len(levels) < needed:
        raise WaveformError(f"{len(levels)} decisions, {needed} expected")
    rising = slice(lead, lead + steps)
    falling = slice(lead + steps + hold, lead + 2 * steps + hold)
    start = lead + 2 * steps + 2 * hold
    ramp = slice(start + 1, start + 2 * steps, 2)
    far = slice(start, start + 2 * steps, 2)
    if any(level != 1 for level in levels[far]):
        raise WaveformError("a far level did not decide 1")
    return {
        "zeros": flips(inputs[rising], levels[rising], 0),
        "ones": flips(inputs[falling], levels[falling], 1),
        "opposite": flips(inputs[ramp], levels[ramp], 0),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "memory.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--lead", type=int, required=True, help="cycles before the first staircase")
    parser.add_argument("--steps", type=int, required=True, help="levels of each staircase")
    parser.add_argument("--hold", type=int, required=True, help="cycles between staircases")
    parser.add_argument("--period", type=float, default=2e-9)
    args = parser.parse_args(argv)
    if not math.isfinite(args.vdd) or args.vdd <= 0:
        raise WaveformError("no supply voltage given")

    time, columns = load(args.data, ["v(ckl)", "v(out)", "v(inp)", "v(inn)"])
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    inputs, levels = decisions(time, waves, args.vdd, args.period)
    found = thresholds(inputs, levels, args.lead, args.steps, args.hold)

    every = []
    for case, points in found.items():
        print(f"threshold_{case}_mv = {points[0] * 1e3:.4f}")
        if len(points) > 1:
            print(f"{case}: {len(points)} changes, " + " ".join(f"{point * 1e3:.4f}" for point in points) + " mV")
        every += points
    print(f"spread_mv = {(max(every) - min(every)) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"memory_post: {error}", file=sys.stderr)
        sys.exit(1)
