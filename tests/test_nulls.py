# ------------------------------------------------------------------------------
# test_nulls.py    null frequencies from a grid of tones
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from havsampler.measure import nulls, tones
from havsampler.measure.nulls import Level, NullError
from havsampler.model import closed_form


def ideal_levels(grid=nulls.GRID, shift=0.0):
    """Levels of the closed form at each grid point, the tones 1 MHz above it."""
    return [Level(point, point + 1e6, float(closed_form.ideal_gain(point + 1e6 + shift))) for point in grid]


def test_plans_cover_the_grid_within_reach():
    chosen = nulls.plans()
    frequencies = sorted(frequency for plan in chosen for frequency in plan.frequencies)
    assert len(frequencies) == len(nulls.GRID)
    assert np.max(np.abs(np.array(frequencies) - np.array(nulls.GRID))) <= nulls.REACH
    for plan in chosen:
        tones.check(plan)


def test_closed_form_on_the_grid_finds_the_model_nulls():
    worst, expected, measured = nulls.error(ideal_levels())
    assert [round(value / 1e6) for value in expected] == [250, 500, 750, 1000]
    assert [round(value / 1e6) for value in measured] == [251, 501, 751, 1001]
    assert worst == pytest.approx(1e6)


def test_moved_nulls_give_a_large_error():
    # the int1 and int2 exchange puts nulls near 333 and 667 MHz
    levels = [Level(point, point, abs(point - 333e6) * abs(point - 667e6) + 1.0) for point in nulls.GRID]
    worst, _, measured = nulls.error(levels)
    assert [round(value / 1e6) for value in measured] == [325, 675]
    assert worst > nulls.GRID_STEP


@pytest.mark.parametrize("extra", [0, 1])
def test_an_extra_minimum_counts_in_either_place(extra):
    levels = ideal_levels()
    index = 5 + extra * 30
    levels[index] = Level(levels[index].target, levels[index].frequency, 1e-9)
    worst, _, measured = nulls.error(levels)
    assert levels[index].frequency in measured
    assert worst > nulls.GRID_STEP


def test_minima_need_both_neighbours_higher():
    levels = [Level(0, 0, 3.0), Level(1, 1, 1.0), Level(2, 2, 1.0), Level(3, 3, 2.0), Level(4, 4, 0.5)]
    assert nulls.minima(levels) == []
    levels[2] = Level(2, 2, 1.5)
    assert [level.target for level in nulls.minima(levels)] == [1]


def test_no_minimum_gives_the_grid_span():
    levels = [Level(point, point, 1.0 / point) for point in nulls.GRID]
    worst, _, measured = nulls.error(levels)
    assert measured == []
    assert worst == pytest.approx(nulls.GRID[-1] - nulls.GRID[0])


def test_short_or_null_free_grids_are_refused():
    with pytest.raises(NullError, match="no interior point"):
        nulls.error(ideal_levels(nulls.GRID[:2]))
    with pytest.raises(NullError, match="no null of the model"):
        nulls.error(ideal_levels(nulls.GRID[:5]))


@pytest.mark.parametrize("first, second", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_level_is_the_larger_path_in_either_order(first, second):
    plan = tones.Plan(64, (129 / 512e-9,))
    frequency = plan.frequencies[0]
    found = [{"cs1": {frequency: first * 0.01}, "cs2": {frequency: second * 0.01}}]
    levels = nulls.levels([250e6], (plan,), found, 0.01)
    assert levels[0].level == pytest.approx(2e-3)
    assert levels[0].target == 250e6


def test_levels_refuse_a_missing_path_a_nan_or_a_missing_point():
    plan = tones.Plan(64, (129 / 512e-9,))
    frequency = plan.frequencies[0]
    with pytest.raises(NullError, match="on both paths"):
        nulls.levels([250e6], (plan,), [{"cs1": {frequency: 1e-5}}], 0.01)
    with pytest.raises(NullError, match="not a number"):
        nulls.levels([250e6], (plan,), [{"cs1": {frequency: 1e-5}, "cs2": {frequency: np.nan}}], 0.01)
    with pytest.raises(NullError, match="every grid point exactly once"):
        nulls.levels([225e6, 250e6], (plan,), [{"cs1": {frequency: 1e-5}, "cs2": {frequency: 1e-5}}], 0.01)


def test_plans_refuse_a_bad_record_count():
    with pytest.raises(NullError, match="records"):
        nulls.plans(records=0)
    with pytest.raises(NullError, match="no coherent tone"):
        nulls.plans(outputs=32, records=1)


def test_report_ends_with_the_figure():
    worst, expected, measured = nulls.error(ideal_levels())
    lines = nulls.report_lines(ideal_levels(), worst, expected, measured)
    assert lines[-1] == "null_error_mhz = 1.000"
