import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import memory_post as post  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
LEAD, STEPS, HOLD = 5, 25, 3
STEP = 0.1e-3
CENTRE = 0.2


def schedule():
    half = (STEPS - 1) // 2
    levels = [-half] * LEAD + list(range(-half, half + 1)) + [half + 5] * HOLD
    levels += list(range(half, -half - 1, -1)) + [-half - 5] * HOLD
    for j in range(STEPS):
        levels += [200, -half + j]
    return [CENTRE + level * STEP for level in levels + [-half - 5]]


def write_run(path, after_zeros, after_ones, after_one, columns=None, toggle=None):
    """A comparator whose threshold is after_zeros when its last decision was 0
    after a run of 0s, after_ones after a run of 1s, and after_one right after a
    single 1 that followed a 0."""
    inputs = schedule()
    count = len(inputs)
    time = np.arange(0, 1e-9 + count * PERIOD + 1e-9, 10e-12)
    edges = 1.1e-9 + PERIOD * np.arange(count)
    clock = np.where(np.mod(time - 1.1e-9, PERIOD) < PERIOD / 2, VDD, 0.0)
    clock[time < 1.1e-9] = 0.0
    differential = np.full(len(time), inputs[0])
    for n in range(1, count):
        differential[time >= edges[n] - 1.0e-9] = inputs[n]
    history = [0, 0]
    out = np.zeros(len(time))
    for n, edge in enumerate(edges):
        if history[-1] == 1 and history[-2] == 0:
            threshold = after_one
        elif history[-1] == 1:
            threshold = after_ones
        else:
            threshold = after_zeros
        decision = int(inputs[n] > threshold)
        if toggle is not None and n == toggle:
            decision = 1 - decision
        history.append(decision)
        out[time >= edge + 0.4e-9] = decision * VDD
    data = {"time": time, "v(ckl)": clock, "v(out)": out,
            "v(inp)": 1.25 + differential / 2, "v(inn)": 1.25 - differential / 2}
    names = columns or list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(path):
    post.main(["--data", str(path), "--vdd", str(VDD), "--lead", str(LEAD), "--steps", str(STEPS),
               "--hold", str(HOLD)])


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = float(value)
    return result


def test_equal_thresholds(tmp_path, capsys):
    run(write_run(tmp_path / "equal.dat", 0.20012, 0.20012, 0.20012))
    result = figures(capsys.readouterr().out)
    assert result["spread_mv"] < 0.1 + 1e-9
    assert result["threshold_zeros_mv"] == pytest.approx(200.15, abs=0.06)


def test_each_case_read_from_its_own_staircase(tmp_path, capsys):
    run(write_run(tmp_path / "apart.dat", 0.19950, 0.20050, 0.20110))
    result = figures(capsys.readouterr().out)
    assert result["threshold_zeros_mv"] == pytest.approx(199.5, abs=0.1)
    assert result["threshold_ones_mv"] == pytest.approx(200.5, abs=0.1)
    assert result["threshold_opposite_mv"] == pytest.approx(201.15, abs=0.06)
    assert result["spread_mv"] == pytest.approx(1.6, abs=0.1)


def test_spread_in_either_order(tmp_path, capsys):
    run(write_run(tmp_path / "high.dat", 0.20080, 0.20000, 0.20000))
    first = figures(capsys.readouterr().out)["spread_mv"]
    run(write_run(tmp_path / "low.dat", 0.20000, 0.20080, 0.20000))
    second = figures(capsys.readouterr().out)["spread_mv"]
    assert first == pytest.approx(0.8, abs=0.1)
    assert second == pytest.approx(0.8, abs=0.1)


def test_toggle_widens_the_spread(tmp_path, capsys):
    # A wrong decision 1.0 mV past the threshold adds two more changes.
    index = LEAD + 22
    run(write_run(tmp_path / "toggle.dat", 0.2, 0.2, 0.2, toggle=index))
    result = figures(capsys.readouterr().out)
    assert result["spread_mv"] == pytest.approx(1.0, abs=0.1)


def test_threshold_outside_the_span(tmp_path):
    with pytest.raises(post.WaveformError):
        run(write_run(tmp_path / "outside.dat", 0.2030, 0.2, 0.2))


def test_missing_column(tmp_path):
    path = write_run(tmp_path / "cut.dat", 0.2, 0.2, 0.2, columns=["time", "v(ckl)", "v(inp)", "v(inn)"])
    with pytest.raises(post.WaveformError):
        run(path)


def test_short_run(tmp_path):
    path = write_run(tmp_path / "short.dat", 0.2, 0.2, 0.2)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(post.WaveformError):
        run(path)


def test_garbled_line(tmp_path):
    path = write_run(tmp_path / "garbled.dat", 0.2, 0.2, 0.2)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError):
        run(path)
