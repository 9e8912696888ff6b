"""Behavioural model of levcal4: thresholds, the levcal4_cal search, yield and SNDR."""

import json
from dataclasses import dataclass, field

import numpy as np

LSB = 0.05
FULL_SCALE = 0.4
COMPARATORS = np.arange(1, 16)
IDEAL = (COMPARATORS - 8) * LSB
MID_SCALE = 16
TRIM_BITS = 5
VOTES = 7
LAST_CODE = 2**TRIM_BITS - 1
WINDOW = 7.5e-3
SAMPLE_RATE = 500e6
SAMPLES = 1024
CYCLES = 487
INSTANCES = 200


# thresholds

def thresholds(offsets, codes, step):
    """Normal-mode thresholds in volts, comparator k on the last axis."""
    return IDEAL + np.asarray(offsets) + (np.asarray(codes) - 15.5) * np.asarray(step)


def cal_thresholds(offsets, codes, step):
    """Thresholds while CAL is high, against the comparator's own taps.

    The centring unit lowers the threshold by half a step, and both gates of
    each pair sit on one tap, so the input is zero.
    """
    step = np.asarray(step)
    return np.asarray(offsets) + (np.asarray(codes) - 15.5) * step - step / 2


def votes(offsets, codes, step, noise, rng):
    """One vote of every comparator: THERM is 1 when the input, zero plus noise, lies above the threshold."""
    level = cal_thresholds(offsets, codes, step)
    drawn = rng.standard_normal(level.shape) * noise if noise > 0 else 0.0
    return (drawn > level).astype(int)


# search of levcal4_cal

def search(offsets, step, noise, rng, votes_a_bit=VOTES):
    """Final codes and CAL_ERROR flags of the 5-bit majority search from code 16.

    offsets are the CAL-mode offsets. A majority of ones puts the threshold
    below zero, so the bit stays set. The two-flop synchronizer only delays
    the votes and is left out.
    """
    offsets = np.asarray(offsets, dtype=float)
    code = np.full(offsets.shape, MID_SCALE, dtype=int)
    for bit in range(TRIM_BITS - 1, -1, -1):
        ones = sum(votes(offsets, code, step, noise, rng) for _ in range(votes_a_bit))
        decided = np.where(ones > votes_a_bit // 2, code, code & ~(1 << bit))
        code = decided | (1 << (bit - 1)) if bit > 0 else decided
    return code, (code == 0) | (code == LAST_CODE)


# measured parameters

@dataclass
class Measured:
    """Figures of the transistor benches, in volts and seconds.

    Offsets, their sigma and the CAL-to-normal change are given at
    comparators 1, 8 and 15 and interpolated linearly in k between them.
    chain_delay is the phase delay from the pins to the latch input at the
    sine's frequency, which lines a transistor record up with the model.
    """

    offset_mean: tuple = (0.0, 0.0, 0.0)
    offset_sigma: tuple = (0.0, 0.0, 0.0)
    change_mean: tuple = (0.0, 0.0, 0.0)
    change_sigma: tuple = (0.0, 0.0, 0.0)
    nominal_offset: tuple = (0.0, 0.0, 0.0)
    nominal_change: tuple = (0.0, 0.0, 0.0)
    nominal_ladder: np.ndarray = field(default_factory=lambda: np.zeros(15))
    step: float = 2.5e-3
    noise: float = 0.0
    ladder: np.ndarray = field(default_factory=lambda: np.zeros((0, 15)))
    memory_shift: float = 0.0
    memory_spread: float = 0.0
    delays: np.ndarray = field(default_factory=lambda: np.zeros(15))
    gains: np.ndarray = field(default_factory=lambda: np.ones(15))
    chain_delay: float = 0.0


def load_measured(path):
    """Measured figures from the parameters.json that the model bench writes, without the mismatch ladders."""
    with open(path) as handle:
        saved = json.load(handle)
    names = ("offset_mean", "offset_sigma", "change_mean", "change_sigma", "nominal_offset", "nominal_change",
             "nominal_ladder", "step", "memory_shift", "memory_spread")
    return Measured(noise=saved["noise_estimate"], delays=np.array(saved["delays"]), gains=np.array(saved["gains"]),
                    **{name: saved[name] for name in names})


def by_position(values):
    """Fifteen values from those of comparators 1, 8 and 15."""
    return np.interp(COMPARATORS, (1, 8, 15), values)


@dataclass
class Instance:
    offsets: np.ndarray
    changes: np.ndarray
    step: np.ndarray
    ladder: np.ndarray
    codes: np.ndarray = None
    cal_error: bool = False

    def calibrate(self, noise, rng):
        # calibration sees the CAL-mode offset and not the ladder
        codes, errors = search(self.offsets - self.changes, self.step, noise, rng)
        self.codes = codes
        self.cal_error = bool(errors.any())
        return self

    def thresholds(self, codes=None):
        codes = self.codes if codes is None else np.asarray(codes)
        return thresholds(self.offsets + self.ladder, codes, self.step)


def draw_instances(measured, count, rng):
    """Instances with offsets, changes and ladders drawn from the measured spread, one step for all."""
    mean, sigma = by_position(measured.offset_mean), by_position(measured.offset_sigma)
    change_mean, change_sigma = by_position(measured.change_mean), by_position(measured.change_sigma)
    ladders = np.asarray(measured.ladder, dtype=float)
    instances = []
    for index in range(count):
        ladder = ladders[index % len(ladders)] if len(ladders) else np.zeros(15)
        instances.append(Instance(
            offsets=mean + sigma * rng.standard_normal(15),
            changes=change_mean + change_sigma * rng.standard_normal(15),
            step=np.full(15, measured.step),
            ladder=ladder,
        ))
    return instances


def nominal_instance(measured):
    return Instance(
        offsets=by_position(measured.nominal_offset),
        changes=by_position(measured.nominal_change),
        step=np.full(15, measured.step),
        ladder=np.asarray(measured.nominal_ladder, dtype=float),
    )


# yield

def passes(levels, memory_spread=0.0, cal_error=False):
    """Every threshold within 7.5 mV of its ideal, memory included, no missing code, no CAL_ERROR.

    The memory moves a threshold with the decisions before it, so half its
    spread is added to each threshold's error, and the gaps must stay open
    when neighbours move towards each other.
    """
    levels = np.asarray(levels)
    errors = np.abs(levels - IDEAL) + memory_spread / 2
    gaps = np.diff(levels) - memory_spread
    return bool(np.all(errors <= WINDOW) and np.all(gaps > 0) and not cal_error)


# conversion

def pin_amplitude(dbfs):
    return FULL_SCALE * 10 ** (dbfs / 20)


def sine_frequency(cycles=CYCLES, samples=SAMPLES, rate=SAMPLE_RATE):
    return cycles * rate / samples


def convert(levels, amplitude, cycles=CYCLES, samples=SAMPLES, rate=SAMPLE_RATE, delays=None, gains=None,
            noise=0.0, memory_shift=0.0, rng=None, phase=0.1):
    """Codes of a coherent sine at the pins.

    Comparator k sees the pin sine times its gain at the sine's frequency,
    delayed by its own input-path delay, against its threshold. The threshold
    moves by memory_shift after a decision of 1 against one of 0. Codes count
    the ones after the encoder's majority of three neighbours.
    """
    levels = np.asarray(levels, dtype=float)
    delays = np.zeros(15) if delays is None else np.asarray(delays, dtype=float)
    gains = np.ones(15) if gains is None else np.asarray(gains, dtype=float)
    time = np.arange(samples) / rate
    frequency = cycles * rate / samples
    seen = gains[:, None] * amplitude * np.sin(2 * np.pi * frequency * (time[None, :] - delays[:, None]) + phase)
    if noise > 0:
        seen = seen + noise * rng.standard_normal(seen.shape)
    if memory_shift == 0:
        decisions = (seen > levels[:, None]).astype(int)
    else:
        decisions = np.zeros(seen.shape, dtype=int)
        previous = (0 > levels).astype(int)
        for n in range(samples):
            moved = levels + memory_shift * (previous - 0.5)
            previous = (seen[:, n] > moved).astype(int)
            decisions[:, n] = previous
    return majority_codes(decisions)


def majority_codes(decisions):
    """Count of ones after each decision is replaced by the majority of itself and its neighbours."""
    padded = np.vstack([np.ones((1, decisions.shape[1]), dtype=int), decisions,
                        np.zeros((1, decisions.shape[1]), dtype=int)])
    voted = (padded[:-2] + padded[1:-1] + padded[2:]) >= 2
    return voted.sum(axis=0)


def reconstruct(codes):
    return (np.asarray(codes) - 7.5) * LSB


def spectrum(values):
    """One-sided power spectrum of a coherent record, DC in bin 0."""
    values = np.asarray(values, dtype=float)
    power = np.abs(np.fft.rfft(values)) ** 2 / len(values) ** 2
    power[1:len(values) // 2] *= 2
    return power


def sndr_db(values, cycles=CYCLES):
    power = spectrum(values)
    others = power[1:].sum() - power[cycles]
    if others <= 0:
        raise ValueError("no noise or distortion in the record")
    return 10 * np.log10(power[cycles] / others)


# whole runs

@dataclass
class Result:
    yield_pct: float
    sndr_db: float
    sndr_median_db: float
    sndr_nominal_db: float
    instances: list
    sndrs: np.ndarray
    nominal: Instance
    worst: int


def instance_sndr(instance, measured, amplitude, rng, cycles=CYCLES, samples=SAMPLES):
    codes = convert(instance.thresholds(), amplitude, cycles, samples, delays=measured.delays, gains=measured.gains,
                    noise=measured.noise, memory_shift=measured.memory_shift, rng=rng)
    return sndr_db(reconstruct(codes), cycles)


def run(measured, count=INSTANCES, seed=1, dbfs=-1.0, cycles=CYCLES, samples=SAMPLES):
    """Yield and SNDR over count calibrated instances, and the nominal instance."""
    rng = np.random.default_rng(seed)
    amplitude = pin_amplitude(dbfs)
    instances = [item.calibrate(measured.noise, rng) for item in draw_instances(measured, count, rng)]
    good = [passes(item.thresholds(), measured.memory_spread, item.cal_error) for item in instances]
    sndrs = np.array([instance_sndr(item, measured, amplitude, rng, cycles, samples) for item in instances])
    nominal = nominal_instance(measured).calibrate(measured.noise, rng)
    return Result(
        yield_pct=100.0 * sum(good) / count,
        sndr_db=float(sndrs.min()),
        sndr_median_db=float(np.median(sndrs)),
        sndr_nominal_db=instance_sndr(nominal, measured, amplitude, rng, cycles, samples),
        instances=list(zip(instances, good)),
        sndrs=sndrs,
        nominal=nominal,
        worst=int(np.argmin(sndrs)),
    )


def nominal_codes(measured, codes, amplitude, cycles=CYCLES, samples=SAMPLES, seed=1, phase=0.1):
    """Codes of the nominal instance at the given trim codes, for a comparison with a transistor sine."""
    instance = nominal_instance(measured)
    return convert(instance.thresholds(codes), amplitude, cycles, samples, delays=measured.delays,
                   gains=measured.gains, noise=measured.noise, memory_shift=measured.memory_shift,
                   rng=np.random.default_rng(seed), phase=phase)
