"""Trim DAC step, trim range and pre-trim offset of comparators 1, 8 and 15 over 40 mismatch seeds."""

import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

COMPARATORS = (1, 8, 15)
CODES = (15, 16, 17, 0, 31)
SEEDS = range(1, 41)
WINDOW_MV = 96
NOMINAL_STEP_MV = 2.5
SEGMENT_NS = 1000
SETTLE_NS = 100
MAX_STEP_NS = 20


def crossing(xs, ys):
    """Input at which a rising chain output first crosses zero, by linear interpolation."""
    for i in range(1, len(xs)):
        if ys[i - 1] < 0 <= ys[i]:
            return xs[i - 1] + (xs[i] - xs[i - 1]) * (-ys[i - 1]) / (ys[i] - ys[i - 1])
    raise ValueError("chain output does not cross zero in the sweep")


def read_ramps(path):
    """Time, then the gate differential and the chain output of each comparator, from ngspice wrdata.

    wrdata repeats the time column before every vector, so a row holds
    (t, d1, t, d8, t, d15, t, o1, t, o8, t, o15) for comparators 1, 8 and 15.
    """
    width = 4 * len(COMPARATORS)
    rows = []
    for line in Path(path).read_text().split("\n"):
        if not line.strip():
            continue
        fields = [float(v) for v in line.split()]
        if len(fields) != width:
            raise ValueError(f"{path}: expected {width} columns, got {len(fields)}")
        rows.append(fields)
    if len(rows) < 2:
        raise ValueError(f"{path}: no simulation data")
    count = len(COMPARATORS)
    times = [r[0] for r in rows]
    inputs = [[r[2 * i + 1] for r in rows] for i in range(count)]
    outputs = [[r[2 * (count + i) + 1] for r in rows] for i in range(count)]
    return times, inputs, outputs


def segment(times, values, index):
    """Samples of one code's ramp, after its settling time."""
    start = (index * SEGMENT_NS + SETTLE_NS) * 1e-9
    stop = (index + 1) * SEGMENT_NS * 1e-9
    return [v for t, v in zip(times, values) if start <= t <= stop]


def summarize(crossings, thresholds):
    """Step, half-range in sigmas and offset sigma for one comparator.

    crossings maps seed to {code: input in volts}; thresholds maps seed to the tap difference.
    """
    steps, half_ranges, offsets = [], [], []
    for seed, by_code in crossings.items():
        steps.append((by_code[17] - by_code[15]) / 2)
        half_ranges.append((by_code[31] - by_code[0]) / 2)
        offsets.append((by_code[15] + by_code[16]) / 2 - thresholds[seed])
    sigma = statistics.stdev(offsets)
    return {
        "step_mv": 1e3 * statistics.mean(steps),
        "range_sigmas": statistics.mean(half_ranges) / sigma,
        "offset_sigma_mv": 1e3 * sigma,
    }


def mismatch_header(text, seed):
    if ".param MC_MM_SWITCH=0" not in text:
        raise ValueError("header has no MC_MM_SWITCH parameter to switch on")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text, count = re.subn(r"(?m)^\.option seed=\S+", f".option seed={seed}", text)
    if count == 0:
        text += f"\n.option seed={seed}\n"
    return text


def deck(header, netlist, vdd_level):
    """One input and termination per comparator, and a slow ramp of the input for each trim code.

    A transient carries the circuit from one code to the next, so the operating point is
    solved once a sample. The ramp takes about 0.2 mV/ns, slow against the chain's settling.
    """
    ramp = ["0 0"]
    bits = {b: ["0 0"] for b in range(5)}
    for index, code in enumerate(CODES):
        t0 = index * SEGMENT_NS
        centre = (code - 15.5) * NOMINAL_STEP_MV / 1e3
        low, high = centre - WINDOW_MV / 1e3, centre + WINDOW_MV / 1e3
        ramp += [f"{t0 + 1}n {low:.4f}", f"{t0 + SETTLE_NS}n {low:.4f}", f"{t0 + SEGMENT_NS}n {high:.4f}"]
        for b in range(5):
            level = vdd_level if code >> b & 1 else 0
            bits[b] += [f"{t0 + 1}n {level}", f"{t0 + SEGMENT_NS}n {level}"]
    parts = [f"Vdiff diff 0 PWL({' '.join(ramp)})"]
    parts += [f"Vbit{b} bit{b} 0 PWL({' '.join(bits[b])})" for b in range(5)]
    trim_bits = " ".join(f"bit{b}" for b in range(5))
    for k in COMPARATORS:
        threshold = (k - 8) * 0.05
        parts += [
            f"Vp{k} p{k} 0 {1.25 + threshold:.4f}",
            f"Vn{k} n{k} 0 {1.25 - threshold:.4f}",
            f"Einp{k} inp{k}_src p{k} diff 0 1",
            f"Einn{k} inn{k}_src n{k} diff 0 -1",
            f"Rinp{k} inp{k}_src inp{k} 50",
            f"Rinn{k} inn{k}_src inn{k} 50",
            f"Xterm{k} inp{k} inn{k} vrt vrb 0 termination",
            f"X{k} inp{k} inn{k} t{k} t{16 - k} low high clk {trim_bits} nref nbias out{k} vdd 0 comparator",
        ]
    taps = " ".join(f"v(t{k})-v(t{16 - k})" for k in COMPARATORS)
    gates = " ".join(f"v(inp{k})-v(inn{k})" for k in COMPARATORS)
    chains = " ".join(f"v(x{k}.p3p)-v(x{k}.p3n)" for k in COMPARATORS)
    saved = " ".join(f"v(inp{k}) v(inn{k}) v(x{k}.p3p) v(x{k}.p3n)" for k in COMPARATORS)
    stop = len(CODES) * SEGMENT_NS
    return f"""trim sample
.include {header}
.include {netlist}
Vvdd vdd_src 0 {{vdd}}
Rvdd vdd_src vdd 2
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref
Vclk clk 0 0
Vhigh high 0 {{vdd}}
Vlow low 0 0
{chr(10).join(parts)}
.control
set num_threads=1
op
print {taps}
save {saved}
tran {MAX_STEP_NS}n {stop}n 0 {MAX_STEP_NS}n
wrdata ramps.txt {gates} {chains}
.endc
.end
"""


def run_seed(seed, header_text, netlist, workdir):
    folder = workdir / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(mismatch_header(header_text, seed))
    (folder / "trim.sp").write_text(deck(header, netlist, os.environ["SIGNOFF_VDD"]))
    result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "trim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"seed {seed}: ngspice exited with {result.returncode}")
    errors = [line for line in result.stdout.splitlines() if line.startswith("Error")]
    if errors:
        raise RuntimeError(f"seed {seed}: {errors[0]}")
    taps = {}
    for k in COMPARATORS:
        match = re.search(rf"^v\(t{k}\)-v\(t{16 - k}\)\s*=\s*(\S+)", result.stdout, re.M)
        if not match:
            raise RuntimeError(f"seed {seed}: no tap difference for comparator {k}")
        taps[k] = float(match.group(1))
    times, inputs, outputs = read_ramps(folder / "ramps.txt")
    found = {k: {} for k in COMPARATORS}
    for index, code in enumerate(CODES):
        for position, k in enumerate(COMPARATORS):
            xs = segment(times, inputs[position], index)
            ys = segment(times, outputs[position], index)
            try:
                found[k][code] = crossing(xs, ys)
            except ValueError as error:
                raise RuntimeError(f"seed {seed}, comparator {k}, code {code}: {error}") from error
    return seed, found, taps


def main():
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda s: run_seed(s, header_text, netlist, workdir), SEEDS))
    for k in COMPARATORS:
        figures = summarize({seed: found[k] for seed, found, _ in results},
                            {seed: taps[k] for seed, _, taps in results})
        print(f"# comparator {k}")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
