import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import levcal4_model as model  # noqa: E402
import model as bench  # noqa: E402
from converter_post import WaveformError  # noqa: E402

STEP = 2.5e-3


# ideal converter

@pytest.mark.parametrize("dbfs, expected", [(-1.0, 24.29), (0.0, 25.59), (-1.1, 24.05), (-1.5, 24.90), (-0.5, 25.89)])
@pytest.mark.parametrize("samples, cycles", [(1024, 487), (4096, 1949)])
def test_ideal_quantizer_sndr(dbfs, expected, samples, cycles):
    codes = model.convert(model.IDEAL, model.pin_amplitude(dbfs), cycles, samples)
    assert model.sndr_db(model.reconstruct(codes), cycles) == pytest.approx(expected, abs=0.05)


def test_pin_amplitude_and_frequency():
    assert model.pin_amplitude(-1.0) == pytest.approx(0.3565, abs=1e-4)
    assert model.sine_frequency() == pytest.approx(237.79e6, rel=1e-4)


def test_gain_below_one_is_a_smaller_input():
    gains = np.full(15, 10 ** (-0.1 / 20))
    codes = model.convert(model.IDEAL, model.pin_amplitude(-1.0), gains=gains)
    assert model.sndr_db(model.reconstruct(codes)) == pytest.approx(24.05, abs=0.05)


def test_delay_skew_costs_sndr():
    skew = np.where(model.COMPARATORS > 8, 20e-12, -20e-12)
    clean = model.sndr_db(model.reconstruct(model.convert(model.IDEAL, model.pin_amplitude(-1.0))))
    skewed = model.sndr_db(model.reconstruct(model.convert(model.IDEAL, model.pin_amplitude(-1.0), delays=skew)))
    assert skewed < clean - 0.3


def test_sndr_of_a_pure_sine_needs_an_error():
    record = np.sin(2 * np.pi * model.CYCLES * np.arange(model.SAMPLES) / model.SAMPLES)
    with pytest.raises(ValueError):
        model.sndr_db(record)


def test_majority_removes_a_single_bubble():
    decisions = np.array([1, 1, 1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0])[:, None]
    assert model.majority_codes(decisions)[0] == 4


# thresholds and calibration

def test_offsets_move_thresholds_by_exactly_that():
    offsets = np.linspace(-7e-3, 7e-3, 15)
    moved = model.thresholds(offsets, np.full(15, 16), STEP) - model.thresholds(np.zeros(15), np.full(15, 16), STEP)
    assert np.allclose(moved, offsets, atol=1e-15)


def test_code_sixteen_sits_half_a_step_up():
    assert model.thresholds(np.zeros(15), 16, STEP)[7] == pytest.approx(STEP / 2)
    assert model.thresholds(np.zeros(15), 15, STEP)[7] == pytest.approx(-STEP / 2)


def test_centring_unit_lowers_the_cal_threshold_by_half_a_step():
    assert model.cal_thresholds(0.0, 16, STEP) == pytest.approx(0.0)
    assert model.cal_thresholds(0.0, 17, STEP) == pytest.approx(STEP)


def test_threshold_below_zero_votes_one():
    rng = np.random.default_rng(1)
    assert model.votes(np.array([-1e-3]), 16, STEP, 0.0, rng)[0] == 1
    assert model.votes(np.array([1e-3]), 16, STEP, 0.0, rng)[0] == 0


def test_noise_splits_votes_at_the_null():
    rng = np.random.default_rng(1)
    ones = model.votes(np.zeros(20000), 16, STEP, 1e-3, rng).mean()
    assert ones == pytest.approx(0.5, abs=0.02)


def test_search_matches_the_datasheet_example():
    # CAL-mode threshold -1.2 mV at code 13 ends at 13 and +0.05 mV in normal operation
    cal_offset = -1.2e-3 - (13 - 16) * STEP
    codes, errors = model.search(np.array([cal_offset]), STEP, 0.0, np.random.default_rng(1))
    assert codes[0] == 13 and not errors[0]
    assert model.thresholds(np.full(15, cal_offset), codes[0], STEP)[7] == pytest.approx(0.05e-3, abs=1e-9)


def test_noiseless_search_leaves_half_a_step_on_both_signs():
    offsets = np.linspace(-36e-3, 36e-3, 301)
    codes, errors = model.search(offsets, STEP, 0.0, np.random.default_rng(1))
    residuals = offsets + (codes - 15.5) * STEP
    assert not errors.any()
    assert np.all(np.abs(residuals) <= STEP / 2 + 1e-12)
    assert residuals.min() < -0.4 * STEP and residuals.max() > 0.4 * STEP
    expected = np.array([max(c for c in range(32) if offset + (c - 16) * STEP < 0) for offset in offsets])
    assert np.array_equal(codes, expected)


@pytest.mark.parametrize("offset, code", [(45e-3, 0), (-45e-3, 31)])
def test_offset_beyond_the_range_raises_cal_error(offset, code):
    codes, errors = model.search(np.array([offset]), STEP, 0.0, np.random.default_rng(1))
    assert codes[0] == code and errors[0]
    instance = model.Instance(offsets=np.where(model.COMPARATORS == 4, offset, 0.0), changes=np.zeros(15),
                              step=np.full(15, STEP), ladder=np.zeros(15)).calibrate(0.0, np.random.default_rng(1))
    assert instance.cal_error
    assert not model.passes(instance.thresholds(), 0.0, instance.cal_error)


def test_calibration_does_not_see_the_change_or_the_ladder():
    change = np.full(15, 3e-3)
    ladder = np.full(15, -1e-3)
    instance = model.Instance(offsets=np.zeros(15), changes=change, step=np.full(15, STEP),
                              ladder=ladder).calibrate(0.0, np.random.default_rng(1))
    # the search trims the CAL-mode offset of -3 mV; normal operation adds the change and the ladder
    residual = instance.thresholds() - model.IDEAL
    cal_residual = -3e-3 + (instance.codes - 15.5) * STEP
    assert np.allclose(residual, cal_residual + 3e-3 - 1e-3)


# yield

def test_passes_takes_the_worst_comparator_in_both_orders():
    for index in (0, 14):
        levels = model.IDEAL.copy()
        levels[index] += 7.6e-3
        assert not model.passes(levels)
        levels[index] -= 0.2e-3
        assert model.passes(levels)


def test_memory_counts_against_the_window():
    levels = model.IDEAL + 7.0e-3
    assert model.passes(levels, memory_spread=0.8e-3)
    assert not model.passes(levels, memory_spread=1.2e-3)


def test_missing_code_fails():
    levels = model.IDEAL.copy()
    levels[[6, 7]] = levels[[7, 6]]
    assert not model.passes(levels)


def measured(**changes):
    values = dict(offset_sigma=(5e-3,) * 3, noise=0.3e-3, step=STEP,
                  ladder=np.zeros((4, 15)), delays=np.zeros(15), gains=np.ones(15))
    values.update(changes)
    return model.Measured(**values)


def test_run_reports_the_lowest_sndr():
    result = model.run(measured(), count=12, seed=3)
    assert result.sndr_db == pytest.approx(result.sndrs.min())
    assert result.worst == int(np.argmin(result.sndrs))
    assert result.sndr_db <= result.sndr_median_db
    assert 0 <= result.yield_pct <= 100


def test_wide_offsets_lose_yield():
    assert model.run(measured(), count=40, seed=3).yield_pct >= 95
    assert model.run(measured(offset_sigma=(25e-3,) * 3), count=40, seed=3).yield_pct < 50


def test_nominal_codes_at_mid_scale_are_the_ideal_codes():
    codes = model.nominal_codes(measured(noise=0.0), np.full(15, 16), model.pin_amplitude(-1.0))
    ideal = model.convert(model.thresholds(np.zeros(15), 16, STEP), model.pin_amplitude(-1.0))
    assert np.array_equal(codes, ideal)


# bench measurements

def tanh_chain(inputs, threshold, gain=40.0, swing=0.45):
    return swing * np.tanh(gain * (np.asarray(inputs) - threshold) / swing)


def synthetic_samples(offset_normal, offset_cal, step=STEP, gain=40.0, ramp_codes=(16,), centre=0.0):
    """Waves of one comparator at position 8 through the sample deck's timeline."""
    ramps, normal, cal, slots, stop = bench.sample_timeline(ramp_codes)
    time = np.arange(0, stop + 0.5, 0.5) * 1e-9
    gate = np.full(time.shape, centre)
    threshold = np.zeros(time.shape)
    ns = time * 1e9
    for start, code in zip(ramps, ramp_codes):
        rise = (ns >= start + bench.RAMP_SETTLE_NS) & (ns < start + bench.RAMP_SETTLE_NS + bench.RAMP_NS)
        fall = (ns >= start + bench.RAMP_SETTLE_NS + bench.RAMP_NS) & (ns <= start + bench.RAMP_SETTLE_NS + 2 * bench.RAMP_NS)
        gate[rise] = -bench.RAMP_SPAN_V + 2 * bench.RAMP_SPAN_V * (ns[rise] - start - bench.RAMP_SETTLE_NS) / bench.RAMP_NS
        gate[fall] = bench.RAMP_SPAN_V - 2 * bench.RAMP_SPAN_V * (ns[fall] - start - bench.RAMP_SETTLE_NS - bench.RAMP_NS) / bench.RAMP_NS
        threshold[(ns >= start) & (ns < start + bench.RAMP_SETTLE_NS + 2 * bench.RAMP_NS + 1e-9)] = offset_normal + (code - 15.5) * step
    out = tanh_chain(gate, threshold, gain)
    for first, mode in ((normal, "normal"), (slots, "cal")):
        for index, code in enumerate(bench.SLOT_CODES):
            inside = (ns >= first + index * bench.CODE_NS) & (ns < first + (index + 1) * bench.CODE_NS)
            if mode == "normal":
                out[inside] = tanh_chain(centre, offset_normal + (code - 15.5) * step, gain)
            else:
                out[inside] = tanh_chain(0.0, offset_cal + (code - 16) * step, gain)
    return time, {"g8": gate, "o_c8_0": out}


@pytest.mark.parametrize("offset_normal, change", [(3.1e-3, 0.4e-3), (-6.2e-3, -0.7e-3), (0.2e-3, 0.0)])
def test_sample_analysis_recovers_offset_and_change(offset_normal, change):
    time, waves = synthetic_samples(offset_normal, offset_normal - change)
    found = bench.analyse_samples(time, waves, {8: 0.0}, {8: 0.0}, ["c8_0"], (16,))[0]
    assert bench.offset(found, STEP) == pytest.approx(offset_normal, abs=0.02e-3)
    assert bench.cal_change(found, STEP) == pytest.approx(change, abs=0.05e-3)


def test_change_has_the_sign_of_normal_less_cal():
    time, waves = synthetic_samples(2e-3, 1e-3)
    forward = bench.cal_change(bench.analyse_samples(time, waves, {8: 0.0}, {8: 0.0}, ["c8_0"], (16,))[0], STEP)
    time, waves = synthetic_samples(1e-3, 2e-3)
    backward = bench.cal_change(bench.analyse_samples(time, waves, {8: 0.0}, {8: 0.0}, ["c8_0"], (16,))[0], STEP)
    assert forward == pytest.approx(1e-3, abs=0.05e-3)
    assert backward == pytest.approx(-1e-3, abs=0.05e-3)


def test_trim_step_from_the_nominal_ramps():
    time, waves = synthetic_samples(0.5e-3, 0.5e-3, step=2.6e-3, ramp_codes=bench.NOMINAL_RAMP_CODES)
    found = bench.analyse_samples(time, waves, {8: 0.0}, {8: 0.0}, ["c8_0"], bench.NOMINAL_RAMP_CODES)[0]
    assert bench.trim_step(found) == pytest.approx(2.6e-3, abs=0.02e-3)


def linear_transfer(gain=40.0):
    inputs = np.linspace(-0.02, 0.02, 81)
    outputs = np.clip(gain * inputs, -0.45, 0.45)
    return inputs, outputs, inputs[::-1], outputs[::-1], 0.0


def test_change_picks_the_code_nearest_the_null_in_both_orders():
    sample = {"normal": np.array([0.4, 0.02, -0.4]), "cal": np.array([0.42, 0.06, -0.38]),
              "transfer": linear_transfer(), "input": 0.0}
    first = bench.cal_change(sample, STEP)
    mirrored = dict(sample, normal=sample["normal"][::-1], cal=sample["cal"][::-1])
    assert first == pytest.approx(bench.cal_change(mirrored, STEP))
    assert first == pytest.approx(0.04 / 40.0 - STEP / 2)


def test_change_in_saturation_is_none():
    sample = {"normal": np.array([0.44, 0.45]), "cal": np.array([0.45, 0.45]),
              "transfer": linear_transfer(), "input": 0.0}
    assert bench.cal_change(sample, STEP) is None


def test_transfer_inverts_a_compressed_chain():
    inputs = np.linspace(-0.02, 0.02, 201)
    outputs = tanh_chain(inputs, 1e-3)
    transfer = (inputs, outputs, inputs[::-1], outputs[::-1], 1e-3)
    level = float(tanh_chain(3.5e-3, 1e-3))
    assert bench.distance_from_threshold(transfer, level) == pytest.approx(2.5e-3, abs=0.01e-3)
    assert bench.distance_from_threshold(transfer, 0.449) is None


def test_crossing_finds_the_first_rising_zero_and_its_slope():
    xs = np.linspace(-0.01, 0.01, 41)
    point, slope = bench.crossing(xs, tanh_chain(xs, 1.3e-3))
    assert point == pytest.approx(1.3e-3, abs=2e-5)
    assert slope == pytest.approx(40.0, rel=0.05)
    with pytest.raises(WaveformError):
        bench.crossing(xs, -tanh_chain(xs, 1.3e-3), rising=True)


def test_statistics_pools_sigma_about_each_mean():
    samples = []
    for k, mean in zip(bench.POSITIONS, (-2e-3, 0.0, 3e-3)):
        for deviation in (-1e-3, 1e-3):
            samples.append({"k": k, "thresholds": {16: mean + deviation + STEP / 2}, "transfer": linear_transfer(),
                            "normal": np.array([0.0]), "cal": np.array([0.0]), "input": 0.0})
    figures = bench.statistics(samples, STEP)
    assert figures["offset"]["means"] == pytest.approx([-2e-3, 0.0, 3e-3])
    assert figures["offset"]["pooled"] == pytest.approx(np.sqrt(6 * 1e-6 / 3))


def test_memory_staircase_has_the_post_script_layout():
    plan = bench.memory_pwl(3, 13, 2)
    assert len(plan) == 3 + 4 * 13 + 2 * 2 + 1
    assert plan[3:16] == list(range(-6, 7))


# readers fail on missing or garbled output

def test_missing_simulation_output_raises(tmp_path):
    with pytest.raises(WaveformError):
        bench.read_table(tmp_path / "chains.txt", ["g8"])


def test_garbled_simulation_output_raises(tmp_path):
    path = tmp_path / "chains.txt"
    path.write_text("time g8\n0 0.1\n1e-9 nan-ish\n2e-9 0.3\n")
    with pytest.raises(WaveformError):
        bench.read_table(path, ["g8"])
    path.write_text("time g8\n0 0.1\n1e-9 0.2 0.5\n2e-9 0.3\n")
    with pytest.raises(WaveformError):
        bench.read_table(path, ["g8"])
    path.write_text("time g1\n0 0.1\n1e-9 0.2\n2e-9 0.3\n")
    with pytest.raises(WaveformError):
        bench.read_table(path, ["g8"])


def test_missing_figures_raise():
    with pytest.raises(WaveformError):
        bench.figure("dc_gain = 4.0e+01\n", "sine_gain")
    rows = "\n".join(f"path {k} 1e-11 1.2e-11 0.999 0.998" for k in range(1, 15))
    with pytest.raises(WaveformError):
        bench.path_figures(rows)
    with pytest.raises(WaveformError):
        bench.ladder_errors("v(vrt)-v(vrb) = 4.0e-01\nv(t1_0)-v(t15_0) = -3.5e-01\n", 1)


def test_ladder_errors_known_answer():
    lines = ["v(vrt)-v(vrb) = 4.0e-01"]
    lines += [f"v(t{k}_0)-v(t{16 - k}_0) = {(k - 8) * 0.05 + (1e-4 if k == 3 else 0):.6e}" for k in range(1, 16)]
    errors = bench.ladder_errors("\n".join(lines), 1)
    assert errors[0, 2] == pytest.approx(1e-4)
    assert np.abs(np.delete(errors[0], 2)).max() < 1e-12


def test_path_figures_average_both_paths():
    rows = "\n".join(f"path {k} {k}e-12 {k + 2}e-12 0.99 0.97" for k in range(1, 16))
    delays, gains = bench.path_figures(rows)
    assert delays[4] == pytest.approx(6e-12)
    assert gains[0] == pytest.approx(0.98)


def test_mismatch_header_needs_the_switch():
    header = ".param MC_MM_SWITCH=0\n.option seed=1 \n"
    assert ".option seed=7" in bench.mismatch_header(header, 7)
    assert "MC_MM_SWITCH=1" in bench.mismatch_header(header, 7)
    with pytest.raises(ValueError):
        bench.mismatch_header(".param other=0\n", 7)


def test_saved_parameters_load_back(tmp_path):
    saved = {"offset_mean": [0.0] * 3, "offset_sigma": [5e-3] * 3, "change_mean": [2e-4] * 3, "change_sigma": [1e-4] * 3,
             "nominal_offset": [1e-3, 0.0, -1e-3], "nominal_change": [2e-4] * 3, "nominal_ladder": [0.0] * 15, "step": 2.6e-3, "noise_estimate": 1e-3,
             "memory_shift": 0.0, "memory_spread": 1e-4, "delays": [0.0] * 15, "gains": [1.0] * 15}
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(saved))
    loaded = model.load_measured(path)
    assert loaded.step == 2.6e-3 and loaded.noise == 1e-3
    assert model.nominal_instance(loaded).offsets[0] == pytest.approx(1e-3)
    path.write_text("{}")
    with pytest.raises(KeyError):
        model.load_measured(path)
