# ------------------------------------------------------------------------------
# test_sizing_budget.py    noise budget of the record on the drawn capacitances
# ------------------------------------------------------------------------------

import copy
import json
import math

import pytest

from havsampler.sizing import __main__ as sizing
from havsampler.sizing import gmid, noise

import casebuild

RECORD = casebuild.CASES / "gm_stage" / "record.json"
NODES = casebuild.CASES / "node_capacitance" / "nodes.json"


def stage_record():
    """The committed record as the first pass of make sizing leaves it, before the budget."""
    record = json.loads(RECORD.read_text())
    for figures in record["corners"].values():
        figures.pop("noise", None)
    for key in ("drawn", "snr_db", "snr_receiver_db", "cp_pct", "trade"):
        record["capacitor"].pop(key, None)
    record.pop("budget", None)
    return record


def written(tmp_path, record=None, nodes=None):
    (tmp_path / "record.json").write_text(json.dumps(record or stage_record()))
    path = tmp_path / "nodes.json"
    path.write_text(json.dumps(nodes or json.loads(NODES.read_text())))
    return path


@pytest.fixture
def nodes():
    return json.loads(NODES.read_text())


def test_budget_matches_the_terms_at_each_corner(tmp_path):
    record = sizing.budget(tmp_path, written(tmp_path))
    for corner, figures in record["corners"].items():
        drawn = record["capacitor"]["drawn"][corner]
        expected = noise.budget(figures["simulated"]["gm_ms"] * 1e-3, figures["simulated"]["noise_factor"],
                                drawn["capacitance_ff"] * 1e-15, gmid.CORNERS[corner][1], 0.08,
                                drawn["readout_ff"] * 1e-15, drawn["load_ff"] * 1e-15, drawn["share_gain"])
        assert figures["noise"]["snr_db"] == pytest.approx(expected.snr_db, abs=1e-3)
        assert figures["noise"]["snr_receiver_db"] == pytest.approx(expected.snr_receiver_db, abs=1e-3)
        assert drawn["cp_pct"] == pytest.approx(100 * drawn["cp_ff"] / drawn["array_ff"], abs=0.01)
    assert record["capacitor"]["snr_db"]["corner"] == min(
        record["corners"], key=lambda corner: record["corners"][corner]["noise"]["snr_db"])
    assert record["capacitor"]["cp_pct"]["limit"] == 5.0
    assert json.loads((tmp_path / "record.json").read_text()) == record


def test_signal_on_the_readout_node_by_hand(tmp_path):
    # Gm A dt / C times the share gain, 0.6035 mS, 80 mV, 2 ns on 1602.8 fF with a gain of 0.5476 at tt_27
    record = sizing.budget(tmp_path, written(tmp_path))
    drawn = record["capacitor"]["drawn"]["tt_27"]
    gm = record["corners"]["tt_27"]["simulated"]["gm_ms"] * 1e-3
    by_hand = gm * 0.08 * 2e-9 / (drawn["capacitance_ff"] * 1e-15) * drawn["share_gain"] * 1e3
    assert record["corners"]["tt_27"]["noise"]["signal_mv"] == pytest.approx(by_hand, rel=1e-3)
    assert 30 < by_hand < 36


def test_trade_keeps_the_swing_of_the_units(tmp_path):
    record = sizing.budget(tmp_path, written(tmp_path))
    trade = record["capacitor"]["trade"]
    units = record["capacitor"]["units"]
    assert trade[str(units)]["snr_tt_db"] == pytest.approx(record["corners"]["tt_27"]["noise"]["snr_db"], abs=0.01)
    assert trade[str(units)]["swing_mv"] == record["capacitor"]["swing_mv"]
    assert trade["2"]["cp_pct"] == pytest.approx(2 * trade["4"]["cp_pct"], rel=1e-3)


def test_cp_past_the_limit_is_a_miss(tmp_path, capsys):
    assert sizing.budget_main(tmp_path, written(tmp_path), "test") == 1
    printed = capsys.readouterr().out
    assert "MISS Cp is 18.00 % of Cs at ff_m40, above 5 %" in printed


def test_cp_at_the_limit_passes(tmp_path, nodes, capsys):
    for row in nodes["corners"].values():
        row["cp_f"] = 0.05 * row["array_f"]
    assert sizing.budget_main(tmp_path, written(tmp_path, nodes=nodes), "test") == 0
    assert "MISS" not in capsys.readouterr().out


@pytest.mark.parametrize("change, message", [
    (lambda nodes: nodes["corners"].pop("ss_125"), "no corner ss_125"),
    (lambda nodes: nodes["corners"]["tt_27"].pop("readout_f"), "tt_27: the node figures give no readout_f"),
    (lambda nodes: nodes["corners"]["ff_m40"].update(share_gain=None), "ff_m40: share_gain"),
    (lambda nodes: nodes["corners"]["ff_m40"].update(load_f=-5e-13), "ff_m40: load_f"),
    (lambda nodes: nodes["corners"]["tt_27"]["output_f"].pop("voutn"), "no output capacitance"),
    (lambda nodes: nodes.pop("corners"), "hold no corners"),
    (lambda nodes: nodes.pop("check"), "no check of their second methods"),
    (lambda nodes: nodes["check"].pop("share_gain_gap"), "no check of their second methods"),
])
def test_node_figures_refused(tmp_path, nodes, change, message, capsys):
    change(nodes)
    with pytest.raises(noise.NoiseError, match=message):
        sizing.budget(tmp_path, written(tmp_path, nodes=nodes))
    assert sizing.budget_main(tmp_path, tmp_path / "nodes.json", "test") == 2
    assert capsys.readouterr().out.startswith("ERROR")


def test_missing_or_garbled_files(tmp_path, capsys):
    assert sizing.budget_main(tmp_path, tmp_path / "nodes.json", "test") == 2
    assert "is missing" in capsys.readouterr().out
    path = written(tmp_path)
    path.write_text("{ not json")
    assert sizing.budget_main(tmp_path, path, "test") == 2
    assert "cannot read" in capsys.readouterr().out


def test_record_without_a_stage_refused(tmp_path):
    record = stage_record()
    del record["corners"]["tt_27"]["simulated"]["noise_factor"]
    with pytest.raises(noise.NoiseError, match="size the stage first"):
        sizing.budget(tmp_path, written(tmp_path, record=record))


def test_committed_record_holds_the_budget():
    record = json.loads(RECORD.read_text())
    capacitor = record["capacitor"]
    assert set(capacitor["drawn"]) == set(gmid.CORNERS)
    for corner in gmid.CORNERS:
        assert 0 < record["corners"][corner]["noise"]["share_gain"] < 1
        assert math.isfinite(record["corners"][corner]["noise"]["snr_receiver_db"])
    assert capacitor["snr_db"]["value"] == pytest.approx(
        min(record["corners"][corner]["noise"]["snr_db"] for corner in gmid.CORNERS), abs=0.01)
    assert copy.deepcopy(record)["budget"]["nodes"].endswith("nodes.json")


@pytest.mark.parametrize("voutp, voutn", [(1.5e-13, 1.4e-13), (1.4e-13, 1.5e-13)])
def test_larger_output_counts_in_both_orders(nodes, voutp, voutn):
    nodes["corners"]["tt_27"]["output_f"] = {"voutp": voutp, "voutn": voutn}
    rows = sizing.drawn(nodes, ["tt_27"])
    assert rows["tt_27"]["output_f"] == 1.5e-13
