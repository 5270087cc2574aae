# ------------------------------------------------------------------------------
# test_model.py    reference model against hand values
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from havsampler.model import charge_flow, closed_form
from havsampler.model.closed_form import ModelError

CS = 1.2e-12


def db(value):
    return 20 * math.log10(abs(value))


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------

def test_hand_values_of_the_ideal_response():
    # cos^2(pi f T) sinc(f T) with T = 2 ns
    assert closed_form.ideal_gain(50e6) == pytest.approx(math.cos(math.pi / 10) ** 2 * math.sin(0.1 * math.pi)
                                                         / (0.1 * math.pi), rel=1e-12)
    assert closed_form.ideal_gain(50e6) == pytest.approx(0.8897, abs=5e-5)
    assert closed_form.ideal_gain_db(50e6) == pytest.approx(-1.015, abs=5e-4)
    assert closed_form.ideal_gain(100e6) == pytest.approx(0.6123, abs=5e-5)
    assert np.all(closed_form.ideal_gain([250e6, 500e6, 750e6]) < 1e-15)
    assert closed_form.ideal_gain(0.0) == pytest.approx(1.0)


def test_nulls_and_their_order():
    found = closed_form.nulls(1e9)
    assert [round(frequency / 1e6) for frequency, _ in found] == [250, 500, 750, 1000]
    assert [order for _, order in found] == [2, 1, 2, 1]
    assert closed_form.nulls(249e6) == []


def test_weighted_response_of_equal_paths_is_the_ideal_one():
    for frequency in (10e6, 80e6, 252e6, 613e6):
        assert abs(closed_form.response(frequency)) == pytest.approx(closed_form.ideal_gain(frequency), abs=1e-15)


def test_missing_unit_gives_the_weights_and_residue_of_the_plan():
    weights = closed_form.path_weights(0.75 * CS, CS, CS)
    assert weights["cs1"] == pytest.approx((3 / 7, 1.0, 0.5))
    assert weights["cs2"] == pytest.approx((0.5, 1.0, 4 / 7))
    residues = closed_form.path_response(252e6, 0.75 * CS, CS, CS)
    # hand value at 250 MHz for the Cs1 path: |3/7 - 1 + 1/2| sinc(1/2) / (3/7 + 3/2)
    assert abs(closed_form.path_response(250e6, 0.75 * CS, CS, CS)["cs1"]) == pytest.approx(
        (1 / 14) * (2 / math.pi) / (3 / 7 + 1.5), rel=1e-9)
    assert db(residues["cs1"]) == pytest.approx(-32.6, abs=0.05)
    assert db(residues["cs2"]) == pytest.approx(-33.3, abs=0.05)


@pytest.mark.parametrize("cs1, cs2, cov", [(0.0, CS, CS), (CS, -CS, CS), (CS, CS, math.nan), (CS, CS, None)])
def test_path_weights_refuse_bad_capacitances(cs1, cs2, cov):
    with pytest.raises(ModelError):
        closed_form.path_weights(cs1, cs2, cov)


def test_expected_gain_by_hand():
    # Gm T 2 / (2 Cs + Cro + C_L): 0.588 mS x 2 ns x 2 / 2.97 pF
    gains = closed_form.expected_dc_gain(0.588e-3, CS, CS, CS, 70e-15, 0.5e-12)
    assert gains["cs1"] == pytest.approx(0.588e-3 * 2e-9 * 2 / 2.97e-12)
    assert gains["cs2"] == pytest.approx(gains["cs1"])
    # the 0.8 load factor of the plan
    loaded = closed_form.expected_dc_gain(0.588e-3, CS, CS, CS, 0.0, 0.5e-12)["cs1"]
    assert loaded / closed_form.expected_dc_gain(0.588e-3, CS, CS, CS, 0.0, 0.0)["cs1"] == pytest.approx(2.4 / 2.9)


def test_expected_gain_follows_each_path_capacitance():
    # Cs1 = 0.75 Cs: the Cs1 path keeps 3/7 of slot 0 and shares on 0.9 + 1.2 pF
    gains = closed_form.expected_dc_gain(1e-3, 0.75 * CS, CS, CS, 0.0, 0.0)
    assert gains["cs1"] == pytest.approx(1e-3 * 2e-9 * (3 / 7 + 1.5) / 2.1e-12)
    assert gains["cs2"] == pytest.approx(1e-3 * 2e-9 * (1.5 + 4 / 7) / 2.4e-12)


@pytest.mark.parametrize("gm, readout, load", [(0.0, 0.0, 0.0), (1e-3, -1e-15, 0.0), (1e-3, 0.0, math.inf)])
def test_expected_gain_refuses_bad_values(gm, readout, load):
    with pytest.raises(ModelError):
        closed_form.expected_dc_gain(gm, CS, CS, CS, readout, load)


def test_load_memory_by_hand():
    # y = (2.4 x + 0.3 y[-1]) / 2.7 at 250 MHz: a = 1/9, |1 - a| / |1 - a exp(-j w)| at 80 MHz
    kept = 1 / 9
    angle = 2 * math.pi * 80 / 250
    hand = (1 - kept) / math.sqrt(1 - 2 * kept * math.cos(angle) + kept ** 2)
    assert closed_form.load_memory_gain(80e6, 2.4e-12, 0.3e-12) == pytest.approx(hand)
    assert db(hand) == pytest.approx(-1.46, abs=0.01)


# ------------------------------------------------------------------------------
# Charge flow against the closed form and the plan's figures
# ------------------------------------------------------------------------------

def model_db(parameters, frequency):
    return {path: db(value) for path, value in charge_flow.tone_response(parameters, frequency).items()}


def test_charge_flow_matches_the_closed_form():
    ideal = charge_flow.Parameters()
    for frequency in (10e6, 50e6, 80e6, 252e6):
        found = charge_flow.tone_response(ideal, frequency)
        for path in closed_form.PATHS:
            assert found[path] == pytest.approx(complex(closed_form.response(frequency)), abs=1e-9)
    assert charge_flow.dc_gain(charge_flow.Parameters(readout=70e-15, load=0.5e-12))["cs1"] == pytest.approx(
        closed_form.expected_dc_gain(0.588e-3, CS, CS, CS, 70e-15, 0.5e-12)["cs1"])


@pytest.mark.parametrize("ratio, expected", [(0.75, -32.6), (1.05, -48.6)])
def test_charge_flow_gives_the_planted_residues(ratio, expected):
    found = model_db(charge_flow.Parameters(cs1=ratio * CS), 252e6)
    closed = {path: db(value) for path, value in closed_form.path_response(252e6, ratio * CS, CS, CS).items()}
    assert found["cs1"] == pytest.approx(expected, abs=0.05)
    for path in closed_form.PATHS:
        assert found[path] == pytest.approx(closed[path], abs=1e-6)


def test_reset_residue_of_the_plan():
    # r = 0.27: 0.36 dB droop at 10 MHz and 3.9 dB below ideal at 80 MHz; nulls stay
    parameters = charge_flow.Parameters(residue=0.27)
    assert -model_db(parameters, 10e6)["cs1"] == pytest.approx(0.36, abs=0.005)
    below = closed_form.ideal_gain_db(80e6) - model_db(parameters, 80e6)["cs1"]
    assert below == pytest.approx(3.9, abs=0.01)
    assert model_db(parameters, 252e6)["cs1"] == pytest.approx(-80.0, abs=0.1)
    # the recursion y[n] = FIR[n] + (r/2)(y[n-1] + y[n-2]) at 250 MHz, by hand
    z = np.exp(-2j * np.pi * 80e6 * 4e-9)
    hand = closed_form.ideal_gain(80e6) * (1 - 0.27) / abs(1 - 0.135 * (z + z * z))
    assert model_db(parameters, 80e6)["cs2"] == pytest.approx(db(hand), abs=1e-6)


def test_reset_residue_with_cp():
    droop = -model_db(charge_flow.Parameters(residue=0.27, cp=0.05 * CS), 10e6)["cs1"]
    assert droop == pytest.approx(0.38, abs=0.005)
    parameters = charge_flow.Parameters(residue=0.02, cp=0.05 * CS)
    assert closed_form.ideal_gain_db(80e6) - model_db(parameters, 80e6)["cs1"] == pytest.approx(0.57, abs=0.005)
    outputs = charge_flow.simulate(parameters, charge_flow.Stimulus((charge_flow.Piece(32e-9, 0.01),)), 16)
    valid = [out.value for out in outputs if out.valid]
    rising = [value for value in valid if value > 0]
    # the first output holds part of the step; the second is 3.6 % short of the settled value
    assert rising[1] / valid[-1] == pytest.approx(1 - 0.036, abs=0.001)


def test_cp_moves_the_passband_and_keeps_the_null():
    parameters = charge_flow.Parameters(cp=0.05 * CS)
    assert closed_form.ideal_gain_db(50e6) - model_db(parameters, 50e6)["cs1"] == pytest.approx(0.15, abs=0.005)
    assert model_db(parameters, 252e6)["cs1"] == pytest.approx(-80.0, abs=0.1)


def test_held_load_takes_its_memory_off_80_mhz():
    held = model_db(charge_flow.Parameters(load=0.3e-12, load_holds=True), 80e6)["cs1"]
    reset = model_db(charge_flow.Parameters(load=0.3e-12), 80e6)["cs1"]
    assert reset == pytest.approx(closed_form.ideal_gain_db(80e6), abs=1e-6)
    assert reset - held == pytest.approx(1.46, abs=0.01)
    assert reset - held == pytest.approx(-db(closed_form.load_memory_gain(80e6, 2.4e-12, 0.3e-12)), abs=1e-6)


def test_output_leak_of_500_kohm():
    assert model_db(charge_flow.Parameters(rout=500e3), 252e6)["cs1"] == pytest.approx(-68.1, abs=0.1)


def test_first_cs2_output_is_marked_partial():
    outputs = charge_flow.simulate(charge_flow.Parameters(), charge_flow.Stimulus((charge_flow.Piece(0.0, 0.01),)), 2)
    assert [(out.path, out.frame, out.valid) for out in outputs] == [
        ("cs2", 0, False), ("cs1", 0, True), ("cs2", 1, True), ("cs1", 1, True)]
    assert [out.time for out in outputs] == pytest.approx([3e-9, 7e-9, 11e-9, 15e-9])


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, value", [
    ("residue", 1.0), ("residue", -0.01), ("cp", -1e-15), ("cs1", 0.0), ("rout", 0.0),
    ("gm", math.nan), ("load", None), ("steps", 0), ("steps", 1.5),
])
def test_parameters_refuse_values_out_of_range(field, value):
    with pytest.raises(ModelError):
        charge_flow.Parameters(**{field: value})


def test_parameters_just_inside_their_limits():
    charge_flow.Parameters(residue=0.999, cp=0.0, steps=1)


@pytest.mark.parametrize("pieces", [
    (charge_flow.Piece(1e-9), charge_flow.Piece(0.0)),
    (charge_flow.Piece(0.0, math.nan),),
    (charge_flow.Piece(0.0, 0.0, (charge_flow.Tone(0.0, 0.01),)),),
    (charge_flow.Piece(0.0, 0.0, (charge_flow.Tone(1e6, math.inf),)),),
])
def test_stimulus_refuses_garbled_pieces(pieces):
    with pytest.raises(ModelError):
        charge_flow.Stimulus(pieces)


def test_stimulus_integral_by_hand():
    stimulus = charge_flow.Stimulus((charge_flow.Piece(1e-9, 0.5), charge_flow.Piece(3e-9, -1.0)))
    assert stimulus.integral(0.0, 4e-9) == pytest.approx(0.5 * 2e-9 - 1.0 * 1e-9)
    tone = charge_flow.Stimulus((charge_flow.Piece(0.0, 0.0, (charge_flow.Tone(250e6, 1.0),)),))
    assert tone.integral(0.0, 1e-9) == pytest.approx(1 / (2 * math.pi * 250e6))


@pytest.mark.parametrize("frames", [0, -1, 2.0, True])
def test_simulate_refuses_bad_frame_counts(frames):
    with pytest.raises(ModelError):
        charge_flow.simulate(charge_flow.Parameters(), charge_flow.Stimulus(), frames)


def test_fit_refuses_a_tone_on_dc_of_the_readings():
    times = np.arange(8) * 8e-9
    with pytest.raises(ModelError, match="falls on DC"):
        charge_flow.fit(times, np.zeros(8), 250e6)
    with pytest.raises(ModelError, match="at least four"):
        charge_flow.fit(times[:3], np.zeros(3), 10e6)
