import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import encoder_netlist  # noqa: E402
import encoder_timing  # noqa: E402
import flow  # noqa: E402

# flow timing lines

TIMING = """\
[INFO ORD-0030] Using 2 thread(s).
timing slow setup 3.4446
timing slow hold 0.1687
timing fast setup 4.7193
timing fast hold 0.1230
worst slack max 3.4446
"""


def test_flow_worst_over_corners():
    assert flow.parse_timing(TIMING) == (3.4446, 0.1230)


def test_flow_worst_in_either_order():
    swapped = (TIMING.replace("slow setup 3.4446", "slow setup 9.0000")
               .replace("fast setup 4.7193", "fast setup -0.2500")
               .replace("slow hold 0.1687", "slow hold -0.0100"))
    assert flow.parse_timing(swapped) == (-0.25, -0.01)


def test_flow_missing_corner_fails():
    text = "\n".join(line for line in TIMING.splitlines() if "fast hold" not in line)
    with pytest.raises(flow.ReportError):
        flow.parse_timing(text)


@pytest.mark.parametrize("garbled", ["INF", "3.44.1", "nan", "-", "1e"])
def test_flow_garbled_slack_fails(garbled):
    with pytest.raises(flow.ReportError):
        flow.parse_timing(TIMING.replace("0.1230", garbled))


def test_flow_repeated_line_fails():
    with pytest.raises(flow.ReportError):
        flow.parse_timing(TIMING + "timing fast hold 0.5000\n")


# routing violations

DRC_REPORT = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer met1
  violation type: Metal Spacing
    srcs: net7 net9
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met2
"""


def test_violations_agree():
    metrics = json.dumps({"detailedroute__route__drc_errors": 2})
    assert flow.parse_violations(DRC_REPORT, metrics) == 2


def test_clean_route_reads_zero():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    assert flow.parse_violations("", metrics) == 0


def test_violations_disagree_fails():
    metrics = json.dumps({"detailedroute__route__drc_errors": 0})
    with pytest.raises(flow.ReportError):
        flow.parse_violations(DRC_REPORT, metrics)


@pytest.mark.parametrize("metrics", ['{"detailedroute__route__drc_errors__iter:0": 3}',
                                     '{"detailedroute__route__drc_errors": "two"}'])
def test_violation_metric_missing_or_garbled_fails(metrics):
    with pytest.raises(flow.ReportError):
        flow.parse_violations("", metrics)


# encoder endpoints

def endpoint_lines(corner, setup=None, hold=None):
    setup = setup or {}
    hold = hold or {}
    pins = [f"Xenc/Xtherm{k}/D" for k in range(1, 16)] + [f"Xenc/Xmajor{k}/D" for k in range(1, 16)]
    pins += [f"Xenc/Xout{k}/D" for k in range(4)] + [f"D{k}" for k in range(4)]
    pins += [f"Xenc/Xcount{k}/D" for k in range(4)]
    return "".join(f"endpoint {corner} {pin} {setup.get(pin, '1.000')} {hold.get(pin, '0.500')}\n"
                   for pin in pins)


def test_encoder_ranks():
    text = "Warning: There are 16 unconstrained endpoints.\n" + endpoint_lines(
        "slow",
        setup={"Xenc/Xtherm4/D": "0.400", "Xenc/Xmajor15/D": "0.300", "D2": "0.350",
               "Xenc/Xcount3/D": "0.206"},
        hold={"Xenc/Xout1/D": "0.228"})
    worst, hold = encoder_timing.rank_slack(encoder_timing.parse_endpoints(text, "slow"))
    assert worst == {"rank1": 0.4, "rank2": 0.3, "rank3": 0.35, "divider": 0.206}
    assert hold == 0.228


def test_encoder_worst_in_either_order():
    first = endpoint_lines("slow", setup={"Xenc/Xout0/D": "0.300", "D3": "0.700"})
    second = endpoint_lines("slow", setup={"Xenc/Xout0/D": "0.700", "D3": "0.300"})
    for text in (first, second):
        worst, _ = encoder_timing.rank_slack(encoder_timing.parse_endpoints(text, "slow"))
        assert worst["rank3"] == 0.3
        assert worst["rank2"] == 1.0


def test_encoder_negative_slack_kept():
    text = endpoint_lines("fast", setup={"Xenc/Xmajor2/D": "-0.120"}, hold={"Xenc/Xtherm9/D": "-0.031"})
    worst, hold = encoder_timing.rank_slack(encoder_timing.parse_endpoints(text, "fast"))
    assert worst["rank2"] == -0.12
    assert hold == -0.031


def test_encoder_missing_endpoint_fails():
    text = "".join(line + "\n" for line in endpoint_lines("slow").splitlines() if "Xcount2" not in line)
    with pytest.raises(encoder_timing.ReportError):
        encoder_timing.rank_slack(encoder_timing.parse_endpoints(text, "slow"))


def test_encoder_unconstrained_endpoint_fails():
    with pytest.raises(encoder_timing.ReportError):
        encoder_timing.parse_endpoints(endpoint_lines("slow", setup={"Xenc/Xtherm1/D": "INF"}), "slow")


def test_encoder_stray_endpoint_fails():
    text = endpoint_lines("slow") + "endpoint slow Xenc/Xspare/D 0.9 0.9\n"
    with pytest.raises(encoder_timing.ReportError):
        encoder_timing.rank_slack(encoder_timing.parse_endpoints(text, "slow"))


def test_encoder_wrong_corner_fails():
    with pytest.raises(encoder_timing.ReportError):
        encoder_timing.parse_endpoints(endpoint_lines("fast"), "slow")


# netlist generator

KIT = """\
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q
.ends
.subckt sky130_fd_sc_hd__nand2b_1 A_N B VGND VNB VPB VPWR Y
.ends
"""

SMALL = """\
* two cells
.subckt small CK A B
+ Y VDD VSS
Xflop CK A VSS VSS VDD VDD q sky130_fd_sc_hd__dfxtp_1 $ note
Xgate q B VSS VSS VDD VDD Y sky130_fd_sc_hd__nand2b_1
Cq q VSS 3f $ wire estimate
.ends small
"""


def test_generator_binds_pins_by_name():
    pins = encoder_netlist.cell_pins(KIT)
    ports, instances, loads = encoder_netlist.parse_subckt(SMALL, "small")
    text = encoder_netlist.verilog("small", ports, instances, pins, {"Y"})
    assert "sky130_fd_sc_hd__dfxtp_1 Xflop (.CLK(CK), .D(A), .Q(q));" in text
    assert "sky130_fd_sc_hd__nand2b_1 Xgate (.A_N(q), .B(B), .Y(Y));" in text
    assert "VPWR" not in text and "VSS" not in text
    assert "output Y;" in text and "input B;" in text
    assert loads == [("q", pytest.approx(3e-15))]


def test_generator_rejects_unknown_cell_and_device():
    pins = encoder_netlist.cell_pins(KIT)
    ports, instances, _ = encoder_netlist.parse_subckt(SMALL.replace("nand2b_1", "nand9_1"), "small")
    with pytest.raises(ValueError):
        encoder_netlist.verilog("small", ports, instances, pins, {"Y"})
    with pytest.raises(ValueError):
        encoder_netlist.parse_subckt(SMALL.replace("Cq q VSS 3f", "Rq q Y 100"), "small")


def test_generator_on_the_encoder():
    text = (ROOT / "circuits" / "encoder.spice").read_text()
    ports, instances, loads = encoder_netlist.parse_subckt(text, "encoder")
    assert len(instances) == 111
    names = {instance: (cell, nets) for instance, cell, nets in instances}
    assert names["Xgray2"] == ("sky130_fd_sc_hd__and2b_1", ["c12", "c4", "VSS", "VSS", "VDD", "VDD", "g2"])
    assert sum(farads for net, farads in loads if net == "CKE") == pytest.approx(40e-15)


def test_generator_writes_the_clocked_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["encoder_netlist.py", "--spice", str(ROOT / "circuits/encoder.spice"),
                                      "--tree", str(ROOT / "circuits/clock_tree.spice"), "--out", str(tmp_path)])
    encoder_netlist.main()
    netlist = (tmp_path / "encoder.v").read_text()
    assert "sky130_fd_sc_hd__and2b_1 Xgray2 (.A_N(c12), .B(c4), .X(g2));" in netlist
    assert "sky130_fd_sc_hd__clkbuf_16 Xencdrv (.A(CLK), .X(CKE));" in netlist
    wires = (tmp_path / "encoder_wires.tcl").read_text()
    assert "set_load 0.1 [get_nets {CKE}]" in wires
    assert "set_load 0.004 [get_nets {Xenc/t1}]" in wires
