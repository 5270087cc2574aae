# ------------------------------------------------------------------------------
# gm_stage_bench.py    gm-stage benches by ngspice and their figures
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import devices, pdk, spice
from ..blocks import gm_stage as schematic
from ..primitives import ParameterError
from ..sizing import gm_stage as sizing
from ..sizing import gmid, noise

BENCHES = Path(__file__).resolve().parents[3] / "benches"
COMMAND = "python -m havsampler.measure.gm_stage_bench"
RECORD = "build/sizing/record.json"
FOLDER = "build/gm_stage/runs"
FIGURES = "build/figures/gm_stage.json"
EXTRACTED_FIGURES = "build/figures/gm_stage_extracted.json"
DEVICE_FOLDER = "build/devices"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str           # as the sizing record names it
    mos: str
    temp: float
    cap: str


CORNERS = tuple(Corner(name, mos, temp, gmid.CAPACITORS[name]) for name, (mos, temp) in gmid.CORNERS.items())

VDD = 1.2
VCM = 0.6
IBIAS = 10e-6
AMPLITUDE = 0.08            # V, peak differential
SEED = 1

# held outputs
HOLD_STEP = 0.01            # V, differential step for the output resistance
SPAN = 0.12                 # V, transfer sweep, +/- differential
STEP = 0.001
NOISE_FREQUENCY = 200e6     # as the sizing check, above the flicker corners

# windows and tone
WINDOW = 2e-9               # s, 500 MHz
RESET = 40e-12              # s, ideal reset at the end of every window
EDGE = 10e-12
CYCLES = 2                  # tone cycles over the record
SAMPLES = 101               # windows in the record, coprime with CYCLES
SETTLE = 20                 # windows before the record
TIME_STEP = 20e-12
HARMONIC = 3

# CMFB loop, broken where the CMFB diode drives the gates of M7a and M7b
PROBE = schematic.Probe("vcmfb", ("M7a", "M7b"))
POINTS = 20                 # per decade
LOW = 1e3
HIGH = 1e10

# common-mode step of vcm with the inputs at their common mode
CM_STEP = 0.01              # V
STEP_DELAY = 20e-9          # s, operating point held before the step
STEP_RECORD = 200e-9        # s, after the step
BAND = 0.01                 # settling band, fraction of the final change
TAIL = 0.1                  # part of the record after the step that must lie in the band

# largest gap between the sizing record and the benches, as a fraction of the record
AGREEMENT = {"gm": 0.10, "current": 0.10, "hd3": 0.20}

# the output common mode must follow the step of vcm, and the DC bench at both levels must agree
TRACKING = 0.05             # fraction of CM_STEP
STEP_AGREEMENT = 0.02       # fraction of CM_STEP


class MeasureError(RuntimeError):
    pass


def tone_frequency(cycles=CYCLES, samples=SAMPLES, window=WINDOW):
    return cycles / (samples * window)


def integration_time(window=WINDOW, reset=RESET, edge=EDGE):
    """Time each window integrates: from the switch opening mid-fall to the sample at the start of the rise."""
    return window - reset - edge - edge / 2


# ------------------------------------------------------------------------------
# Output reading
# ------------------------------------------------------------------------------

def parse(text, names):
    """Values printed by ngspice as 'name = value', each exactly once and finite."""
    return spice.parse(text, names, error=MeasureError, trailing=True)


def columns(path, names):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: ngspice wrote no data")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    absent = [name for name in names if name not in header]
    if absent:
        raise MeasureError(f"{path}: no column {', '.join(absent)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(spice.NUMBER, word) for word in words):
            raise MeasureError(f"{path}: line {number} does not hold {len(header)} numbers")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in names}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _series(values, label, length=3):
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < length:
        raise MeasureError(f"{label} needs at least {length} values")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{label} holds a value that is not finite")
    return values


def transconductance(vid, iout):
    """Slope of the differential output current at zero input; a sign error means exchanged ports."""
    vid, iout = _series(vid, "the input sweep"), _series(iout, "the output current")
    try:
        gm = gmid.slope(vid, iout)
    except gmid.TableError as error:
        raise MeasureError(str(error)) from None
    if not gm > 0:
        raise MeasureError(f"Gm {gm * 1e3:.4g} mS is not positive: inputs or outputs are exchanged")
    return gm


def curve_hd3(vid, iout, amplitude=AMPLITUDE):
    try:
        return gmid.hd3(_series(vid, "the input sweep", 4), _series(iout, "the output current", 4), amplitude)
    except gmid.TableError as error:
        raise MeasureError(str(error)) from None


def sample(times, values, instants, tolerance=1e-15):
    """VALUES at each instant, each instant a time point of the run (the reset edges are breakpoints)."""
    times, values = _series(times, "the time axis", 2), _series(values, "the waveform", 2)
    if len(times) != len(values):
        raise MeasureError("the waveform and its time axis differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the time axis does not rise")
    instants = np.asarray(instants, float)
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise MeasureError(f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside the run "
                           f"({times[0]:.4g} to {times[-1]:.4g} s)")
    after = np.clip(np.searchsorted(times, instants), 1, len(times) - 1)
    nearest = np.minimum(np.abs(times[after] - instants), np.abs(times[after - 1] - instants))
    if nearest.max() > tolerance:
        raise MeasureError(f"a sample instant lies {nearest.max():.3g} s from every time point of the run")
    return np.interp(instants, times, values)


def tone_hd3(samples, cycles=CYCLES, harmonic=HARMONIC):
    """Harmonic over fundamental of a coherent record of CYCLES tone cycles."""
    samples = _series(samples, "the sampled record", 8)
    count = len(samples)
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
        raise MeasureError(f"{cycles} tone cycles: a coherent record needs a whole number of at least one")
    if math.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles over {count} samples are not coprime, so the record repeats itself")
    if 2 * harmonic * cycles >= count:
        raise MeasureError(f"harmonic {harmonic} of {cycles} cycles folds over in {count} samples")
    spectrum = np.abs(np.fft.rfft(samples))
    if not spectrum[cycles] > 0:
        raise MeasureError("the sampled record holds no fundamental")
    return float(spectrum[harmonic * cycles] / spectrum[cycles])


def boxcar(frequency, duration):
    """Magnitude of the windowed integration's transfer, normalised to DC."""
    return abs(float(np.sinc(frequency * duration)))


def loop_gain(returned, forward, current):
    """Loop gain from the voltage run (returned and forward sides) and the current run (source current).

    With the series source from the forward side to the return side, the voltage run gives
    Tv = -v(return)/v(forward), the current run Ti = i/(1 - i), and T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    returned, forward, current = (np.asarray(value, complex) for value in (returned, forward, current))
    if not (len(returned) == len(forward) == len(current)):
        raise MeasureError("the voltage and current runs differ in length")
    if np.any(forward == 0) or np.any(current == 1):
        raise MeasureError("the injection left a side without signal")
    voltage_gain = -returned / forward
    current_gain = current / (1 - current)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """(phase margin in degrees, crossing in Hz, low-frequency gain in dB).

    Where |T| falls through unity more than once, the least margin counts.
    """
    frequency = _series(frequency, "the frequency axis").astype(float)
    gain = np.asarray(gain, complex)
    if gain.shape != frequency.shape:
        raise MeasureError("the loop gain and its frequency axis differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis must be positive and rising")
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity already")
    if not gain[0].real > 0:
        raise MeasureError(f"the loop gain at {frequency[0]:.3g} Hz has phase "
                           f"{math.degrees(np.angle(gain[0])):.1f} deg, so the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(crossings):
        raise MeasureError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    margins = []
    for index in crossings:
        span = slice(index, index + 2)
        where = np.interp(0.0, -np.log(magnitude[span]), np.log(frequency[span]))
        margins.append((180.0 + float(np.interp(where, np.log(frequency[span]), phase[span])), float(np.exp(where))))
    margin, crossing = min(margins)
    return margin, crossing, float(20 * math.log10(magnitude[0]))


@dataclass(frozen=True)
class Step:
    change: float           # final less the value at the step, in the waveform's unit
    overshoot: float        # fraction of the change, 0 when the response never passes its final value
    settling: float         # s after the step to the last exit from the band


def step_response(times, values, start, band=BAND, tail=TAIL):
    """Overshoot and settling of a step at START; the last point is taken as the final value."""
    times, values = _series(times, "the time axis"), _series(values, "the waveform")
    if len(times) != len(values):
        raise MeasureError("the waveform and its time axis differ in length")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("the time axis does not rise")
    if not times[0] < start < times[-1]:
        raise MeasureError(f"the step at {start:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    before = times <= start
    initial, final = float(values[before][-1]), float(values[-1])
    change = final - initial
    if change == 0 or abs(change) <= 1e-9 * max(abs(initial), abs(final)):
        raise MeasureError(f"the waveform ends where it stood at the step ({initial:.6g}), so there is no step")
    tolerance = band * abs(change)

    # flat before the step, inside the band at the end
    drift = float(np.max(np.abs(values[before] - initial)))
    if drift > tolerance:
        raise MeasureError(f"the waveform moved {100 * drift / abs(change):.2f} % of the change before the step, "
                           f"so the operating point had not settled")
    late = times >= times[-1] - tail * (times[-1] - start)
    spread = float(np.max(np.abs(values[late] - final)))
    if spread > tolerance:
        raise MeasureError(f"not settled: the last {100 * tail:.0f} % of the record strays "
                           f"{100 * spread / abs(change):.2f} % of the change from its final value, outside the "
                           f"{100 * band:g} % band")

    after = ~before
    beyond = float(np.max(np.sign(change) * (values[after] - final)))
    overshoot = max(beyond, 0.0) / abs(change)

    # last exit from the band, interpolated onto the edge it crossed
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    last = int(outside[-1])
    edge = final + math.copysign(tolerance, values[last] - final)
    fraction = (values[last] - edge) / (values[last] - values[last + 1])
    settled = times[last] + fraction * (times[last + 1] - times[last])
    return Step(change, overshoot, float(max(settled - start, 0.0)))


def worst(values, lowest=True):
    """(key, value) of the least (or greatest) value; refuses an empty or non-finite set."""
    try:
        return sizing.worst(values, lowest)
    except sizing.SizingError as error:
        raise MeasureError(str(error)) from None


def gap(predicted, simulated):
    """Simulated less predicted, as a fraction of predicted."""
    for label, value in (("predicted", predicted), ("simulated", simulated)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MeasureError(f"{label} value {value} is not a number")
    if not predicted > 0:
        raise MeasureError(f"predicted value {predicted} must be above zero")
    return (simulated - predicted) / predicted


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

FAILED = re.compile(r"^\s*(error|fatal)|could not find|is not available|no such vector|singular matrix|"
                    r"timestep too small", re.IGNORECASE | re.MULTILINE)


def render(bench, **fields):
    return spice.render(BENCHES / bench, error=MeasureError, **fields)


def failure(output, returncode):
    """Why an ngspice run failed, or None; ngspice goes on past many errors with exit 0."""
    found = FAILED.search(output)
    if found:
        return found.group(0).strip()
    if returncode != 0:
        return f"exit {returncode}"
    return None


def run(deck, folder, netlist=None, kit=pdk.KIT):
    """Run the deck with its netlist beside it in an emptied FOLDER; return (output, seconds)."""
    files = [netlist] if netlist is not None else []
    output, code, seconds = spice.run(deck, folder, kit, files=files, error=MeasureError, clean=True)
    reason = failure(output, code)
    if reason:
        raise MeasureError(f"ngspice failed in {folder} ({reason}):\n{output[-1500:]}")
    return output, seconds


@dataclass(frozen=True)
class Load:
    """Cs per side as the filter array draws it, and the record's drawn capacitances of each corner."""
    units: int
    side: float         # um
    drawn: dict = field(default=None, compare=False)

    def lines(self):
        return "\n".join(f"Xc{output[-1]}{index} {output} vss cap_cmim w={self.side:g}u l={self.side:g}u"
                         for output in ("voutp", "voutn") for index in range(1, self.units + 1))

    def capacitance(self, corner):
        return self.units * noise.unit_capacitance(self.side, corner.cap.removeprefix("cap_"))

    def budget(self, corner, gm, factor):
        """The noise budget with the drawn capacitances and share gain that the record gives the corner."""
        if not self.drawn or corner.name not in self.drawn:
            raise MeasureError(f"{corner.name}: the sizing record holds no drawn capacitances; run make sizing")
        row = self.drawn[corner.name]
        try:
            return noise.budget(gm, factor, row["capacitance_ff"] * 1e-15, corner.temp, AMPLITUDE,
                                row["readout_ff"] * 1e-15, row["load_ff"] * 1e-15, row["share_gain"])
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{corner.name}: the record's drawn capacitances give no {error}") from None


def conditions(record):
    """Input common mode and Cs from the sizing record."""
    try:
        input_cm = record["targets"]["input_cm"]
        units, side = record["capacitor"]["units"], record["capacitor"]["unit_side_um"]
    except (KeyError, TypeError):
        raise MeasureError("the sizing record gives no input common mode or no capacitor") from None
    if isinstance(input_cm, bool) or not isinstance(input_cm, (int, float)) or not 0 < input_cm < VDD:
        raise MeasureError(f"input common mode {input_cm!r} lies outside the supply")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise MeasureError(f"{units!r} capacitor units: a whole number of at least one is needed")
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not side > 0:
        raise MeasureError(f"unit side {side!r} must be above zero")
    drawn = record["capacitor"].get("drawn")
    if drawn is not None and not isinstance(drawn, dict):
        raise MeasureError("the sizing record's drawn capacitances are not a table of corners")
    return float(input_cm), Load(units, float(side), drawn)


def _fields(corner, netlist, input_cm, vcm=VCM):
    return {"corner": corner.name, "mos": corner.mos, "cap": corner.cap, "temp": f"{corner.temp:g}",
            "netlist": Path(netlist).name, "vdd": f"{VDD:g}", "vcm": f"{vcm:g}", "ibias": f"{IBIAS:g}",
            "input_cm": f"{input_cm:g}", "seed": str(SEED)}


def dc_deck(corner, netlist, input_cm, vcm=VCM):
    return render("gm_stage_dc.cir", **_fields(corner, netlist, input_cm, vcm), cell=schematic.NAME,
                  noise_frequency=f"{NOISE_FREQUENCY:g}", hold_step=f"{HOLD_STEP:g}", span=f"{SPAN:g}",
                  step=f"{STEP:g}")


def sample_delay():
    """Start of each reset edge within its window."""
    return WINDOW - RESET - 2 * EDGE


def hd3_deck(corner, netlist, input_cm, load, settle=SETTLE):
    start, stop = (settle - 1) * WINDOW, (settle + SAMPLES) * WINDOW
    return render("gm_stage_hd3.cir", **_fields(corner, netlist, input_cm), cell=schematic.NAME,
                  amplitude=f"{AMPLITUDE:g}", frequency=repr(tone_frequency()), load=load.lines(),
                  delay=repr(sample_delay()), edge=repr(EDGE), reset=repr(RESET), window=repr(WINDOW),
                  threshold=f"{VDD / 2:g}", time_step=repr(TIME_STEP), start=repr(start), stop=repr(stop))


def loop_deck(corner, netlist, input_cm, load):
    return render("gm_stage_loop.cir", **_fields(corner, netlist, input_cm), cell=f"{schematic.NAME}_probe",
                  net=PROBE.net, load=load.lines(), points=str(POINTS), low=f"{LOW:g}", high=f"{HIGH:g}")


def step_deck(corner, netlist, input_cm, load):
    return render("gm_stage_step.cir", **_fields(corner, netlist, input_cm), cell=schematic.NAME, load=load.lines(),
                  stepped=f"{VCM + CM_STEP:.6g}", delay=f"{STEP_DELAY:.6g}", risen=f"{STEP_DELAY + EDGE:.6g}",
                  time_step=f"{TIME_STEP:.6g}", stop=f"{STEP_DELAY + STEP_RECORD:.6g}")


def dc_bench(corner, netlist, folder, input_cm, load):
    """Free-output common mode and supply; held-output Gm, transfer HD3, output resistance and noise."""
    output, seconds = run(dc_deck(corner, netlist, input_cm), folder, netlist)
    values = parse(output, ["free_cm", "free_supply", "held_supply", "held_noise", "held_rout"])
    data = columns(Path(folder) / "transfer.txt", ["v-sweep", "iout"])
    gm = transconductance(data["v-sweep"], data["iout"])
    if not values["held_rout"] > 0:
        raise MeasureError(f"{corner.name}: output resistance {values['held_rout']:.4g} ohm is not positive")
    factor = values["held_noise"] ** 2 / (8 * gmid.BOLTZMANN * (corner.temp + gmid.KELVIN) * gm)
    budget = load.budget(corner, gm, factor)
    return {
        "gm_ms": gm * 1e3,
        "hd3_curve_pct": 100 * curve_hd3(data["v-sweep"], data["iout"]),
        "supply_ua": values["free_supply"] * 1e6,
        "held_supply_ua": values["held_supply"] * 1e6,
        "cm_error_mv": (values["free_cm"] - VCM) * 1e3,
        "rout_kohm": values["held_rout"] / 1e3,
        "rout_diff_kohm": 2 * values["held_rout"] / 1e3,
        "noise_factor": factor,
        "snr_db": budget.snr_db,
        "snr_receiver_db": budget.snr_receiver_db,
        "noise": budget.record(),
    }, seconds


def hd3_bench(corner, netlist, folder, input_cm, load, settle=SETTLE):
    """HD3 of the sampled differential output, each window integrated on Cs from vcm."""
    if isinstance(settle, bool) or not isinstance(settle, int) or settle < 1:
        raise MeasureError(f"{settle} settling windows: a whole number of at least one is needed")
    frequency = tone_frequency()
    output, seconds = run(hd3_deck(corner, netlist, input_cm, load, settle), folder, netlist)
    supply = parse(output, ["supply"])["supply"]
    data = columns(Path(folder) / "outputs.txt", ["time", "v(voutp)", "v(voutn)"])
    instants = np.arange(settle, settle + SAMPLES) * WINDOW + sample_delay()
    positive = sample(data["time"], data["v(voutp)"], instants)
    negative = sample(data["time"], data["v(voutn)"], instants)
    raw = tone_hd3(positive - negative)
    duration = integration_time()
    corrected = raw * boxcar(frequency, duration) / boxcar(HARMONIC * frequency, duration)
    spectrum = np.abs(np.fft.rfft(positive - negative)) * 2 / SAMPLES
    return {
        "hd3_pct": 100 * corrected,
        "hd3_raw_pct": 100 * raw,
        "frequency_mhz": frequency / 1e6,
        "fundamental_mv": spectrum[CYCLES] * 1e3,
        "cm_sampled_mv": float(np.max(np.abs((positive + negative) / 2 - VCM))) * 1e3,
        "supply_ua": -supply * 1e6,
    }, seconds


def loop_bench(corner, netlist, folder, input_cm, load):
    """CMFB loop gain on Cs per side, broken at vcmfb."""
    _, seconds = run(loop_deck(corner, netlist, input_cm, load), folder, netlist)
    voltage = columns(Path(folder) / "voltage.txt", ["frequency", "return_re", "return_im", "forward_re",
                                                     "forward_im"])
    current = columns(Path(folder) / "current.txt", ["frequency", "current_re", "current_im"])
    if not np.array_equal(voltage["frequency"], current["frequency"]):
        raise MeasureError(f"{corner.name}: the voltage and current runs swept different frequencies")
    gain = loop_gain(voltage["return_re"] + 1j * voltage["return_im"],
                     voltage["forward_re"] + 1j * voltage["forward_im"],
                     current["current_re"] + 1j * current["current_im"])
    margin, crossing, low = phase_margin(voltage["frequency"], gain)
    return {"pm_deg": margin, "crossing_mhz": crossing / 1e6, "dc_gain_db": low}, seconds


def step_bench(corner, netlist, folder, input_cm, load):
    """Output common mode after a step of vcm, and the DC bench's free common mode at both levels of vcm."""
    folder = Path(folder)
    _, seconds = run(step_deck(corner, netlist, input_cm, load), folder / "transient", netlist)
    data = columns(folder / "transient" / "common.txt", ["time", "cm"])
    try:
        step = step_response(data["time"], data["cm"], STEP_DELAY)
    except MeasureError as error:
        raise MeasureError(f"{corner.name}: common-mode step: {error}") from None
    levels = {}
    for label, vcm in (("low", VCM), ("high", VCM + CM_STEP)):
        output, spent = run(dc_deck(corner, netlist, input_cm, vcm), folder / f"dc_{label}", netlist)
        levels[label] = parse(output, ["free_cm"])["free_cm"]
        seconds += spent
    return {
        "overshoot_pct": 100 * step.overshoot,
        "settling_ns": step.settling * 1e9,
        "change_mv": step.change * 1e3,
        "dc_change_mv": (levels["high"] - levels["low"]) * 1e3,
        "step_mv": CM_STEP * 1e3,
    }, seconds


BENCH_RUNS = {"dc": dc_bench, "hd3": hd3_bench, "loop": loop_bench, "step": step_bench}


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass
class Device:
    number: int             # line in the extracted file
    words: list             # name, d, g, s, b, model, parameters

    @property
    def name(self):
        return self.words[0]

    @property
    def nets(self):
        return tuple(self.words[1:5])

    @property
    def model(self):
        return self.words[5]

    def parameter(self, key):
        for word in self.words[6:]:
            name, _, value = word.partition("=")
            if name.lower() == key:
                return value
        return None


@dataclass
class Extracted:
    path: Path
    ports: list
    body: list              # joined lines of the subcircuit between its header and .ends
    devices: list
    nets: set


def _garbled(path, number, line, reason):
    return MeasureError(f"{path}:{number}: {reason}: {line.strip()!r}")


def _element(path, number, line, words, devices, nets):
    kind = words[0][0].upper()
    if kind == "X":
        settings = [index for index, word in enumerate(words) if "=" in word]
        first = settings[0] if settings else len(words)
        if any("=" not in word for word in words[first:]) or any(word.startswith("=") for word in words[first:]):
            raise _garbled(path, number, line, "parameters must each read key=value")
        if first < 3:
            raise _garbled(path, number, line, "a device needs nets and a model")
        model, terminals = words[first - 1], words[1:first - 1]
        if model not in schematic.MODELS:
            raise _garbled(path, number, line, f"model {model} is not one of {', '.join(schematic.MODELS)}")
        if len(terminals) != len(schematic.TERMINALS):
            raise _garbled(path, number, line, f"a {model} has 4 terminals, not {len(terminals)}")
        device = Device(number, [words[0], *terminals, model, *words[first:]])
        for key in ("w", "l"):
            text = device.parameter(key)
            if text is None:
                raise _garbled(path, number, line, f"no {key}=")
            spice.value(text, MeasureError, what=f"{key} of {device.name} at line {number}")
        for key in ("m", "ng", "nf"):
            text = device.parameter(key)
            if text is not None and spice.value(text, MeasureError, what=f"{key} of {device.name}") != 1:
                raise _garbled(path, number, line, f"{key}={text}: one kit device a finger is expected")
        devices.append(device)
        nets.update(terminals)
    elif kind in "CR":
        if len(words) != 4:
            raise _garbled(path, number, line, "a capacitor or resistor reads name, two nets and a value")
        spice.value(words[3], MeasureError, what=f"value of {words[0]} at line {number}")
        nets.update(words[1:3])
    else:
        raise _garbled(path, number, line, "an element other than a kit device, capacitor or resistor")


def read_extracted(path, name=schematic.NAME):
    """The flat subcircuit NAME of an extracted netlist, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"extracted netlist {path} is missing")
    ports, body, devices, nets, others = None, [], [], set(), []
    current = None
    for number, line in spice.lines(path.read_text(), MeasureError, str(path)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise _garbled(path, number, line, "a subcircuit header out of place")
            current = words[1]
            if current != name:
                others.append(current)
                continue
            if ports is not None:
                raise _garbled(path, number, line, f"{name} defined a second time")
            if any("=" in word or word.lower() == "params:" for word in words[2:]):
                raise _garbled(path, number, line, "subcircuit parameters")
            ports = words[2:]
        elif keyword == ".ends":
            if current is None or len(words) > 2 or (len(words) == 2 and words[1] != current):
                raise _garbled(path, number, line, "an .ends out of place")
            current = None
        elif current is None:
            if keyword != ".end":
                raise _garbled(path, number, line, "a line outside every subcircuit")
        elif current != name:
            continue
        elif keyword.startswith("."):
            raise _garbled(path, number, line, "a control line inside the subcircuit")
        else:
            _element(path, number, line, words, devices, nets)
            body.append((number, words))
    if ports is None:
        held = f"; it holds {', '.join(others)}" if others else ""
        raise MeasureError(f"{path}: no subcircuit {name}{held}")
    if current is not None:
        raise MeasureError(f"{path}: subcircuit {current} is not closed by .ends")
    if others:
        raise MeasureError(f"{path}: a flat extraction holds {name} alone, this one also {', '.join(others)}")

    if len(set(ports)) != len(ports):
        raise MeasureError(f"{path}: {name} names a port twice ({' '.join(ports)})")
    missing = [port for port in schematic.PORTS if port not in ports]
    extra = [port for port in ports if port not in schematic.PORTS]
    if missing or extra:
        raise MeasureError(f"{path}: the ports of {name} differ from the schematic's"
                           + (f"; missing {', '.join(missing)}" if missing else "")
                           + (f"; extra {', '.join(extra)}" if extra else ""))
    if not devices:
        raise MeasureError(f"{path}: {name} holds no kit device")
    return Extracted(path, ports, body, devices, nets | set(ports))


def signature(model, nets):
    """What identifies a finger in an extracted netlist: drain and source may be exchanged."""
    drain, gate, source, bulk = nets
    return model, frozenset((drain, source)), gate, bulk


def probe_devices(record, probe=PROBE):
    """The record's probe devices, each with a signature no other record device has."""
    try:
        found = schematic.sized(record)
    except schematic.SchematicError as error:
        raise MeasureError(str(error)) from None
    chosen = {}
    for name in probe.devices:
        if name not in found:
            raise MeasureError(f"probe: {name} is not a device of the record")
        device = found[name]
        if device.nets[1] != probe.net:
            raise MeasureError(f"probe: {name} has its gate on {device.nets[1]}, not on {probe.net}")
        key = signature(device.model, device.nets)
        alike = [other for other in found if other != name and signature(found[other].model, found[other].nets) == key]
        if alike:
            raise MeasureError(f"probe: {name} and {', '.join(alike)} have the same model and nets, so the "
                               f"extracted fingers cannot be told apart")
        chosen[name] = device
    return chosen


def probe_fingers(extracted, record, probe=PROBE):
    """Extracted fingers of each probe device; their count must be the record's fingers."""
    chosen = probe_devices(record, probe)
    if probe.split in extracted.nets:
        raise MeasureError(f"{extracted.path}: the net {probe.split} exists already, so the probe cannot split "
                           f"{probe.net}")
    moved = {}
    for name, device in chosen.items():
        absent = [net for net in device.nets if net not in extracted.nets]
        if absent:
            raise MeasureError(f"{name}: net {', '.join(absent)} is not in the extracted {schematic.NAME} "
                               f"({extracted.path})")
        key = signature(device.model, device.nets)
        fingers = [finger for finger in extracted.devices if signature(finger.model, finger.nets) == key]
        for finger in fingers:
            width = spice.value(finger.parameter("w"), MeasureError, what="w")
            length = spice.value(finger.parameter("l"), MeasureError, what="l")
            if not (math.isclose(width, device.finger * 1e-6, rel_tol=1e-6)
                    and math.isclose(length, device.length * 1e-6, rel_tol=1e-6)):
                raise MeasureError(f"{name}: extracted finger {finger.name} (line {finger.number}) is "
                                   f"w={finger.parameter('w')} l={finger.parameter('l')}, the record gives "
                                   f"{device.finger:g}/{device.length:g} um")
        if len(fingers) != device.fingers:
            raise MeasureError(f"{name}: {len(fingers)} extracted devices match it ({device.model}, "
                               f"{device.nets[0]}/{device.nets[2]}, gate {device.nets[1]}, bulk {device.nets[3]}), "
                               f"the record gives {device.fingers} fingers")
        moved[name] = fingers
    return moved


def _subckt(name, ports, body, moved=(), split=None):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for number, words in body:
        if number in moved:
            words = [words[0], words[1], split, *words[3:]]
        lines.append(" ".join(words))
    return lines + [f".ends {name}"]


def _wrapper(name, ports, inner, inner_ports):
    return [f".subckt {name} {' '.join(ports)}", f"Xextracted {' '.join(inner_ports)} {inner}", f".ends {name}"]


def extracted_netlists(path, record, folder, probe=PROBE):
    """gm_stage.spice and gm_stage_probe.spice in FOLDER from an extracted netlist.

    Returns (plain, probed, moved fingers by probe device).
    """
    extracted = read_extracted(path)
    moved = probe_fingers(extracted, record, probe)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def header(name):
        return f"* {name}: written by {COMMAND} from the extracted netlist {path}; do not edit"

    ports, name = list(schematic.PORTS), schematic.NAME

    inner = f"{name}_extracted"
    if extracted.ports == ports:
        lines = _subckt(name, ports, extracted.body)
    else:
        lines = (_subckt(inner, extracted.ports, extracted.body) + [""]
                 + _wrapper(name, ports, inner, extracted.ports))
    plain = folder / f"{name}.spice"
    plain.write_text("\n".join([header(name), ""] + lines) + "\n")

    probe_name, probe_inner, extra = f"{name}_probe", f"{name}_probe_extracted", [probe.net, probe.split]
    numbers = {finger.number for fingers in moved.values() for finger in fingers}
    lines = (_subckt(probe_inner, extracted.ports + extra, extracted.body, numbers, probe.split) + [""]
             + _wrapper(probe_name, ports + extra, probe_inner, extracted.ports + extra))
    probed = folder / f"{probe_name}.spice"
    probed.write_text("\n".join([header(probe_name), ""] + lines) + "\n")
    return plain, probed, {device: len(fingers) for device, fingers in moved.items()}


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def measure(record_path=RECORD, folder=FOLDER, corners=CORNERS, benches=tuple(BENCH_RUNS),
            device_folder=DEVICE_FOLDER, settle=SETTLE, extracted=None):
    started = time.monotonic()
    folder = Path(folder)
    record = schematic.load(record_path)
    input_cm, load = conditions(record)
    figures = {"record": str(record_path), "input_cm_v": input_cm, "units": load.units, "unit_side_um": load.side,
               "settle_windows": settle, "corners": {}}
    if extracted is None:
        plain = schematic.write(record_path, folder / f"{schematic.NAME}.spice", device_folder)
        probed = schematic.write(record_path, folder / f"{schematic.NAME}_probe.spice", device_folder, PROBE)
    else:
        plain, probed, moved = extracted_netlists(extracted, record, folder)
        figures["extracted"] = {"netlist": str(extracted), "probe_fingers": moved}
    for corner in corners:
        row, seconds = {}, {}
        for bench in benches:
            netlist = probed if bench == "loop" else plain
            options = {"settle": settle} if bench == "hd3" else {}
            row[bench], seconds[bench] = BENCH_RUNS[bench](corner, netlist, folder / f"{bench}_{corner.name}",
                                                           input_cm, load, **options)
        row["seconds"] = {**seconds, "total": sum(seconds.values())}
        figures["corners"][corner.name] = row
    figures["seconds"] = time.monotonic() - started
    return figures, record


def compare(record, figures):
    """Record against bench for Gm, supply current and HD3 at every corner the benches ran."""
    try:
        nominal = record["summary"]["nominal_current_ua"]
        corners = {name: record["corners"][name] for name in figures["corners"]}
    except (KeyError, TypeError) as error:
        raise MeasureError(f"the sizing record has no figures for {error}") from None
    rows = {}
    for name, row in figures["corners"].items():
        try:
            predicted, stage = corners[name]["predicted"], corners[name]["simulated"]
            pairs = {"gm": (predicted["gm_ms"], row["dc"]["gm_ms"], stage["gm_ms"]),
                     "current": (nominal, row["dc"]["supply_ua"], stage["supply_ua"]),
                     "hd3": (predicted["hd3_pct"], row["hd3"]["hd3_pct"], stage["hd3_pct"])}
        except (KeyError, TypeError) as error:
            raise MeasureError(f"{name}: no figure {error} in the record or the benches") from None
        rows[name] = {figure: {"record": expected, "stage_check": check, "bench": value,
                               "gap": gap(expected, value)}
                      for figure, (expected, value, check) in pairs.items()}
    return rows


def step_misses(figures, tracking=TRACKING, agreement=STEP_AGREEMENT):
    """Step bench figures whose final change strays from the step or from the DC bench at both levels."""
    found = []
    for name, row in figures["corners"].items():
        step = row.get("step")
        if step is None:
            continue
        change, expected, static = step["change_mv"], step["step_mv"], step["dc_change_mv"]
        if abs(change - expected) > tracking * expected:
            found.append(f"step at {name}: the output common mode moved {change:+.3f} mV for a {expected:+g} mV "
                         f"step of vcm, outside +/-{100 * tracking:.0f} %")
        if abs(change - static) > agreement * expected:
            found.append(f"step at {name}: the transient moved {change:+.3f} mV, the DC bench {static:+.3f} mV, "
                         f"more than {100 * agreement:.0f} % of the step apart")
    return found


def misses(rows, limits=AGREEMENT):
    found = []
    for figure, limit in limits.items():
        gaps = {name: abs(row[figure]["gap"]) for name, row in rows.items() if figure in row}
        for name in sorted(gaps):
            if gaps[name] > limit:
                row = rows[name][figure]
                found.append(f"{figure} at {name}: bench {row['bench']:.4g} against record {row['record']:.4g}, "
                             f"{100 * row['gap']:+.1f} %, outside +/-{100 * limit:.0f} %")
    return found


def table(figures, rows):
    lines = [f"{'corner':8} {'Gm rec':>7} {'Gm':>7} {'I rec':>6} {'I uA':>6} {'HD3 rec':>7} {'HD3 %':>6} "
             f"{'curve':>6} {'CM mV':>6} {'Rout k':>7} {'PM deg':>7} {'fc MHz':>7} {'SNR dB':>7} {'OS %':>6} "
             f"{'ts ns':>6} {'dCM mV':>7} {'DC dCM':>7} {'s':>5}"]
    for name, row in figures["corners"].items():
        compared = rows.get(name, {})
        dc, hd3, loop, step = row.get("dc", {}), row.get("hd3", {}), row.get("loop", {}), row.get("step", {})

        def cell(value, width, digits):
            return f"{value:{width}.{digits}f}" if value is not None else f"{'-':>{width}}"

        lines.append(" ".join([
            f"{name:8}",
            cell(compared.get("gm", {}).get("record"), 7, 4), cell(dc.get("gm_ms"), 7, 4),
            cell(compared.get("current", {}).get("record"), 6, 1), cell(dc.get("supply_ua"), 6, 1),
            cell(compared.get("hd3", {}).get("record"), 7, 3), cell(hd3.get("hd3_pct"), 6, 3),
            cell(dc.get("hd3_curve_pct"), 6, 3), cell(dc.get("cm_error_mv"), 6, 2),
            cell(dc.get("rout_kohm"), 7, 0), cell(loop.get("pm_deg"), 7, 1), cell(loop.get("crossing_mhz"), 7, 1),
            cell(dc.get("snr_db"), 7, 2), cell(step.get("overshoot_pct"), 6, 2), cell(step.get("settling_ns"), 6, 1),
            cell(step.get("change_mv"), 7, 3), cell(step.get("dc_change_mv"), 7, 3),
            cell(row["seconds"]["total"], 5, 1)]))
    lines.append(f"tone {tone_frequency() / 1e6:.4f} MHz ({CYCLES}/{SAMPLES} of 500 MHz), {AMPLITUDE * 1e3:g} mV peak, "
                 f"Cs {figures['units']} x {figures['unit_side_um']:g} um per side; Rout is each output to ground; "
                 f"total {figures['seconds']:.1f} s")
    lines.append(f"step of vcm by {CM_STEP * 1e3:g} mV: overshoot of the output common mode in % of its change, "
                 f"settling to {100 * BAND:g} % of the change, the change by transient and by the DC bench at both "
                 f"levels of vcm")
    if "extracted" in figures:
        fingers = ", ".join(f"{device} {count}" for device, count in figures["extracted"]["probe_fingers"].items())
        lines.append(f"extracted netlist {figures['extracted']['netlist']}; probe fingers moved: {fingers}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="gm-stage benches at the sizing corners.")
    parser.add_argument("--record", default=RECORD, help="sizing record (JSON)")
    parser.add_argument("--folder", default=FOLDER, help="run folders go here")
    parser.add_argument("--devices", default=DEVICE_FOLDER, help="folder of the kit's device cells")
    parser.add_argument("--corners", nargs="*", choices=[corner.name for corner in CORNERS],
                        help="corners to run (default: all)")
    parser.add_argument("--benches", nargs="*", choices=list(BENCH_RUNS), help="benches to run (default: all)")
    parser.add_argument("--settle", type=int, default=SETTLE, help="windows before the HD3 record")
    parser.add_argument("--extracted", help="run the benches on this extracted gm_stage netlist instead")
    parser.add_argument("--json", help=f"write the figures here (default {FIGURES}, or {EXTRACTED_FIGURES} "
                                       f"with --extracted)")
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if not args.corners or corner.name in args.corners]
    benches = args.benches or list(BENCH_RUNS)
    try:
        figures, record = measure(args.record, args.folder, corners, benches, args.devices, args.settle,
                                  args.extracted)
        rows = compare(record, figures) if {"dc", "hd3"} <= set(benches) else {}
    except (MeasureError, schematic.SchematicError, ParameterError, devices.DeviceError, noise.NoiseError,
            pdk.KitError) as error:
        print(f"ERROR {error}")
        return 2
    figures["agreement"] = rows
    print(table(figures, rows))
    path = Path(args.json or (EXTRACTED_FIGURES if args.extracted else FIGURES))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"generated": f"{COMMAND} {' '.join(argv or sys.argv[1:])}".strip(), **figures},
                               indent=1, sort_keys=True) + "\n")
    missed = misses(rows) + step_misses(figures)
    for reason in missed:
        print(f"MISS {reason}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
