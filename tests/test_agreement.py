import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import agreement  # noqa: E402
import macro  # noqa: E402
import sine  # noqa: E402
from converter_post import WaveformError  # noqa: E402

VDD = 1.8
STEP = agreement.STEP


def binary_to_gray(value):
    gray = value ^ (value >> 1)
    return [(gray >> bit) & 1 for bit in (3, 2, 1, 0)]


def write_run(path, codes, levels):
    """Waveforms of a macro whose D shows codes[n] three cycles after sampling edge n."""
    period = macro.PERIOD_NS * 1e-9
    first = (macro.FIRST_EDGE_NS + agreement.LEAD_EDGES * macro.PERIOD_NS) * 1e-9
    count = agreement.LEAD_EDGES + len(codes) + macro.LATENCY + 2
    time = np.arange(0, macro.FIRST_EDGE_NS * 1e-9 + count * period, 20e-12)
    phase = np.mod(time - macro.FIRST_EDGE_NS * 1e-9, period)
    clk = np.where(phase < period / 2, VDD, 0.0)
    bits = np.zeros((4, len(time)))
    differential = np.full(len(time), levels[0])
    for index, (code, level) in enumerate(zip(codes, levels)):
        edge = first + index * period
        differential[time >= edge - 0.8 * period] = level
        for bit, value in enumerate(binary_to_gray(code)):
            bits[bit, time >= edge + macro.LATENCY * period + 0.4e-9] = value * VDD
    columns = [time, clk, bits[3], bits[2], bits[1], bits[0], 1.25 + differential / 2, 1.25 - differential / 2]
    with open(path, "w") as handle:
        handle.write("time " + " ".join(macro.SAVED) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.6e}" for v in row) + "\n")


def ideal_codes(levels, thresholds):
    return [sum(1 for t in thresholds if v > t) for v in levels]


def test_staircase_is_centred_on_each_transition():
    stairs = agreement.staircase([0.0, 0.1])
    assert len(stairs) == 2 and len(stairs[0]) == agreement.LEVELS
    assert np.allclose(np.diff(stairs[1]), STEP)
    assert np.mean(stairs[0]) == pytest.approx(0.0, abs=1e-12)
    assert np.mean(stairs[1]) == pytest.approx(0.1)


def test_located_takes_the_midpoint_of_the_levels_around_the_change():
    levels = agreement.staircase([0.010])[0]
    estimate, below, above = agreement.located(levels, [4, 4, 4, 5, 5, 5], 5)
    assert (below, above) == (False, False)
    assert estimate == pytest.approx((levels[2] + levels[3]) / 2)
    estimate, _, _ = agreement.located(levels, [4, 5, 5, 5, 5, 5], 5)
    assert estimate == pytest.approx((levels[0] + levels[1]) / 2)


def test_located_reports_a_transition_outside_the_window():
    levels = agreement.staircase([0.0])[0]
    assert agreement.located(levels, [5] * 6, 5) == (None, True, False)
    assert agreement.located(levels, [4] * 6, 5) == (None, False, True)


@pytest.mark.parametrize("codes", [[4, 5, 4, 5, 5, 5], [4, 4, 6, 5, 5, 5], [3, 4, 4, 5, 5, 5], [4, 4, None, 5, 5, 5]])
def test_located_refuses_codes_that_do_not_step_once(codes):
    levels = agreement.staircase([0.0])[0]
    with pytest.raises(macro.MacroError):
        agreement.located(levels, codes, 5)


def test_errors_follow_a_known_shift_with_its_sign():
    model = [0.0, 0.05]
    actual = [0.002, 0.047]
    pins = agreement.staircase(model)
    codes = [[k if v > t else k - 1 for v in levels] for k, (levels, t) in enumerate(zip(pins, actual), start=1)]
    errors = agreement.transition_errors(model, pins, codes)
    assert errors[0] == pytest.approx(0.0025)
    assert errors[1] == pytest.approx(-0.0025)
    assert agreement.worst([0.001, -0.004]) == pytest.approx(0.004)
    assert agreement.worst([-0.004, 0.001]) == pytest.approx(0.004)


def test_a_transition_outside_the_window_counts_past_the_limit():
    model = [0.0]
    pins = agreement.staircase(model)
    errors = agreement.transition_errors(model, pins, [[1] * agreement.LEVELS])
    assert errors[0] == pytest.approx(-agreement.LEVELS / 2 * STEP)
    assert abs(errors[0]) > 5e-3


def test_sources_hold_each_level_at_its_sampling_edge():
    levels = [0.01, -0.02, 0.03]
    ratio = 0.5
    text = agreement.source_lines(levels, ratio)
    sides = {}
    for name in ("Vinp", "Vinn"):
        body = text.split(name)[1].split(")")[0]
        pairs = re.findall(r"([-\d.]+)n ([-\d.]+)", body)
        sides[name] = ([float(t) for t, _ in pairs], [float(v) for _, v in pairs])
    for index, level in enumerate(levels):
        edge = macro.FIRST_EDGE_NS + (agreement.LEAD_EDGES + index) * macro.PERIOD_NS
        pin = ratio * (np.interp(edge, *sides["Vinp"]) - np.interp(edge, *sides["Vinn"]))
        assert pin == pytest.approx(level, abs=1e-5)


def test_transitions_read_back_from_d(tmp_path):
    thresholds = [(k - 8) * 0.05 + 0.001 * (k % 3) for k in range(1, 16)]
    model = [(k - 8) * 0.05 for k in range(1, 16)]
    pins = agreement.staircase(model)
    flat = [v for levels in pins for v in levels]
    write_run(tmp_path / "agreement.dat", ideal_codes(flat, thresholds), flat)
    codes, read = agreement.read_transitions(tmp_path / "agreement.dat", VDD, pins)
    errors = agreement.transition_errors(model, read, codes)
    for error, shift in zip(errors, [0.001 * (k % 3) for k in range(1, 16)]):
        assert abs(error - shift) <= STEP / 2 + 1e-9


def test_a_short_run_fails(tmp_path):
    model = [(k - 8) * 0.05 for k in range(1, 16)]
    pins = agreement.staircase(model)
    flat = [v for levels in pins for v in levels]
    write_run(tmp_path / "agreement.dat", ideal_codes(flat, model)[:40], flat[:40])
    with pytest.raises(macro.MacroError):
        agreement.read_transitions(tmp_path / "agreement.dat", VDD, pins)


def test_missing_and_garbled_data_fail(tmp_path):
    pins = agreement.staircase([0.0] * 15)
    with pytest.raises(WaveformError):
        agreement.read_transitions(tmp_path / "absent.dat", VDD, pins)
    path = tmp_path / "garbled.dat"
    path.write_text("time " + " ".join(macro.SAVED) + "\n0 1 2 3\n")
    with pytest.raises(WaveformError):
        agreement.read_transitions(path, VDD, pins)


def test_trim_bus_order():
    nets = macro.trim_nets([1] + [16] * 13 + [30])
    assert nets[:5] == ["thigh", "tlow", "tlow", "tlow", "tlow"]
    assert nets[5:10] == ["tlow", "tlow", "tlow", "tlow", "thigh"]
    assert nets[70:] == ["tlow", "thigh", "thigh", "thigh", "thigh"]
    with pytest.raises(macro.MacroError):
        macro.trim_nets([16] * 14)
    with pytest.raises(macro.MacroError):
        macro.trim_nets([32] + [16] * 14)


def test_pin_amplitude_of_a_known_sine():
    frequency = 500e6 * 61 / 128
    times = 1e-9 + 2e-9 * np.arange(128)
    for amplitude in (0.3565, 0.1):
        wave = amplitude * np.sin(2 * math.pi * frequency * times + 0.7) + 0.002
        assert sine.pin_sine(times, wave, frequency)[0] == pytest.approx(amplitude, rel=1e-9)


def test_sine_sources_give_the_pin_amplitude():
    text = sine.source_lines(0.3565, 238e6, 0.5)
    sides = [float(v) for v in re.findall(r"SIN\(1\.25 (\S+)", text)]
    assert 0.5 * (sides[0] - sides[1]) == pytest.approx(0.3565, rel=1e-5)


def test_pin_phase_and_the_latch_sampling_phase():
    frequency = 500e6 * 61 / 128
    times = 1e-9 + 2e-9 * np.arange(128)
    for phase in (0.7, -2.1):
        wave = 0.3 * np.sin(2 * math.pi * frequency * times + phase)
        assert sine.pin_sine(times, wave, frequency)[1] == pytest.approx(phase, abs=1e-9)
    # a latch edge one chain delay after t = 0 sees the pin sine at t = 0
    assert sine.sampling_phase(0.7, frequency, 300e-12, 300e-12) == pytest.approx(0.7)
    later = sine.sampling_phase(0.7, frequency, 400e-12, 300e-12)
    assert later - 0.7 == pytest.approx(2 * math.pi * frequency * 100e-12)
