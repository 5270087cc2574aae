# ------------------------------------------------------------------------------
# test_sizing_noise.py    sampled noise budget against hand values
# ------------------------------------------------------------------------------

import math

import pytest

from havsampler.sizing import noise

K = 1.380649e-23


def test_kt_over_c():
    assert noise.kt_over_c(1e-12, 27.0) * 1e6 == pytest.approx(64.37, abs=0.01)


def test_terms_by_hand():
    # 1.2 pF, 0.6 mS, 27 C: per side (3/4) kT gm dt / Cs2 and kT / (2 Cs)
    kt = K * 300.15
    assert noise.integration(0.6e-3, 1.0, 1.2e-12, 27.0) == pytest.approx(0.75 * kt * 0.6e-3 * 2e-9 / 1.44e-24)
    assert math.sqrt(noise.integration(0.6e-3, 1.0, 1.2e-12, 27.0)) * 1e6 == pytest.approx(50.89, abs=0.01)
    assert noise.reset(1.2e-12, 27.0) == pytest.approx(kt / 2.4e-12)
    assert noise.readout(70e-15, 0.5e-12, 1.2e-12, 27.0) == pytest.approx(kt * 0.57e-12 / (2.4e-12) ** 2)
    assert noise.integration(0.6e-3, 2.5, 1.2e-12, 27.0) == pytest.approx(
        2.5 * noise.integration(0.6e-3, 1.0, 1.2e-12, 27.0))


def test_receiver_by_hand():
    # kT/C_L of 0.5 pF at 27 C is 91 uV per side
    assert math.sqrt(noise.receiver(0.5e-12, 27.0)) * 1e6 == pytest.approx(91.03, abs=0.01)


def test_budget_by_hand():
    budget = noise.budget(0.6e-3, 1.0, 1.2e-12, 27.0, 0.08, 0.0, load=0.0)

    # both sides: 2 x (50.89 uV)2 of integration and 2 x kT/(2 Cs), 58.77 uV, for the resets
    assert math.sqrt(budget.integration) * 1e6 == pytest.approx(71.97, abs=0.01)
    assert math.sqrt(budget.reset) * 1e6 == pytest.approx(58.77, abs=0.01)
    assert budget.readout == 0.0
    assert budget.rms * 1e6 == pytest.approx(math.hypot(71.97, 58.77), abs=0.02)
    assert budget.signal == pytest.approx(0.08)
    assert budget.snr_db == pytest.approx(20 * math.log10(0.08 / math.sqrt(2) / budget.rms))
    assert budget.snr_db == pytest.approx(55.69, abs=0.01)


def test_readout_and_receiver_on_the_readout_node():
    kt = K * 300.15
    budget = noise.budget(0.6e-3, 1.0, 1.2e-12, 27.0, 0.08, 100e-15, load=0.5e-12, share_gain=0.6)
    assert budget.readout == pytest.approx(2 * kt * 0.6e-12 / (2.4e-12) ** 2)
    assert budget.receiver == pytest.approx(2 * kt / 0.5e-12)

    # the share gain scales signal and sampler noise alike; only the receiver's own term changes the SNR
    assert budget.snr_db == pytest.approx(
        noise.budget(0.6e-3, 1.0, 1.2e-12, 27.0, 0.08, 100e-15, load=0.5e-12).snr_db)
    by_hand = 20 * math.log10(0.6 * 0.08 / math.sqrt(2) / math.sqrt(0.36 * budget.total + 2 * kt / 0.5e-12))
    assert budget.snr_receiver_db == pytest.approx(by_hand)
    assert budget.snr_receiver_db < budget.snr_db
    figures = budget.record()
    assert figures["signal_mv"] == pytest.approx(48.0)
    assert figures["total_uv"] == pytest.approx(0.6 * budget.rms * 1e6)
    assert figures["receiver_uv"] == pytest.approx(math.sqrt(2 * kt / 0.5e-12) * 1e6)


def test_budget_without_a_share_gain_has_no_receiver_figures():
    budget = noise.budget(0.6e-3, 1.0, 1.2e-12, 27.0, 0.08, 100e-15)
    assert "snr_receiver_db" not in budget.record()
    with pytest.raises(noise.NoiseError, match="no share gain"):
        budget.snr_receiver_db


@pytest.mark.parametrize("arguments, message", [
    ((None, 1.0, 1e-12, 27.0), "gm is missing"),
    ((-0.6e-3, 1.0, 1e-12, 27.0), "gm = "),
    ((0.6e-3, math.nan, 1e-12, 27.0), "noise factor"),
    ((0.6e-3, -1.0, 1e-12, 27.0), "noise factor"),
    ((0.6e-3, 1.0, 0.0, 27.0), "capacitance"),
    ((0.6e-3, 1.0, -1e-12, 27.0), "capacitance"),
    ((0.6e-3, 1.0, 1e-12, None), "temperature"),
    ((0.6e-3, 1.0, 1e-12, -300.0), "absolute temperature"),
])
def test_missing_or_negative_inputs(arguments, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.integration(*arguments)


def test_budget_refusals():
    with pytest.raises(noise.NoiseError, match="amplitude"):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, None, 0.8e-12)
    with pytest.raises(noise.NoiseError, match="readout capacitance"):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, -1e-15)
    with pytest.raises(noise.NoiseError, match="readout capacitance"):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, None)
    with pytest.raises(noise.NoiseError, match="receiver load"):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, 0.8e-12, load=math.nan)
    with pytest.raises(noise.NoiseError, match="receiver load"):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, 0.8e-12, load=0.0, share_gain=0.5)
    with pytest.raises(noise.NoiseError, match="capacitance"):
        noise.reset(None, 27.0)


@pytest.mark.parametrize("gain, message", [(0.0, "above zero"), (-0.5, "above zero"), (1.0001, "above one"),
                                           (math.inf, "not a number"), ("0.5", "not a number")])
def test_share_gain_refusals(gain, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, 0.8e-12, share_gain=gain)


def test_share_gain_of_one_is_kept():
    assert noise.budget(0.6e-3, 1.0, 1e-12, 27.0, 0.08, 0.8e-12, share_gain=1.0).gain == 1.0


# ------------------------------------------------------------------------------
# Cp
# ------------------------------------------------------------------------------

def test_largest_cp_in_both_orders():
    assert noise.worst_cp({"tt_27": 0.04, "ff_m40": 0.06}) == ("ff_m40", 0.06)
    assert noise.worst_cp({"tt_27": 0.06, "ff_m40": 0.04}) == ("tt_27", 0.06)


def test_cp_just_inside_and_just_past_the_limit():
    assert noise.CP_MAX == 0.05
    assert not noise.cp_missed(0.05)
    assert noise.cp_missed(0.0501)


@pytest.mark.parametrize("ratios, message", [({}, "no Cp ratios"), ({"tt_27": None}, "tt_27"),
                                             ({"tt_27": -0.01}, "above zero")])
def test_cp_refusals(ratios, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.worst_cp(ratios)
    with pytest.raises(noise.NoiseError):
        noise.cp_missed(None)


# ------------------------------------------------------------------------------
# Unit capacitor
# ------------------------------------------------------------------------------

def test_unit_capacitance():
    # 1.5 fF/um2 x 14.09 um squared plus 40 aF/um around it
    assert noise.unit_capacitance() * 1e15 == pytest.approx(300.05, abs=0.01)
    assert noise.unit_capacitance(corner="bcs") * 1e15 == pytest.approx(0.9 * 297.79 + 2.254, abs=0.01)
    with pytest.raises(noise.NoiseError, match="corner"):
        noise.unit_capacitance(corner="nokit")


def test_unit_count_limit():
    assert noise.check_units(noise.UNITS_MAX) == 6
    with pytest.raises(noise.NoiseError, match="above 6"):
        noise.check_units(7)
    with pytest.raises(noise.NoiseError, match="whole number"):
        noise.check_units(0)
    with pytest.raises(noise.NoiseError, match="whole number"):
        noise.check_units(2.5)


def test_swing_and_leak_by_hand():
    assert noise.swing(25e-6, 1e-12) == pytest.approx(1.5 * 25e-6 * 2e-9 / 1e-12)
    assert noise.leak(500e3, 1.2e-12) == pytest.approx(4e-9 / 0.6e-6)


def test_fewest_units_that_keep_the_swing():
    bcs = noise.unit_capacitance(corner="bcs")

    # a peak current that needs just over two units at the used part of the swing
    limit = noise.SWING_USE * 0.15
    peak = limit * 2 * bcs / (1.5 * noise.WINDOW) * 1.001
    assert noise.choose_units(peak, 2e6, 0.15) == 4
    assert noise.choose_units(peak / 1.002, 2e6, 0.15) == 2


def test_odd_unit_count_refused():
    with pytest.raises(noise.NoiseError, match="even count"):
        noise.check_units(3)


def test_leak_sets_the_units():
    bcs = noise.unit_capacitance(corner="bcs")
    rout = noise.LEAK_TIME / (noise.LEAK_MAX * 4 * bcs) * 1.001
    assert noise.choose_units(1e-9, rout, 0.15) == 4


# the leak limit, 0.7 % of the charge over the 4 ns that Cs1 integrates
LEAK_LIMIT = 0.007
LEAK_TIME = 4e-9


def rout_for_leak(units, fraction):
    return LEAK_TIME / (fraction * units * noise.unit_capacitance(corner="bcs"))


def test_leak_just_inside_and_just_past_the_limit():
    assert noise.choose_units(1e-9, rout_for_leak(2, LEAK_LIMIT * 0.999), 0.15) == 2
    assert noise.choose_units(1e-9, rout_for_leak(2, LEAK_LIMIT * 1.001), 0.15) == 4


def test_leak_past_the_limit_at_six_units():
    assert noise.choose_units(1e-9, rout_for_leak(6, LEAK_LIMIT * 0.999), 0.15) == 6
    with pytest.raises(noise.NoiseError, match="leak 0.70 %"):
        noise.choose_units(1e-9, rout_for_leak(6, LEAK_LIMIT * 1.001), 0.15)


def test_seven_units_refused():
    bcs = noise.unit_capacitance(corner="bcs")
    peak = noise.SWING_USE * 0.15 * 6 * bcs / (1.5 * noise.WINDOW) * 1.001
    with pytest.raises(noise.NoiseError, match="6 units"):
        noise.choose_units(peak, 2e6, 0.15)
    with pytest.raises(noise.NoiseError, match="output resistance"):
        noise.choose_units(20e-6, None, 0.15)
