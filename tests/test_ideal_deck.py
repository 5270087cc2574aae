# ------------------------------------------------------------------------------
# test_ideal_deck.py    alias and null methods on the ideal-element deck
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from havsampler.measure import alias, method, nulls, tone_bench, tones

CASES = Path(__file__).parent / "cases" / "ideal_sampler"
BLOCK = CASES / "sampler_ideal.cir"
FLOOR = 60.0                # dB at 252 MHz on each path and on the image
AGREEMENT = 0.5             # dB between a method and the closed form of a planted residue


def patched(tmp_path, name):
    patch = CASES / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug:")
    return method.planted(BLOCK, patch, tmp_path / name)


def test_deck_values_are_read_from_its_param_line(tmp_path):
    values = method.deck_values(BLOCK)
    assert values["gm"] == pytest.approx(0.588e-3)
    assert values["cs1"] == pytest.approx(1.2e-12)
    assert method.deck_values(patched(tmp_path, "cs1_low"))["cs1"] == pytest.approx(0.9e-12)
    garbled = tmp_path / "garbled.cir"
    garbled.write_text(".param gm=0.588m cs1=1.2q cs2=1.2p cov=1.2p readout=70f\n")
    with pytest.raises(method.MethodError, match="cannot read the cs1"):
        method.deck_values(garbled)
    short = tmp_path / "short.cir"
    short.write_text(".param gm=0.588m cs1=1.2p\n")
    with pytest.raises(method.MethodError, match="sets no cs2, cov, readout"):
        method.deck_values(short)


def test_floor_of_the_short_form(tmp_path):
    result, _ = method.run_short(BLOCK, tmp_path / "short")
    assert result["dead"] == []
    levels = {(component.frequency, component.what): tones.decibels(component.level)
              for component in result["components"]}
    for what in ("cs1", "cs2", "image"):
        assert levels[(252e6, what)] < -FLOOR
    assert result["rejection_db"] > FLOOR


@pytest.mark.parametrize("name", method.PLANTED)
def test_planted_residue_through_both_methods(tmp_path, name):
    block = patched(tmp_path, name)
    values = method.deck_values(block)
    short, _ = method.run_short(block, tmp_path / "short")
    long, _ = method.run_long(block, tmp_path / "long", gains=short["gains"])
    rows = method.compared(short, values) + method.compared(long, values)
    assert len(rows) == 3 * 3 + 3
    for frequency, what, measured, closed in rows:
        assert abs(measured - closed) < AGREEMENT, (frequency, what, measured, closed)


def test_dead_path_prints_a_failing_figure(tmp_path):
    result, _ = method.run_short(patched(tmp_path, "share_reset_exchanged"), tmp_path / "short")
    assert result["dead"] == ["cs1"]
    assert result["rejection_db"] == 0.0
    assert alias.report_lines(result)[-1] == "rejection_db = 0.000"


def test_null_search_finds_the_nulls(tmp_path):
    found, _ = method.run_nulls(BLOCK, tmp_path)
    assert found["error"] <= nulls.GRID_STEP
    assert [round(value / nulls.GRID_STEP) * 25 for value in found["measured"]] == [250, 500, 750, 1000]


def test_null_search_moves_with_int1_and_int2_exchanged(tmp_path):
    found, _ = method.run_nulls(patched(tmp_path, "int_exchanged"), tmp_path / "runs")
    assert found["error"] > nulls.GRID_STEP
    measured = [round(value / nulls.GRID_STEP) * 25 for value in found["measured"]]
    assert 250 not in measured and 500 not in measured


def test_ngspice_failure_is_refused(tmp_path):
    form = alias.ShortForm(tone_bench.slot_zero())
    text = tone_bench.deck(form.stimulus(), form.stop, include=[tmp_path / "none.cir"])
    with pytest.raises(tone_bench.BenchError):
        tone_bench.run(text, tmp_path / "run")
