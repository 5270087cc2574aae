# ------------------------------------------------------------------------------
# clockwaves.py    drawn switch gate waveforms for the gap tests
# ------------------------------------------------------------------------------

from havsampler.measure import clock_gaps

VDD = 1.2
PERIOD = 2e-9
FIRST = 0.5e-9          # first rise of clk
RAMP = 80e-12           # full swing of a gate line
DELAY = 150e-12         # clk edge to the switch gates
STEP = 1e-12

# slots in which each switch conducts, and the half of the slot
SCHEDULE = {
    "S1": {0: "whole", 1: "whole"},
    "S2": {2: "whole", 3: "whole"},
    "S3": {0: "whole", 2: "whole"},
    "S4": {3: "high"},
    "S5": {1: "high"},
    "S6": {1: "high", 3: "high"},
    "S7": {3: "low"},
    "S8": {1: "low"},
    "S9": {1: "low", 3: "low"},
}


def windows(frames, gap, start_slot=0, skip=()):
    """Conduction windows (close, open) of every switch over FRAMES frames from the rise at FIRST.

    Each window opens DELAY after the clk edge where it ends and closes GAP
    later than that after the edge where it begins. Windows of adjacent slots
    merge.
    """
    found = {}
    for switch, slots in SCHEDULE.items():
        if switch in skip:
            found[switch] = []
            continue
        spans = []
        for index in range(4 * frames):
            slot = (start_slot + index) % 4
            if slot not in slots:
                continue
            rise = FIRST + index * PERIOD
            begin, end = {"whole": (rise, rise + PERIOD), "high": (rise, rise + PERIOD / 2),
                          "low": (rise + PERIOD / 2, rise + PERIOD)}[slots[slot]]
            if spans and abs(spans[-1][1] - begin) < 1e-15:
                spans[-1] = (spans[-1][0], end)
            else:
                spans.append((begin, end))
        found[switch] = [(begin + DELAY + gap, end + DELAY) for begin, end in spans]
    return found


def _line(times, spans, rising_on, lead=0.0, lag=0.0):
    """A gate line that conducts over SPANS: entering at each span's start, leaving at its end.

    The on line rises from 0 and the off line falls from VDD. A line enters the
    conducting range a quarter of its ramp after its edge begins and leaves it
    three quarters after. LEAD moves every entry earlier and LAG every exit later.
    """
    values = []
    for time in times:
        level = 0.0
        for begin, end in spans:
            start = begin - lead - RAMP / 4
            stop = end + lag - 3 * RAMP / 4
            up = min(1.0, max(0.0, (time - start) / RAMP))
            down = min(1.0, max(0.0, (time - stop) / RAMP))
            level = max(level, up - down if time >= start else 0.0)
        values.append(VDD * level if rising_on else VDD * (1 - level))
    return values


def waves(frames=3, gap=40e-12, strobe_lead=200e-12, spans=None, skew=None, stop=None):
    """Columns of a run from the rise at FIRST, in the form read_waves returns.

    SKEW maps a switch to (lead, lag) of its off line against its on line.
    STROBE_LEAD is one value for every share12 window or a list of one each.
    """
    spans = spans or windows(frames, gap)
    stop = stop or FIRST + (4 * frames + 1) * PERIOD
    times = [index * STEP * 10 for index in range(int(stop / (10 * STEP)) + 1)]
    columns = {"time": times}
    columns["clk"] = [VDD if (time >= FIRST and (time - FIRST) % PERIOD < PERIOD / 2) else 0.0 for time in times]
    # smooth the clk edges so that they cross half the supply once
    columns["clk"] = _line(times, [(FIRST + index * PERIOD, FIRST + index * PERIOD + PERIOD / 2)
                                   for index in range(4 * frames)], True)
    leads = strobe_lead if isinstance(strobe_lead, (list, tuple)) else [strobe_lead] * len(spans["S6"])
    strobe = [(begin - 50e-12, end - lead) for (begin, end), lead in zip(spans["S6"], leads)]
    columns["strobe"] = _line(times, strobe, True)
    for switch, (_, on, off) in clock_gaps.SWITCHES.items():
        lead, lag = (skew or {}).get(switch, (0.0, 0.0))
        columns[on] = _line(times, spans[switch], True)
        columns[off] = _line(times, spans[switch], False, lead, lag)
    return columns


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    for index in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][index]:.6e}" for name in names))
    path.write_text("\n".join(lines) + "\n")
    return path


def protocol_spans(times, gap=40e-12):
    """Conduction windows of a run that leaves the reset state at slot 0 and returns to it after two frames."""
    slot0, stop = times["slot0"], times["stop"]
    rise = slot0 - FIRST
    frames = 2
    spans = {switch: [(begin + rise, end + rise) for begin, end in found]
             for switch, found in windows(frames, gap).items()}
    back = slot0 + 4 * frames * PERIOD + DELAY
    for switch in ("S1", "S7", "S8", "S9"):
        found = spans[switch]
        # held from the start until slot 0, and again from the rise after the assertion
        if switch == "S1":
            found[0] = (0.0, found[0][1])
        else:
            found.insert(0, (0.0, slot0 + DELAY))
        if found[-1][1] >= back - 1e-15:
            found[-1] = (found[-1][0], stop + PERIOD)
        else:
            found.append((back + gap, stop + PERIOD))
    return spans


def protocol_waves(times, spans, partial=True):
    """Columns of a protocol run; strobe marks every share12 but the first when PARTIAL."""
    stop = times["stop"]
    samples = [index * STEP * 10 for index in range(int(stop / (10 * STEP)) + 1)]
    columns = {"time": samples}
    rises = [FIRST + index * PERIOD for index in range(int(stop / PERIOD) + 1)]
    columns["clk"] = _line(samples, [(rise, rise + PERIOD / 2) for rise in rises], True)
    shares = [span for span in spans["S6"] if span[0] > times["release"]]
    marked = shares[1:] if partial else shares
    columns["strobe"] = _line(samples, [(begin - 50e-12, end - 200e-12) for begin, end in marked], True)
    for switch, (_, on, off) in clock_gaps.SWITCHES.items():
        columns[on] = _line(samples, spans[switch], True)
        columns[off] = _line(samples, spans[switch], False)
    return columns
