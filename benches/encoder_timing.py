#!/usr/bin/env python3
"""OpenSTA on the encoder netlist at the kit's slow and fast Liberty corners."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from flow import LIBERTY, ReportError, number  # noqa: E402

CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}

# endpoint patterns of each rank and how many endpoints each must have
RANKS = {
    "rank1": (re.compile(r"^Xenc/Xtherm\d+/D$"), 15),
    "rank2": (re.compile(r"^Xenc/Xmajor\d+/D$"), 15),
    "rank3": (re.compile(r"^(Xenc/Xout\d/D|D\d)$"), 8),
    "divider": (re.compile(r"^Xenc/Xcount\d/D$"), 4),
}
ENDPOINT = re.compile(r"^endpoint (\S+) (\S+) (\S+) (\S+)$")


def parse_endpoints(text, corner):
    """Setup and hold slack of every endpoint in one corner's sta log."""
    slack = {}
    for line in text.splitlines():
        match = ENDPOINT.match(line.strip())
        if not match:
            continue
        found_corner, pin, setup, hold = match.groups()
        if found_corner != corner:
            raise ReportError(f"{corner} log holds an endpoint of {found_corner}")
        slack[pin] = (number(setup, f"setup at {pin}"), number(hold, f"hold at {pin}"))
    return slack


def rank_slack(slack):
    """Worst setup slack of each rank, worst hold slack of all endpoints."""
    worst = {}
    placed = set()
    for rank, (pattern, count) in RANKS.items():
        pins = [pin for pin in slack if pattern.match(pin)]
        if len(pins) != count:
            raise ReportError(f"{rank} has {len(pins)} timed endpoints, not {count}")
        worst[rank] = min(slack[pin][0] for pin in pins)
        placed.update(pins)
    strays = sorted(set(slack) - placed)
    if strays:
        raise ReportError("endpoints in no rank: " + ", ".join(strays))
    hold = min(pair[1] for pair in slack.values())
    return worst, hold


def run_sta(corner, out):
    env = dict(os.environ, ENCODER_CORNER=corner, ENCODER_LIBERTY=str(LIBERTY / CORNERS[corner]),
               ENCODER_NETLIST=str(out / "encoder.v"), ENCODER_WIRES=str(out / "encoder_wires.tcl"),
               ENCODER_SDC=str(ROOT / "flow" / "encoder.sdc"))
    log = out / f"sta_{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["sta", "-no_splash", "-exit", str(ROOT / "flow" / "encoder_sta.tcl")],
                                env=env, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error", text, flags=re.MULTILINE):
        raise ReportError(f"sta at {corner} failed (exit {result.returncode}), see {log}")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", help="folder for the netlist and logs (default $SIGNOFF_DIR or build/encoder)")
    args = parser.parse_args()
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "encoder").resolve()
    out.mkdir(parents=True, exist_ok=True)

    try:
        generated = subprocess.run([sys.executable, str(ROOT / "flow" / "encoder_netlist.py"),
                                    "--spice", str(ROOT / "circuits" / "encoder.spice"),
                                    "--tree", str(ROOT / "circuits" / "clock_tree.spice"),
                                    "--out", str(out)])
        if generated.returncode != 0:
            raise ReportError("the netlist generator failed")

        ranks, holds = {}, []
        for corner in CORNERS:
            worst, hold = rank_slack(parse_endpoints(run_sta(corner, out), corner))
            ranks[corner] = worst
            holds.append(hold)
    except (ReportError, OSError) as error:
        print(f"encoder_timing: {error}", file=sys.stderr)
        return 1

    for rank, slack in ranks["slow"].items():
        print(f"{rank}_setup_slack_ns = {slack:.4f}")
    for rank, slack in ranks["slow"].items():
        print(f"setup_slack_ns = {slack:.4f}")
    print(f"fast_setup_slack_ns = {min(ranks['fast'].values()):.4f}")
    print(f"hold_slack_ns = {min(holds):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"encoder_timing CPU: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
