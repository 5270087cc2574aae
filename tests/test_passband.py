# ------------------------------------------------------------------------------
# test_passband.py    model agreement against the ideal closed form, memory
# ------------------------------------------------------------------------------

import inspect
import math

import pytest

from havsampler.measure import passband
from havsampler.measure.passband import PassbandError
from havsampler.model import charge_flow, closed_form

FREQUENCIES = [10e6, 20e6, 40e6, 60e6, 80e6]


def measured(parameters):
    return [abs(charge_flow.tone_response(parameters, frequency)["cs1"]) for frequency in FREQUENCIES]


def test_ideal_circuit_agrees_with_the_closed_form():
    assert passband.model_error_db(FREQUENCIES, measured(charge_flow.Parameters())) < 1e-6


def test_reset_residue_cannot_be_modelled_away():
    # r = 0.27 is 3.9 dB below the ideal response at 80 MHz; the figure compares with
    # the ideal closed form alone and takes no model parameters
    figure = passband.model_error_db(FREQUENCIES, measured(charge_flow.Parameters(residue=0.27)))
    assert figure == pytest.approx(3.9, abs=0.01)
    assert list(inspect.signature(passband.model_error_db).parameters) == ["frequencies", "gains"]


@pytest.mark.parametrize("sign", [1, -1])
def test_largest_gap_in_either_direction_and_either_place(sign):
    ideal = closed_form.ideal_gain(FREQUENCIES)
    gains = list(ideal)
    gains[1] *= 10 ** (sign * 0.4 / 20)
    gains[3] *= 10 ** (-sign * 0.7 / 20)
    assert passband.model_error_db(FREQUENCIES, gains) == pytest.approx(0.7)
    gains[1], gains[3] = ideal[1] * 10 ** (sign * 0.7 / 20), ideal[3] * 10 ** (-sign * 0.4 / 20)
    assert passband.model_error_db(FREQUENCIES, gains) == pytest.approx(0.7)


def test_band_edge_and_just_past():
    passband.model_error_db([80e6], closed_form.ideal_gain([80e6]))
    with pytest.raises(PassbandError, match="outside DC to 80 MHz"):
        passband.model_error_db([80.01e6], [0.5])


@pytest.mark.parametrize("frequencies, gains, message", [
    ([], [], "one measured gain"),
    ([10e6, 20e6], [0.9], "one measured gain"),
    ([10e6], [math.nan], "not a number"),
    ([-1e6], [1.0], "outside DC"),
    ([10e6], [0.0], "not above zero"),
])
def test_model_error_refuses_garbled_input(frequencies, gains, message):
    with pytest.raises(PassbandError, match=message):
        passband.model_error_db(frequencies, gains)


def memory_of(parameters):
    outputs = charge_flow.simulate(parameters, charge_flow.Stimulus((charge_flow.Piece(32e-9, 0.01),)), 16)
    after = [out.value for out in outputs if out.valid and out.time > 32e-9]
    return passband.memory_pct(after, after[-1])


def test_memory_by_the_plan():
    # r = 0.02 and Cp = 5 % of Cs leave the second output 3.6 % short; r = 0.033 passes 4 %
    assert memory_of(charge_flow.Parameters(residue=0.02, cp=0.06e-12)) == pytest.approx(3.6, abs=0.05)
    assert memory_of(charge_flow.Parameters(residue=0.033, cp=0.06e-12)) > 4.0
    assert memory_of(charge_flow.Parameters()) == pytest.approx(0.0, abs=1e-9)


def test_memory_by_hand():
    assert passband.memory_pct([0.5, 0.95, 1.0], 1.0) == pytest.approx(5.0)
    assert passband.memory_pct([-0.5, -0.97], -1.0) == pytest.approx(3.0)


@pytest.mark.parametrize("outputs, settled, message", [
    ([0.5], 1.0, "1 outputs after the step"),
    ([0.5, math.nan], 1.0, "not a number"),
    ([0.5, 0.9], 0.0, "settles at zero"),
])
def test_memory_refuses_garbled_input(outputs, settled, message):
    with pytest.raises(PassbandError, match=message):
        passband.memory_pct(outputs, settled)
