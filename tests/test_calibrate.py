import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import calibrate  # noqa: E402

VDD = 1.8
THRESHOLD = -0.350
STEP = 2.5e-3


def crossing(code, offset):
    """Zero crossing of a comparator whose code c sits (c - 15.5) steps above its offset."""
    return THRESHOLD + offset + (code - 15.5) * STEP


def test_residual_known_answer():
    offset = -11.0e-3
    code = 20
    found, step, steps = calibrate.residual(
        crossing(code - 1, offset), crossing(code, offset), crossing(code + 1, offset), THRESHOLD)
    assert step == pytest.approx(STEP, rel=1e-9)
    assert found == pytest.approx(0.25e-3, abs=1e-9)
    assert steps == pytest.approx(0.1, rel=1e-6)


def test_residual_below_threshold_counts_as_magnitude():
    found, step, steps = calibrate.residual(
        crossing(12, 2e-3), crossing(13, 2e-3), crossing(14, 2e-3), THRESHOLD)
    assert found == pytest.approx(-4.25e-3, abs=1e-9)
    assert steps == pytest.approx(1.7, rel=1e-6)


def test_residual_rejects_a_falling_threshold():
    with pytest.raises(ValueError):
        calibrate.residual(crossing(21, 0), crossing(20, 0), crossing(19, 0), THRESHOLD)


def test_trim_code_is_lsb_first():
    assert calibrate.trim_code([VDD, VDD, 0.0, 0.0, 0.0], VDD) == 3
    assert calibrate.trim_code([0.0, 0.0, 0.0, VDD, VDD], VDD) == 24
    assert calibrate.trim_code([0.01, 1.79, 0.02, 0.0, 1.78], VDD) == 18


def test_trim_code_rejects_an_undefined_bit():
    with pytest.raises(ValueError):
        calibrate.trim_code([VDD, VDD / 2, 0.0, 0.0, 0.0], VDD)


def test_parse_figures_reads_meas_and_echo_lines():
    text = "\n".join([
        "Warning: Eta0 = -0.0286127 is negative.",
        "crossing_at         =  -3.487500e-01",
        "threshold_v = -0.35",
        "error_level         =  0.000000e+00 at=  9.770000e-07",
        "Error: measure  crossing_above  when(WHEN) : out of interval",
    ])
    figures = calibrate.parse_figures(text)
    assert figures == {"crossing_at": -0.34875, "threshold_v": -0.35, "error_level": 0.0}
    with pytest.raises(ValueError):
        calibrate.require(figures, ["crossing_at", "crossing_above"])


def test_parse_figures_rejects_a_garbled_value():
    figures = calibrate.parse_figures("threshold_v = \nnbias_dc = 0.6.1\n")
    with pytest.raises(ValueError):
        calibrate.require(figures, ["threshold_v"])
    with pytest.raises(ValueError):
        calibrate.require(figures, ["nbias_dc"])


def test_sequence_length_follows_the_rtl():
    text = """
    parameter int VOTES              = 7,
    parameter int BIT_SETTLE_CYCLES  = 4,
    parameter int CAL_SETTLE_CYCLES  = 8,
    parameter int DONE_SETTLE_CYCLES = 8
    """
    assert calibrate.sequence_cycles(text) == 2 + 1 + 8 + calibrate.BIAS_WAIT_CYCLES + 8 + 60 + 1 + 8 + 1
    with pytest.raises(ValueError):
        calibrate.sequence_cycles("parameter int VOTES = 7")


def test_sequence_length_matches_the_product_rtl():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "levcal4_cal.sv").read_text()
    assert calibrate.sequence_cycles(text) > 60


def test_latch_threshold_averages_both_directions():
    assert calibrate.latch_threshold(-0.3470, -0.3480, 12e-3) == pytest.approx(-0.3475, abs=1e-12)
    assert calibrate.latch_threshold(-0.3480, -0.3470, 12e-3) == pytest.approx(-0.3475, abs=1e-12)
    with pytest.raises(ValueError):
        calibrate.latch_threshold(-0.340, -0.360, 12e-3)


def pins_at(points, time):
    return dict(points)[time]


def test_timeline_ramps_around_the_center_in_order():
    timeline = calibrate.Timeline(977.0, -0.350)
    points = timeline.pins()
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert pins_at(points, timeline.calibrated) == 0.0
    assert pins_at(points, timeline.ramp_start) == pytest.approx(-0.355, abs=1e-9)
    assert pins_at(points, timeline.ramp_top) == pytest.approx(-0.345, abs=1e-9)
    assert pins_at(points, timeline.ramp_end) == pytest.approx(-0.355, abs=1e-9)
    assert pins_at(points, timeline.below_end) == pytest.approx(-0.342, abs=1e-9)
    assert pins_at(points, timeline.above_start) == pytest.approx(-0.358, abs=1e-9)
    assert timeline.ramp_top - timeline.ramp_start == pytest.approx(timeline.ramp_end - timeline.ramp_top)
    assert timeline.stop == timeline.above_end


def test_timeline_stops_the_clock_after_the_latch_ramp():
    timeline = calibrate.Timeline(977.0, -0.350)
    last_edge = calibrate.CLOCK_START_NS + 0.975 + (timeline.clock_cycles() - 1) * calibrate.CLOCK_PERIOD_NS
    assert timeline.ramp_end - calibrate.CLOCK_PERIOD_NS < last_edge < timeline.ramp_end
    assert last_edge < timeline.below_start


def test_sources_divide_by_the_ratio_around_the_common_mode():
    timeline = calibrate.Timeline(977.0, -0.350)
    positive, negative = timeline.sources(0.5)
    times = [float(value.rstrip("n")) for value in positive.split()[0::2]]
    upper = [float(value) for value in positive.split()[1::2]]
    lower = [float(value) for value in negative.split()[1::2]]
    assert times == [time for time, _ in timeline.pins()]
    assert [(p + n) / 2 for p, n in zip(upper, lower)] == pytest.approx([calibrate.COMMON_MODE_V] * len(times))
    assert [0.5 * (p - n) for p, n in zip(upper, lower)] == pytest.approx(
        [value for _, value in timeline.pins()], abs=1e-6)


def test_trim_moves_ask_for_one_code_down_then_one_up():
    timeline = calibrate.Timeline(977.0, -0.350)
    down, up = (dict((float(time.rstrip("n")), float(level)) for time, level in zip(text.split()[0::2],
                                                                                     text.split()[1::2]))
                for text in timeline.trim_moves(1.8))

    def level(points, time):
        before = max(t for t in points if t <= time)
        return points[before]

    assert level(down, timeline.ramp_start) == 0 and level(up, timeline.ramp_start) == 0
    assert level(down, timeline.below_start) == 1.8 and level(up, timeline.below_start) == 0
    assert level(down, timeline.above_start) == 0 and level(up, timeline.above_start) == 1.8


def test_finer_step_is_at_most_half():
    for line in calibrate.LINES:
        assert 0 < calibrate.TIME_STEPS["finer"] <= calibrate.TIME_STEPS[line] / 2


def test_log_keeps_figures_around_a_failed_measure():
    text = "\n".join([
        "rising              =  -3.485895e-01",
        "Error: measure  falling  when(WHEN) : out of interval",
        " meas tran falling find pins when v(out)=0.9 fall=1 failed!",
    ])
    figures = calibrate.read_log(text, "calibrate.log")
    assert figures == {"rising": -0.3485895}
    with pytest.raises(ValueError):
        calibrate.require(figures, ["rising", "falling"])


def test_log_with_a_simulator_error_fails():
    for line in ("Error: unknown subckt: x1 a b comparator", "doAnalyses: TRAN:  Timestep too small",
                 "Unable to open input file cosim/calibrate_top.vvp",
                 "mismatched XSPICE/co-simulator input counts: 6/0"):
        with pytest.raises(RuntimeError):
            calibrate.read_log("threshold = -0.35\n" + line + "\n", "calibrate.log")


def level_at(points, time):
    """Value of a PWL given as (time, value) corners."""
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    raise ValueError(f"{time} ns is outside the PWL")


def edges(points):
    """(start, stop, before, after) of every change of level."""
    return [(start, stop, low, high) for (start, low), (stop, high) in zip(points, points[1:]) if low != high]


def sample_instants(start, stop):
    first = calibrate.CLOCK_EDGE_NS + 0.025
    count = int((stop - first) // calibrate.CLOCK_PERIOD_NS)
    return [first + index * calibrate.CLOCK_PERIOD_NS for index in range(count + 1) if first + index * 2 >= start]


def test_1010_samples_alternate_mid_symbol_starting_high():
    points = calibrate.line_points(calibrate.line_symbols("1010", 120), 200.0)
    values = [level_at(points, time) for time in sample_instants(0.0, 199.0)]
    assert values[:4] == pytest.approx([0.4, -0.4, 0.4, -0.4], abs=1e-12)
    assert values == pytest.approx([0.4 * (-1) ** index for index in range(len(values))], abs=1e-12)
    for start, stop, _, _ in edges(points):
        assert stop - start == pytest.approx(0.05, abs=1e-12)
        assert (start + stop) / 2 % calibrate.CLOCK_PERIOD_NS == pytest.approx(0.0, abs=1e-9)


def test_1010_every_vote_reads_the_same_symbol():
    period, edge, pulse, clkdiv_delay = calibrate.logic_clock("1010")
    assert period == 16 * calibrate.CLOCK_PERIOD_NS
    assert clkdiv_delay == pytest.approx(edge - 0.025)
    assert f"{clkdiv_delay}n 50p 50p 15.95n 32n" in pulse
    points = calibrate.line_points(calibrate.line_symbols("1010", 1600), 3000.0)
    samples = sample_instants(0.0, 3000.0)
    read = []
    for vote in range(90):
        clock = edge + vote * period
        last = max(time for time in samples if time < clock)
        assert clock - last == pytest.approx(1.0, abs=1e-9)
        read.append(level_at(points, last))
    assert read == pytest.approx([0.4] * 90, abs=1e-12)


def test_1010_reaches_the_pins_through_the_divider():
    calibrated = 977.0
    line = calibrate.line_points(calibrate.line_symbols("1010", 500), calibrated)
    timeline = calibrate.Timeline(calibrated, -0.350, 100.0, line)
    ratio = 0.66
    positive, negative = timeline.sources(ratio)
    times = [float(value.rstrip("n")) for value in positive.split()[0::2]]
    upper = [float(value) for value in positive.split()[1::2]]
    lower = [float(value) for value in negative.split()[1::2]]
    pins = [(time, ratio * (p - n)) for time, p, n in zip(times, upper, lower)]
    assert level_at(pins, 101.0) == pytest.approx(0.4, abs=1e-5)
    assert level_at(pins, 103.0) == pytest.approx(-0.4, abs=1e-5)
    assert level_at(pins, 101.0) > 0 and (upper[0] - calibrate.COMMON_MODE_V) == pytest.approx(0.2 / ratio, abs=1e-5)
    assert level_at(pins, timeline.ramp_start) == pytest.approx(-0.355, abs=1e-5)
    assert times == sorted(times) and len(set(times)) == len(times)


def test_pam4_is_reproducible_and_uses_the_four_levels():
    first = calibrate.line_symbols("pam4", 2000)
    assert first == calibrate.line_symbols("pam4", 2000)
    assert first == calibrate.line_symbols("pam4", 2000, seed=calibrate.PAM4_SEED)
    assert sorted(set(first)) == pytest.approx([-0.4, -0.4 / 3, 0.4 / 3, 0.4], abs=1e-12)
    assert min(first.count(level) for level in set(first)) > 400
    assert calibrate.line_symbols("pam4", 2000, seed=calibrate.PAM4_SEED + 1) != first


def test_pam4_edges_take_50_ps_on_symbol_boundaries():
    symbols = calibrate.line_symbols("pam4", 600)
    points = calibrate.line_points(symbols, 1000.0)
    changes = edges(points)
    assert len(changes) == sum(1 for a, b in zip(symbols[:499], symbols[1:500]) if a != b)
    for start, stop, low, high in changes:
        assert stop - start == pytest.approx(0.05, abs=1e-12)
        assert (start + stop) / 2 % calibrate.SYMBOL_NS == pytest.approx(0.0, abs=1e-9)
    for index, symbol in enumerate(symbols[:499]):
        assert level_at(points, index * calibrate.SYMBOL_NS + 1.0) == pytest.approx(symbol, abs=1e-12)


def test_line_needs_enough_symbols():
    with pytest.raises(ValueError):
        calibrate.line_points(calibrate.line_symbols("1010", 10), 100.0)
    with pytest.raises(ValueError):
        calibrate.line_points([], 100.0)


def test_garbled_line_fails():
    assert calibrate.parse_arguments([]).line == "idle"
    assert calibrate.parse_arguments(["--line", "pam4"]).line == "pam4"
    for argv in (["--line", "1001"], ["--line"], ["--line", "PAM-4"], ["--lines", "1010"]):
        with pytest.raises(SystemExit):
            calibrate.parse_arguments(argv)
    with pytest.raises(ValueError):
        calibrate.line_symbols("0101", 8)


def test_settle_waits_keep_the_product_time():
    text = (Path(__file__).resolve().parents[1] / "rtl" / "levcal4_cal.sv").read_text()
    assert calibrate.settle_waits(text, 10.0) == {
        "bit_settle_cycles": 4, "cal_settle_cycles": 8, "done_settle_cycles": 8}
    assert calibrate.settle_waits(text, 32.0) == {
        "bit_settle_cycles": 2, "cal_settle_cycles": 3, "done_settle_cycles": 3}
    assert calibrate.settle_waits(text, 20.0) == {
        "bit_settle_cycles": 2, "cal_settle_cycles": 4, "done_settle_cycles": 4}
    with pytest.raises(ValueError):
        calibrate.settle_waits(text, 5.0)
    with pytest.raises(ValueError):
        calibrate.settle_waits("parameter int VOTES = 7", 32.0)
    waits = calibrate.settle_waits(text, 32.0)
    assert calibrate.sequence_cycles(text) - calibrate.sequence_cycles(text, waits) == 5 * 2 + 5 + 5


def test_clock_starts_on_its_phase_before_cal():
    assert calibrate.clock_start(calibrate.LOGIC_PERIOD_NS, calibrate.LOGIC_DELAY_NS) == calibrate.CLOCK_START_NS
    period, edge, _, _ = calibrate.logic_clock("1010")
    start = calibrate.clock_start(period, edge)
    assert start % calibrate.CLOCK_PERIOD_NS == 0
    assert 25 * calibrate.CLOCK_PERIOD_NS < calibrate.first_cal_edge(period, edge) - start < 40 * calibrate.CLOCK_PERIOD_NS
    assert calibrate.first_cal_edge(calibrate.LOGIC_PERIOD_NS, calibrate.LOGIC_DELAY_NS) == pytest.approx(165.0)
    assert calibrate.first_cal_edge(period, edge) == pytest.approx(482.0)


def test_wrapped_pwl_keeps_every_pair():
    text = " ".join(f"{index}n {index * 0.1:.3f}" for index in range(40))
    folded = calibrate.wrapped(text)
    assert folded.replace("\n+ ", " ") == text
    assert all(len(line.split()) <= 2 * calibrate.PWL_POINTS_A_LINE for line in folded.split("\n+ "))
    assert "\n" not in calibrate.wrapped("0n 1.25 977n 1.25")


def test_sources_keep_picoseconds_late_in_the_run():
    calibrated = 3089.0
    line = calibrate.line_points(calibrate.line_symbols("1010", 1600), calibrated)
    positive, _ = calibrate.Timeline(calibrated, -0.350, 416.0, line).sources(0.66)
    times = [float(value.rstrip("n")) for value in positive.split()[0::2]]
    assert 2999.975 in times and 3000.025 in times
