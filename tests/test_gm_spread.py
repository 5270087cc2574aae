# ------------------------------------------------------------------------------
# test_gm_spread.py    Gm window search, verdicts and study figures
# ------------------------------------------------------------------------------

import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from havsampler import pdk
from havsampler.measure import gm_spread as spread
from havsampler.measure import gm_stage_bench as bench
from havsampler.sizing import gmid

import casebuild

CASES = casebuild.CASES / "gm_spread"
LIMITS = Path(__file__).parents[1] / "signoff" / "sampler.limits.toml"
TT, SS, FF, COLD = bench.CORNERS


class Counted:
    def __init__(self, function):
        self.function, self.calls = function, 0

    def __call__(self, argument):
        self.calls += 1
        return self.function(argument)


def point(gm, supply=300.0, ibias=10.0):
    return spread.Point(ibias, gm, supply, 0.0)


class DrawnSweep(spread.Sweep):
    """A corner whose Gm and supply are drawn curves of ibias instead of ngspice runs."""

    def __init__(self, name, gm, supply=lambda ibias: 30.0 * ibias + 2.0):
        self.corner = bench.Corner(name, "mos_tt", 27.0, "cap_typ")
        self.gm, self.supply, self.points = gm, supply, {}

    def point(self, ibias_ua):
        ibias_ua = float(ibias_ua)
        self.points.setdefault(ibias_ua, spread.Point(ibias_ua, self.gm(ibias_ua), self.supply(ibias_ua), 0.0))
        return self.points[ibias_ua]


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def test_bisection_finds_a_known_root_in_a_fixed_count():
    function = Counted(lambda x: x ** 3)
    root = spread.bisect(function, 0.0, 1.0, 0.3, steps=12)
    exact = 0.3 ** (1 / 3)
    assert function.calls == 12 + 2
    assert root.low <= exact <= root.high
    assert root.high - root.low == pytest.approx(1 / 4096)
    assert root.at_low < 0.3 <= root.at_high
    assert abs(root.middle - exact) <= 1 / 8192


def test_bisection_count_does_not_depend_on_the_reading():
    flat = Counted(lambda x: 2 * x)
    spread.bisect(flat, 0.0, 1.0, 1.0, steps=5)
    assert flat.calls == 5 + 2


@pytest.mark.parametrize("target, side", [(1.5, "below"), (-0.5, "above")])
def test_bracket_without_the_target_is_refused(target, side):
    with pytest.raises(spread.BracketError, match=f"both ends read {side}") as caught:
        spread.bisect(lambda x: x, 0.0, 1.0, target)
    assert (caught.value.at_low, caught.value.at_high) == (0.0, 1.0)


def test_falling_reading_is_refused():
    with pytest.raises(spread.SpreadError, match="does not rise"):
        spread.bisect(lambda x: 1 - x, 0.0, 1.0, 0.5)


def test_non_monotonic_reading_is_refused():
    with pytest.raises(spread.SpreadError, match="does not rise monotonically"):
        spread.bisect(lambda x: 2.0 if x == 0.5 else x, 0.0, 1.0, 0.3)


@pytest.mark.parametrize("where", [0.0, 0.5, 1.0])
def test_nan_reading_is_refused(where):
    with pytest.raises(spread.SpreadError, match="not a finite number"):
        spread.bisect(lambda x: math.nan if x == where else x, 0.0, 1.0, 0.3)


@pytest.mark.parametrize("steps", [0, 2.5, True, None])
def test_bad_step_count_is_refused(steps):
    with pytest.raises(spread.SpreadError, match="steps"):
        spread.bisect(lambda x: x, 0.0, 1.0, 0.3, steps=steps)


def test_empty_bracket_is_refused():
    with pytest.raises(spread.SpreadError, match="empty"):
        spread.bisect(lambda x: x, 1.0, 1.0, 0.3)


# ------------------------------------------------------------------------------
# Verdict
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("gm, meets", [(0.4999, False), (0.5001, True), (0.6999, True), (0.7001, False)])
def test_gm_just_past_each_end(gm, meets):
    verdict = spread.judge({"tt_27": point(0.6), "ss_125": point(gm)})
    assert verdict["meets"] is meets


@pytest.mark.parametrize("supply, meets", [(330.1, False), (329.9, True)])
def test_supply_just_past_the_budget(supply, meets):
    verdict = spread.judge({"tt_27": point(0.6, 300.0), "ss_125": point(0.6, supply)})
    assert verdict["meets"] is meets
    assert verdict["greatest_supply"] == ["ss_125", supply]


@pytest.mark.parametrize("order", [("ss_125", "ff_m40", "tt_27"), ("tt_27", "ff_m40", "ss_125")])
def test_worst_corners_in_either_order(order):
    values = {"ss_125": point(0.4999, 329.0), "ff_m40": point(0.7001, 331.0), "tt_27": point(0.6, 300.0)}
    verdict = spread.judge({name: values[name] for name in order})
    assert verdict["least_gm"] == ["ss_125", 0.4999]
    assert verdict["greatest_gm"] == ["ff_m40", 0.7001]
    assert verdict["greatest_supply"] == ["ff_m40", 331.0]
    assert verdict["spread"] == pytest.approx(0.7001 / 0.4999)
    assert len(verdict["reasons"]) == 3


@pytest.mark.parametrize("readings", [{}, {"tt_27": None}, {"tt_27": point(math.nan)},
                                      {"tt_27": point(0.6, math.inf)}, {"tt_27": point(-0.6)}])
def test_missing_or_garbled_reading_fails(readings):
    with pytest.raises(bench.MeasureError):
        spread.judge(readings)


def test_fixed_ibias_is_the_greatest_low_end_in_either_order():
    curves = {"slow": lambda ibias: 0.05 * ibias, "fast": lambda ibias: 0.072 * ibias}
    for order in (("slow", "fast"), ("fast", "slow")):
        sweeps = {name: DrawnSweep(name, curves[name]) for name in order}
        windows = {name: spread.window(sweep) for name, sweep in sweeps.items()}
        fixed = spread.fixed_verdict(sweeps, windows)
        assert fixed["needed_by"] == "slow" and fixed["high_end_by"] == "fast"
        assert fixed["ibias_ua"] == pytest.approx(10.0, abs=5e-3)
        assert fixed["high_end_ua"] == pytest.approx(0.7 / 0.072, abs=5e-3)
        assert not fixed["meets"] and fixed["open_ua"] < 0
        assert fixed["greatest_gm"][0] == "fast"


def test_window_open_above_when_gm_saturates():
    sweep = DrawnSweep("slow", lambda ibias: 0.69 * ibias / (ibias + 2.0))
    found = spread.window(sweep)
    assert found["gm_high"]["reached"] is False
    assert found["gm_high"]["ibias_ua"] == spread.BRACKET[1]
    assert found["gm_low"]["point"]["gm_ms"] >= spread.GM_LOW
    assert found["budget"]["point"]["supply_ua"] <= spread.CURRENT_MAX


def test_window_refuses_a_low_end_outside_the_bracket():
    with pytest.raises(spread.SpreadError, match="gm_low"):
        spread.window(DrawnSweep("fast", lambda ibias: 0.6 + 0.01 * ibias))


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

def transfer(folder, gm=0.6e-3):
    vid = np.arange(-0.002, 0.0021, 0.001)
    lines = ["v-sweep iout"] + [f"{v:.6e} {gm * v:.6e}" for v in vid]
    (folder / "transfer.txt").write_text("\n".join(lines) + "\n")


OUTPUT = "supply = 3.045e-04\nbias = 1.000000e-05\nreference = 0.000000e+00\n"


def test_point_from_the_bench_output(tmp_path):
    transfer(tmp_path)
    found = spread.read_point(OUTPUT, tmp_path, 10.0)
    assert found.gm_ms == pytest.approx(0.6)
    assert (found.supply_ua, found.ibias_ua, found.reference_ua) == pytest.approx((304.5, 10.0, 0.0))


@pytest.mark.parametrize("output, match", [
    (OUTPUT.replace("supply = 3.045e-04\n", ""), "no supply"),
    (OUTPUT + "bias = 1e-05\n", "2 times"),
    (OUTPUT.replace("3.045e-04", "nan"), "not a number"),
    (OUTPUT.replace("1.000000e-05", "1.100000e-05"), "not the 10 uA set"),
    (OUTPUT.replace("1.000000e-05", "-1.000000e-05"), "not biased"),
    (OUTPUT.replace("3.045e-04", "5e-06"), "does not exceed"),
])
def test_garbled_bench_output_fails(tmp_path, output, match):
    transfer(tmp_path)
    with pytest.raises(spread.SpreadError, match=match):
        spread.read_point(output, tmp_path, 10.0)


def test_missing_transfer_file_fails(tmp_path):
    with pytest.raises(bench.MeasureError, match="wrote no data"):
        spread.read_point(OUTPUT, tmp_path, 10.0)


def test_swapped_output_sense_fails(tmp_path):
    transfer(tmp_path, gm=-0.6e-3)
    with pytest.raises(bench.MeasureError, match="not positive"):
        spread.read_point(OUTPUT, tmp_path, 10.0)


def test_decks_carry_the_bias_and_the_paired_resistor_section():
    fixed = spread.deck(SS, "gm_stage.spice", 0.4, spread.fixed_lines(10.5), "fixed")
    assert "Isink sink 0 1.05e-05" in fixed
    assert ".lib cornerRES.lib res_wcs" in fixed and ".lib cornerMOSlv.lib mos_ss" in fixed
    assert "let reference = 0" in fixed
    tracked = spread.deck(FF, "gm_stage.spice", 0.4, spread.reference_lines(), "reference", "-i(vref)")
    assert f"Xref sink refsupply vss {spread.REFERENCE}" in tracked and "res_bcs" in tracked
    assert "let reference = -i(vref)" in tracked


def test_resistor_sections_follow_the_specification_corners():
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    paired = {row["process"]: f"res_{row['res']}" for row in corners if "res" in row}
    assert paired == {"ss": "res_wcs", "ff": "res_bcs"}
    assert [spread.section(corner) for corner in bench.CORNERS] == ["res_typ", "res_wcs", "res_bcs", "res_wcs"]


def test_wrong_kit_fails(tmp_path):
    sweep = spread.Sweep(TT, tmp_path / "gm_stage.spice", tmp_path / "run", 0.4, kit="nokit")
    with pytest.raises(pdk.KitError, match="nokit"):
        sweep.point(10.0)


# ------------------------------------------------------------------------------
# Study figures against a hand calculation
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def record():
    return json.loads((casebuild.CASES / "gm_stage" / "record.json").read_text())


@pytest.fixture(scope="module")
def figures():
    return json.loads((CASES / "figures.json").read_text())


@pytest.fixture(scope="module")
def weak_limit(record):
    """Largest gm/Id of the kit PMOS at the pair's length, tt, 27 C: 1/(n Ut) of weak inversion."""
    length = next(device["l_um"] for device in record["devices"] if device["name"] == "M1a")
    table = gmid.read_csv(casebuild.CASES / "sizing" / "pmos_tt_27.csv", gmid.COLUMNS)
    return float(np.max(table["gm_id"][np.isclose(table["l_um"], length)]))


def test_gm_ratio_against_the_inversion_estimate(figures, record, weak_limit):
    """Gm goes as I^a with a = 1/(2 - rho), rho = (gm/Id)/(gm/Id of weak inversion); a = 1/2 in the square law."""
    rho = record["corners"]["tt_27"]["predicted"]["pair_gm_id"] / weak_limit
    exponent = 1 / (2 - rho)
    found = figures["windows"]["tt_27"]
    low, high = found["gm_low"], found["gm_high"]
    estimate = (high["ibias_ua"] / low["ibias_ua"]) ** exponent
    simulated = high["point"]["gm_ms"] / low["point"]["gm_ms"]
    assert 0.5 < exponent < 1
    assert simulated == pytest.approx(estimate, rel=0.1)


def test_gm_against_gm_over_id_times_the_pair_current(figures, record):
    """Differential Gm is one side's gm; each side carries 13/2 of ibias through the tail mirror."""
    gm_id = record["corners"]["tt_27"]["predicted"]["pair_gm_id"]
    centre = figures["windows"]["tt_27"]["centre"]
    estimate = gm_id * 6.5 * centre["ibias_ua"] * 1e-3
    assert centre["point"]["gm_ms"] == pytest.approx(estimate, rel=0.1)


def test_figures_agree_with_the_stage_check(figures):
    for row in figures["nominal"].values():
        for figure in ("gm_ms", "supply_ua"):
            assert abs(row[figure]["gap"]) <= spread.AGREEMENT


def test_committed_figures_print_and_judge(figures):
    text = spread.table(figures)
    assert "fixed ibias: meets" in text and "reference, paired sections: meets" in text
    assert spread.law_verdict(figures["windows"], "gm_low")["meets"] is True
    assert spread.law_verdict(figures["windows"], "centre")["greatest_supply"][0] == "ss_125"
