# ------------------------------------------------------------------------------
# tone_bench.py    output bench decks and the readings they give
# ------------------------------------------------------------------------------

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import spice
from ..model.closed_form import FRAME, SAMPLE_TIME

ROOT = Path(__file__).resolve().parents[3]
CONFIGURATION = ROOT / "signoff" / "sampler.toml"

PORTS = "vinp vinn clk rst_n vcm ibias voutp voutn strobe vdda vddd vss"
WAVES = "readings.txt"

# clk and rst_n
PERIOD  = 2e-9
HIGH    = 1e-9
EDGE    = 20e-12
FIRST   = 0.5e-9            # first rising edge of clk
RELEASE = 4.25e-9           # rst_n rises
VDD     = 1.2
VCM     = 0.6
VIN_CM  = 0.40              # input common mode of the gm-stage

# receiver
LOAD       = 0.5e-12        # F per side
STROBE     = 50e-15         # F on strobe
CLEAR_WAIT = 0.3e-9         # C_L reset starts this long after strobe falls and ends this long before a clk rise
READ_DELAY = 0.15e-9        # reading after the fall of strobe, inside the wait

# time step of every output bench
PRINT_STEP = 50e-12
MAX_STEP   = 50e-12

# a strobe fall more than this from its slot's nominal reading is not an output
SLACK = 1e-9


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    time: float             # s, fall of strobe
    path: str
    frame: int              # frame of the share, counted from slot 0 of frame 0
    value: float            # V, differential, on C_L


def slot_zero(release=RELEASE):
    """Start of slot 0: rst_n is taken at the first fall of clk after it, and slot 0 begins at the next rise."""
    falls = FIRST + HIGH
    index = max(0, math.ceil((release - falls) / PERIOD))
    return falls + index * PERIOD + (PERIOD - HIGH)


def options(path=CONFIGURATION):
    """The ngspice options of [spice] in the sign-off configuration."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"configuration {path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    text = table.get("spice", {}).get("options")
    if not isinstance(text, str) or not text.strip():
        raise BenchError(f"{path} sets no ngspice options in [spice]")
    return text.strip()


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def expression(stimulus):
    """The differential input of STIMULUS as an ngspice B-source expression of time."""
    if not stimulus.pieces:
        return "0"
    text = None
    for piece in reversed(stimulus.pieces):
        local = f"(time-{_number(piece.start)})"
        terms = [_number(piece.level)] if piece.level or not piece.tones else []
        terms += [f"{_number(tone.amplitude)}*cos({_number(2 * math.pi * tone.frequency)}*{local}"
                  f"+{_number(tone.phase)})" for tone in piece.tones]
        value = "+".join(terms)
        text = value if text is None else f"(time<{_number(later)} ? {value} : {text})"
        later = piece.start
    return f"(time<{_number(later)} ? 0 : {text})"


def deck(stimulus, stop, title="tone bench", include=(), option_text=None, step=PRINT_STEP, max_step=MAX_STEP):
    """An output bench around sampler_sinc2_down2 that writes strobe, the C_L reset and the output on C_L."""
    if not stop > slot_zero():
        raise BenchError(f"a run of {stop * 1e9:g} ns ends before slot 0")
    period, high, edge = _number(PERIOD), _number(HIGH), _number(EDGE)
    lines = [
        f"{title}",
        *(f".include {Path(path).resolve()}" for path in include),
        *([f".options {option_text}"] if option_text else []),
        "",
        "* supplies, clk and rst_n",
        f"Vvdda vdda 0 {_number(VDD)}",
        f"Vvddd vddd 0 {_number(VDD)}",
        "Vvss  vss  0 0",
        f"Vvcm  vcm  0 {_number(VCM)}",
        "Iibias ibias 0 10u",
        f"Vclk  clk  0 pulse(0 {_number(VDD)} {_number(FIRST)} {edge} {edge} {_number(HIGH - EDGE)} {period})",
        f"Vrst  rst_n 0 pwl(0 0 {_number(RELEASE)} 0 {_number(RELEASE + EDGE)} {_number(VDD)})",
        "",
        "* differential input",
        f"Binp vinp 0 V = {_number(VIN_CM)} + 0.5*{expression(stimulus)}",
        f"Binn vinn 0 V = {_number(VIN_CM)} - 0.5*{expression(stimulus)}",
        "",
        f"Xdut {PORTS} sampler_sinc2_down2",
        f"Cstrobe strobe 0 {_number(STROBE)}",
        "",
        f"* receiver: C_L joined while strobe is high, reset from {CLEAR_WAIT * 1e9:g} ns after",
        f"* strobe falls until {CLEAR_WAIT * 1e9:g} ns before the next rise of clk",
        f"Vwindow window 0 pulse(0 {_number(VDD)} {_number(FIRST + HIGH)} {edge} {edge} "
        f"{_number(PERIOD - HIGH - CLEAR_WAIT - 2 * EDGE)} {period})",
        "Areceive [strobe window] [strobe_seen window_seen] receiver_sense",
        "Await strobe_seen strobe_waited receiver_wait",
        "Aclear [window_seen ~strobe_seen ~strobe_waited] clear_on receiver_and",
        "Aclear_out [clear_on] [clear] receiver_drive",
        f".model receiver_sense adc_bridge(in_low={_number(VDD / 2)} in_high={_number(VDD / 2)} "
        "rise_delay=1p fall_delay=1p)",
        f".model receiver_wait d_buffer(rise_delay={_number(CLEAR_WAIT)} fall_delay={_number(CLEAR_WAIT)})",
        ".model receiver_and d_and(rise_delay=1p fall_delay=1p)",
        f".model receiver_drive dac_bridge(out_low=0 out_high={_number(VDD)} t_rise=10p t_fall=10p)",
        "Sloadp voutp loadp strobe 0 receiver",
        "Sloadn voutn loadn strobe 0 receiver",
        "Sclearp loadp vcm clear 0 receiver",
        "Sclearn loadn vcm clear 0 receiver",
        f"Cloadp loadp vcm {_number(LOAD)}",
        f"Cloadn loadn vcm {_number(LOAD)}",
        f".model receiver sw vt={_number(VDD / 2)} vh=0 ron=10 roff=1e12",
        "",
        f".tran {_number(step)} {_number(stop)} 0 {_number(max_step)}",
        "",
        ".control",
        "set num_threads=1",
        "save strobe clear loadp loadn",
        "run",
        "let output = v(loadp) - v(loadn)",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {WAVES} v(strobe) v(clear) output",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

HEADER = ("time", "v(strobe)", "v(clear)", "output")


def waves(path):
    """time, strobe, clear and output columns of a wrdata file, every line checked."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != HEADER:
        raise BenchError(f"{path}: the first line does not name the columns {' '.join(HEADER)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(HEADER):
            raise BenchError(f"{path}: line {number} holds {len(words)} values for {len(HEADER)} columns")
        if not all(re.fullmatch(spice.NUMBER, word) for word in words):
            raise BenchError(f"{path}: line {number} holds a value that is not a number: {line.strip()!r}")
        rows.append([float(word) for word in words])
    data = np.array(rows)
    if len(data) < 2:
        raise BenchError(f"{path} holds fewer than two time points")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: the time column does not rise")
    return {name: data[:, index] for index, name in enumerate(("time", "strobe", "clear", "output"))}


def falls(times, values, level):
    index = np.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def read(columns, start):
    """One reading at every fall of strobe, READ_DELAY after it, placed in its path and frame by its time.

    A reading while the C_L reset conducts, or a fall of strobe away from
    both paths' nominal readings, refuses the record.
    """
    times = columns["time"]
    found = []
    for fall in falls(times, columns["strobe"], VDD / 2):
        instant = fall + READ_DELAY
        if instant > times[-1]:
            raise BenchError(f"the run ends before the reading of the strobe fall at {fall * 1e9:.3f} ns")
        inside = (times >= fall) & (times <= instant)
        if np.interp(instant, times, columns["clear"]) > VDD / 2 or np.any(columns["clear"][inside] > VDD / 2):
            raise BenchError(f"C_L is reset while it is read after the strobe fall at {fall * 1e9:.3f} ns")
        placed = None
        for path, offset in SAMPLE_TIME.items():
            frame = round((fall - start - offset) / FRAME)
            if abs(fall - start - offset - frame * FRAME) <= SLACK:
                placed = (path, frame + (1 if path == "cs2" else 0))
        if placed is None:
            raise BenchError(f"strobe falls at {fall * 1e9:.3f} ns, away from every reading of the schedule")
        found.append(Reading(fall, placed[0], placed[1], float(np.interp(instant, times, columns["output"]))))
    if not found:
        raise BenchError("strobe never falls")
    return found


def run(text, folder):
    """Run a bench deck in its own folder and return its readings' columns."""
    output, code, seconds = spice.run(text, folder, error=BenchError, clean=True)
    if code != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        lines = [line for line in output.splitlines() if "rror" in line][:3]
        raise BenchError(f"ngspice failed in {folder} (exit {code}): {' '.join(lines)}")
    return waves(Path(folder) / WAVES), seconds
