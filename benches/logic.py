"""Self-checking bench and reset test of levcal4_cal under Icarus."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

RTL = Path("rtl/levcal4_cal.sv")
BENCH = "logic_tb"
RESET = "logic_reset_tb"
TIMEOUT_S = 600

CASES = (
    "good", "clkdiv_low", "clkdiv_high", "therm_stuck_0", "therm_stuck_1", "offset_45mv",
    "reset_mid_search", "logic_100mhz", "logic_31mhz", "logic_15mhz",
)

CASE = re.compile(r"^case (\w+) (begin|end)$")
FAIL = re.compile(r"^fail (\w+): (\S.*)$")
BENCH_COUNT = re.compile(r"^(checks|failures) = (\d+)$")
UNKNOWN = re.compile(r"^unknown \S.*$")
RESET_COUNT = re.compile(r"^(reset_checks|reset_unknowns) = (\d+)$")
SIMULATOR_ERROR = re.compile(r"^\S*\s*(error|fatal|internal error)\b", re.I)
SEQUENCE = re.compile(r"^sequence good: cal rose at (\d+), done rose at (\d+)$", re.M)


class BenchError(Exception):
    pass


def counts(text, pattern, keywords, names):
    """The count lines of a transcript, each exactly once, and its other keyword lines."""
    found = {}
    others = []
    for line in text.splitlines():
        line = line.strip()
        if SIMULATOR_ERROR.match(line):
            raise BenchError(f"the simulator reported: {line}")
        if not line or line.split()[0] not in keywords:
            continue
        match = pattern.match(line)
        if match:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            found[match.group(1)] = int(match.group(2))
        elif line.split()[0] in names:
            raise BenchError(f"garbled line: {line!r}")
        else:
            others.append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not in the transcript: " + ", ".join(missing))
    return found, others


def parse_bench(text, cases=CASES):
    """Failure count and failure lines of the self-checking bench."""
    found, lines = counts(text, BENCH_COUNT, ("case", "fail", "checks", "failures"), ("checks", "failures"))
    begun, ended, failed = [], [], []
    current = None
    for line in lines:
        case = CASE.match(line)
        fail = FAIL.match(line)
        if case and case.group(2) == "begin":
            if current is not None:
                raise BenchError(f"case {case.group(1)} begins inside case {current}")
            if case.group(1) in begun:
                raise BenchError(f"case {case.group(1)} runs twice")
            current = case.group(1)
            begun.append(current)
        elif case:
            if case.group(1) != current:
                raise BenchError(f"case {case.group(1)} ends but {current} is running")
            ended.append(current)
            current = None
        elif fail:
            if fail.group(1) != current:
                raise BenchError(f"a failure of {fail.group(1)} is printed outside its case: {line!r}")
            failed.append(line)
        else:
            raise BenchError(f"garbled line: {line!r}")

    unknown = [name for name in begun if name not in cases]
    if unknown:
        raise BenchError("cases the bench does not know: " + ", ".join(unknown))
    unfinished = [name for name in cases if name not in ended]
    if unfinished:
        raise BenchError("cases that did not finish: " + ", ".join(unfinished))
    if found["failures"] != len(failed):
        raise BenchError(f"failures = {found['failures']}, but {len(failed)} failures are printed")
    if found["checks"] < found["failures"] or found["checks"] == 0:
        raise BenchError(f"{found['checks']} checks cannot give {found['failures']} failures")
    return found["failures"], failed


def parse_reset(text):
    """Count of reset checks that found an unknown output, and their lines."""
    found, lines = counts(text, RESET_COUNT, ("unknown", "reset_checks", "reset_unknowns"),
                          ("reset_checks", "reset_unknowns"))
    for line in lines:
        if not UNKNOWN.match(line):
            raise BenchError(f"garbled line: {line!r}")
    if found["reset_unknowns"] != len(lines):
        raise BenchError(f"reset_unknowns = {found['reset_unknowns']}, but {len(lines)} unknowns are printed")
    if found["reset_checks"] < found["reset_unknowns"] or found["reset_checks"] == 0:
        raise BenchError(f"{found['reset_checks']} checks cannot give {found['reset_unknowns']} unknowns")
    return found["reset_unknowns"], lines


def sequence_cycles(text):
    """Logic cycles from the release of rst_n to CAL and to DONE in the good case."""
    found = SEQUENCE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the good case's sequence line is printed {len(found)} times")
    cal, done = (int(value) for value in found[0])
    if not 0 < cal < done:
        raise BenchError(f"cal at cycle {cal} and done at cycle {done} are out of order")
    return cal, done


def figures(bench_text, reset_text):
    failures, _ = parse_bench(bench_text)
    unknowns, _ = parse_reset(reset_text)
    return {"failures": failures, "reset_unknowns": unknowns}


def simulate(top, folder):
    """Compile one testbench with the RTL, run it, and return its transcript."""
    vvp = folder / f"{top}.vvp"
    log = folder / f"{top}.log"
    compile_command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp), str(RTL), f"benches/{top}.sv"]
    result = subprocess.run(compile_command, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}: {(result.stdout + result.stderr).strip()}")

    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=TIMEOUT_S)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with {result.returncode} on {top}, see {log}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not RTL.is_file():
        raise BenchError(f"{RTL} is missing")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    bench_text = simulate(BENCH, folder)
    reset_text = simulate(RESET, folder)
    failures, failed = parse_bench(bench_text)
    unknowns, unknown = parse_reset(reset_text)

    cal_cycles, done_cycles = sequence_cycles(bench_text)

    for line in failed + unknown:
        print(f"logic: {line}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    print(f"cal_cycles = {cal_cycles}")
    print(f"done_cycles = {done_cycles}")


def simulator_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        main()
    except (OSError, BenchError, subprocess.SubprocessError) as problem:
        print(f"logic: {simulator_cpu():.1f} CPU-s in the simulators", file=sys.stderr)
        print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"cpu_s = {simulator_cpu():.1f}")
