# ------------------------------------------------------------------------------
# tones.py    coherent tone plans and the DFT of each path
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

from ..model.closed_form import FRAME, PATHS

COHERENCE = 1e-6        # cycles a planned tone may lie off a whole number over the record


class ToneError(ValueError):
    pass


@dataclass(frozen=True)
class Plan:
    outputs: int            # readings of each path in the record
    frequencies: tuple      # Hz
    harmonics: int = 3      # highest harmonic kept off every fundamental
    period: float = FRAME   # s, between two readings of one path

    @property
    def resolution(self):
        return 1.0 / (self.outputs * self.period)

    def cycles(self, frequency):
        return frequency * self.outputs * self.period


# ------------------------------------------------------------------------------
# Planner
# ------------------------------------------------------------------------------

def _fold(index, size):
    index %= size
    return min(index, size - index)


def check(plan):
    """Refuse a plan whose tones are not coherent or whose components collide; returns whole cycles per tone."""
    if isinstance(plan.outputs, bool) or not isinstance(plan.outputs, int) or plan.outputs < 4:
        raise ToneError(f"a record of {plan.outputs!r} readings per path holds no tone")
    if isinstance(plan.harmonics, bool) or not isinstance(plan.harmonics, int) or plan.harmonics < 1:
        raise ToneError(f"harmonics = {plan.harmonics!r} must be a whole number of at least 1")
    if not plan.frequencies:
        raise ToneError("the plan holds no tone")
    if 2 * (len(plan.frequencies) + 1) > plan.outputs:
        raise ToneError(f"{len(plan.frequencies)} tones need more than {plan.outputs} readings per path")

    cycles = []
    for frequency in plan.frequencies:
        if not isinstance(frequency, (int, float)) or not math.isfinite(frequency) or frequency <= 0:
            raise ToneError(f"tone {frequency!r} is not a frequency above zero")
        count = plan.cycles(frequency)
        if abs(count - round(count)) > COHERENCE:
            raise ToneError(f"{frequency / 1e6:.6f} MHz is not coherent: {count:.6f} cycles over "
                            f"{plan.outputs} readings of {plan.period * 1e9:g} ns")
        cycles.append(int(round(count)))

    fundamentals = {}
    for frequency, count in zip(plan.frequencies, cycles):
        alias = _fold(count, plan.outputs)
        if alias == 0:
            raise ToneError(f"{frequency / 1e6:g} MHz aliases onto DC of each path")
        if 2 * alias == plan.outputs:
            raise ToneError(f"{frequency / 1e6:g} MHz aliases onto half the reading rate of each path")
        if alias in fundamentals:
            raise ToneError(f"{frequency / 1e6:g} MHz and {fundamentals[alias] / 1e6:g} MHz share alias bin {alias}")
        fundamentals[alias] = frequency

    # An image near 125 MHz folds onto its own tone's alias bin in each path, so
    # two images, or an image and an alias, can only meet where two aliases do.
    for frequency, count in zip(plan.frequencies, cycles):
        for order in range(2, plan.harmonics + 1):
            where = _fold(order * count, plan.outputs)
            if where in fundamentals:
                raise ToneError(f"harmonic {order} of {frequency / 1e6:g} MHz falls on the alias bin of "
                                f"{fundamentals[where] / 1e6:g} MHz")
    return cycles


def plan(targets, outputs, harmonics=3, reach=5e6, period=FRAME):
    """The coherent tone nearest each target, in order, that keeps the plan free of collisions.

    A tone may move at most REACH from its target; a target with no free
    bin within it refuses the plan.
    """
    chosen = []
    trial = Plan(outputs, (), harmonics, period)
    for target in targets:
        if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
            raise ToneError(f"target {target!r} is not a frequency above zero")
        centre = int(round(trial.cycles(target)))
        steps = int(math.ceil(reach / trial.resolution)) + 1
        placed = None
        for offset in sorted(range(-steps, steps + 1), key=lambda step: (abs(step), -step)):
            count = centre + offset
            if count <= 0 or abs(count * trial.resolution - target) > reach:
                continue
            candidate = Plan(outputs, (*chosen, count * trial.resolution), harmonics, period)
            try:
                check(candidate)
            except ToneError:
                continue
            placed = candidate.frequencies[-1]
            break
        if placed is None:
            raise ToneError(f"no coherent tone within {reach / 1e6:g} MHz of {target / 1e6:g} MHz keeps "
                            f"its bins free in {outputs} readings per path")
        chosen.append(placed)
    result = Plan(outputs, tuple(chosen), harmonics, period)
    check(result)
    return result


# ------------------------------------------------------------------------------
# DFT of each path
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Component:
    frequency: float        # Hz, the input tone
    what: str               # cs1, cs2 (alias on that path), image or interleaved
    level: float            # output amplitude over input amplitude and DC gain


def readings(record, plan):
    """The last plan.outputs readings (times, values) of each path, checked."""
    if not isinstance(record, dict):
        raise ToneError("the record is not a table of paths")
    chosen = {}
    for path in PATHS:
        if path not in record:
            raise ToneError(f"the record holds no reading of the {path} path")
        times, values = (np.asarray(column, dtype=float) for column in record[path])
        if times.shape != values.shape or times.ndim != 1:
            raise ToneError(f"the {path} path's times and values differ in length")
        if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
            raise ToneError(f"the {path} path holds a reading that is not a number")
        if len(values) < plan.outputs:
            raise ToneError(f"the record holds {len(values)} readings of the {path} path, "
                            f"its plan needs {plan.outputs}")
        times, values = times[-plan.outputs:], values[-plan.outputs:]
        spacing = np.diff(times)
        if np.any(np.abs(spacing - plan.period) > 0.01 * plan.period):
            raise ToneError(f"the {path} path's readings are not {plan.period * 1e9:g} ns apart")
        chosen[path] = (times, values)
    return chosen


def amplitudes(record, plan):
    """Complex amplitude of each planned tone on each path, phase referred to the path's readings."""
    cycles = check(plan)
    chosen = readings(record, plan)
    found = {}
    for path, (times, values) in chosen.items():
        spectrum = np.fft.fft(values)
        found[path] = {}
        for frequency, count in zip(plan.frequencies, cycles):
            index = count % plan.outputs
            found[path][frequency] = 2 * spectrum[index] / plan.outputs * np.exp(-2j * np.pi * frequency * times[0])
    return found


def levels(found, gains, amplitude):
    """Every output component of each tone, over the input amplitude and the DC gain of its path.

    found holds each path's complex amplitude of each tone; gains each
    path's DC gain. The interleaved alias and the image near 125 MHz are
    the half sum and half difference of the paths' amplitudes, over their
    mean DC gain.
    """
    if not amplitude > 0:
        raise ToneError("the input amplitude must be above zero")
    for path in PATHS:
        if path not in found or path not in gains:
            raise ToneError(f"no amplitude or DC gain of the {path} path")
        if not (math.isfinite(gains[path]) and gains[path] > 0):
            raise ToneError(f"the {path} path's DC gain {gains[path]!r} is not above zero")
    mean = (gains["cs1"] + gains["cs2"]) / 2
    result = []
    for frequency in found["cs1"]:
        first, second = found["cs1"][frequency], found["cs2"][frequency]
        result += [
            Component(frequency, "cs1", abs(first) / (amplitude * gains["cs1"])),
            Component(frequency, "cs2", abs(second) / (amplitude * gains["cs2"])),
            Component(frequency, "interleaved", abs(first + second) / 2 / (amplitude * mean)),
            Component(frequency, "image", abs(first - second) / 2 / (amplitude * mean)),
        ]
    return result


def decibels(level):
    return -math.inf if level == 0 else 20 * math.log10(level)
