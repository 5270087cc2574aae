# ------------------------------------------------------------------------------
# alias.py    alias rejection by phase-stepped short form and long record
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model.charge_flow import Piece, Stimulus, Tone
from ..model.closed_form import FRAME, PATHS, SAMPLE_TIME, expected_dc_gain
from . import tone_bench, tones

STOPBAND = (248e6, 250e6, 252e6)
GAIN_WINDOW = 3.0           # dB a path's DC gain may lie from the hand calculation
SEGMENTS = 8
SEGMENT_FRAMES = 2
LEVEL = 0.04                # V differential, each level of the step
AMPLITUDE = 0.025           # V differential peak of each tone; three stay inside 80 mV
PHASES = (0.3, 1.7, 4.1)    # rad, of the tones in segment 0
SETTLE = 4                  # frames of the long record left out at its start


class AliasError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Phase-stepped short form
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class ShortForm:
    """A step of two levels, then SEGMENTS segments in which tone m advances by m 2 pi / SEGMENTS."""
    start: float                            # s, slot 0 of frame 0
    frequencies: tuple = STOPBAND
    segments: int = SEGMENTS
    segment_frames: int = SEGMENT_FRAMES
    level: float = LEVEL
    amplitude: float = AMPLITUDE
    phases: tuple = PHASES

    def __post_init__(self):
        if isinstance(self.segments, bool) or not isinstance(self.segments, int) \
                or self.segments < 2 * len(self.frequencies) + 2:
            raise AliasError(f"{self.segments} segments cannot hold {len(self.frequencies)} tones and their "
                             f"conjugates in distinct bins of the segment DFT")
        if isinstance(self.segment_frames, bool) or not isinstance(self.segment_frames, int) \
                or self.segment_frames < 2:
            raise AliasError(f"a segment of {self.segment_frames} frames leaves no reading of the cs2 path "
                             f"that is free of the segment's start")
        if len(self.phases) != len(self.frequencies):
            raise AliasError("every tone needs a starting phase")

    @property
    def length(self):
        return self.segment_frames * FRAME

    def segment_start(self, index):
        """Start of segment INDEX; the two levels of the step are segments -2 and -1."""
        return self.start + (index + 2) * self.length

    def stimulus(self):
        pieces = [Piece(self.segment_start(-2), self.level), Piece(self.segment_start(-1), -self.level)]
        for index in range(self.segments):
            pieces.append(Piece(self.segment_start(index), 0.0, tuple(
                Tone(frequency, self.amplitude, phase + 2 * math.pi * (order + 1) * index / self.segments)
                for order, (frequency, phase) in enumerate(zip(self.frequencies, self.phases)))))
        return Stimulus(tuple(pieces))

    def reading_time(self, index, path):
        """Nominal reading of PATH in its last output whose windows lie inside segment INDEX."""
        return self.segment_start(index) + (self.segment_frames - 1) * FRAME + SAMPLE_TIME[path] \
            - (FRAME if path == "cs2" else 0.0)

    @property
    def stop(self):
        return max(self.reading_time(self.segments - 1, path) for path in PATHS) + 2 * tone_bench.READ_DELAY


def pick(readings, when, path):
    """The reading of PATH whose strobe fall lies within the slack of the nominal reading WHEN."""
    near = [reading for reading in readings if reading.path == path and abs(reading.time - when) <= tone_bench.SLACK]
    if not near:
        raise AliasError(f"no reading of the {path} path near {when * 1e9:.3f} ns")
    if len(near) > 1:
        raise AliasError(f"{len(near)} readings of the {path} path near {when * 1e9:.3f} ns")
    if not math.isfinite(near[0].value):
        raise AliasError(f"the {path} reading near {when * 1e9:.3f} ns is not a number")
    return near[0].value


def short_form(form, readings):
    """DC gain and complex amplitude of every tone on each path, from one record."""
    gains, found = {}, {}
    for path in PATHS:
        high = pick(readings, form.reading_time(-2, path), path)
        low = pick(readings, form.reading_time(-1, path), path)
        gains[path] = (high - low) / (2 * form.level)
        series = np.array([pick(readings, form.reading_time(index, path), path) for index in range(form.segments)])
        spectrum = np.fft.fft(series)
        offset = form.reading_time(0, path) - form.segment_start(0)
        found[path] = {}
        for order, (frequency, phase) in enumerate(zip(form.frequencies, form.phases), 1):
            rotation = np.exp(-1j * (2 * np.pi * frequency * offset + phase))
            found[path][frequency] = 2 * spectrum[order] / form.segments * rotation
    return gains, found


# ------------------------------------------------------------------------------
# Long record
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class LongRecord:
    start: float                            # s, slot 0 of frame 0
    plan: tones.Plan
    amplitude: float = AMPLITUDE
    settle: int = SETTLE

    def stimulus(self):
        return Stimulus((Piece(self.start, 0.0, tuple(Tone(frequency, self.amplitude)
                                                     for frequency in self.plan.frequencies)),))

    @property
    def stop(self):
        frames = self.settle + self.plan.outputs
        return self.start + frames * FRAME + SAMPLE_TIME["cs2"] + 2 * tone_bench.READ_DELAY


def long_record(record, readings):
    """Complex amplitude of every planned tone on each path, from the readings after the settling frames."""
    table = {}
    for path in PATHS:
        kept = [reading for reading in readings if reading.path == path and reading.frame >= record.settle]
        table[path] = ([reading.time for reading in kept], [reading.value for reading in kept])
    try:
        return tones.amplitudes(table, record.plan)
    except tones.ToneError as error:
        raise AliasError(str(error)) from None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def gain_errors(gains, expected):
    """dB of each path's DC gain from its hand calculation; a gain of the wrong sign is infinitely far."""
    errors = {}
    for path in PATHS:
        if path not in gains or path not in expected:
            raise AliasError(f"no DC gain or hand calculation of the {path} path")
        if not (math.isfinite(gains[path]) and math.isfinite(expected[path]) and expected[path] > 0):
            raise AliasError(f"the {path} path's DC gain {gains[path]!r} or its hand value {expected[path]!r} "
                             f"is not a number")
        ratio = gains[path] / expected[path]
        errors[path] = math.inf if ratio <= 0 else abs(20 * math.log10(ratio))
    return errors


def figures(gains, found, expected, amplitude):
    """rejection_db over the paths, the interleaved output and the image, with every component.

    A path whose DC gain lies more than GAIN_WINDOW from its hand value
    gives a rejection of 0 dB, so a dead path fails the row instead of
    stopping the bench.
    """
    errors = gain_errors(gains, expected)
    dead = [path for path in PATHS if errors[path] > GAIN_WINDOW]
    result = {"gains": gains, "expected": expected, "gain_errors_db": errors, "dead": dead, "components": []}
    if dead:
        result["rejection_db"] = 0.0
        return result
    try:
        components = tones.levels(found, gains, amplitude)
    except tones.ToneError as error:
        raise AliasError(str(error)) from None
    result["components"] = components
    result["rejection_db"] = -max(tones.decibels(component.level) for component in components)
    return result


def report_lines(result):
    lines = []
    for path in PATHS:
        lines.append(f"* {path} DC gain {result['gains'][path]:.6g}, hand value {result['expected'][path]:.6g}, "
                     f"{result['gain_errors_db'][path]:.3f} dB apart")
    for path in result["dead"]:
        lines.append(f"* {path} path lies more than {GAIN_WINDOW:g} dB from its hand value: rejection counts 0 dB")
    for component in result["components"]:
        lines.append(f"* {component.frequency / 1e6:10.6f} MHz {component.what:<12} "
                     f"{tones.decibels(component.level):8.2f} dB")
    lines.append(f"rejection_db = {result['rejection_db']:.3f}")
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Alias rejection of one phase-stepped record.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding the waves")
    parser.add_argument("--gm", type=float, required=True, help="differential Gm of the corner (S)")
    parser.add_argument("--cs1", type=float, required=True, help="F, with its switches")
    parser.add_argument("--cs2", type=float, required=True)
    parser.add_argument("--cov", type=float, required=True)
    parser.add_argument("--readout", type=float, required=True, help="F, readout node")
    parser.add_argument("--load", type=float, default=tone_bench.LOAD, help="F, C_L per side")
    args = parser.parse_args(argv)
    form = ShortForm(tone_bench.slot_zero())
    try:
        expected = expected_dc_gain(args.gm, args.cs1, args.cs2, args.cov, args.readout, args.load)
        readings = tone_bench.read(tone_bench.waves(Path(args.folder) / tone_bench.WAVES), form.start)
        gains, found = short_form(form, readings)
        result = figures(gains, found, expected, form.amplitude)
    except (AliasError, tone_bench.BenchError, ValueError) as error:
        print(f"ERROR {error}")
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
