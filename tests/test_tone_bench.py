# ------------------------------------------------------------------------------
# test_tone_bench.py    output bench deck and its readings
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havsampler import spice
from havsampler.measure import tone_bench
from havsampler.measure.tone_bench import BenchError
from havsampler.model.charge_flow import Piece, Stimulus, Tone

START = tone_bench.slot_zero()


def write_waves(path, falls, values, clear_delay=tone_bench.CLEAR_WAIT, stop=None, header=None, extra=()):
    """A wrdata file with strobe high for 0.9 ns before each fall, C_L reset CLEAR_DELAY after it."""
    stop = stop or max(falls) + 1e-9
    times = np.arange(0.0, stop, 10e-12)
    strobe = np.zeros_like(times)
    clear = np.zeros_like(times)
    output = np.zeros_like(times)
    for fall, value in zip(falls, values):
        strobe[(times > fall - 0.9e-9) & (times <= fall)] = 1.2
        output[times > fall - 0.9e-9] = value
        clear[(times >= fall + clear_delay) & (times < fall + clear_delay + 0.5e-9)] = 1.2
    lines = [header or " time  v(strobe)  v(clear)  output"]
    lines += [f" {t:.15e} {s:.15e} {c:.15e} {o:.15e}" for t, s, c, o in zip(times, strobe, clear, output)]
    lines += list(extra)
    path.write_text("\n".join(lines) + "\n")
    return path


def nominal(path, frame):
    offset = {"cs1": 7e-9, "cs2": 3e-9}[path]
    return START + frame * 8e-9 + offset


# ------------------------------------------------------------------------------
# Timing and deck
# ------------------------------------------------------------------------------

def test_slot_zero_follows_the_falling_edge_that_takes_the_release():
    # clk falls at 1.51, 3.51, 5.51 ns; slot 0 begins at the next rise
    assert tone_bench.slot_zero(4.25e-9) == pytest.approx(6.5e-9)
    assert tone_bench.slot_zero(5.49e-9) == pytest.approx(6.5e-9)
    assert tone_bench.slot_zero(5.51e-9) == pytest.approx(8.5e-9)


def test_options_come_from_the_configuration(tmp_path):
    assert "reltol" in tone_bench.options()
    with pytest.raises(BenchError, match="is missing"):
        tone_bench.options(tmp_path / "none.toml")
    bare = tmp_path / "bare.toml"
    bare.write_text('[library]\ncells = ["a"]\n')
    with pytest.raises(BenchError, match="sets no ngspice options"):
        tone_bench.options(bare)
    broken = tmp_path / "broken.toml"
    broken.write_text("[spice\n")
    with pytest.raises(BenchError):
        tone_bench.options(broken)


def test_deck_names_the_bench_step_and_receiver():
    text = tone_bench.deck(Stimulus((Piece(START, 0.04),)), 40e-9, option_text="reltol=1e-3")
    assert ".tran 5e-11 4e-08 0 5e-11" in text
    assert ".options reltol=1e-3" in text
    assert f"Xdut {tone_bench.PORTS} sampler_sinc2_down2" in text
    assert "Cloadp loadp vcm 5e-13" in text
    with pytest.raises(BenchError, match="ends before slot 0"):
        tone_bench.deck(Stimulus(), 1e-9)


def test_input_expression_against_the_model(tmp_path):
    # the B-source of the deck and the model's stimulus, compared at points inside every piece
    stimulus = Stimulus((Piece(2e-9, 0.04), Piece(5e-9, -0.04),
                         Piece(9e-9, 0.0, (Tone(248e6, 0.025, 0.3), Tone(252e6, 0.01, 4.1)))))
    instants = [1e-9, 3.3e-9, 6.1e-9, 9.7e-9, 12.345e-9]
    lines = ["input expression", f"B1 in 0 V = {tone_bench.expression(stimulus)}", "R1 in 0 1k",
             ".tran 1p 13n", ".control", "run"]
    lines += [f"meas tran at{index} find v(in) at={instant}" for index, instant in enumerate(instants)]
    lines += [".endc", ".end"]
    output, code, _ = spice.run("\n".join(lines) + "\n", tmp_path)
    assert code == 0, output
    found = spice.parse(output, [f"at{index}" for index in range(len(instants))])
    for index, instant in enumerate(instants):
        assert found[f"at{index}"] == pytest.approx(float(stimulus.value([instant])[0]), rel=1e-6, abs=1e-9)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def test_readings_are_placed_in_their_path_and_frame(tmp_path):
    falls = [nominal("cs1", 0) + 0.02e-9, nominal("cs2", 1) + 0.02e-9, nominal("cs1", 1) + 0.3e-9]
    path = write_waves(tmp_path / "w.txt", falls, [0.01, -0.02, 0.03])
    readings = tone_bench.read(tone_bench.waves(path), START)
    assert [(reading.path, reading.frame) for reading in readings] == [("cs1", 0), ("cs2", 1), ("cs1", 1)]
    assert [reading.value for reading in readings] == pytest.approx([0.01, -0.02, 0.03])


def test_reading_with_the_load_reset_just_after_it_and_just_before(tmp_path):
    falls = [nominal("cs1", 0)]
    after = write_waves(tmp_path / "after.txt", falls, [0.01], clear_delay=tone_bench.READ_DELAY + 0.02e-9)
    assert tone_bench.read(tone_bench.waves(after), START)[0].value == pytest.approx(0.01)
    before = write_waves(tmp_path / "before.txt", falls, [0.01], clear_delay=tone_bench.READ_DELAY - 0.02e-9)
    with pytest.raises(BenchError, match="C_L is reset while it is read"):
        tone_bench.read(tone_bench.waves(before), START)


def test_strobe_away_from_the_schedule_is_refused(tmp_path):
    inside = write_waves(tmp_path / "inside.txt", [nominal("cs1", 0) + 0.99e-9], [0.01])
    tone_bench.read(tone_bench.waves(inside), START)
    outside = write_waves(tmp_path / "outside.txt", [nominal("cs1", 0) + 1.01e-9], [0.01])
    with pytest.raises(BenchError, match="away from every reading"):
        tone_bench.read(tone_bench.waves(outside), START)


def test_run_ending_before_the_reading_is_refused(tmp_path):
    fall = nominal("cs1", 0)
    path = write_waves(tmp_path / "w.txt", [fall], [0.01], stop=fall + 0.1e-9)
    with pytest.raises(BenchError, match="ends before the reading"):
        tone_bench.read(tone_bench.waves(path), START)


def test_no_strobe_is_refused(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(strobe) v(clear) output\n 0 0 0 0\n 1e-9 0 0 0\n")
    with pytest.raises(BenchError, match="strobe never falls"):
        tone_bench.read(tone_bench.waves(path), START)


@pytest.mark.parametrize("extra, message", [
    (["1e-7 0 0"], "holds 3 values for 4 columns"),
    (["1e-7 0 0 abc"], "not a number"),
    (["1e-7 0 0 nan"], "not a number"),
    (["1e-7 0 0 1e400"], "not finite"),
    (["1e-12 0 0 0"], "does not rise"),
])
def test_garbled_lines_are_refused(tmp_path, extra, message):
    path = write_waves(tmp_path / "w.txt", [nominal("cs1", 0)], [0.01], extra=extra)
    with pytest.raises(BenchError, match=message):
        tone_bench.waves(path)


def test_missing_or_misnamed_waves_are_refused(tmp_path):
    with pytest.raises(BenchError, match="is missing"):
        tone_bench.waves(tmp_path / "none.txt")
    path = write_waves(tmp_path / "w.txt", [nominal("cs1", 0)], [0.01], header=" time v(strobe) output v(clear)")
    with pytest.raises(BenchError, match="does not name the columns"):
        tone_bench.waves(path)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BenchError, match="does not name the columns"):
        tone_bench.waves(empty)


def test_falls_are_interpolated():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.2, 1.2, 0.0, 0.0])
    assert tone_bench.falls(times, values, 0.6) == pytest.approx([1.5])
    assert math.isclose(tone_bench.falls(times, values[::-1].copy(), 0.6).size, 0)
