# ------------------------------------------------------------------------------
# test_alias.py    phase-stepped short form, long record and their figures
# ------------------------------------------------------------------------------

import math

import pytest

from havsampler.measure import alias, method, tone_bench, tones
from havsampler.measure.alias import AliasError
from havsampler.model import charge_flow, closed_form
from test_tone_bench import write_waves

CS = 1.2e-12
START = tone_bench.slot_zero()
DECK = {"gm": 0.588e-3, "cs1": CS, "cs2": CS, "cov": CS, "readout": 70e-15}


def model_readings(parameters, stimulus, frames):
    """The charge-flow model's outputs as bench readings: a second simulation of the same record."""
    outputs = charge_flow.simulate(parameters, stimulus, frames, start=START)
    return [tone_bench.Reading(out.time, out.path, out.frame, out.value) for out in outputs]


def short_result(parameters, expected=None):
    form = alias.ShortForm(START)
    readings = model_readings(parameters, form.stimulus(), 22)
    gains, found = alias.short_form(form, readings)
    return alias.figures(gains, found, expected or gains, form.amplitude)


def levels_db(result):
    return {(round(component.frequency / 1e6, 6), component.what): tones.decibels(component.level)
            for component in result["components"]}


# ------------------------------------------------------------------------------
# Short form on the model
# ------------------------------------------------------------------------------

def test_short_form_timing():
    form = alias.ShortForm(START)
    assert form.segment_start(-2) == pytest.approx(START)
    assert form.segment_start(0) == pytest.approx(START + 32e-9)
    assert form.reading_time(0, "cs1") == pytest.approx(START + 32e-9 + 15e-9)
    assert form.reading_time(0, "cs2") == pytest.approx(START + 32e-9 + 11e-9)
    # 4 frames of step, 16 of segments, and the last reading
    assert form.stop - START == pytest.approx(159e-9 + 0.3e-9)
    assert form.stop < 0.17e-6


@pytest.mark.parametrize("ratio", [0.75, 1.05])
def test_short_form_on_the_model_gives_the_closed_form(ratio):
    values = dict(DECK, cs1=ratio * CS)
    parameters = charge_flow.Parameters(cs1=ratio * CS, readout=70e-15, load=tone_bench.LOAD)
    result = short_result(parameters, method.expected_gains(values))
    found = levels_db(result)
    for frequency in alias.STOPBAND:
        closed = method.closed_levels(frequency, values)
        for what in ("cs1", "cs2", "image"):
            assert found[(frequency / 1e6, what)] == pytest.approx(tones.decibels(closed[what]), abs=0.01)
    assert result["gains"]["cs1"] == pytest.approx(method.expected_gains(values)["cs1"], rel=1e-9)


def test_short_form_reads_the_null_of_an_ideal_model():
    result = short_result(charge_flow.Parameters(readout=70e-15, load=tone_bench.LOAD))
    found = levels_db(result)
    assert found[(252.0, "cs1")] == pytest.approx(closed_form.ideal_gain_db(252e6), abs=0.01)
    assert found[(248.0, "cs2")] == pytest.approx(closed_form.ideal_gain_db(248e6), abs=0.01)
    assert found[(250.0, "cs1")] < -150
    assert result["rejection_db"] == pytest.approx(-closed_form.ideal_gain_db(248e6), abs=0.01)


def test_long_record_on_the_model_gives_the_closed_form():
    plan = tones.plan([252e6], 64)
    record = alias.LongRecord(START, plan)
    parameters = charge_flow.Parameters(cs1=0.75 * CS, readout=70e-15, load=tone_bench.LOAD)
    readings = model_readings(parameters, record.stimulus(), record.settle + plan.outputs + 1)
    found = alias.long_record(record, readings)
    gains = charge_flow.dc_gain(parameters)
    result = alias.figures(gains, found, gains, record.amplitude)
    closed = method.closed_levels(plan.frequencies[0], dict(DECK, cs1=0.75 * CS))
    for component in result["components"]:
        if component.what in closed:
            assert tones.decibels(component.level) == pytest.approx(tones.decibels(closed[component.what]), abs=0.01)


@pytest.mark.parametrize("segments, frames, message", [(7, 2, "7 segments cannot hold"), (8, 1, "a segment of 1")])
def test_short_form_refuses_too_few_segments_or_frames(segments, frames, message):
    with pytest.raises(AliasError, match=message):
        alias.ShortForm(START, segments=segments, segment_frames=frames)


def test_short_form_refuses_a_missing_reading():
    form = alias.ShortForm(START)
    readings = model_readings(charge_flow.Parameters(), form.stimulus(), 22)
    dropped = [reading for reading in readings if not (reading.path == "cs2" and reading.frame == 9)]
    with pytest.raises(AliasError, match="no reading of the cs2 path near"):
        alias.short_form(form, dropped)
    used = [reading for reading in readings if abs(reading.time - form.reading_time(7, "cs1")) < 1e-9]
    doubled = readings + used
    with pytest.raises(AliasError, match="2 readings of the cs1 path"):
        alias.short_form(form, doubled)
    broken = [tone_bench.Reading(reading.time, reading.path, reading.frame, math.nan) if reading.frame == 13
              else reading for reading in readings]
    with pytest.raises(AliasError, match="not a number"):
        alias.short_form(form, broken)


def test_short_form_refuses_a_record_too_short_for_its_plan():
    form = alias.ShortForm(START)
    readings = model_readings(charge_flow.Parameters(), form.stimulus(), 22)
    last = form.reading_time(form.segments - 1, "cs1")
    with pytest.raises(AliasError, match="no reading of the cs1 path"):
        alias.short_form(form, [reading for reading in readings if reading.time < last - 2e-9])


def test_long_record_refuses_a_record_one_reading_short():
    plan = tones.plan([252e6], 64)
    record = alias.LongRecord(START, plan)
    readings = model_readings(charge_flow.Parameters(), record.stimulus(), record.settle + plan.outputs)
    alias.long_record(record, readings)
    last_cs1 = max(reading.time for reading in readings if reading.path == "cs1")
    with pytest.raises(AliasError, match="holds 63 readings of the cs1 path"):
        alias.long_record(record, [reading for reading in readings if reading.time != last_cs1])


# ------------------------------------------------------------------------------
# Gain window and the worst component
# ------------------------------------------------------------------------------

FOUND = {"cs1": {252e6: 0.025 * 0.8 * 1e-3}, "cs2": {252e6: 0.025 * 0.8 * 2e-3}}
HAND = {"cs1": 0.8, "cs2": 0.8}


@pytest.mark.parametrize("path", ["cs1", "cs2"])
@pytest.mark.parametrize("sign", [1, -1])
def test_gain_window_just_inside_and_just_past(path, sign):
    inside = dict(HAND, **{path: 0.8 * 10 ** (sign * 2.99 / 20)})
    past = dict(HAND, **{path: 0.8 * 10 ** (sign * 3.01 / 20)})
    assert alias.figures(inside, FOUND, HAND, 0.025)["rejection_db"] > 50
    result = alias.figures(past, FOUND, HAND, 0.025)
    assert result["rejection_db"] == 0.0
    assert result["dead"] == [path]
    assert any("counts 0 dB" in line for line in alias.report_lines(result))


@pytest.mark.parametrize("gain", [-0.8, 0.0])
def test_gain_of_the_wrong_sign_or_zero_is_dead(gain):
    result = alias.figures({"cs1": 0.8, "cs2": gain}, FOUND, HAND, 0.025)
    assert result["rejection_db"] == 0.0
    assert result["gain_errors_db"]["cs2"] == math.inf


@pytest.mark.parametrize("first, second", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_rejection_is_the_worst_component_in_either_order(first, second):
    found = {"cs1": {252e6: 0.025 * 0.8 * first}, "cs2": {252e6: 0.025 * 0.8 * second}}
    result = alias.figures(HAND, found, HAND, 0.025)
    # opposite signs would put the worst in the image; here the paths agree in sign
    assert result["rejection_db"] == pytest.approx(-20 * math.log10(2e-3))


def test_image_can_be_the_worst_component():
    found = {"cs1": {252e6: 0.025 * 0.8 * 2e-3}, "cs2": {252e6: -0.025 * 0.8 * 2e-3}}
    result = alias.figures(HAND, found, HAND, 0.025)
    worst = max(result["components"], key=lambda component: component.level)
    assert worst.what in ("cs1", "cs2", "image")
    assert {component.what: component.level for component in result["components"]}["image"] == pytest.approx(2e-3)


@pytest.mark.parametrize("gains, expected, message", [
    ({"cs1": 0.8}, HAND, "cs2 path"),
    (HAND, {"cs1": 0.8, "cs2": math.nan}, "not a number"),
    ({"cs1": 0.8, "cs2": math.nan}, HAND, "not a number"),
    (HAND, {"cs1": 0.8, "cs2": 0.0}, "not a number"),
])
def test_gain_window_refuses_missing_or_garbled_values(gains, expected, message):
    with pytest.raises(AliasError, match=message):
        alias.figures(gains, FOUND, expected, 0.025)


def test_report_ends_with_the_figure():
    lines = alias.report_lines(alias.figures(HAND, FOUND, HAND, 0.025))
    assert lines[-1] == "rejection_db = 53.979"
    assert all(line.startswith("* ") for line in lines[:-1])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

ARGUMENTS = ["--gm", "0.588e-3", "--cs1", "1.2e-12", "--cs2", "1.2e-12", "--cov", "1.2e-12", "--readout", "70e-15"]


def test_command_prints_the_figure_of_a_model_record(tmp_path, capsys):
    form = alias.ShortForm(START)
    readings = model_readings(charge_flow.Parameters(cs1=0.75 * CS, readout=70e-15, load=tone_bench.LOAD),
                              form.stimulus(), 22)
    kept = [reading for reading in readings if reading.frame >= 1 or reading.path == "cs1"]
    write_waves(tmp_path / tone_bench.WAVES, [reading.time for reading in kept],
                [reading.value for reading in kept], stop=form.stop + 1e-9)
    assert alias.main(["--folder", str(tmp_path), *ARGUMENTS]) == 0
    output = capsys.readouterr().out
    # the worst component is the Cs1 path at 248 MHz, -32.44 dB in the closed form
    figure = float(output.strip().splitlines()[-1].split("=")[1])
    assert figure == pytest.approx(-tones.decibels(method.closed_levels(248e6, dict(DECK, cs1=0.75 * CS))["cs1"]),
                                   abs=0.01)


def test_command_prints_no_figure_for_missing_waves(tmp_path, capsys):
    assert alias.main(["--folder", str(tmp_path), *ARGUMENTS]) == 1
    output = capsys.readouterr().out
    assert output.startswith("ERROR") and "rejection_db" not in output


def test_command_prints_no_figure_for_a_garbled_line(tmp_path, capsys):
    write_waves(tmp_path / tone_bench.WAVES, [START + 7e-9], [0.01], extra=["1e-6 0 0 0x12"])
    assert alias.main(["--folder", str(tmp_path), *ARGUMENTS]) == 1
    output = capsys.readouterr().out
    assert "not a number" in output and "rejection_db" not in output
