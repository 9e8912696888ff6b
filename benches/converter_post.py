"""Reads the converter bench's waveforms and prints code and decision figures."""

import argparse
import math
import os
import sys

import numpy as np

LSB = 0.05
CODES = 16
QUARTER_STEP = 0.625e-3
LINEAR_SPAN = 0.1
MINIMUM_FIT_POINTS = 8


class WaveformError(Exception):
    pass


def load(path, names):
    if not os.path.exists(path):
        raise WaveformError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise WaveformError(f"{path}: missing columns {missing}")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    return time, {name: columns[name.lower()] for name in names}


def rising_edges(time, wave, threshold):
    above = wave > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    start, stop = wave[index], wave[index + 1]
    fraction = (threshold - start) / (stop - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def gray_to_binary(bits):
    """bits is (g3, g2, g1, g0)."""
    value = 0
    binary = 0
    for gray in bits:
        binary ^= gray
        value = (value << 1) | binary
    return value


def logic_level(level, vdd):
    if level > 0.9 * vdd:
        return 1
    if level < 0.1 * vdd:
        return 0
    return None


def read_codes(time, waves, vdd, edges, latency, period):
    """Code for each sampling edge, None where a bit is no valid logic level."""
    codes = []
    for edge in edges:
        when = edge + latency * period + 0.9 * period
        bits = [logic_level(float(np.interp(when, time, waves[name])), vdd) for name in ("d3", "d2", "d1", "d0")]
        codes.append(None if None in bits else gray_to_binary(bits))
    return codes


def ideal_codes(time, waves, edges):
    result = []
    for edge in edges:
        differential = float(np.interp(edge, time, waves["inp"]) - np.interp(edge, time, waves["inn"]))
        result.append(min(CODES - 1, max(0, math.floor(differential / LSB + CODES / 2))))
    return result


def ramp_figures(codes):
    valid = [code for code in codes if code is not None]
    invalid = len(codes) - len(valid)
    decreases = sum(1 for before, after in zip(valid, valid[1:]) if after < before)
    return {
        "codes_present": len(set(valid)),
        "monotonic_errors": decreases + invalid,
        "invalid_levels": invalid,
    }


def hop_figures(codes, expected):
    errors = sum(1 for got, want in zip(codes, expected) if got != want)
    return {"hop_errors": errors, "hop_samples": len(codes)}


def chain_gain(input_differential, output_differential):
    """Slope of the chain output against the input where the output is still small."""
    linear = np.abs(output_differential) < LINEAR_SPAN
    if np.count_nonzero(linear) < MINIMUM_FIT_POINTS:
        raise WaveformError("too few points near the crossing to fit the chain gain")
    x = input_differential[linear]
    if np.ptp(x) <= 0:
        raise WaveformError("the input does not move near the crossing")
    slope = np.polyfit(x, output_differential[linear], 1)[0]
    if slope <= 0:
        raise WaveformError(f"chain gain {slope:.3g} is not positive")
    return float(slope)


def decision_errors(time, latch_clock, decision, output_differential, gain, vdd, windows, period):
    """Latch decisions against the sign of a chain output larger than gain times a quarter step."""
    bar = gain * QUARTER_STEP
    edges = rising_edges(time, latch_clock, vdd / 2)
    inside = np.zeros(len(edges), dtype=bool)
    for start, stop in windows:
        inside |= (edges >= start) & (edges <= stop)
    checked = 0
    errors = 0
    for edge in edges[inside]:
        output = float(np.interp(edge, time, output_differential))
        if abs(output) <= bar:
            continue
        if edge + 0.75 * period > time[-1]:
            raise WaveformError("the run ends before the last decision is read")
        checked += 1
        if logic_level(float(np.interp(edge + 0.75 * period, time, decision)), vdd) != int(output > 0):
            errors += 1
    return errors, checked


def sampling_edges(time, clock, vdd, start, stop, samples, latency, period):
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if len(edges) != samples:
        raise WaveformError(f"{len(edges)} sampling edges between {start:g} and {stop:g} s, {samples} expected")
    if edges[-1] + (latency + 1) * period > time[-1]:
        raise WaveformError("the run ends before the last code leaves the pipeline")
    return edges


def comparator_list(text):
    try:
        numbers = [int(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of comparators: {text}") from None
    if not numbers or any(number < 1 or number > CODES - 1 for number in numbers):
        raise argparse.ArgumentTypeError(f"comparators run from 1 to {CODES - 1}: {text}")
    return numbers


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "converter.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--start", type=float, help="first sampling edge of the ramp window (s)")
    parser.add_argument("--stop", type=float)
    parser.add_argument("--samples", type=int)
    parser.add_argument("--hop-start", type=float, help="first sampling edge of the code hops (s)")
    parser.add_argument("--hop-stop", type=float)
    parser.add_argument("--hop-samples", type=int)
    parser.add_argument("--comparators", type=comparator_list, default=[],
                        help="comparators whose latch decisions are checked, e.g. 1,8,12")
    parser.add_argument("--latency", type=int, default=3)
    parser.add_argument("--period", type=float, default=2e-9)
    args = parser.parse_args(argv)
    if not math.isfinite(args.vdd) or args.vdd <= 0:
        raise WaveformError("no supply voltage given")
    ramp = (args.start, args.stop, args.samples)
    hops = (args.hop_start, args.hop_stop, args.hop_samples)
    for window in (ramp, hops):
        if any(value is not None for value in window) and None in window:
            raise WaveformError("a window needs its start, stop and samples")
    if ramp[0] is None and hops[0] is None:
        raise WaveformError("no window given")
    if args.comparators and ramp[0] is None:
        raise WaveformError("the chain gain is fitted on the ramp, which is not given")

    names = ["v(clk)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(inp)", "v(inn)"]
    for k in args.comparators:
        names += [f"v(xdut.ckl{k})", f"v(xdut.q{k})", f"v(xdut.xarray.xcmp{k}.p3p)", f"v(xdut.xarray.xcmp{k}.p3n)"]
    time, columns = load(args.data, names)
    waves = {name[2:-1]: wave for name, wave in columns.items()}

    windows = []
    figures = {}
    if ramp[0] is not None:
        edges = sampling_edges(time, waves["clk"], args.vdd, *ramp, args.latency, args.period)
        codes = read_codes(time, waves, args.vdd, edges, args.latency, args.period)
        print("codes: " + " ".join("x" if code is None else str(code) for code in codes))
        figures.update(ramp_figures(codes))
        windows.append((ramp[0], ramp[1] + args.period / 2))
    if hops[0] is not None:
        edges = sampling_edges(time, waves["clk"], args.vdd, *hops, args.latency, args.period)
        codes = read_codes(time, waves, args.vdd, edges, args.latency, args.period)
        print("hop codes: " + " ".join("x" if code is None else str(code) for code in codes))
        figures.update(hop_figures(codes, ideal_codes(time, waves, edges)))
        windows.append((hops[0], hops[1] + args.period / 2))

    if args.comparators:
        on_ramp = (time >= ramp[0]) & (time <= ramp[1])
        differential = waves["inp"] - waves["inn"]
        total = 0
        checked = 0
        for k in args.comparators:
            output = waves[f"xdut.xarray.xcmp{k}.p3p"] - waves[f"xdut.xarray.xcmp{k}.p3n"]
            gain = chain_gain(differential[on_ramp], output[on_ramp])
            errors, count = decision_errors(time, waves[f"xdut.ckl{k}"], waves[f"xdut.q{k}"], output, gain,
                                            args.vdd, windows, args.period)
            print(f"comparator {k}: chain gain {gain:.1f}, {errors} of {count} decisions against the chain")
            total += errors
            checked += count
        figures["decision_errors"] = total
        figures["decisions_checked"] = checked

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as error:
        print(f"converter_post: {error}", file=sys.stderr)
        sys.exit(1)
