"""Whole-macro transient decks at 500 MS/s for the benches that read D."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from converter_post import WaveformError, rising_edges

ROOT = Path(__file__).resolve().parents[1]
PERIOD_NS = 2.0
FIRST_EDGE_NS = 1.0
LATENCY = 3
SOURCE_OHMS = 50
# The converter bench's settings: KLU, and trtol=1 for steps near 30 ps
# across the latch edges. The finer setting is for convergence runs.
OPTIONS = "klu trtol=1"
FINER_OPTIONS = "klu trtol=0.5"
SAVED = ("v(clk)", "v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(inp)", "v(inn)")


class MacroError(Exception):
    pass


def run_ngspice(deck_path):
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                            capture_output=True, text=True)
    (deck_path.parent / (deck_path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MacroError(f"{deck_path.name}: ngspice exited with {result.returncode}")
    for line in result.stdout.splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line:
            raise MacroError(f"{deck_path.name}: {line.strip()}")
    return result.stdout


def termination_ratio(header, netlist, folder):
    """Pin differential over the open-circuit source differential at DC, at this corner."""
    deck = folder / "termination.sp"
    deck.write_text(f"""termination divide
.include {header}
.include {netlist}
Vvrt vrt 0 1.45
Vvrb vrb 0 1.05
Vinp inp_src 0 1.45
Rinp inp_src inp {SOURCE_OHMS}
Vinn inn_src 0 1.05
Rinn inn_src inn {SOURCE_OHMS}
Xterm inp inn vrt vrb 0 termination
.control
op
print v(inp)-v(inn)
.endc
.end
""")
    output = run_ngspice(deck)
    match = re.search(r"^v\(inp\)-v\(inn\)\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MacroError("termination run printed no pin differential")
    ratio = float(match.group(1)) / 0.4
    if not 0.3 < ratio < 0.7:
        raise MacroError(f"termination divides by {ratio:.3f}")
    return ratio


def comparator_without_wrapper(folder):
    """circuits/comparator.spice without its drawn-cell wrapper.

    The bench's netlist holds the extracted comparator under the same name, and
    the macro's array runs the schematic core, so the wrapper is dropped here.
    """
    text = (ROOT / "circuits" / "comparator.spice").read_text()
    kept, dropped = re.subn(r"(?ms)^\.subckt comparator .*?^\.ends comparator\s*$", "", text)
    if dropped != 1:
        raise MacroError("circuits/comparator.spice: the comparator wrapper was not found once")
    path = folder / "comparator_core.spice"
    path.write_text(kept)
    return path


def trim_nets(codes):
    """TRIM[74:0] as tied nets: comparator k takes TRIM[5k-1:5k-5], LSB first."""
    if len(codes) != 15 or any(not 0 <= code <= 31 for code in codes):
        raise MacroError(f"fifteen codes from 0 to 31 expected: {codes}")
    nets = []
    for code in codes:
        nets += ["thigh" if code >> bit & 1 else "tlow" for bit in range(5)]
    return nets


def continued(words, per_line=6):
    return "\n".join("+ " + " ".join(words[i:i + per_line]) for i in range(0, len(words), per_line))


def transient(stop_ns, data_name, extra=()):
    saved = " ".join(SAVED + tuple(extra))
    return f"""save {saved}
tran 100p {stop_ns:.1f}n
set wr_singlescale
set wr_vecnames
wrdata {data_name} {saved}"""


def deck(header, netlist, folder, sources, codes, options, title, control):
    """The macro with its bench reference, clock, tied TRIM bus and the given input sources.

    sources holds the lines of Vinp and Vinn, open-circuit, behind 50 ohm each.
    """
    trims = trim_nets(codes)
    return f"""{title}
.include {header}
.include {netlist}
.include {comparator_without_wrapper(folder)}
.include {ROOT}/circuits/clock_tree.spice
.include {ROOT}/circuits/encoder.spice
.include {ROOT}/circuits/comparator_array.spice
.include {ROOT}/circuits/levcal4.spice

* supply and bench reference
Vvdd vdd_src 0 {{vdd}}
Rvdd vdd_src vdd 0.05
Vvrt vrt_src 0 1.45
Rvrt vrt_src vrt 2
Vvrb vrb_src 0 1.05
Rvrb vrb_src vrb 2

* 500 MHz clock
Vclk clk_src 0 PULSE(0 {{vdd}} {FIRST_EDGE_NS - 0.025:.3f}n 50p 50p 0.95n {PERIOD_NS}n)
Rclk clk_src clk 25

* trim bus and CAL
Vthigh thigh_src 0 {{vdd}}
Rthigh thigh_src thigh 100
Vtlow tlow_src 0 0
Rtlow tlow_src tlow 100
Vcal cal_src 0 0
Rcal cal_src cal 100

* input behind 50 ohm a side
{sources}
Rinp inp_src inp {SOURCE_OHMS}
Rinn inn_src inn {SOURCE_OHMS}

* output loads
Cd0 d0 0 10f
Cd1 d1 0 10f
Cd2 d2 0 10f
Cd3 d3 0 10f
Cclkdiv clkdiv 0 10f

Xdut vdd 0 inp inn vrt vrb clk cal
{continued(trims, 15)}
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14
+ clkdiv d0 d1 d2 d3 levcal4

.options {options}

.control
{control}
.endc
.end
"""


def pin_ratio(header, netlist, folder, codes, frequency):
    """Pin differential over the open-circuit source differential at `frequency`, loaded by the macro.

    The input line and the fifteen input stages load the pins, so near Nyquist
    the pins see less than the termination's DC divide gives.
    """
    sources = "Vinp inp_src 0 DC 1.25 AC 0.5\nVinn inn_src 0 DC 1.25 AC 0.5 180"
    control = f"""op
ac lin 1 {frequency:.6e} {frequency:.6e}
let ratio = mag(v(inp) - v(inn))
print ratio"""
    path = folder / "pin_ratio.sp"
    path.write_text(deck(header, netlist, folder, sources, codes, OPTIONS, "levcal4 pin divide", control))
    output = run_ngspice(path)
    match = re.search(r"^ratio\s*=\s*(\S+)", output, re.M)
    if not match:
        raise MacroError("pin divide run printed no ratio")
    ratio = float(match.group(1))
    if not 0.3 < ratio < 0.7:
        raise MacroError(f"the pins divide the source by {ratio:.3f}")
    return ratio


def sampling_edges(time, clock, vdd, first_ns, samples):
    """The first `samples` rising clock edges from the one near first_ns."""
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[edges >= (first_ns - PERIOD_NS / 2) * 1e-9][:samples]
    if len(edges) != samples or edges[-1] + (LATENCY + 1) * PERIOD_NS * 1e-9 > time[-1]:
        raise MacroError("the run ends before the last code leaves the pipeline")
    return edges


def pin_differential(time, waves, edges):
    return np.interp(edges, time, waves["inp"] - waves["inn"])


def settings():
    """Header, netlist, run folder and supply that signoff gives the bench, and the solver options."""
    options = FINER_OPTIONS if "--finer" in sys.argv[1:] else OPTIONS
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
            float(os.environ["SIGNOFF_VDD"]), options)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def command(main, name):
    """Runs a bench's main and exits non-zero, with the reason, when a run or a reading fails."""
    try:
        status = main()
    except (MacroError, WaveformError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {children_cpu():.0f}")
    sys.exit(status)
