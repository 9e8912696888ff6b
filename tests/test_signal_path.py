"""Series elements between the input pins, the ladder taps and the DDA gates of the macro."""

import re
from pathlib import Path

import pytest

CIRCUITS = Path(__file__).resolve().parents[1] / "circuits"
SUPPLIES = ("0", "vss", "vdd")


def read_subcircuits(directory=CIRCUITS):
    subcircuits = {}
    for path in sorted(directory.glob("*.spice")):
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        current = None
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                subcircuits[current] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "elements": []}
            elif keyword == ".ends":
                current = None
            elif current is not None:
                subcircuits[current]["elements"].append([w.lower() for w in words if "=" not in w])
    return subcircuits


def flatten(subcircuits, name, nets, prefix, out):
    """Append (kind, instance path, pin, net) for every primitive pin below name."""
    body = subcircuits[name]
    if len(nets) != len(body["ports"]):
        raise ValueError(f"{prefix or 'top'}: {len(nets)} nets for the {len(body['ports'])} ports of {name}")
    mapping = dict(zip(body["ports"], nets))

    def net(local):
        if local in SUPPLIES:
            return local
        return mapping.get(local, prefix + local)

    for words in body["elements"]:
        element = words[0]
        if element.startswith("x"):
            model = words[-1]
            pins = [net(word) for word in words[1:-1]]
            if model in subcircuits:
                flatten(subcircuits, model, pins, f"{prefix}{element}.", out)
            elif "fet" in model:
                for pin, node in zip(("d", "g", "s", "b"), pins):
                    out.append(("mos", prefix + element, pin, node))
            else:
                for index, node in enumerate(pins):
                    out.append(("device", prefix + element, str(index), node))
        elif element.startswith("r"):
            out.append(("wire", prefix + element, "a", net(words[1])))
            out.append(("wire", prefix + element, "b", net(words[2])))
        elif element.startswith("c"):
            out.append(("cap", prefix + element, "a", net(words[1])))


def wire_groups(pins):
    """Nets joined by plain wire resistors share a group."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    ends = {}
    for kind, instance, _, node in pins:
        find(node)
        if kind == "wire":
            ends.setdefault(instance, []).append(node)
    for a, b in ends.values():
        parent[find(a)] = find(b)
    return find


def channels(pins, group):
    """Each MOSFET's drain and source groups, by instance."""
    ends = {}
    for kind, instance, pin, node in pins:
        if kind == "mos" and pin in ("d", "s"):
            ends.setdefault(instance, []).append(group(node))
    return ends


def channel_reach(ends, start, skip=()):
    """Groups reached from start through channels, stopping at the supplies."""
    supplies = set(SUPPLIES)
    seen = {start}
    frontier = [start]
    while frontier:
        node = frontier.pop()
        for instance, (a, b) in ends.items():
            if instance in skip:
                continue
            for here, there in ((a, b), (b, a)):
                if here == node and there not in seen and there not in supplies:
                    seen.add(there)
                    frontier.append(there)
    return seen


def load_macro(directory=CIRCUITS):
    subcircuits = read_subcircuits(directory)
    for name in ("levcal4", "comparator", "dda", "cal_switch", "ladder"):
        if name not in subcircuits:
            pytest.fail(f"no subcircuit {name} in {directory}")
    pins = []
    top = subcircuits["levcal4"]
    flatten(subcircuits, "levcal4", ["top." + port for port in top["ports"]], "", pins)
    return subcircuits, pins


def gate_devices(subcircuits, name, port):
    """MOSFETs of a subcircuit whose gate is on one of its ports."""
    return [words[0] for words in subcircuits[name]["elements"]
            if words[0].startswith("x") and "fet" in words[-1] and words[2] == port]


def dda_gates(subcircuits, pins, port):
    """Gate net of every DDA device on port, by the instance path of the stage that holds the DDA."""
    devices = gate_devices(subcircuits, "dda", port)
    assert devices, f"no DDA gate on {port}"
    gates = {}
    for kind, instance, pin, node in pins:
        path = instance.split(".")
        if kind == "mos" and pin == "g" and path[-2] == "xdda" and path[-1] in devices:
            gates.setdefault(".".join(path[:-2]), set()).add(node)
    assert len(gates) == 15, f"{len(gates)} comparators with a DDA gate on {port}"
    return gates


def comparator_of(stage):
    """Comparator instance path and number of a stage path inside it."""
    match = re.match(r"(.*?xcmp(\d+))(\.|$)", stage)
    if not match:
        raise ValueError(f"{stage} is not inside a comparator instance")
    return match.group(1), int(match.group(2))


def tap_devices(subcircuits, port):
    """cal_switch MOSFETs with a channel end on the tap port, other than the ties of a well."""
    mosfets = [words for words in subcircuits["cal_switch"]["elements"]
               if words[0].startswith("x") and "fet" in words[-1]]
    wells = {words[4] for words in mosfets}
    devices = set()
    for words in mosfets:
        ends = [words[1], words[3]]
        if port in ends:
            ends.remove(port)
            if ends[0] not in wells:
                devices.add(words[0])
    return devices


def input_switch_only(subcircuits, pins):
    """Problems with the rule that only the input switch has a channel between a pin and a signal gate."""
    group = wire_groups(pins)
    ends = channels(pins, group)
    # Paths through the cal switches of other comparators run through their
    # tap switches to a ladder tap, which is no series path to a pin.
    switches = {device for device in ends if ".xcal." in device}
    problems = []
    for side in ("inp", "inn"):
        pin = group(f"top.{side}")
        for stage, gates in sorted(dda_gates(subcircuits, pins, side).items()):
            comparator, _ = comparator_of(stage)
            for gate in gates:
                gate_group = group(gate)
                if gate_group == pin:
                    problems.append(f"{comparator}: the {side} gate is on the pin with no switch")
                    continue
                bridging = {device for device, pair in ends.items() if set(pair) == {pin, gate_group}}
                if not bridging:
                    problems.append(f"{comparator}: no input device joins the {side} line to its gate")
                elif any(not device.startswith(f"{stage}.xcal.") for device in bridging):
                    problems.append(f"{comparator}: a channel outside its input switch joins {side} to its gate")
                if pin in channel_reach(ends, gate_group, skip=bridging | switches):
                    problems.append(f"{comparator}: a channel other than the input switch joins {side} to its gate")
    return problems


def ladder_tap(subcircuits, k):
    """Macro net on the ladder's tap k."""
    top = subcircuits["levcal4"]
    ladders = [words for words in top["elements"] if words[0].startswith("x") and words[-1] == "ladder"]
    assert len(ladders) == 1, f"{len(ladders)} ladders in levcal4"
    net = dict(zip(subcircuits["ladder"]["ports"], ladders[0][1:-1]))[f"t{k}"]
    if net in SUPPLIES:
        return net
    return f"top.{net}" if net in top["ports"] else net


def taps_by_wire(subcircuits, pins):
    """Problems with the rule that a reference gate sits on its ladder tap through wire only."""
    group = wire_groups(pins)
    problems = []
    for port, tap in (("refp", lambda k: k), ("refn", lambda k: 16 - k)):
        for stage, gates in dda_gates(subcircuits, pins, port).items():
            comparator, k = comparator_of(stage)
            tap_group = group(ladder_tap(subcircuits, tap(k)))
            for gate in gates:
                if group(gate) != tap_group:
                    problems.append(f"{comparator}: {port} gate is not on tap {tap(k)} by wire")
    return problems


def tap_switch_targets(subcircuits, pins):
    """Problems with the rule that the tap switches tie gate A to tap k and gate B to tap 16-k."""
    group = wire_groups(pins)
    ends = channels(pins, group)
    problems = []
    for port, tap_port, tap in (("inp", "tapp", lambda k: k), ("inn", "tapn", lambda k: 16 - k)):
        devices = tap_devices(subcircuits, tap_port)
        assert devices, f"no tap device on {tap_port} in cal_switch"
        for stage, gates in dda_gates(subcircuits, pins, port).items():
            comparator, k = comparator_of(stage)
            wanted = {group(ladder_tap(subcircuits, tap(k)))} | {group(gate) for gate in gates}
            for device in devices:
                instance = f"{stage}.xcal.{device}"
                if instance not in ends or set(ends[instance]) != wanted:
                    problems.append(f"{comparator}: {device} does not join its {port} gate to tap {tap(k)}")
    return problems


@pytest.fixture(scope="module")
def macro():
    return load_macro()


def copy_circuits(tmp_path):
    for path in CIRCUITS.glob("*.spice"):
        (tmp_path / path.name).write_text(path.read_text())
    return tmp_path


def plant(directory, name, ends, extra="", old=None, new=None):
    """Add extra before the subcircuit's .ends in circuits/name, and replace old by new once."""
    path = directory / name
    text = path.read_text()
    assert ends in text, f"{ends!r} not in {name}"
    if old is not None:
        assert old in text, f"{old!r} not in {name}"
        text = text.replace(old, new, 1)
    path.write_text(text.replace(ends, extra + "\n" + ends, 1))


def test_only_the_input_switch_joins_a_pin_to_a_signal_gate(macro):
    assert input_switch_only(*macro) == []


def test_reference_gates_sit_on_their_taps_by_wire(macro):
    assert taps_by_wire(*macro) == []


def test_tap_switches_tie_each_gate_to_its_own_tap(macro):
    assert tap_switch_targets(*macro) == []


def test_a_series_element_after_the_input_switch_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input",
          "XMS GATEP CALB GATEPS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15", "Xdda GATEP GATEN", "Xdda GATEPS GATEN")
    problems = input_switch_only(*load_macro(directory))
    assert len(problems) == 15
    assert all("no input device joins the inp line" in problem for problem in problems)


def test_a_channel_beside_the_input_switch_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input",
          "XMB INN CALB GATEN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    problems = input_switch_only(*load_macro(directory))
    assert len(problems) == 15
    assert all("a channel outside its input switch joins inn" in problem for problem in problems)


def test_a_path_of_two_channels_beside_the_input_switch_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input",
          "XMB1 INP CALB MIDDLE VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15\n"
          "XMB2 MIDDLE CALB GATEP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15")
    problems = input_switch_only(*load_macro(directory))
    assert len(problems) == 15
    assert all("a channel other than the input switch joins inp" in problem for problem in problems)


def test_a_wire_past_the_input_switch_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input", old="Xdda GATEP GATEN", new="Xdda INP GATEN")
    problems = input_switch_only(*load_macro(directory))
    assert len(problems) == 15
    assert all("gate is on the pin with no switch" in problem for problem in problems)


def test_a_series_element_before_a_reference_gate_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input",
          "XMS TAPP CALB TAPPS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15",
          "Xdda GATEP GATEN TAPP TAPN OUTP", "Xdda GATEP GATEN TAPPS TAPN OUTP")
    problems = taps_by_wire(*load_macro(directory))
    assert len(problems) == 15
    assert all("refp gate is not on tap" in problem for problem in problems)


def test_swapped_taps_are_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator_array.spice", ".ends comparator_array",
          old="T2 T14 CAL CALB CKL2", new="T14 T2 CAL CALB CKL2")
    subcircuits, pins = load_macro(directory)
    assert sorted(taps_by_wire(subcircuits, pins)) == [
        "xarray.xcmp2: refn gate is not on tap 14 by wire",
        "xarray.xcmp2: refp gate is not on tap 2 by wire",
    ]
    assert len(tap_switch_targets(subcircuits, pins)) == 4


def test_a_series_element_in_a_tap_switch_is_found(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "cal_switch.spice", ".ends cal_switch",
          "XMS GATENS CAL GATEN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15",
          "XNTN TAPN CAL GATEN", "XNTN TAPN CAL GATENS")
    problems = tap_switch_targets(*load_macro(directory))
    assert len(problems) == 15
    assert all("xntn does not join its inn gate" in problem for problem in problems)


def test_a_missing_block_fails(tmp_path):
    directory = copy_circuits(tmp_path)
    (directory / "cal_switch.spice").unlink()
    with pytest.raises(pytest.fail.Exception):
        load_macro(directory)


def test_a_garbled_instance_fails(tmp_path):
    directory = copy_circuits(tmp_path)
    plant(directory, "comparator.spice", ".ends comparator_input",
          old="Xcal CAL CALB TAPP TAPN INP INN GATEP GATEN VDD VSS cal_switch",
          new="Xcal CAL CALB TAPP TAPN INP INN GATEP VDD VSS cal_switch")
    with pytest.raises(ValueError):
        load_macro(directory)


def test_comparator_of_a_stage():
    assert comparator_of("xarray.xcmp12.xinput") == ("xarray.xcmp12", 12)
    assert comparator_of("xarray.xcmp3") == ("xarray.xcmp3", 3)
    with pytest.raises(ValueError):
        comparator_of("xarray.xinput")
