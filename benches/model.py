"""Transistor figures for the levcal4 model at one corner, then its yield and SNDR."""

import argparse
import csv
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import levcal4_model as model  # noqa: E402
from converter_post import WaveformError  # noqa: E402
from trim import mismatch_header  # noqa: E402
from memory_post import decisions, thresholds as memory_thresholds  # noqa: E402

POSITIONS = (1, 8, 15)
# One mismatch-seeded comparator a position in each deck. A deck of fifteen
# seeded comparators held 3.3 GB, because every seeded device carries model
# cards of its own, and parallel runs of it met the memory limit in CI.
SAMPLE_SEEDS = tuple(range(101, 115))
SAMPLES_A_POSITION = 1
LADDER_SEEDS = (201, 202, 203, 204)
LADDERS_A_DECK = model.INSTANCES // 4
MODEL_SEED = 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# sample deck timeline, ns
# The ramps run up and back down, so the chain's lag cancels in the mean of
# the two crossings. The code slots then hold the input on the taps.
RAMP_SPAN_V = 0.04
RAMP_NS = 80
RAMP_SETTLE_NS = 10
NOMINAL_RAMP_CODES = (16, 15, 17)
SAMPLE_RAMP_CODES = (16,)
SLOT_CODES = (8, 10, 12, 14, 16, 18, 20, 22, 24)
CODE_NS = 8
CAL_SETTLE_NS = 30
MAX_STEP_NS = 2.0
LINEAR_SHARE = 0.8
# The sample decks keep ngspice's default solver. On a deck of three
# comparators KLU took twice its time, with thresholds equal within 0.1 uV.

# memory deck
MEMORY_COMPARATOR = 12
MEMORY_LEAD = 3
MEMORY_LEVELS = 13
MEMORY_HOLD = 2
MEMORY_STEP_V = 0.1e-3
MEMORY_FAR_V = 0.02
MEMORY_MAX_STEP = {"signoff": 10e-12, "finer": 5e-12}
PERIOD_NS = 2.0


class SimulationError(RuntimeError):
    pass


# decks and runs

def run_deck(folder, name, text):
    """Runs one deck in its own folder and returns ngspice's output; any error raises."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder.name}/{name}: ngspice exited with {result.returncode}")
    errors = [line for line in log.splitlines()
              if line.lower().startswith("error") or "timestep too small" in line.lower()]
    if errors:
        raise SimulationError(f"{folder.name}/{name}: {errors[0]}")
    return result.stdout


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path}: no simulation output")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two samples")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:]])
    except ValueError:
        raise WaveformError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite sample")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: missing columns {missing}")
    return data[:, 0], {name: data[:, header.index(name.lower())] for name in names}


def values(text, pattern):
    """Every match of a regular expression with one number, as floats keyed by its other groups."""
    found = {}
    for match in re.finditer(pattern, text, re.M):
        groups = match.groups()
        found[groups[:-1] if len(groups) > 2 else groups[0]] = float(groups[-1])
    return found


def figure(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M | re.I)
    if not match:
        raise WaveformError(f"no figure {name} in the simulator output")
    return float(match.group(1))


REFERENCES = """Vvdd vdd_src 0 {vdd}
Rvdd vdd_src vdd 2
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2
Xladder vrt vrb t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
Xbias vdd 0 nbias bias
Xtrimref vdd 0 vrt vrb nbias nref trim_ref
"""


# offsets, trim step and CAL-to-normal change

def sample_timeline(ramp_codes):
    """Start times in ns of the ramps, the normal code slots, CAL rising, the CAL code slots and the end."""
    ramp_length = RAMP_SETTLE_NS + 2 * RAMP_NS
    ramps = [index * ramp_length for index in range(len(ramp_codes))]
    normal = len(ramp_codes) * ramp_length
    cal = normal + len(SLOT_CODES) * CODE_NS
    slots = cal + CAL_SETTLE_NS
    stop = slots + len(SLOT_CODES) * CODE_NS
    return ramps, normal, cal, slots, stop


def sample_deck(header, netlist, count, vdd, ramp_codes):
    """Comparators 1, 8 and 15, count of each: ramps in normal mode, then code slots in normal and CAL mode.

    The pin sources are scaled at the operating point so that each pin
    difference equals its tap difference, because the termination's ratio
    follows the resistor corner.
    """
    ramps, normal, cal, slots, stop = sample_timeline(ramp_codes)
    ramp = ["0 0"]
    codes = []
    for start, code in zip(ramps, ramp_codes):
        ramp += [f"{start + 1}n {-RAMP_SPAN_V}", f"{start + RAMP_SETTLE_NS}n {-RAMP_SPAN_V}",
                 f"{start + RAMP_SETTLE_NS + RAMP_NS}n {RAMP_SPAN_V}",
                 f"{start + RAMP_SETTLE_NS + 2 * RAMP_NS}n {-RAMP_SPAN_V}"]
        codes.append((start, code))
    ramp += [f"{normal + 1}n 0"]
    codes += [(normal + CODE_NS * index, code) for index, code in enumerate(SLOT_CODES)]
    codes += [(slots + CODE_NS * index, code) for index, code in enumerate(SLOT_CODES)]
    bits = {b: ["0 0"] for b in range(5)}
    for start, code in codes:
        for b in range(5):
            level = vdd if code >> b & 1 else 0
            bits[b] += [f"{start + 0.1:.1f}n {bits[b][-1].split()[1]}", f"{start + 0.3:.1f}n {level}"]
    parts = [f"Vdiff diff 0 PWL({' '.join(ramp)})",
             f"Vcal cal_src 0 PWL(0 0 {cal}n 0 {cal + 0.1}n {vdd})",
             "Rcal cal_src cal 100",
             "Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4",
             "Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4",
             "Vclk clk_src 0 0", "Rclk clk_src clk 25"]
    for b in range(5):
        parts += [f"Vbit{b} bit{b}_src 0 PWL({' '.join(bits[b])})", f"Rbit{b} bit{b}_src bit{b} 100"]
    trim_bits = " ".join(f"bit{b}" for b in range(5))
    chains, centring = [], []
    for k in POSITIONS:
        threshold = (k - 8) * model.LSB
        parts += [
            f"Vp{k} p{k} 0 {1.25 + threshold:.4f}",
            f"Vn{k} n{k} 0 {1.25 - threshold:.4f}",
            f"Einp{k} inp{k}_src p{k} diff 0 1",
            f"Einn{k} inn{k}_src n{k} diff 0 -1",
            f"Rinp{k} inp{k}_src inp{k} 50",
            f"Rinn{k} inn{k}_src inn{k} 50",
            f"Xterm{k} inp{k} inn{k} vrt vrb 0 termination",
        ]
        if k != 8:
            centring += [f"let level = 1.25 + {threshold} * (v(t{k}) - v(t{16 - k})) / (v(inp{k}) - v(inn{k}))",
                         f"alter Vp{k} dc = $&level",
                         f"let level = 2.5 - level",
                         f"alter Vn{k} dc = $&level"]
        for index in range(count):
            name = f"c{k}_{index}"
            parts.append(f"X{name} inp{k} inn{k} t{k} t{16 - k} cali calb clk {trim_bits} nref nbias out_{name} vdd 0 comparator")
            chains.append(name)
    taps = " ".join(f"v(t{k})-v(t{16 - k}) v(inp{k})-v(inn{k})" for k in POSITIONS)
    saved = " ".join(f"v(inp{k}) v(inn{k})" for k in POSITIONS) + " " + " ".join(
        f"v(x{name}.p3p) v(x{name}.p3n)" for name in chains)
    lets = "\n".join(f"let g{k} = v(inp{k}) - v(inn{k})" for k in POSITIONS)
    lets += "\n" + "\n".join(f"let o_{name} = v(x{name}.p3p) - v(x{name}.p3n)" for name in chains)
    vectors = " ".join(f"g{k}" for k in POSITIONS) + " " + " ".join(f"o_{name}" for name in chains)
    return f"""model sample: comparators {', '.join(map(str, POSITIONS))} in normal and CAL mode
.include {header}
.include {netlist}
{REFERENCES}{chr(10).join(parts)}
.control
set num_threads=1
op
{chr(10).join(centring)}
op
print {taps}
save {saved}
tran {MAX_STEP_NS}n {stop}n 0 {MAX_STEP_NS}n
{lets}
set wr_singlescale
set wr_vecnames
wrdata chains.txt {vectors}
.endc
.end
"""


def crossing(xs, ys, rising=True):
    """Input at which the chain output first crosses zero in the given direction, and the slope there."""
    for i in range(1, len(xs)):
        before, after = (ys[i - 1], ys[i]) if rising else (-ys[i - 1], -ys[i])
        if before < 0 <= after and xs[i] != xs[i - 1]:
            point = xs[i - 1] + (xs[i] - xs[i - 1]) * (-before) / (after - before)
            return point, (ys[i] - ys[i - 1]) / (xs[i] - xs[i - 1])
    raise WaveformError("chain output does not cross zero in the ramp")


def at_times(time, wave, times):
    return np.interp(times, time, wave)


def analyse_samples(time, waves, taps, gates, names, ramp_codes):
    """Crossings, code-16 transfer and code-slot outputs of every comparator of a sample deck.

    taps and gates map k to the tap difference and the pin difference at the
    operating point, with the ramp at zero. Ramp thresholds are against the
    tap difference.
    """
    ramps, normal, _, slots, _ = sample_timeline(ramp_codes)
    ends = lambda first: (first + CODE_NS * (np.arange(len(SLOT_CODES)) + 0.9)) * 1e-9
    results = []
    for name in names:
        k = int(name[1:].split("_")[0])
        gate, out = waves[f"g{k}"], waves[f"o_{name}"]
        found, lags, transfer = {}, [], None
        for start, code in zip(ramps, ramp_codes):
            up = (time >= (start + RAMP_SETTLE_NS) * 1e-9) & (time <= (start + RAMP_SETTLE_NS + RAMP_NS) * 1e-9)
            down = (time >= (start + RAMP_SETTLE_NS + RAMP_NS) * 1e-9) & (time <= (start + RAMP_SETTLE_NS + 2 * RAMP_NS) * 1e-9)
            rising, _ = crossing(gate[up], out[up], rising=True)
            falling, _ = crossing(gate[down], out[down], rising=False)
            found[code] = (rising + falling) / 2 - taps[k]
            lags.append(rising - falling)
            if code == 16:
                transfer = (gate[up], out[up], gate[down], out[down], (rising + falling) / 2)
        results.append({"k": k, "thresholds": found, "transfer": transfer,
                        "normal": at_times(time, out, ends(normal)), "cal": at_times(time, out, ends(slots)),
                        "input": gates[k] - taps[k], "lag": float(np.mean(lags))})
    return results


def monotonic_part(inputs, outputs, limit):
    """The stretch of a ramp around its zero crossing where the output rises and stays within the limit."""
    centre = int(np.argmin(np.abs(outputs)))
    low = high = centre
    while low > 0 and outputs[low - 1] < outputs[low] and outputs[low - 1] > -limit:
        low -= 1
    while high < len(outputs) - 1 and outputs[high + 1] > outputs[high] and outputs[high + 1] < limit:
        high += 1
    return inputs[low:high + 1], outputs[low:high + 1]


def distance_from_threshold(transfer, level):
    """Input above the code-16 threshold that gives this chain output, from the ramps up and down.

    None when the level lies outside the part of the ramps that rises
    steadily, where the chain is saturated.
    """
    up_in, up_out, down_in, down_out, threshold = transfer
    limit = LINEAR_SHARE * min(np.max(np.abs(up_out)), np.max(np.abs(down_out)))
    points = []
    for inputs, outputs in ((up_in, up_out), (down_in[::-1], down_out[::-1])):
        inputs, outputs = monotonic_part(np.asarray(inputs), np.asarray(outputs), limit)
        if not outputs[0] <= level <= outputs[-1]:
            return None
        points.append(np.interp(level, outputs, inputs))
    return float(np.mean(points)) - threshold


def trim_step(sample):
    found = sample["thresholds"]
    return (found[17] - found[15]) / 2


def offset(sample, step):
    """Normal-mode offset, less the half step that code 16 adds."""
    return sample["thresholds"][16] - step / 2


def cal_change(sample, step):
    """Normal-mode offset less the CAL-mode one, from the chain outputs at one code in both modes.

    With the pins on the taps, the normal-mode output at code c sits the
    input minus (offset + (c-15.5) steps) from its threshold, and the CAL-mode
    output minus (CAL offset + (c-16) steps). The ramp's transfer turns each
    output back into an input. We take the code that leaves both outputs
    nearest zero, so the DAC's own errors cancel. None when no code brings
    both into the ramp's steady part.
    """
    normal, cal = np.asarray(sample["normal"]), np.asarray(sample["cal"])
    best = int(np.argmin(np.maximum(np.abs(normal), np.abs(cal))))
    normal_distance = distance_from_threshold(sample["transfer"], normal[best])
    cal_distance = distance_from_threshold(sample["transfer"], cal[best])
    if normal_distance is None or cal_distance is None:
        return None
    return sample["input"] + cal_distance - normal_distance - step / 2


def run_samples(header_text, netlist, workdir, seed, count, vdd):
    folder = workdir / ("nominal" if seed is None else f"seed{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text if seed is None else mismatch_header(header_text, seed))
    ramp_codes = NOMINAL_RAMP_CODES if seed is None else SAMPLE_RAMP_CODES
    output = run_deck(folder, "sample", sample_deck(header, netlist, count, vdd, ramp_codes))
    taps = {int(k): v for k, v in values(output, rf"^v\(t(\d+)\)-v\(t\d+\)\s*=\s*({NUMBER})").items()}
    gates = {int(k): v for k, v in values(output, rf"^v\(inp(\d+)\)-v\(inn\d+\)\s*=\s*({NUMBER})").items()}
    if sorted(taps) != list(POSITIONS) or sorted(gates) != list(POSITIONS):
        raise SimulationError(f"{folder.name}: tap or pin differences missing")
    names = [f"c{k}_{index}" for k in POSITIONS for index in range(count)]
    time_axis, waves = read_table(folder / "chains.txt", [f"g{k}" for k in POSITIONS] + [f"o_{n}" for n in names])
    return analyse_samples(time_axis, waves, taps, gates, names, ramp_codes)


def statistics(samples, step):
    """Offset and CAL-to-normal change at comparators 1, 8 and 15: means a position, pooled sigmas.

    The sigmas are pooled over the three positions, about their own means,
    because a dozen samples a position cannot tell their sigmas apart.
    """
    figures = {}
    for key, measure in (("offset", offset), ("change", cal_change)):
        means, sigmas, residuals = [], [], []
        for k in POSITIONS:
            found = [measure(item, step) for item in samples if item["k"] == k]
            found = np.array([value for value in found if value is not None])
            if len(found) < 2:
                raise WaveformError(f"fewer than two samples of the {key} at comparator {k}")
            means.append(float(found.mean()))
            sigmas.append(float(found.std(ddof=1)))
            residuals += list(found - found.mean())
        pooled = float(np.sqrt(np.sum(np.square(residuals)) / (len(residuals) - len(POSITIONS))))
        figures[key] = {"means": means, "sigmas": sigmas, "pooled": pooled, "count": len(residuals)}
    return figures


# ladder

def ladder_deck(header, netlist, count):
    parts = [f"Xl{index} vrt vrb " + " ".join(f"t{k}_{index}" for k in range(1, 16)) + " 0 ladder"
             for index in range(count)]
    prints = "\n".join("print " + " ".join(f"v(t{k}_{index})-v(t{16 - k}_{index})" for k in range(1, 16))
                       for index in range(count))
    return f"""model ladder: {count} mismatch samples of the ladder
.include {header}
.include {netlist}
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2
{chr(10).join(parts)}
.control
set num_threads=1
op
print v(vrt)-v(vrb)
{prints}
.endc
.end
"""


def ladder_errors(output, count):
    """Tap difference of every comparator less its share of the reference span, one row a ladder."""
    span = figure(output, "v(vrt)-v(vrb)")
    found = values(output, rf"^v\(t(\d+)_(\d+)\)-v\(t\d+_\d+\)\s*=\s*({NUMBER})")
    errors = np.zeros((count, 15))
    for index in range(count):
        for k in range(1, 16):
            key = (str(k), str(index))
            if key not in found:
                raise WaveformError(f"no tap difference {k} of ladder {index}")
            errors[index, k - 1] = found[key] - (k - 8) * span / 8
    return errors


def run_ladders(header_text, netlist, workdir, seed, count):
    folder = workdir / ("ladder_nominal" if seed is None else f"ladder{seed}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text if seed is None else mismatch_header(header_text, seed))
    output = run_deck(folder, "ladder", ladder_deck(folder / "header.spice", netlist, count))
    return ladder_errors(output, count)


# chain response and noise

def chain_deck(header, netlist, frequency):
    return f"""model chain: comparator 8 chain, pins to the latch input, AC and noise
.include {header}
.include {netlist}
{REFERENCES}Xterm inp inn vrt vrb 0 termination
Vinp inp_src 0 DC 1.25 AC 0.5
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 0.5 180
Rinn inn_src inn 50
Vclk clk_src 0 0
Rclk clk_src clk 25
Vhigh high_src 0 {{vdd}}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100
Xcmp inp inn t8 t8 low high clk low low low low high nref nbias out vdd 0 comparator
Xflop clk out 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
Cout out 0 5f
.control
set num_threads=1
save v(inp) v(inn) v(xcmp.p3p) v(xcmp.p3n)
ac lin 1 1e6 1e6
let dc_gain = mag((v(xcmp.p3p) - v(xcmp.p3n)) / (v(inp) - v(inn)))
print dc_gain
ac lin 1 {frequency} {frequency}
let sine_gain = mag((v(xcmp.p3p) - v(xcmp.p3n)) / (v(inp) - v(inn)))
let sine_phase = cph((v(xcmp.p3p) - v(xcmp.p3n)) / (v(inp) - v(inn)))
print sine_gain
print sine_phase
save all
noise v(xcmp.p3p, xcmp.p3n) Vinp dec 20 1e6 20e9
print onoise_total
.endc
.end
"""


# input path

def path_deck(header, netlist, frequency):
    """Input stage of every comparator on the input line, as the input AC bench builds it."""
    stages = []
    for k in range(1, 16):
        line_p, line_n = ("inp", "inn") if k == 8 else (f"inp_{k}", f"inn_{k}")
        stages += [f"Xin{k} {line_p} {line_n} t{k} t{16 - k} cali calb nref gp{k} gn{k} d{k}p d{k}n vdd 0 path_stage",
                   f"Xpre{k} d{k}p d{k}n p{k}p p{k}n nbias vdd 0 preamp",
                   f"Cp{k}p p{k}p 0 4f", f"Cp{k}n p{k}n 0 4f"]
    saved = " ".join(f"v(gp{k}) v(gn{k})" for k in range(1, 16))
    control = []
    for k in range(1, 16):
        offset = (k - 8) * model.LSB
        control += [f"alter Vinp dc = {1.25 + offset:.4f}", f"alter Vinn dc = {1.25 - offset:.4f}",
                    f"ac lin 1 {frequency} {frequency}",
                    f"let rp = v(gp{k}) / v(inp)", f"let rn = v(gn{k}) / v(inn)",
                    f"let dp = -atan(imag(rp) / real(rp)) / (2 * pi * {frequency})",
                    f"let dn = -atan(imag(rn) / real(rn)) / (2 * pi * {frequency})",
                    "let mp = mag(rp)", "let mn = mag(rn)",
                    f'echo "path {k} $&dp $&dn $&mp $&mn"']
    return f"""model path: pins to the DDA signal gates of the fifteen comparators
.include {header}
.include {netlist}
.subckt path_stage INP INN TAPP TAPN CAL CALB NREF GATEP GATEN OUTP OUTN VDD VSS
Xcal CAL CALB TAPP TAPN INP INN GATEP GATEN VDD VSS cal_switch
Xdda GATEP GATEN TAPP TAPN OUTP OUTN NREF VDD VSS dda
Cgatep GATEP VSS 3f $ wire estimate
Cgaten GATEN VSS 3f $ wire estimate
Ctapp TAPP VSS 5f $ wire estimate
Ctapn TAPN VSS 5f $ wire estimate
Coutp OUTP VSS 3f $ wire estimate
Coutn OUTN VSS 3f $ wire estimate
.ends path_stage
{REFERENCES}Cnbias nbias 0 150f $ wire estimate, 750 um run
Cnref nref 0 150f $ wire estimate, 750 um run
Vcal cal_src 0 DC 0
Rcal cal_src cal 100
Xcalinv cal 0 0 vdd vdd calb sky130_fd_sc_hd__inv_4
Xcalbuf calb 0 0 vdd vdd cali sky130_fd_sc_hd__inv_4
Ccali cali 0 60f $ wire estimate, 750 um run
Ccalb calb 0 60f $ wire estimate, 750 um run
Vinp inp_src 0 DC 1.25 AC 1
Rinp inp_src inp 50
Vinn inn_src 0 DC 1.25 AC 1 180
Rinn inn_src inn 50
Xterm inp inn vrt vrb 0 termination
Xline inp inn 0
+ {' '.join(f'inp_{k}' for k in range(1, 16) if k != 8)}
+ {' '.join(f'inn_{k}' for k in range(1, 16) if k != 8)} input_line
{chr(10).join(stages)}
* Every operating point takes gmin stepping, so the direct attempt is skipped.
.options klu noopiter gminfactor=3
.control
set num_threads=1
save v(inp) v(inn) {saved}
{chr(10).join(control)}
.endc
.end
"""


def path_figures(output):
    """Mean of the INP and INN path delays, and of their gains, of every comparator."""
    delays, gains = np.zeros(15), np.zeros(15)
    rows = re.findall(rf"^path (\d+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", output, re.M)
    seen = set()
    for k, dp, dn, mp, mn in rows:
        k = int(k)
        delays[k - 1] = (float(dp) + float(dn)) / 2
        gains[k - 1] = (float(mp) + float(mn)) / 2
        seen.add(k)
    if seen != set(range(1, 16)):
        raise WaveformError(f"input path figures missing for comparators {sorted(set(range(1, 16)) - seen)}")
    return delays, gains


# latch memory

def memory_pwl(lead, levels, hold):
    """Staircase offsets in units of the step, and far levels, one a cycle, as in the memory bench."""
    half = (levels - 1) // 2
    rising = list(range(-half, half + 1))
    far_low, far_high = -1000, 1000
    plan = [far_low] * lead + rising + [far_high] * hold + rising[::-1] + [far_low] * hold
    for level in rising:
        plan += [far_high, level]
    return plan + [far_low]


def memory_deck(header, netlist, max_step):
    plan = memory_pwl(MEMORY_LEAD, MEMORY_LEVELS, MEMORY_HOLD)
    points = []
    for index, level in enumerate(plan):
        value = ("{-far}" if level < 0 else "{far}") if abs(level) >= 1000 else f"{{{level}*step}}"
        if index == 0:
            points += [f"0n {value}", f"{PERIOD_NS - 0.2:.2f}n {value}"]
        else:
            start = PERIOD_NS - 0.2 + PERIOD_NS * (index - 1)
            points += [f"{start + 0.05:.2f}n {value}", f"{start + PERIOD_NS:.2f}n {value}"]
    stop = PERIOD_NS * (len(plan) + 1)
    pwl = " ".join(points)
    return f"""model memory: comparator {MEMORY_COMPARATOR} threshold after runs of 0s, of 1s and one opposite decision
.include {header}
.include {netlist}
.param centre=0.2 step=0.1m far=20m clocked=0
{REFERENCES}Xterm inp inn vrt vrb 0 termination
Vinpdc inp_dc 0 {{1.25+centre}}
Vinpramp inp_ramp inp_dc PWL(0 {{-10m*(1-clocked)}} 10n {{-10m*(1-clocked)}} 50n {{10m*(1-clocked)}})
Vinpstep inp_src inp_ramp PWL({pwl})
Rinp inp_src inp 50
Vinndc inn_dc 0 {{1.25-centre}}
Vinnramp inn_dc inn_ramp PWL(0 {{-10m*(1-clocked)}} 10n {{-10m*(1-clocked)}} 50n {{10m*(1-clocked)}})
Vinnstep inn_ramp inn_src PWL({pwl})
Rinn inn_src inn 50
Vclk clk_src 0 PULSE(0 {{vdd*clocked}} 1n 50p 50p 950p 2n)
Rclk clk_src clk 25
Xspinedrv clk 0 0 vdd vdd spine sky130_fd_sc_hd__clkbuf_16
Cspine spine 0 150f $ spine wire and the other 14 leaf inputs
Xleaf spine 0 0 vdd vdd ckl sky130_fd_sc_hd__clkbuf_8
Cckl ckl 0 4f $ wire estimate, leaf to latch
Vhigh high_src 0 {{vdd}}
Rhigh high_src high 100
Vlow low_src 0 0
Rlow low_src low 100
Xcmp inp inn t{MEMORY_COMPARATOR} t{16 - MEMORY_COMPARATOR} low high ckl low low low low high nref nbias out vdd 0 comparator
Xflop spine out 0 0 vdd vdd therm sky130_fd_sc_hd__dfxtp_1
Cout out 0 5f $ wire estimate to the encoder
.control
set num_threads=1
save v(ckl) v(out) v(inp) v(inn) v(inp_src) v(inn_src) v(xcmp.p3p) v(xcmp.p3n) v(t{MEMORY_COMPARATOR}) v(t{16 - MEMORY_COMPARATOR})
* chain zero crossing with the clock parked, on a slow ramp about the tap difference
alterparam far = 0
alterparam step = 0
reset
op
let tap_open = (v(t{MEMORY_COMPARATOR}) - v(t{16 - MEMORY_COMPARATOR})) * (v(inp_src) - v(inn_src)) / (v(inp) - v(inn)) / 2
alterparam centre = $&tap_open
reset
tran 1n 50n 0 1n
let difference = v(inp) - v(inn)
let open = v(inp_src) - v(inn_src)
let chain = v(xcmp.p3p) - v(xcmp.p3n)
meas tran t_zero when chain=0 rise=1 from=10n
meas tran zero find difference at=t_zero
meas tran zero_open find open at=t_zero
let ratio = 2 * zero / zero_open
print ratio
let centre_open = zero / ratio
let step_open = {MEMORY_STEP_V} / ratio
let far_open = {MEMORY_FAR_V} / ratio
alterparam centre = $&centre_open
alterparam step = $&step_open
alterparam far = $&far_open
alterparam clocked = 1
reset
tran 10p {stop:.2f}n 0 {max_step * 1e12:g}p
set wr_singlescale
set wr_vecnames
wrdata memory.dat v(ckl) v(out) v(inp) v(inn)
.endc
.end
"""


def memory_figures(path, vdd):
    """Thresholds after 0s, after 1s and after one opposite decision; the shift after a 1 and the spread."""
    time_axis, columns = read_table(path, ["v(ckl)", "v(out)", "v(inp)", "v(inn)"])
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    inputs, levels = decisions(time_axis, waves, vdd, PERIOD_NS * 1e-9)
    found = memory_thresholds(inputs, levels, MEMORY_LEAD, MEMORY_LEVELS, MEMORY_HOLD)
    every = [point for points in found.values() for point in points]
    return {
        "zeros": found["zeros"][0],
        "ones": found["ones"][0],
        "opposite": found["opposite"][0],
        "shift": found["ones"][0] - found["zeros"][0],
        "spread": max(every) - min(every),
    }


# outputs

def write_instances(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["instance", "passes", "cal_error", "sndr_db", "worst_error_mv"]
                        + [f"code_{k}" for k in model.COMPARATORS] + [f"threshold_{k}_mv" for k in model.COMPARATORS])
        for index, ((instance, good), sndr) in enumerate(zip(result.instances, result.sndrs)):
            levels = instance.thresholds()
            worst = np.max(np.abs(levels - model.IDEAL))
            writer.writerow([index, int(good), int(instance.cal_error), f"{sndr:.4f}", f"{1e3 * worst:.4f}"]
                            + [int(c) for c in instance.codes] + [f"{1e3 * v:.4f}" for v in levels])


def write_spectrum(path, measured, result, amplitude):
    rows = {}
    for label, instance in (("nominal", result.nominal), ("lowest", result.instances[result.worst][0])):
        codes = model.convert(instance.thresholds(), amplitude, delays=measured.delays, gains=measured.gains,
                              noise=measured.noise, memory_shift=measured.memory_shift,
                              rng=np.random.default_rng(MODEL_SEED))
        power = model.spectrum(model.reconstruct(codes))
        rows[label] = 10 * np.log10(np.maximum(power, 1e-30) / power[model.CYCLES])
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "frequency_mhz", "nominal_dbc", "lowest_dbc"])
        for index in range(len(rows["nominal"])):
            frequency = index * model.SAMPLE_RATE / model.SAMPLES / 1e6
            writer.writerow([index, f"{frequency:.4f}", f"{rows['nominal'][index]:.3f}", f"{rows['lowest'][index]:.3f}"])


def nominal_figures(nominal, ladder):
    """Step, offsets and CAL-to-normal changes of the mismatch-free comparators 1, 8 and 15."""
    step = float(np.mean([trim_step(item) for item in nominal]))
    offsets = [offset(item, step) for item in nominal]
    changes = [cal_change(item, step) for item in nominal]
    if None in changes:
        raise WaveformError("no code brings a nominal comparator's chain into its linear range in both modes")
    return model.Measured(nominal_offset=offsets, nominal_change=changes, nominal_ladder=ladder, step=step)


def nominal_parameters(header, netlist, folder, dynamics=False, frequency=None):
    """Measured figures of the mismatch-free macro at this corner, for the agreement and sine benches.

    The static part is the step, the comparators' offsets and the ladder. With
    dynamics it adds what a sine needs: noise, input-path delays, the gain at
    the sine's frequency and the latch memory.
    """
    header = Path(header)
    vdd = float(os.environ["SIGNOFF_VDD"])
    nominal = run_samples(header.read_text(), netlist, folder, None, 1, vdd)
    measured = nominal_figures(nominal, run_ladders(header.read_text(), netlist, folder, None, 1)[0])
    if dynamics:
        frequency = model.sine_frequency() if frequency is None else frequency
        chain_output = run_deck(folder / "chain", "chain", chain_deck(header, netlist, frequency))
        dc_gain = figure(chain_output, "dc_gain")
        delays, line_gains = path_figures(run_deck(folder / "path", "path", path_deck(header, netlist, frequency)))
        run_deck(folder / "memory", "memory", memory_deck(header, netlist, MEMORY_MAX_STEP["signoff"]))
        memory = memory_figures(folder / "memory" / "memory.dat", vdd)
        measured.noise = figure(chain_output, "onoise_total") / dc_gain
        measured.delays = delays - delays.mean()
        measured.gains = figure(chain_output, "sine_gain") / dc_gain * line_gains
        measured.chain_delay = -figure(chain_output, "sine_phase") / (2 * np.pi * frequency)
        measured.memory_shift = memory["shift"]
        measured.memory_spread = memory["spread"]
    return measured


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--finer", action="store_true", help="memory deck at half its time step")
    args = parser.parse_args(argv)
    header = Path(os.environ["SIGNOFF_HEADER"])
    header_text = header.read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency = model.sine_frequency()
    memory_step = MEMORY_MAX_STEP["finer" if args.finer else "signoff"]
    timing = {}

    def timed(label, job):
        def wrapped():
            clock = time.time()
            value = job()
            timing[label] = time.time() - clock
            return value
        return wrapped

    # longest first, two workers
    jobs = [("sample", seed, timed(f"samples, seed {seed}", lambda seed=seed: run_samples(
        header_text, netlist, workdir, seed, SAMPLES_A_POSITION, vdd))) for seed in SAMPLE_SEEDS]
    jobs += [
        ("memory", None, timed("memory", lambda: run_deck(workdir / "memory", "memory",
                                                           memory_deck(header, netlist, memory_step)))),
        ("nominal", None, timed("nominal comparators", lambda: run_samples(header_text, netlist, workdir, None, 1, vdd))),
        ("path", None, timed("input path", lambda: run_deck(workdir / "path", "path", path_deck(header, netlist, frequency)))),
        ("chain", None, timed("chain and noise", lambda: run_deck(workdir / "chain", "chain",
                                                                   chain_deck(header, netlist, frequency)))),
    ]
    jobs += [("ladder", seed, timed(f"ladders, seed {seed}", lambda seed=seed: run_ladders(
        header_text, netlist, workdir, seed, LADDERS_A_DECK))) for seed in LADDER_SEEDS]
    jobs += [("nominal ladder", None, timed("nominal ladder", lambda: run_ladders(header_text, netlist, workdir, None, 1)))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [(kind, pool.submit(job)) for kind, _, job in jobs]
        done = {}
        for kind, future in futures:
            done.setdefault(kind, []).append(future.result())
    cpu = children_cpu()

    nominal = nominal_figures(done["nominal"][0], done["nominal ladder"][0][0])
    step = nominal.step
    nominal_offsets, nominal_changes = nominal.nominal_offset, nominal.nominal_change
    samples = [item for batch in done["sample"] for item in batch]
    spread = statistics(samples, step)
    chain_output = done["chain"][0]
    dc_gain, sine_gain = figure(chain_output, "dc_gain"), figure(chain_output, "sine_gain")
    noise = figure(chain_output, "onoise_total") / dc_gain
    delays, line_gains = path_figures(done["path"][0])
    ladder = np.vstack(done["ladder"])
    memory = memory_figures(workdir / "memory" / "memory.dat", vdd)

    effective_gain = sine_gain / dc_gain
    pooled = spread["offset"]["pooled"]
    measured = model.Measured(
        offset_mean=spread["offset"]["means"], offset_sigma=(pooled,) * 3,
        change_mean=spread["change"]["means"], change_sigma=(spread["change"]["pooled"],) * 3,
        nominal_offset=nominal_offsets, nominal_change=nominal_changes, nominal_ladder=done["nominal ladder"][0][0],
        step=step, noise=noise, ladder=ladder,
        memory_shift=memory["shift"], memory_spread=memory["spread"],
        delays=delays - delays.mean(), gains=effective_gain * line_gains,
    )
    amplitude = model.pin_amplitude(-1.0)
    result = model.run(measured, seed=MODEL_SEED)

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER"),
        "offset_mean": spread["offset"]["means"], "offset_sigma": [pooled] * 3,
        "change_mean": spread["change"]["means"], "change_sigma": [spread["change"]["pooled"]] * 3,
        "nominal_offset": nominal_offsets, "nominal_change": nominal_changes,
        "nominal_ladder": list(done["nominal ladder"][0][0]), "step": step, "noise_estimate": noise,
        "memory_shift": memory["shift"], "memory_spread": memory["spread"],
        "delays": list(measured.delays), "gains": list(measured.gains),
        "nominal_codes": [int(c) for c in result.nominal.codes],
    }
    (workdir / "parameters.json").write_text(json.dumps(parameters, indent=1))
    write_instances(workdir / "instances.csv", result)
    write_spectrum(workdir / "spectrum.csv", measured, result, amplitude)

    for label, seconds in timing.items():
        print(f"# {label}: {seconds:.1f} s wall")
    for index, k in enumerate(POSITIONS):
        print(f"# comparator {k}: offset {1e3 * spread['offset']['means'][index]:+.3f} mV mean, "
              f"{1e3 * spread['offset']['sigmas'][index]:.3f} mV sigma; CAL-to-normal change "
              f"{1e3 * spread['change']['means'][index]:+.3f} mV mean, {1e3 * spread['change']['sigmas'][index]:.3f} mV sigma")
    print(f"# {spread['offset']['count']} offset samples, {spread['change']['count']} change samples")
    print("# nominal comparators 1, 8, 15: offset " + ", ".join(f"{1e3 * v:+.3f}" for v in nominal_offsets)
          + " mV, CAL-to-normal change " + ", ".join(f"{1e3 * v:+.3f}" for v in nominal_changes) + " mV")
    print(f"# memory thresholds after 0s, 1s, one opposite decision: {1e3 * memory['zeros']:.4f}, "
          f"{1e3 * memory['ones']:.4f}, {1e3 * memory['opposite']:.4f} mV")
    print("# input path delays, ps: " + " ".join(f"{1e12 * d:.2f}" for d in delays))
    print("# gains at the sine: " + " ".join(f"{g:.4f}" for g in measured.gains))
    print("# nominal codes: " + " ".join(str(int(c)) for c in result.nominal.codes))
    print(f"# instances failing: {sum(1 for _, good in result.instances if not good)}, "
          f"with CAL_ERROR: {sum(1 for instance, _ in result.instances if instance.cal_error)}")
    print("# noise_uv_rms_estimate is an estimate from .noise on the chain, integrated from 1 MHz to 20 GHz at "
          "the latch input and divided by the DC gain; ngspice's devices make no noise in a transient")
    figures = {
        "yield_pct": result.yield_pct,
        "sndr_db": result.sndr_db,
        "sndr_median_db": result.sndr_median_db,
        "sndr_nominal_db": result.sndr_nominal_db,
        "pin_amplitude_mv": 1e3 * amplitude,
        "sine_frequency_mhz": frequency / 1e6,
        "effective_gain": effective_gain,
        "chain_dc_gain": dc_gain,
        "offset_sigma_mv": 1e3 * pooled,
        "step_mv": 1e3 * step,
        "noise_uv_rms_estimate": 1e6 * noise,
        "ladder_sigma_mv": 1e3 * float(ladder.std()),
        "ladder_nominal_max_mv": 1e3 * float(np.max(np.abs(done["nominal ladder"][0][0]))),
        "threshold_error_max_mv": 1e3 * max(np.max(np.abs(instance.thresholds() - model.IDEAL))
                                            for instance, _ in result.instances),
        "cal_change_mv": 1e3 * max(spread["change"]["means"], key=abs),
        "cal_change_sigma_mv": 1e3 * spread["change"]["pooled"],
        "memory_spread_mv": 1e3 * memory["spread"],
        "delay_spread_ps": 1e12 * float(delays.max() - delays.min()),
        "instances": model.INSTANCES,
        "offset_samples": spread["offset"]["count"],
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, WaveformError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
