# ------------------------------------------------------------------------------
# clock_protocol.py    release and assertion of rst_n at transistor level
# ------------------------------------------------------------------------------

import argparse
import json
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import pdk
from ..blocks import clock_generator
from . import clock_gaps, clock_runs

PERIOD = 2e-9
FIRST = 0.5e-9          # first rise of clk in the bench
OFFSETS = 8
BASE = FIRST + 2 * PERIOD   # two falling edges in reset before any release
LIMIT = 100e-12         # a window may differ from the settled one by one gap at most

# rst_n is sampled by a latch that closes as clk falls; the offsets lie 0.125
# ns before and after the fall, so any delay of the latch below 0.125 ns gives
# the same plan, and a run whose slot 0 moves fails
SAMPLE_DELAY = 0.0
FOLDER = Path("build/clock/protocol")


class ProtocolError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

def offset(index):
    return (2 * index + 1) * PERIOD / (2 * OFFSETS)


def plan(index):
    """Release and assertion times of run INDEX, with the rise that starts slot 0.

    rst_n is sampled as clk falls, so slot 0 begins at the second rise after a
    release that comes before that fall, and otherwise at the third. The assertion falls at the same offset into slot 3 of the second
    frame, which holds share1 and its strobe in the high half and reset1 in the
    low half.
    """
    release = BASE + offset(index)
    sampling = BASE + PERIOD / 2 + SAMPLE_DELAY
    slot0 = BASE + PERIOD if release < sampling else BASE + 2 * PERIOD
    assertion = slot0 + 4 * PERIOD + 3 * PERIOD + offset(index)
    stop = slot0 + 4 * PERIOD + 4 * PERIOD + 3 * PERIOD
    return {"release": release, "slot0": slot0, "assert": assertion, "stop": stop}


# ------------------------------------------------------------------------------
# Checks on one run
# ------------------------------------------------------------------------------

def _whole(spans, after):
    return [(start, end) for start, end in spans if start is not None and end is not None and start > after]


def release_window(waves, times):
    """First windows after the release against the settled ones; fails when slot 0 starts off plan."""
    release, slot0 = times["release"], times["slot0"]
    intov = _whole(clock_gaps.spans(waves, "S3"), release)
    if len(intov) < 3:
        raise ProtocolError(f"intov conducts {len(intov)} whole times after the release, at least 3 expected")
    first_start, first_end = intov[0]
    if not 0 < first_start - slot0 < PERIOD / 2:
        raise ProtocolError(f"slot 0 begins at {first_start * 1e9:.3f} ns, not in the high half after the planned "
                            f"rise of {slot0 * 1e9:.3f} ns")
    settled = statistics.median(end - start for start, end in intov[1:])

    # Cs1 is held by reset1 until slot 0, so its first window opens with S7
    opened = [end for start, end in clock_gaps.spans(waves, "S7") if end is not None and end > release]
    int1 = _whole(clock_gaps.spans(waves, "S1"), release)
    if not opened or not int1:
        raise ProtocolError("reset1 never opens or int1 never conducts a whole window after the release")
    int1_end = [end for start, end in clock_gaps.spans(waves, "S1") if end is not None and end > opened[0]]
    if not int1_end:
        raise ProtocolError("int1 never opens after reset1 has released Cs1")
    first_cs1 = int1_end[0] - opened[0]
    settled_cs1 = statistics.median(end - start for start, end in int1)
    return {
        "slot0": first_start,
        "intov_first": first_end - first_start, "intov_settled": settled,
        "cs1_first": first_cs1, "cs1_settled": settled_cs1,
    }


def shares(waves, times, vdd):
    """Every share and strobe after the release: lengths, strobe under whole shares, and the reset state at the end."""
    release = times["release"]
    found = {}
    for switch in clock_gaps.SHARES:
        spans = [(start, end) for start, end in clock_gaps.spans(waves, switch) if start is not None and start > release]
        if any(end is None for _, end in spans):
            raise ProtocolError(f"{switch} still conducts at the end of the run")
        found[switch] = spans
    lengths = [end - start for spans in found.values() for start, end in spans]
    if len(lengths) < 6:
        raise ProtocolError(f"{len(lengths)} shares after the release, at least 6 expected")
    settled = statistics.median(lengths)
    short = [(switch, start, end - start) for switch, spans in found.items() for start, end in spans
             if end - start < settled - LIMIT]

    # strobe marks only whole shares, each before it opens
    margins = clock_gaps.strobe_margins(waves, vdd, release)
    marked = []
    for margin in margins:
        under = [(switch, start, end) for switch, spans in found.items() for start, end in spans
                 if start < margin.strobe_fall < end]
        if not under:
            raise ProtocolError(f"strobe falls at {margin.strobe_fall * 1e9:.3f} ns with no share under it")
        marked += [(switch, end - start) for switch, start, end in under]
    cut_marked = [(switch, length) for switch, length in marked if length < settled - LIMIT]

    # the first strobe marks share1, never the partial share2
    first = margins[0] if margins else None
    if first is None:
        raise ProtocolError("strobe never falls after the release")
    first_share = [switch for switch, spans in found.items() if switch != "S6"
                   for start, end in spans if start < first.strobe_fall < end]
    return {
        "shares": len(lengths), "settled": settled, "short": short,
        "marked": len(margins), "cut_marked": cut_marked,
        "strobe_margin": min(margin.value for margin in margins),
        "first_marked": first_share[0] if first_share else None,
    }


def reset_state(waves):
    """Switches conducting at the end of the run, which must be the reset state's."""
    return {switch for switch in clock_gaps.SWITCHES if clock_gaps.conducts(waves, switch, -1)}


RESET_STATE = {"S1", "S7", "S8", "S9"}


def judge(result):
    """Reasons one run breaks the protocol."""
    problems = []
    window = result["release"]
    for name in ("intov", "cs1"):
        first, settled = window[f"{name}_first"], window[f"{name}_settled"]
        if first < settled - LIMIT:
            problems.append(f"the first {name} window lasts {first * 1e12:.0f} ps against {settled * 1e12:.0f} ps "
                            f"settled, cut short by more than {LIMIT * 1e12:g} ps")
    # Cs1 leaves the reset state with S1 already closed, so its first window
    # starts as S7 opens and may be longer than a settled one by about a gap;
    # intov closes in slot 0 like in every frame and must last a whole slot
    first, settled = window["intov_first"], window["intov_settled"]
    if first > settled + LIMIT:
        problems.append(f"the first intov window lasts {first * 1e12:.0f} ps against {settled * 1e12:.0f} ps "
                        f"settled, more than {LIMIT * 1e12:g} ps longer")
    share = result["shares"]
    for switch, start, length in share["short"]:
        problems.append(f"{switch} conducts for {length * 1e12:.0f} ps from {start * 1e9:.3f} ns, cut short "
                        f"against {share['settled'] * 1e12:.0f} ps")
    for switch, length in share["cut_marked"]:
        problems.append(f"strobe marks a cut-short share of {switch} ({length * 1e12:.0f} ps)")
    if share["strobe_margin"] <= 0:
        problems.append(f"strobe falls {-share['strobe_margin'] * 1e12:.0f} ps after a share starts to open")
    if share["first_marked"] != "S4":
        problems.append(f"the first strobe after the release marks {share['first_marked']}, not share1 (S4)")
    if result["end_state"] != RESET_STATE:
        problems.append(f"after the assertion {', '.join(sorted(result['end_state'])) or 'no switch'} conducts, "
                        f"not the reset state {', '.join(sorted(RESET_STATE))}")
    return problems


def check(waves, times, vdd):
    result = {"times": times, "release": release_window(waves, times), "shares": shares(waves, times, vdd),
              "end_state": reset_state(waves)}
    result["problems"] = judge(result)
    return result


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def one(index, cells, folder, corner):
    times = plan(index)
    settings = {"release": f"{times['release'] * 1e9:.4f}n", "assert": f"{times['assert'] * 1e9:.4f}n",
                "stop": f"{times['stop'] * 1e9:.4f}n"}
    waves, seconds = clock_runs.run(cells, corner, Path(folder) / f"offset{index}", settings)
    result = check(waves, times, corner.vdd)
    result["seconds"] = seconds
    return result


def protocol(cells, folder=FOLDER, corner="tt", workers=1):
    corner = clock_runs.CORNERS[corner]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda index: one(index, cells, folder, corner), range(OFFSETS)))


def table(results):
    lines = [f"{'offset':>7}{'release':>9}{'slot 0':>9}{'intov':>14}{'Cs1':>14}{'shares':>8}{'marked':>8}"
             f"{'margin':>8}  problems",
             f"{'(ps)':>7}{'(ns)':>9}{'(ns)':>9}{'first/settled':>14}{'first/settled':>14}{'':>8}{'':>8}{'(ps)':>8}"]
    for index, result in enumerate(results):
        window, share = result["release"], result["shares"]
        lines.append(f"{offset(index) * 1e12:>7.0f}{result['times']['release'] * 1e9:>9.3f}{window['slot0'] * 1e9:>9.3f}"
                     f"{window['intov_first'] * 1e12:>8.0f}/{window['intov_settled'] * 1e12:<5.0f}"
                     f"{window['cs1_first'] * 1e12:>8.0f}/{window['cs1_settled'] * 1e12:<5.0f}"
                     f"{share['shares']:>8}{share['marked']:>8}{share['strobe_margin'] * 1e12:>8.0f}  "
                     f"{'; '.join(result['problems']) or 'none'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Release and assert rst_n at eight offsets at tt.")
    parser.add_argument("--extracted", help="signoff's netlist folder; default: the generators' schematics")
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--workers", type=int, default=1, help="runs at once, one thread each")
    parser.add_argument("--json", default="build/clock/protocol.json")
    args = parser.parse_args(argv)
    try:
        cells = clock_runs.extracted(args.extracted) if args.extracted else clock_runs.schematics()
        results = protocol(cells, args.folder, workers=args.workers)
    except (ProtocolError, clock_runs.RunError, clock_gaps.GapError, clock_generator.CountError,
            pdk.KitError) as error:
        print(f"ERROR {error}")
        return 1
    print(table(results))
    Path(args.json).parent.mkdir(parents=True, exist_ok=True)
    Path(args.json).write_text(json.dumps(results, indent=1, default=list) + "\n")
    failed = sum(bool(result["problems"]) for result in results)
    print(f"protocol: {len(results)} runs at tt, {failed} with problems")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
