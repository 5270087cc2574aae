# ------------------------------------------------------------------------------
# clock_gaps.py    break-before-make gaps and strobe margin at the switch gates
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

LOW = 0.3               # an NMOS gate conducts above, a PMOS gate is fully on below
HIGH = 0.9              # an NMOS gate is fully on above, a PMOS gate conducts below
WAVES = "clock.txt"
SETTLE = 8e-9           # one frame after the release before the window opens
TAIL = 1e-9             # a strobe falling this close to the end of the run is left out

# switch: its phase, on line (NMOS gates) and off line (PMOS gates)
SWITCHES = {
    "S1": ("int1",    "s1_on", "s1_off"),
    "S2": ("int2",    "s2_on", "s2_off"),
    "S3": ("intov",   "s3_on", "s3_off"),
    "S4": ("share1",  "s4_on", "s4_off"),
    "S5": ("share2",  "s5_on", "s5_off"),
    "S6": ("share12", "s6_on", "s6_off"),
    "S7": ("reset1",  "s7_on", "s7_off"),
    "S8": ("reset2",  "s8_on", "s8_off"),
    "S9": ("reset12", "s9_on", "s9_off"),
}
SHARES = ("S4", "S5", "S6")
RESETS = ("S7", "S8", "S9")

# pairs of switches that must never conduct together while running
FORBIDDEN = (
    ("S1", "S2"), ("S1", "S4"), ("S2", "S5"), ("S3", "S4"), ("S3", "S5"), ("S3", "S6"), ("S4", "S5"),
    *((share, reset) for share in SHARES for reset in RESETS),
    ("S3", "S9"), ("S2", "S8"), ("S1", "S7"),
)

# (clk edge, switch that opens, switch that closes) in the order of one frame, from slot 0
EXPECTED = (
    ("rise", "S3", "S5"), ("rise", "S3", "S6"),
    ("fall", "S5", "S8"), ("fall", "S5", "S9"), ("fall", "S6", "S8"), ("fall", "S6", "S9"),
    ("rise", "S1", "S2"), ("rise", "S9", "S3"), ("rise", "S8", "S2"),
    ("rise", "S3", "S4"), ("rise", "S3", "S6"),
    ("fall", "S4", "S7"), ("fall", "S4", "S9"), ("fall", "S6", "S7"), ("fall", "S6", "S9"),
    ("rise", "S2", "S1"), ("rise", "S9", "S3"), ("rise", "S7", "S1"),
)


class GapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gap:
    edge: str           # rise or fall
    clk: float          # time of the clk edge
    opening: str
    closing: str
    value: float        # closing's first gate entering less opening's last gate leaving


@dataclass(frozen=True)
class Margin:
    strobe_fall: float
    share: str          # the share switch that first leaves its on level
    value: float


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_waves(path, names):
    """Columns NAMES of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise GapError(f"waveform file {path} is missing")
    lines = path.read_text().splitlines()
    if not "".join(lines).strip():
        raise GapError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise GapError(f"{path}: the first line names no time column")
    missing = [name for name in names if name not in header]
    if missing:
        raise GapError(f"{path}: no waveform of {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(header):
            raise GapError(f"{path}: line {number} holds {len(words)} values for {len(header)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise GapError(f"{path}: line {number} holds a value that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise GapError(f"{path}: line {number} holds a value that is not finite")
        for name, value in zip(header, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise GapError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise GapError(f"{path}: the time column does not rise")
    return {name: columns[name] for name in ("time", *names)}


def crossings(times, values, level, rising):
    """Times where VALUES cross LEVEL in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def _cross(times, values, index, level):
    before, after = values[index - 1], values[index]
    if before == after:
        return times[index]
    fraction = (level - before) / (after - before)
    return times[index - 1] + fraction * (times[index] - times[index - 1])


def conducts(waves, switch, index):
    """Whether a switch conducts at sample INDEX: its on line above LOW or its off line below HIGH."""
    _, on_name, off_name = SWITCHES[switch]
    return waves[on_name][index] > LOW or waves[off_name][index] < HIGH


def conduction_events(waves, switch):
    """(time, closes) of every change of a switch between off and conducting.

    A switch starts to conduct where its first gate enters the conducting
    range and stops where its last gate leaves it.
    """
    _, on_name, off_name = SWITCHES[switch]
    times, on, off = waves["time"], waves[on_name], waves[off_name]
    events = []
    state = conducts(waves, switch, 0)
    for index in range(1, len(times)):
        now = conducts(waves, switch, index)
        if now == state:
            continue
        moved = []
        if (on[index - 1] > LOW) != (on[index] > LOW):
            moved.append(_cross(times, on, index, LOW))
        if (off[index - 1] < HIGH) != (off[index] < HIGH):
            moved.append(_cross(times, off, index, HIGH))
        events.append((min(moved) if now else max(moved), now))
        state = now
    return events


def spans(waves, switch):
    """(start, end) of every conduction of a switch; end is None where it still conducts as the run ends."""
    found, begin = [], waves["time"][0] if conducts(waves, switch, 0) else None
    for time, closes in conduction_events(waves, switch):
        if closes:
            begin = time
        else:
            found.append((begin, time))
            begin = None
    if begin is not None:
        found.append((begin, None))
    return found


def leaves_on(waves, switch):
    """Times where a share switch starts to open: its on line falls below HIGH or its off line rises above LOW."""
    _, on_name, off_name = SWITCHES[switch]
    times = waves["time"]
    on_falls = crossings(times, waves[on_name], HIGH, rising=False)
    off_rises = crossings(times, waves[off_name], LOW, rising=True)
    return sorted(on_falls + off_rises)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def clk_edges(waves, vdd):
    times, clk = waves["time"], waves["clk"]
    edges = [(time, "rise") for time in crossings(times, clk, vdd / 2, rising=True)]
    edges += [(time, "fall") for time in crossings(times, clk, vdd / 2, rising=False)]
    return sorted(edges)


def gaps(waves, vdd, start):
    """Every gap after START between a switch that opens and a forbidden partner that closes at the same clk edge."""
    edges = clk_edges(waves, vdd)
    if not edges:
        raise GapError("clk never crosses half the supply")

    def edge_of(time):
        before = [edge for edge in edges if edge[0] <= time]
        return before[-1] if before else None

    opens, closes = {}, {}
    for switch in SWITCHES:
        for time, closing in conduction_events(waves, switch):
            edge = edge_of(time)
            if edge is None or edge[0] < start:
                continue
            (closes if closing else opens).setdefault(edge, []).append((switch, time))

    found = []
    for first, second in FORBIDDEN:
        for opening, closing in ((first, second), (second, first)):
            for edge, opened in opens.items():
                for switch, opened_at in opened:
                    if switch != opening:
                        continue
                    for partner, closed_at in closes.get(edge, []):
                        if partner == closing:
                            found.append(Gap(edge[1], edge[0], opening, closing, closed_at - opened_at))
    return sorted(found, key=lambda gap: (gap.clk, gap.opening, gap.closing))


def overlaps(waves, start):
    """(pair, seconds) of the longest time each forbidden pair conducts together after START."""
    stop = waves["time"][-1]
    intervals = {switch: [(max(begin, start), stop if end is None else end) for begin, end in spans(waves, switch)
                          if end is None or end > start]
                 for switch in SWITCHES}
    found = []
    for first, second in FORBIDDEN:
        longest = 0.0
        for a0, a1 in intervals[first]:
            for b0, b1 in intervals[second]:
                longest = max(longest, min(a1, b1) - max(a0, b0))
        if longest > 0:
            found.append(((first, second), longest))
    return found


def strobe_margins(waves, vdd, start):
    """At every fall of strobe after START: the first share switch leaving its on level, less that fall.

    A fall within TAIL of the end of the run is left out, because its share
    may open after the run has ended.
    """
    times = waves["time"]
    falls = [time for time in crossings(times, waves["strobe"], vdd / 2, rising=False)
             if start <= time <= times[-1] - TAIL]
    rises = crossings(times, waves["strobe"], vdd / 2, rising=True)
    leaving = sorted((time, share) for share in SHARES for time in leaves_on(waves, share))
    margins = []
    for fall in falls:
        risen = [time for time in rises if time < fall]
        if not risen:
            raise GapError(f"strobe falls at {fall * 1e9:.3f} ns without having risen")
        after = [(time, share) for time, share in leaving if time > risen[-1]]
        if not after:
            raise GapError(f"no share switch leaves its on level after strobe rises at {risen[-1] * 1e9:.3f} ns")
        time, share = after[0]
        margins.append(Margin(fall, share, time - fall))
    return margins


def check_expected(found, frames):
    """Refuse a window that lacks any gap of the schedule, as a phase that never switches gives."""
    counts, wanted = {}, {}
    for gap in found:
        key = (gap.edge, gap.opening, gap.closing)
        counts[key] = counts.get(key, 0) + 1
    for key in EXPECTED:
        wanted[key] = wanted.get(key, 0) + frames
    missing = [key for key in wanted if counts.get(key, 0) < wanted[key]]
    if missing:
        edge, opening, closing = missing[0]
        raise GapError(f"{len(missing)} gaps of the schedule are missing, first {opening} opening and {closing} closing "
                       f"at a {edge} of clk ({counts.get(missing[0], 0)} found, {wanted[missing[0]]} expected)")


def figures(waves, vdd, start, frames):
    """gap_min_ps, gap_max_ps and strobe_margin_ps of one run, with the gaps and margins behind them."""
    found = gaps(waves, vdd, start)
    check_expected(found, frames)
    overlapping = overlaps(waves, start)
    margins = strobe_margins(waves, vdd, start)
    if len(margins) < 2 * frames:
        raise GapError(f"strobe falls {len(margins)} times in the window, {2 * frames} expected")
    least = min(gap.value for gap in found)
    if overlapping:
        least = min(least, -max(longest for _, longest in overlapping))
    return {
        "gap_min_ps": least * 1e12,
        "gap_max_ps": max(gap.value for gap in found) * 1e12,
        "strobe_margin_ps": min(margin.value for margin in margins) * 1e12,
        "gaps": found,
        "overlaps": overlapping,
        "margins": margins,
    }


def report_lines(result):
    lines = []
    worst = {}
    for gap in result["gaps"]:
        key = (gap.edge, gap.opening, gap.closing)
        low, high = worst.get(key, (math.inf, -math.inf))
        worst[key] = (min(low, gap.value), max(high, gap.value))
    for (edge, opening, closing), (low, high) in sorted(worst.items()):
        lines.append(f"* {edge:<4} {opening} ({SWITCHES[opening][0]}) opens, {closing} ({SWITCHES[closing][0]}) closes: "
                     f"{low * 1e12:.1f} to {high * 1e12:.1f} ps")
    for (first, second), longest in result["overlaps"]:
        lines.append(f"* overlap {first} and {second}: {longest * 1e12:.1f} ps")
    for name in ("gap_min_ps", "gap_max_ps", "strobe_margin_ps"):
        lines.append(f"{name} = {result[name]:.2f}")
    return lines


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def names():
    return ["clk", "strobe", *(name for _, on, off in SWITCHES.values() for name in (on, off))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gaps and strobe margin from the clock bench's waveforms.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder holding clock.txt")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    parser.add_argument("--release", type=float, default=4.25e-9, help="release of rst_n (s)")
    parser.add_argument("--frames", type=int, default=2, help="whole frames the window must hold")
    args = parser.parse_args(argv)
    try:
        waves = read_waves(Path(args.folder) / WAVES, names())
        result = figures(waves, args.vdd, args.release + SETTLE, args.frames)
    except GapError as error:
        print(f"ERROR {error}")
        return 1
    print("\n".join(report_lines(result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
