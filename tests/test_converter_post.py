import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import converter_post as post  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
FIRST_EDGE = 1e-9


def binary_to_gray(value):
    gray = value ^ (value >> 1)
    return [(gray >> bit) & 1 for bit in (3, 2, 1, 0)]


def write_run(path, codes, latency=3, levels=None, columns=None, delay=0.4e-9):
    """Waveforms of a converter whose D shows codes[n] after edge n + latency."""
    count = len(codes) + latency + 3
    time = np.arange(0, FIRST_EDGE + count * PERIOD, 10e-12)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    bits = np.zeros((4, len(time)))
    for index, code in enumerate(codes):
        start = FIRST_EDGE + (index + latency) * PERIOD + delay
        mask = time >= start
        for bit, level in enumerate(binary_to_gray(code)):
            bits[bit, mask] = level * VDD
    if levels is None:
        levels = [(code - 7.5) * 0.05 for code in codes]
    differential = np.zeros(len(time))
    for index, level in enumerate(levels):
        differential[time >= FIRST_EDGE + index * PERIOD - PERIOD / 2] = level
    data = {
        "time": time,
        "v(clk)": clk,
        "v(d0)": bits[3],
        "v(d1)": bits[2],
        "v(d2)": bits[1],
        "v(d3)": bits[0],
        "v(inp)": 1.25 + differential / 2,
        "v(inn)": 1.25 - differential / 2,
    }
    names = columns or list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def run(path, samples, mode="ramp", start=None):
    start = FIRST_EDGE if start is None else start
    stop = FIRST_EDGE + (samples - 1) * PERIOD
    prefix = "--" if mode == "ramp" else "--hop-"
    args = ["--data", str(path), "--vdd", str(VDD), prefix + "start", str(start - PERIOD / 4),
            prefix + "stop", str(stop + PERIOD / 4), prefix + "samples", str(samples)]
    post.main(args)


def figures(output):
    result = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            result[name] = int(value)
    return result


def test_gray_decoding_every_code():
    for value in range(16):
        assert post.gray_to_binary(binary_to_gray(value)) == value
    assert post.gray_to_binary([0, 0, 1, 1]) == 2


def test_full_ramp(tmp_path, capsys):
    codes = [min(15, n * 16 // 100) for n in range(100)]
    run(write_run(tmp_path / "ramp.dat", codes), 100)
    result = figures(capsys.readouterr().out)
    assert result["codes_present"] == 16
    assert result["monotonic_errors"] == 0


def test_codes_read_one_by_one(tmp_path, capsys):
    # Every neighbour differs, so a wrong latency, period or edge shows.
    codes = [3, 9, 2, 14, 0, 15, 7, 8, 1, 12, 5, 10, 4, 13, 6, 11]
    run(write_run(tmp_path / "hops.dat", codes), len(codes))
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("codes:"))
    assert [int(word) for word in line.split()[1:]] == codes


def test_missing_and_decreasing_codes(tmp_path, capsys):
    codes = [0, 1, 2, 4, 3, 5] + [6] * 4
    run(write_run(tmp_path / "bad.dat", codes), len(codes))
    result = figures(capsys.readouterr().out)
    assert result["codes_present"] == 7
    assert result["monotonic_errors"] == 1


def test_decrease_counted_in_either_order():
    assert post.ramp_figures([5, 4])["monotonic_errors"] == 1
    assert post.ramp_figures([4, 5])["monotonic_errors"] == 0


def test_mid_level_is_an_error():
    result = post.ramp_figures([0, None, 2])
    assert result["invalid_levels"] == 1
    assert result["monotonic_errors"] == 1
    assert result["codes_present"] == 2


def test_hops_against_input(tmp_path, capsys):
    codes = [3, 9, 2, 14, 0, 15]
    run(write_run(tmp_path / "hops.dat", codes), len(codes), mode="hops")
    assert figures(capsys.readouterr().out)["hop_errors"] == 0
    wrong = [3, 9, 2, 14, 15, 0]
    levels = [(code - 7.5) * 0.05 for code in codes]
    run(write_run(tmp_path / "wrong.dat", wrong, levels=levels), len(codes), mode="hops")
    assert figures(capsys.readouterr().out)["hop_errors"] == 2


def test_input_sign():
    time = np.array([0.0, 1.0])
    waves = {"inp": np.array([1.45, 1.45]), "inn": np.array([1.05, 1.05])}
    assert post.ideal_codes(time, waves, [0.5]) == [15]
    waves = {"inp": np.array([1.27, 1.27]), "inn": np.array([1.25, 1.25])}
    assert post.ideal_codes(time, waves, [0.5]) == [8]


def test_missing_file(tmp_path):
    with pytest.raises(post.WaveformError):
        run(tmp_path / "none.dat", 4)


def test_missing_column(tmp_path):
    path = write_run(tmp_path / "cut.dat", [1, 2, 3, 4], columns=["time", "v(clk)", "v(d0)", "v(d1)", "v(d2)"])
    with pytest.raises(post.WaveformError):
        run(path, 4)


def test_garbled_line(tmp_path):
    path = write_run(tmp_path / "garbled.dat", [1, 2, 3, 4])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError):
        run(path, 4)


def test_wrong_edge_count(tmp_path):
    path = write_run(tmp_path / "short.dat", [1, 2, 3, 4])
    window = ["--start", str(FIRST_EDGE - PERIOD / 4), "--stop", str(FIRST_EDGE + 3.25 * PERIOD)]
    post.main(["--data", str(path), "--vdd", str(VDD), "--samples", "4"] + window)
    with pytest.raises(post.WaveformError):
        post.main(["--data", str(path), "--vdd", str(VDD), "--samples", "5"] + window)


def test_no_supply(tmp_path):
    path = write_run(tmp_path / "ok.dat", [1, 2, 3, 4])
    with pytest.raises(post.WaveformError):
        post.main(["--data", str(path), "--vdd", "nan", "--start", "0", "--stop", "1", "--samples", "1"])


# Latch decisions against the chain output

GAIN = 28.0
LATCH_DELAY = 0.15e-9


def write_decisions(path, thresholds, flips=(), middles=(), columns=None, slope=4e6, gain=GAIN):
    """A slow ramp seen by comparators with the given thresholds (V at the input).

    flips and middles hold (comparator, edge) pairs whose decision is inverted
    or left at half the supply.
    """
    samples = 30
    count = samples + 6
    time = np.arange(0, FIRST_EDGE + count * PERIOD, 5e-12)
    phase = np.mod(time - FIRST_EDGE, PERIOD)
    clk = np.where(phase < PERIOD / 2, VDD, 0.0)
    start = -0.1
    differential = start + slope * np.clip(time - FIRST_EDGE, 0, None)
    edges = FIRST_EDGE + PERIOD * np.arange(count)
    data = {"time": time, "v(clk)": clk,
            "v(inp)": 1.25 + differential / 2, "v(inn)": 1.25 - differential / 2}
    bits = np.zeros((4, len(time)))
    for index, edge in enumerate(edges[:samples]):
        level = start + slope * (edge - FIRST_EDGE)
        code = min(15, max(0, int(np.floor(level / 0.05 + 8))))
        mask = time >= edge + 3 * PERIOD + 0.4e-9
        for bit, value in enumerate(binary_to_gray(code)):
            bits[bit, mask] = value * VDD
    for bit, name in enumerate(("v(d3)", "v(d2)", "v(d1)", "v(d0)")):
        data[name] = bits[bit]
    for k, threshold in thresholds.items():
        output = np.clip(gain * (differential - threshold), -0.5, 0.5)
        latch = np.where(np.mod(time - FIRST_EDGE - LATCH_DELAY, PERIOD) < PERIOD / 2, VDD, 0.0)
        latch[time < FIRST_EDGE + LATCH_DELAY] = 0.0
        decision = np.zeros(len(time))
        for index, edge in enumerate(edges + LATCH_DELAY):
            value = float(np.interp(edge, time, output) > 0) * VDD
            if (k, index) in flips:
                value = VDD - value
            if (k, index) in middles:
                value = VDD / 2
            decision[time >= edge + 0.3e-9] = value
        data[f"v(xdut.ckl{k})"] = latch
        data[f"v(xdut.q{k})"] = decision
        data[f"v(xdut.xarray.xcmp{k}.p3p)"] = 0.9 + output / 2
        data[f"v(xdut.xarray.xcmp{k}.p3n)"] = 0.9 - output / 2
    names = columns or list(data)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(data[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def ramp_level(index, slope=4e6):
    return -0.1 + slope * (index * PERIOD + LATCH_DELAY)


def check(path, comparators="8,9"):
    window = ["--start", str(FIRST_EDGE - PERIOD / 4), "--stop", str(FIRST_EDGE + 29.25 * PERIOD),
              "--samples", "30"]
    post.main(["--data", str(path), "--vdd", str(VDD), "--comparators", comparators] + window)


def decision_figures(output):
    result = figures("\n".join(line for line in output.splitlines() if not line.startswith("comparator")))
    gains = {}
    for line in output.splitlines():
        if line.startswith("comparator"):
            words = line.replace(":", "").replace(",", "").split()
            gains[int(words[1])] = float(words[4])
    return result, gains


def test_chain_gain_known_slope():
    x = np.linspace(-0.02, 0.02, 401)
    assert post.chain_gain(x, np.clip(28 * (x - 0.003), -0.5, 0.5)) == pytest.approx(28, rel=0.01)
    assert post.chain_gain(x, np.clip(14 * (x + 0.003), -0.5, 0.5)) == pytest.approx(14, rel=0.01)


def test_chain_gain_needs_points_and_sign():
    x = np.linspace(-0.02, 0.02, 401)
    with pytest.raises(post.WaveformError):
        post.chain_gain(x, np.where(x > 0, 0.5, -0.5))
    with pytest.raises(post.WaveformError):
        post.chain_gain(x, np.clip(-28 * x, -0.5, 0.5))


def test_decisions_follow_the_chain(tmp_path, capsys):
    check(write_decisions(tmp_path / "clean.dat", {8: 0.0, 9: 0.05}))
    result, gains = decision_figures(capsys.readouterr().out)
    assert result["decision_errors"] == 0
    assert result["decisions_checked"] == 60
    assert gains[8] == pytest.approx(GAIN, rel=0.02)
    assert gains[9] == pytest.approx(GAIN, rel=0.02)


def test_wrong_decision_counted_in_either_comparator(tmp_path, capsys):
    thresholds = {8: 0.0, 9: 0.05}
    check(write_decisions(tmp_path / "first.dat", thresholds, flips={(8, 3)}))
    assert decision_figures(capsys.readouterr().out)[0]["decision_errors"] == 1
    check(write_decisions(tmp_path / "second.dat", thresholds, flips={(9, 20), (9, 25)}))
    assert decision_figures(capsys.readouterr().out)[0]["decision_errors"] == 2


def test_quarter_step_bar(tmp_path, capsys):
    # 0.45 mV from the threshold is 12.6 mV on the chain, under the 17.5 mV bar,
    # and 1.0 mV is 28 mV, over it.
    near = ramp_level(12) + 0.45e-3
    check(write_decisions(tmp_path / "near.dat", {8: near}, flips={(8, 12)}), comparators="8")
    result = decision_figures(capsys.readouterr().out)[0]
    assert result["decision_errors"] == 0
    assert result["decisions_checked"] == 29
    over = ramp_level(12) + 1.0e-3
    check(write_decisions(tmp_path / "over.dat", {8: over}, flips={(8, 12)}), comparators="8")
    result = decision_figures(capsys.readouterr().out)[0]
    assert result["decision_errors"] == 1
    assert result["decisions_checked"] == 30


def test_inverted_decisions(tmp_path, capsys):
    path = write_decisions(tmp_path / "inverted.dat", {8: 0.0}, flips={(8, n) for n in range(36)})
    check(path, comparators="8")
    assert decision_figures(capsys.readouterr().out)[0]["decision_errors"] == 30


def test_swapped_chain_output_fails(tmp_path):
    path = write_decisions(tmp_path / "swapped.dat", {8: 0.0})
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("p3p", "tmp").replace("p3n", "p3p").replace("tmp", "p3n")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError):
        check(path, comparators="8")


def test_mid_level_decision_is_an_error(tmp_path, capsys):
    check(write_decisions(tmp_path / "middle.dat", {8: 0.0}, middles={(8, 27)}), comparators="8")
    assert decision_figures(capsys.readouterr().out)[0]["decision_errors"] == 1


def test_missing_comparator_column(tmp_path):
    path = write_decisions(tmp_path / "cut.dat", {8: 0.0})
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(xdut.q8)", "v(xdut.q7)")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(post.WaveformError):
        check(path, comparators="8")


def test_comparator_list_garbled(tmp_path):
    path = write_decisions(tmp_path / "ok.dat", {8: 0.0})
    for text in ("8,x", "16", ""):
        with pytest.raises(SystemExit):
            check(path, comparators=text)


def test_decisions_need_the_ramp(tmp_path):
    path = write_run(tmp_path / "hops.dat", [3, 9, 2, 14])
    with pytest.raises(post.WaveformError):
        post.main(["--data", str(path), "--vdd", str(VDD), "--hop-start", "0", "--hop-stop", "8e-9",
                   "--hop-samples", "4", "--comparators", "8"])


# Ramp and hops in one run

def test_ramp_then_hops(tmp_path, capsys):
    ramp = [0, 1, 2, 3, 4, 5, 6, 7]
    hops = [3, 9, 2, 14, 0, 15]
    levels = [(code - 7.5) * 0.05 for code in ramp + hops]
    path = write_run(tmp_path / "both.dat", ramp + hops[:3] + [15, 15, 15], levels=levels)
    hop_start = FIRST_EDGE + len(ramp) * PERIOD
    args = ["--data", str(path), "--vdd", str(VDD),
            "--start", str(FIRST_EDGE - PERIOD / 4), "--stop", str(hop_start - PERIOD * 3 / 4), "--samples", "8",
            "--hop-start", str(hop_start - PERIOD / 4), "--hop-stop", str(hop_start + 5.25 * PERIOD),
            "--hop-samples", "6"]
    post.main(args)
    result = figures(capsys.readouterr().out)
    assert result["codes_present"] == 8
    assert result["monotonic_errors"] == 0
    assert result["hop_errors"] == 2
    assert result["hop_samples"] == 6
    with pytest.raises(post.WaveformError):
        post.main(args[:-1] + ["7"])


def test_window_needs_all_three(tmp_path):
    path = write_run(tmp_path / "ok.dat", [1, 2, 3, 4])
    with pytest.raises(post.WaveformError):
        post.main(["--data", str(path), "--vdd", str(VDD), "--hop-start", "0", "--hop-stop", "8e-9"])
    with pytest.raises(post.WaveformError):
        post.main(["--data", str(path), "--vdd", str(VDD)])
