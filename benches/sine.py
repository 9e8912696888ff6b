"""SNDR of the whole nominal macro on a coherent near-Nyquist sine, against the model's nominal instance."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import macro  # noqa: E402
from converter_post import load, read_codes, rising_edges  # noqa: E402

SAMPLES = 128
CYCLES = 61
DBFS = -1.0
FULL_SCALE = 0.4
LEAD_EDGES = 4
MID_SCALE = 16
LATCH_CLOCK = "v(xdut.ckl8)"


def pin_sine(times, differential, frequency):
    """Amplitude and phase of the pin sine A sin(2 pi f t + phase), by a least-squares fit at its own frequency."""
    angle = 2 * math.pi * frequency * np.asarray(times)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    solution, *_ = np.linalg.lstsq(basis, np.asarray(differential), rcond=None)
    return float(math.hypot(solution[0], solution[1])), float(math.atan2(solution[1], solution[0]))


def sampling_phase(pin_phase, frequency, first_latch_edge, chain_delay):
    """Phase of the pin sine that the latches of the first sample see.

    A latch decides on its chain output at its own clock edge, and that output
    is the pin sine of chain_delay earlier.
    """
    return pin_phase + 2 * math.pi * frequency * (first_latch_edge - chain_delay)


def source_lines(amplitude, frequency, ratio):
    """Open-circuit sine a side, so that the pins see `amplitude` peak differential."""
    side = amplitude / (2 * ratio)
    return "\n".join([
        f"Vinp inp_src 0 SIN(1.25 {side:.6f} {frequency:.6e} 0 0 10)",
        f"Vinn inn_src 0 SIN(1.25 {-side:.6f} {frequency:.6e} 0 0 10)",
    ])


def main():
    import levcal4_model as model
    import model as model_bench

    header, netlist, folder, vdd, options = macro.settings()

    sample_rate = 1e9 / macro.PERIOD_NS
    frequency = sample_rate * CYCLES / SAMPLES
    target = FULL_SCALE * 10 ** (DBFS / 20)
    codes_in = [MID_SCALE] * 15
    ratio = macro.pin_ratio(header, netlist, folder, codes_in, frequency)
    stop_ns = macro.FIRST_EDGE_NS + (LEAD_EDGES + SAMPLES + macro.LATENCY + 1) * macro.PERIOD_NS
    deck = folder / "sine.sp"
    deck.write_text(macro.deck(header, netlist, folder, source_lines(target, frequency, ratio), codes_in, options,
                               "levcal4 coherent sine near Nyquist",
                               macro.transient(stop_ns, "sine.dat", (LATCH_CLOCK,))))
    macro.run_ngspice(deck)

    time, columns = load(folder / "sine.dat", list(macro.SAVED) + [LATCH_CLOCK])
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    first_ns = macro.FIRST_EDGE_NS + LEAD_EDGES * macro.PERIOD_NS
    edges = macro.sampling_edges(time, waves["clk"], vdd, first_ns, SAMPLES)
    codes = read_codes(time, waves, vdd, edges, macro.LATENCY, macro.PERIOD_NS * 1e-9)
    if any(code is None for code in codes):
        raise macro.MacroError("a D bit is no valid logic level")
    amplitude, pin_phase = pin_sine(edges, macro.pin_differential(time, waves, edges), frequency)
    latch_edges = rising_edges(time, waves["xdut.ckl8"], vdd / 2)
    first_latch = float(latch_edges[latch_edges >= edges[0]][0])
    measured_sndr = model.sndr_db(model.reconstruct(np.array(codes)), CYCLES)

    measured = model_bench.nominal_parameters(header, netlist, folder / "parameters", dynamics=True,
                                              frequency=frequency)
    phase = sampling_phase(pin_phase, frequency, first_latch, measured.chain_delay)
    modelled_codes = model.nominal_codes(measured, codes_in, amplitude, CYCLES, SAMPLES, phase=phase)
    modelled = model.sndr_db(model.reconstruct(modelled_codes), CYCLES)

    print("codes: " + " ".join(str(code) for code in codes))
    print("model codes: " + " ".join(str(int(code)) for code in modelled_codes))
    print(f"frequency_mhz = {frequency / 1e6:.3f}")
    print(f"pin_ratio = {ratio:.4f}")
    print(f"pin_amplitude_mv = {1e3 * amplitude:.2f}")
    print(f"pin_level_dbfs = {20 * math.log10(amplitude / FULL_SCALE):.3f}")
    print(f"latch_delay_ps = {1e12 * (first_latch - edges[0]):.1f}")
    print(f"chain_delay_ps = {1e12 * measured.chain_delay:.1f}")
    print(f"sndr_transistor_db = {measured_sndr:.3f}")
    print(f"sndr_model_db = {modelled:.3f}")
    print(f"sndr_difference_db = {abs(measured_sndr - modelled):.3f}")
    return 0


if __name__ == "__main__":
    macro.command(main, "sine")
