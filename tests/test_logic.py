import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402


def bench_transcript(failed=None, checks=269, tail=None):
    """Transcript of the self-checking bench with the given failure messages for each case."""
    failed = failed or {}
    lines = []
    for case in logic.CASES:
        lines.append(f"case {case} begin")
        lines += [f"fail {case}: {message}" for message in failed.get(case, [])]
        lines.append(f"case {case} end")
    count = sum(len(messages) for messages in failed.values())
    lines += tail if tail is not None else [f"checks = {checks}", f"failures = {count}"]
    return "\n".join(lines) + "\n"


def reset_transcript(unknowns=0, checks=3538):
    lines = [f"unknown after rst_n is released at {1000 * index} ps: cal x" for index in range(unknowns)]
    lines += [f"reset_checks = {checks}", f"reset_unknowns = {unknowns}"]
    return "\n".join(lines) + "\n"


def test_clean_run_reads_zero():
    failures, failed = logic.parse_bench(bench_transcript())
    assert (failures, failed) == (0, [])
    assert logic.parse_reset(reset_transcript()) == (0, [])


def test_failures_are_counted_from_every_case():
    text = bench_transcript({
        "therm_stuck_0": ["cal_error is low at the end"],
        "offset_45mv": ["cal_error is low at the end", "comparator 8 ended at code 1, not pegged at 0"],
    })
    failures, failed = logic.parse_bench(text)
    assert failures == 3
    assert failed[0] == "fail therm_stuck_0: cal_error is low at the end"


def test_figures_keep_their_names_in_both_orders():
    bench = bench_transcript({"good": ["done rose 2 times", "cal rose 2 times"]})
    assert logic.figures(bench, reset_transcript(1)) == {"failures": 2, "reset_unknowns": 1}
    bench = bench_transcript({"logic_15mhz": ["done rose 0 times"]})
    assert logic.figures(bench, reset_transcript(3)) == {"failures": 1, "reset_unknowns": 3}


def test_count_lines_may_come_in_either_order():
    text = bench_transcript({"good": ["cal rose 0 times"]}, tail=["failures = 1", "checks = 269"])
    assert logic.parse_bench(text)[0] == 1
    reset = "unknown as rst_n is asserted at 40 ps: cal x\nreset_unknowns = 1\nreset_checks = 12\n"
    assert logic.parse_reset(reset)[0] == 1


def test_simulator_noise_is_ignored():
    text = "VCD info: dumping\n" + bench_transcript()
    assert logic.parse_bench(text)[0] == 0


@pytest.mark.parametrize("tail", [
    ["checks = 269"],
    ["failures = 0"],
    [],
])
def test_missing_count_fails(tail):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_transcript(tail=tail))


@pytest.mark.parametrize("tail", [
    ["checks = 269", "failures = two"],
    ["checks = 269", "failures = -1"],
    ["checks = 269", "failures = 0", "failures = 0"],
    ["checks = 269", "failures = 1"],
    ["checks = 0", "failures = 0"],
])
def test_garbled_count_fails(tail):
    with pytest.raises(logic.BenchError):
        logic.parse_bench(bench_transcript(tail=tail))


def test_failure_without_its_count_fails():
    text = bench_transcript({"good": ["done rose 2 times"]}, tail=["checks = 269", "failures = 0"])
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_missing_case_fails():
    text = bench_transcript().replace("case logic_31mhz end\n", "")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_failure_outside_its_case_fails():
    text = bench_transcript().replace("case good end\n", "case good end\nfail good: done rose 2 times\n")
    text = text.replace("failures = 0", "failures = 1")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_garbled_case_line_fails():
    text = bench_transcript().replace("case good end", "case good ended")
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


def test_simulator_error_fails():
    text = bench_transcript() + "ERROR: benches/logic_tb.sv:12: array index out of range\n"
    with pytest.raises(logic.BenchError):
        logic.parse_bench(text)


@pytest.mark.parametrize("text", [
    "reset_checks = 3538\n",
    "reset_unknowns = 0\n",
    "reset_checks = 3538\nreset_unknowns = none\n",
    "reset_checks = 3538\nreset_unknowns = 2\nunknown as rst_n is asserted at 40 ps: cal x\n",
    "reset_checks = 3538\nreset_unknowns = 0\nunknown\n",
    "reset_checks = 0\nreset_unknowns = 0\n",
    "",
])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


def test_sequence_cycles_of_the_good_case():
    text = "case good begin\nsequence good: cal rose at 266, done rose at 1198\ncase good end\n"
    assert logic.sequence_cycles(text) == (266, 1198)
    other = text + "sequence logic_31mhz: cal rose at 266, done rose at 1198\n"
    assert logic.sequence_cycles(other) == (266, 1198)


@pytest.mark.parametrize("text", [
    "",
    "sequence good: cal rose at 266, done rose at x\n",
    "sequence good: cal rose at 1198, done rose at 266\n",
    "sequence good: cal rose at 266, done rose at 1198\nsequence good: cal rose at 266, done rose at 1198\n",
])
def test_sequence_cycles_refuse_a_missing_or_garbled_line(text):
    with pytest.raises(logic.BenchError):
        logic.sequence_cycles(text)
