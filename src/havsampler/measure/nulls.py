# ------------------------------------------------------------------------------
# nulls.py    null frequencies from stopband tones on a grid
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

from ..model.closed_form import PATHS, nulls
from . import tones

GRID_STEP = 25e6
GRID = tuple(GRID_STEP * index for index in range(1, 43))      # 25 MHz to 1.05 GHz
OUTPUTS = 128               # readings of each path in each record
RECORDS = 2                 # the grid is dealt out over this many records
REACH = 5e6                 # Hz a tone may lie from its grid point

# The tones are small, so their harmonics stay far below the deepest null
# that is read; keeping the harmonics of 21 tones off every fundamental
# would need records four times as long.
HARMONICS = 1
AMPLITUDE = 0.003           # V differential peak of each tone


class NullError(ValueError):
    pass


@dataclass(frozen=True)
class Level:
    target: float           # Hz, the grid point
    frequency: float        # Hz, the planned tone
    level: float            # largest path amplitude over the input amplitude


def plans(grid=GRID, outputs=OUTPUTS, records=RECORDS, reach=REACH, harmonics=HARMONICS):
    """One tone plan per record, grid point k going to record k mod RECORDS."""
    if isinstance(records, bool) or not isinstance(records, int) or records < 1:
        raise NullError(f"records = {records!r} must be a whole number of at least 1")
    try:
        return tuple(tones.plan(grid[index::records], outputs, harmonics, reach) for index in range(records))
    except tones.ToneError as error:
        raise NullError(str(error)) from None


def levels(grid, chosen, found, amplitude):
    """The larger path amplitude of each grid point's tone, from each record's amplitudes."""
    result = []
    for plan, amplitudes in zip(chosen, found):
        for frequency in plan.frequencies:
            if any(path not in amplitudes or frequency not in amplitudes[path] for path in PATHS):
                raise NullError(f"no amplitude of {frequency / 1e6:g} MHz on both paths")
            values = [abs(amplitudes[path][frequency]) / amplitude for path in PATHS]
            if not all(math.isfinite(value) for value in values):
                raise NullError(f"the amplitude of {frequency / 1e6:g} MHz is not a number")
            target = min(grid, key=lambda point: abs(point - frequency))
            result.append(Level(target, frequency, max(values)))
    result.sort(key=lambda level: level.target)
    if [level.target for level in result] != sorted(grid):
        raise NullError("the records do not cover every grid point exactly once")
    return result


def minima(found):
    """Levels lower than both neighbours on the grid; the ends of the grid are never minima."""
    return [middle for before, middle, after in zip(found, found[1:], found[2:])
            if middle.level < before.level and middle.level < after.level]


def error(found, step=GRID_STEP):
    """Largest distance between a measured null and the nearest null of the model, either way round.

    The model's nulls are those strictly inside the grid. A grid with no
    local minimum gives the grid's span, which no limit passes.
    """
    if len(found) < 3:
        raise NullError(f"{len(found)} grid points hold no interior point")
    low, high = found[0].frequency, found[-1].frequency
    expected = [frequency for frequency, _ in nulls(high) if low < frequency < high]
    measured = [level.frequency for level in minima(found)]
    if not expected:
        raise NullError("the grid holds no null of the model")
    if not measured:
        return high - low, expected, measured
    worst = max([min(abs(null - point) for point in measured) for null in expected]
                + [min(abs(point - null) for null in expected) for point in measured])
    return worst, expected, measured


def report_lines(found, worst, expected, measured):
    lines = [f"* {level.target / 1e6:7.1f} MHz grid, tone {level.frequency / 1e6:10.6f} MHz "
             f"{tones.decibels(level.level):8.2f} dB" for level in found]
    lines.append("* model nulls " + ", ".join(f"{value / 1e6:g}" for value in expected) + " MHz")
    lines.append("* measured minima " + (", ".join(f"{value / 1e6:.3f}" for value in measured) or "none") + " MHz")
    lines.append(f"null_error_mhz = {worst / 1e6:.3f}")
    return lines
