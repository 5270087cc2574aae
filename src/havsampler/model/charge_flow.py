# ------------------------------------------------------------------------------
# charge_flow.py    time-domain charge flow of the capacitor schedule
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

from .closed_form import FRAME, SAMPLE_TIME, WINDOW, ModelError

# capacitors joined to the gm-stage output in each slot
INTEGRATING = (("cs1", "cov"), ("cs1",), ("cs2", "cov"), ("cs2",))

# slot of each share, and the sampling capacitor that meets Cov there
SHARES = {1: "cs2", 3: "cs1"}


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tone:
    frequency: float            # Hz
    amplitude: float            # V, differential peak
    phase: float = 0.0          # rad, of the cosine at the start of its piece


@dataclass(frozen=True)
class Piece:
    start: float                # s; a piece lasts until the next one starts
    level: float = 0.0          # V, differential
    tones: tuple = ()


@dataclass(frozen=True)
class Stimulus:
    """Differential input as pieces, each a level plus tones whose phases restart with it."""
    pieces: tuple = field(default_factory=tuple)

    def __post_init__(self):
        starts = [piece.start for piece in self.pieces]
        if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
            raise ModelError("stimulus pieces must start in rising order")
        for piece in self.pieces:
            values = [piece.start, piece.level] + [v for tone in piece.tones
                                                    for v in (tone.frequency, tone.amplitude, tone.phase)]
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"stimulus piece at {piece.start} holds a value that is not a number")
            if any(tone.frequency <= 0 for tone in piece.tones):
                raise ModelError(f"stimulus piece at {piece.start} holds a tone at or below 0 Hz")

    def _bounds(self):
        for index, piece in enumerate(self.pieces):
            stop = self.pieces[index + 1].start if index + 1 < len(self.pieces) else math.inf
            yield piece, stop

    def value(self, time):
        time = np.asarray(time, dtype=float)
        total = np.zeros_like(time)
        for piece, stop in self._bounds():
            inside = (time >= piece.start) & (time < stop)
            local = time[inside] - piece.start
            part = np.full(local.shape, piece.level)
            for tone in piece.tones:
                part += tone.amplitude * np.cos(2 * np.pi * tone.frequency * local + tone.phase)
            total[inside] = part
        return total

    def integral(self, begin, end):
        """Integral of the input from BEGIN to END (arrays of equal shape), in V s."""
        begin, end = np.broadcast_arrays(np.asarray(begin, dtype=float), np.asarray(end, dtype=float))
        total = np.zeros(begin.shape)
        for piece, stop in self._bounds():
            low = np.clip(begin, piece.start, stop)
            high = np.clip(end, piece.start, stop)
            total += piece.level * (high - low)
            for tone in piece.tones:
                omega = 2 * np.pi * tone.frequency
                total += tone.amplitude / omega * (np.sin(omega * (high - piece.start) + tone.phase)
                                                   - np.sin(omega * (low - piece.start) + tone.phase))
        return total


# ------------------------------------------------------------------------------
# Circuit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    gm: float = 0.588e-3        # S, differential; each side carries gm/2
    cs1: float = 1.2e-12        # F
    cs2: float = 1.2e-12        # F
    cov: float = 1.2e-12        # F
    cp: float = 0.0             # F, gm-stage output node
    rout: float = math.inf      # ohm per side to vcm, the output leak
    residue: float = 0.0        # part of its voltage that a reset leaves on a capacitor
    readout: float = 0.0        # F, readout node
    load: float = 0.0           # F, receiver C_L
    load_holds: bool = False    # the receiver keeps its last sample instead of starting at vcm
    window: float = WINDOW      # s
    steps: int = 64             # substeps of a slot with a leak

    def __post_init__(self):
        def number(name, low, zero):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise ModelError(f"{name} = {value!r} is not a number")
            if value < low or (value == low and not zero):
                raise ModelError(f"{name} = {value!r} is out of range")

        for name in ("gm", "cs1", "cs2", "cov", "window", "rout"):
            number(name, 0.0, False)
        for name in ("cp", "readout", "load", "residue"):
            number(name, 0.0, True)
        if not math.isfinite(self.gm) or not self.residue < 1:
            raise ModelError("gm must be finite and the reset residue below 1")
        if isinstance(self.steps, bool) or not isinstance(self.steps, int) or self.steps < 1:
            raise ModelError(f"steps = {self.steps!r} must be a whole number of at least 1")

    def capacitance(self, name):
        return getattr(self, name)


@dataclass(frozen=True)
class Output:
    time: float                 # s, the reading at the fall of strobe
    path: str                   # cs1 or cs2
    frame: int                  # frame of the share
    value: float                # V, differential
    valid: bool                 # False for the first share of Cs2, which holds no whole window


def _integrate(parameters, stimulus, begin, voltage, capacitance):
    """Voltage of a node of CAPACITANCE after one slot of the gm-stage current from BEGIN."""
    window = parameters.window
    if math.isinf(parameters.rout):
        charge = parameters.gm / 2 * stimulus.integral(begin, begin + window)
        return voltage + float(charge) / capacitance

    # piecewise constant current within each substep, exact decay through rout
    edges = begin + window * np.arange(parameters.steps + 1) / parameters.steps
    charges = parameters.gm / 2 * stimulus.integral(edges[:-1], edges[1:])
    step = window / parameters.steps
    decay = math.exp(-step / (parameters.rout * capacitance))
    for charge in charges:
        voltage = voltage * decay + charge / step * parameters.rout * (1 - decay)
    return voltage


def simulate(parameters, stimulus, frames, start=0.0):
    """Outputs of both paths over FRAMES frames, slot 0 of frame 0 starting at START from the reset state.

    One side is followed with vcm as zero; the differential output is twice
    its voltage. Every switch is ideal and charge is conserved. Cp joins
    each new set of integrating capacitors with the voltage it kept.
    """
    if isinstance(frames, bool) or not isinstance(frames, int) or frames < 1:
        raise ModelError(f"frames = {frames!r} must be a whole number of at least 1")
    window = parameters.window
    voltage = {"cs1": 0.0, "cs2": 0.0, "cov": 0.0, "cp": 0.0, "readout": 0.0, "load": 0.0}
    outputs = []
    for frame in range(frames):
        for slot, members in enumerate(INTEGRATING):
            begin = start + frame * 4 * window + slot * window

            # Cp meets the new set, then the slot's charge
            held = parameters.cp * voltage["cp"] + sum(parameters.capacitance(name) * voltage[name]
                                                       for name in members)
            total = parameters.cp + sum(parameters.capacitance(name) for name in members)
            level = _integrate(parameters, stimulus, begin, held / total, total)
            for name in (*members, "cp"):
                voltage[name] = level

            # share in the high half, then reset in the low half
            if slot in SHARES:
                path = SHARES[slot]
                sharing = (path, "cov", "readout", "load")
                charge = sum(parameters.capacitance(name) * voltage[name] for name in sharing)
                shared = charge / sum(parameters.capacitance(name) for name in sharing)
                offset = SAMPLE_TIME[path] - (FRAME if path == "cs2" else 0.0)
                outputs.append(Output(time=start + frame * FRAME + offset, path=path, frame=frame,
                                      value=2 * shared, valid=not (path == "cs2" and frame == 0)))
                for name in (path, "cov", "readout"):
                    voltage[name] = parameters.residue * shared
                voltage["load"] = shared if parameters.load_holds else 0.0
    return outputs


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

def fit(times, values, frequency):
    """Complex amplitude a and offset c of values = Re(a exp(j 2 pi f t)) + c, by least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 4:
        raise ModelError("a fit needs at least four readings with their times")
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.cos(phase), -np.sin(phase), np.ones_like(times)])
    if np.linalg.matrix_rank(basis) < 3:
        raise ModelError(f"{frequency / 1e6:g} MHz falls on DC or half the reading rate of these times")
    (real, imaginary, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(real, imaginary), float(offset)


def dc_gain(parameters, frames=8, level=0.01):
    """Differential DC gain of each path, from the last output of a held level."""
    outputs = simulate(parameters, Stimulus((Piece(0.0, level),)), frames)
    return {path: [out.value for out in outputs if out.path == path][-1] / level for path in ("cs1", "cs2")}


def tone_response(parameters, frequency, frames=64, settle=16, amplitude=0.01):
    """Complex response of each path to one tone over its own DC gain, phase at the path's reading."""
    if frames <= settle + 4:
        raise ModelError(f"{frames} frames leave too few readings after {settle} frames of settling")
    outputs = simulate(parameters, Stimulus((Piece(0.0, 0.0, (Tone(frequency, amplitude),)),)), frames)
    gains = dc_gain(parameters, frames=max(settle, 8))
    found = {}
    for path in ("cs1", "cs2"):
        kept = [out for out in outputs if out.path == path and out.frame >= settle]
        amplitude_out, _ = fit([out.time for out in kept], [out.value for out in kept], frequency)
        found[path] = amplitude_out / (amplitude * gains[path])
    return found
