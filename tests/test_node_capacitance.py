# ------------------------------------------------------------------------------
# test_node_capacitance.py    drawn node capacitances, hand sum and share gain
# ------------------------------------------------------------------------------

import math

import pytest

from havsampler.measure import node_capacitance as nodes
from havsampler.measure import switch_ron
from havsampler.primitives import transmission_gate

import casebuild

CASE = casebuild.CASES / "node_capacitance" / "switch_case.spice"


# ------------------------------------------------------------------------------
# Hand sum
# ------------------------------------------------------------------------------

def test_junction_and_overlap_by_hand():
    # NMOS source of 6.8 um2 and 40.68 um at 0.6 V reverse: 0.976 fF/um2 x 0.825 and 0.0253 fF/um x 0.857
    assert nodes.junction("sg13_lv_nmos", 6.8e-12, 40.68e-6) * 1e15 == pytest.approx(6.360, abs=0.005)
    # PMOS drain of 3.8 um2 and 20.38 um: 0.863 fF/um2 x 0.812 and 0.0319 fF/um x 0.926
    assert nodes.junction("sg13_lv_pmos", 3.8e-12, 20.38e-6) * 1e15 == pytest.approx(3.264, abs=0.005)
    # 20 um of overlap: 20.4 nm under 2.24 nm of oxide (NMOS), 16.4 nm under 1.97 nm (PMOS)
    assert nodes.overlap("sg13_lv_nmos", 20e-6) * 1e15 == pytest.approx(6.296, abs=0.005)
    assert nodes.overlap("sg13_lv_pmos", 20e-6) * 1e15 == pytest.approx(5.750, abs=0.005)


def test_hand_sum_of_a_terminal():
    parts = nodes.hand_sum(CASE, "switch_case", "ap")
    assert parts["junction"] * 1e15 == pytest.approx(6.360 + 3.264, abs=0.01)
    assert parts["overlap"] * 1e15 == pytest.approx(6.296 + 5.750, abs=0.01)
    assert parts["wiring"] * 1e15 == pytest.approx(12.5)
    other = nodes.hand_sum(CASE, "switch_case", "bp")
    assert other["wiring"] * 1e15 == pytest.approx(6.5)
    assert other["junction"] < parts["junction"]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(" as=6.8p ps=40.68u", " ps=40.68u"), "X0 gives no as"),
    (lambda text: text.replace("C0 ap vss 10f", "C0 ap vss"), "a C line needs"),
    (lambda text: text.replace("C0 ap vss 10f", "C0 ap vss ten"), "capacitor value"),
    (lambda text: text.replace("as=6.8p", "as=6.8q"), "as"),
    (lambda text: text.replace(" pre_layout=0", " pre_layout"), "cannot read the parameters"),
    (lambda text: text.replace(".ends switch_case", ""), "not found or not closed"),
])
def test_hand_sum_refuses_a_garbled_netlist(tmp_path, change, message):
    path = tmp_path / "case.spice"
    path.write_text(change(CASE.read_text()))
    with pytest.raises(nodes.MeasureError, match=message):
        nodes.hand_sum(path, "switch_case", "ap")


def test_hand_sum_needs_a_device_on_the_net(tmp_path):
    with pytest.raises(nodes.MeasureError, match="no drain or source of switch_case lies on on"):
        nodes.hand_sum(CASE, "switch_case", "on")
    with pytest.raises(nodes.MeasureError, match="is missing"):
        nodes.hand_sum(tmp_path / "absent.spice", "switch_case", "ap")


def test_unknown_model_refused():
    with pytest.raises(nodes.MeasureError, match="no junction parameters for nokit_nmos"):
        nodes.junction("nokit_nmos", 1e-12, 1e-6)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_larger_terminal_faces_the_node_in_both_orders():
    assert nodes.facing(2e-13, 1e-13) == ("a", "b")
    assert nodes.facing(1e-13, 2e-13) == ("b", "a")
    assert nodes.facing(1e-13, 1e-13) == ("a", "b")
    with pytest.raises(nodes.MeasureError, match="terminal b"):
        nodes.facing(1e-13, math.nan)


def test_share_gain_by_charge_balance_by_hand():
    # Cs1 and Cov of 1.2 pF with 0.2 pF each of their switch; two closed switches of 0.9 pF,
    # S5 0.24 pF and S10 0.11 pF on the readout node, 0.5 pF of receiver
    gain = nodes.gain_formula(1.2e-12, 0.2e-12, 0.9e-12, 0.24e-12, 0.11e-12, 0.5e-12)
    assert gain == pytest.approx(2.8 / (2.4 + 1.8 + 0.24 + 0.11 + 0.5))


def test_agreement_just_inside_and_past_in_both_senses():
    assert nodes.agreement("case", 100.0, 124.9, 0.25) == pytest.approx(0.249)
    assert nodes.agreement("case", 100.0, 75.1, 0.25) == pytest.approx(-0.249)
    with pytest.raises(nodes.MeasureError, match=r"\+25.1 %, outside \+/-25 %"):
        nodes.agreement("case", 100.0, 125.1, 0.25)
    with pytest.raises(nodes.MeasureError, match=r"-25.1 %, outside"):
        nodes.agreement("case", 100.0, 74.9, 0.25)
    with pytest.raises(nodes.MeasureError, match="second method"):
        nodes.agreement("case", 100.0, None, 0.25)


def test_bench_switches_face_the_readout_node():
    lines = nodes.switch_lines({"share": "a", "reset": "b"}).splitlines()
    assert lines[0] == "X4 rop c1p ron c1n on off vdd vss switch_pair_share"
    assert lines[2] == "X5 rop c2p ron c2n open shut vdd vss switch_pair_share"
    assert lines[3] == "X10 vcm rop vcm ron open shut vdd vss switch_pair_reset"
    lines = nodes.switch_lines({"share": "b", "reset": "a"}).splitlines()
    assert lines[1] == "X6 covp rop covn ron on off vdd vss switch_pair_share"
    assert lines[3] == "X10 rop vcm ron vcm open shut vdd vss switch_pair_reset"


def test_missing_extraction_refused(tmp_path):
    with pytest.raises(nodes.MeasureError, match="run signoff extract first"):
        nodes._netlist(tmp_path, "switch_pair_share")
    with pytest.raises(nodes.MeasureError, match="is missing"):
        nodes.share_gain(tmp_path / "share.spice", tmp_path / "reset.spice", "tt_27", 1.2e-12,
                         {"share": "a", "reset": "a"}, tmp_path)
    with pytest.raises(nodes.MeasureError, match="unknown corner"):
        nodes.share_gain(tmp_path / "share.spice", tmp_path / "reset.spice", "nokit_27", 1.2e-12,
                         {"share": "a", "reset": "a"}, tmp_path)


def test_share_gain_of_the_schematic_switches(tmp_path):
    # one short ngspice run: the schematic switches at tt with 1.26 pF, against the charge balance of their
    # open and closed capacitances
    paths = {}
    for kind in ("share", "reset"):
        params = nodes.SWITCHES[kind]
        paths[kind] = tmp_path / f"{params.name}.spice"
        paths[kind].write_text(transmission_gate.spice(params))
    gain = nodes.share_gain(paths["share"], paths["reset"], "tt_27", 1.26e-12, {"share": "a", "reset": "a"},
                            tmp_path)
    share = switch_ron.capacitance(switch_ron.SHARE, switch_ron.TYPICAL, tmp_path)
    reset = switch_ron.capacitance(switch_ron.RESET, switch_ron.TYPICAL, tmp_path)
    closed = switch_ron.on_capacitance(switch_ron.SHARE, switch_ron.TYPICAL, tmp_path)
    formula = nodes.gain_formula(1.26e-12, share["c_b"], closed, share["c_a"], reset["c_a"])
    assert 0.45 < gain < 0.75
    assert gain == pytest.approx(formula, rel=nodes.GAIN_AGREEMENT)
