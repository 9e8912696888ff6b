"""Code transitions of the whole macro at 500 MS/s against the model's, at the corner it runs in."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import macro  # noqa: E402
from converter_post import load, read_codes  # noqa: E402

LEAD_EDGES = 3
CHANGE_AFTER_EDGE_NS = 0.2
STEP = 2.5e-3
LEVELS = 6

# Trim codes of comparators 1 to 15, spread over the range so that the
# transitions test the step and its sign, not only the half step at code 16.
TRIM_CODES = (16, 8, 24, 12, 20, 10, 22, 16, 14, 18, 9, 23, 11, 21, 16)


class AgreementError(macro.MacroError):
    pass


def staircase(transitions):
    """Pin levels, LEVELS a transition, 2.5 mV apart and centred on it, rising."""
    offsets = [(index - (LEVELS - 1) / 2) * STEP for index in range(LEVELS)]
    return [[t + offset for offset in offsets] for t in transitions]


def located(levels, codes, k):
    """Transition of code k-1 to k from one staircase, or None when it lies outside.

    Returns (estimate, low_outside, high_outside). The estimate is the midpoint
    between the highest level read below k and the lowest level read at k.
    """
    if any(code is None for code in codes):
        raise AgreementError(f"comparator {k}: a D bit is no valid logic level")
    if any(code not in (k - 1, k) for code in codes):
        raise AgreementError(f"comparator {k}: codes {codes} around transition {k}")
    above = [code == k for code in codes]
    if any(a and not b for a, b in zip(above, above[1:])):
        raise AgreementError(f"comparator {k}: codes {codes} fall on a rising staircase")
    if all(above):
        return None, True, False
    if not any(above):
        return None, False, True
    first = above.index(True)
    return (levels[first - 1] + levels[first]) / 2, False, False


def transition_errors(model_transitions, pin_levels, codes):
    """Error of each transition in volts; outside the window it is the window's reach plus half a step."""
    reach = (LEVELS / 2) * STEP
    errors = []
    for index, (model_t, levels, read) in enumerate(zip(model_transitions, pin_levels, codes)):
        estimate, below, above = located(levels, read, index + 1)
        if below:
            errors.append(-reach)
        elif above:
            errors.append(reach)
        else:
            errors.append(estimate - model_t)
    return errors


def worst(errors):
    return max(abs(e) for e in errors)


def source_lines(levels, ratio):
    """Open-circuit sources: a level a cycle, changed just after each sampling edge."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        change = macro.FIRST_EDGE_NS + (LEAD_EDGES + index - 1) * macro.PERIOD_NS + CHANGE_AFTER_EDGE_NS
        points += [(change, levels[index - 1]), (change + 0.05, level)]
    lines = []
    for name, sign in (("Vinp inp_src", 1), ("Vinn inn_src", -1)):
        values = [f"{t:.3f}n {1.25 + sign * v / (2 * ratio):.5f}" for t, v in points]
        lines.append(f"{name} 0 PWL(\n{macro.continued(values)})")
    return "\n".join(lines)


def read_transitions(data_path, vdd, pin_levels):
    samples = sum(len(levels) for levels in pin_levels)
    time, columns = load(data_path, list(macro.SAVED))
    waves = {name[2:-1]: wave for name, wave in columns.items()}
    first_ns = macro.FIRST_EDGE_NS + LEAD_EDGES * macro.PERIOD_NS
    edges = macro.sampling_edges(time, waves["clk"], vdd, first_ns, samples)
    codes = read_codes(time, waves, vdd, edges, macro.LATENCY, macro.PERIOD_NS * 1e-9)
    differential = macro.pin_differential(time, waves, edges)
    read, pins = [], []
    for index in range(len(pin_levels)):
        span = slice(index * LEVELS, (index + 1) * LEVELS)
        read.append(codes[span])
        pins.append([float(v) for v in differential[span]])
    return read, pins


def main():
    import levcal4_model as model
    import model as model_bench

    header, netlist, folder, vdd, options = macro.settings()

    measured = model_bench.nominal_parameters(header, netlist, folder / "parameters")
    transitions = [float(t) for t in model.nominal_instance(measured).thresholds(TRIM_CODES)]
    print("model transitions (mV): " + " ".join(f"{1e3 * t:.2f}" for t in transitions))

    ratio = macro.termination_ratio(header, netlist, folder)
    pin_levels = staircase(transitions)
    flat = [level for levels in pin_levels for level in levels]
    stop_ns = macro.FIRST_EDGE_NS + (LEAD_EDGES + len(flat) + macro.LATENCY + 1) * macro.PERIOD_NS
    deck = folder / "agreement.sp"
    deck.write_text(macro.deck(header, netlist, folder, source_lines(flat, ratio), TRIM_CODES, options,
                               "levcal4 code transitions against the model",
                               macro.transient(stop_ns, "agreement.dat")))
    macro.run_ngspice(deck)

    codes, pins = read_transitions(folder / "agreement.dat", vdd, pin_levels)
    errors = transition_errors(transitions, pins, codes)
    for k, (error, read) in enumerate(zip(errors, codes), start=1):
        print(f"comparator {k}: code {TRIM_CODES[k - 1]}, model {1e3 * transitions[k - 1]:.2f} mV, "
              f"codes {' '.join(str(c) for c in read)}, error {1e3 * error:+.2f} mV")
    print(f"termination_ratio = {ratio:.4f}")
    print(f"max_error_mv = {1e3 * worst(errors):.3f}")
    return 0


if __name__ == "__main__":
    macro.command(main, "agreement")
