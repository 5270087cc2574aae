# ------------------------------------------------------------------------------
# test_clock_residue.py    residue of the driven reset on drawn waveforms
# ------------------------------------------------------------------------------

import math

import pytest

from havsampler.measure import clock_gaps, clock_residue

VDD = 1.2
VCM = 0.6
STEP = 10e-12
CLOSE = 21.6e-9         # the reset of slot 3 in the second frame
OPEN = 22.6e-9
RAMP = 200e-12          # full swing of a gate line
TAU = 100e-12


def _line(times, close, open_, rising):
    """A gate line that swings fully over RAMP from CLOSE and back from OPEN - RAMP."""
    values = []
    for time in times:
        if time <= close:
            level = 0.0
        elif time <= close + RAMP:
            level = (time - close) / RAMP
        elif time <= open_ - RAMP:
            level = 1.0
        elif time <= open_:
            level = (open_ - time) / RAMP
        else:
            level = 0.0
        values.append(VDD * level if rising else VDD * (1 - level))
    return values


def _capacitor(times, start, residue, shift=0.0):
    """A capacitor at vcm + START that discharges from CLOSE and is left at vcm + RESIDUE * START + SHIFT."""
    values = []
    for time in times:
        if time <= CLOSE:
            values.append(VCM + start)
        else:
            decay = math.exp(-(time - CLOSE) / TAU)
            settled = residue * start + shift
            values.append(VCM + settled + (start - settled) * decay if time < OPEN else VCM + settled)
    return values


def waves(residues=(0.01, 0.012), shift=-0.012, conductions=1, start=0.15):
    times = [index * STEP for index in range(int(24e-9 / STEP) + 1)]
    found = {"time": times, "clk": [0.0] * len(times), "vcm": [VCM] * len(times)}
    for switch, residue in zip(clock_residue.RESETS, residues):
        _, on, off = clock_gaps.SWITCHES[switch]
        found[on] = _line(times, CLOSE, OPEN, True)
        found[off] = _line(times, CLOSE, OPEN, False)
        if conductions == 2:
            extra = _line(times, 22.9e-9, 23.3e-9, True)
            found[on] = [max(first, second) for first, second in zip(found[on], extra)]
        p, n = clock_residue.RESETS[switch]
        found[p] = _capacitor(times, start, residue, shift)
        found[n] = _capacitor(times, -start, residue, shift)
    return found


def test_residue_and_times_of_drawn_waves():
    found = clock_residue.residues(waves())
    assert found["S7"]["residue"] == pytest.approx(0.01, abs=1e-6)
    assert found["S9"]["residue"] == pytest.approx(0.012, abs=1e-6)
    assert found["S7"]["common_shift"] == pytest.approx(-0.012, abs=1e-6)

    # conducting from 0.3 V on the way up to 0.3 V on the way down, driven above 1.0 V
    result = found["S7"]
    assert result["conducting"] == pytest.approx(OPEN - CLOSE - RAMP / 2, abs=STEP)
    assert result["driven"] == pytest.approx(OPEN - CLOSE - 2 * RAMP * clock_residue.FULL_ON / VDD, abs=2 * STEP)


def test_the_sign_of_the_residue_follows_the_charge():
    # a reset that reverses the difference leaves a negative residue
    found = clock_residue.residues(waves(residues=(-0.015, 0.012)))
    assert found["S7"]["residue"] == pytest.approx(-0.015, abs=1e-6)


@pytest.mark.parametrize("first, second, worse", [(0.0199, 0.001, None), (0.0201, 0.001, "S7"),
                                                  (0.001, 0.0201, "S9"), (-0.0201, 0.001, "S7")])
def test_limit_on_each_switch(first, second, worse):
    found = clock_residue.residues(waves(residues=(first, second)))
    replays = {switch: result["residue"] for switch, result in found.items()}
    problems = clock_residue.judge(found, replays)
    if worse is None:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(f"{worse}: residue")


@pytest.mark.parametrize("factor, fails", [(1.19, False), (0.81, False), (1.21, True), (0.79, True), (2.0, True),
                                           (-1.0, True)])
def test_replay_must_agree(factor, fails):
    found = clock_residue.residues(waves())
    replays = {"S7": found["S7"]["residue"] * factor, "S9": found["S9"]["residue"]}
    problems = clock_residue.judge(found, replays)
    assert bool(problems) == fails
    if fails:
        assert problems[0].startswith("S7: replayed residue")


def test_discharge_estimate():
    result = {"driven": 600e-12}
    assert clock_residue.discharge(result, 75.0, 1.0e-12) == pytest.approx(math.exp(-8.0))
    with pytest.raises(clock_residue.ResidueError, match="above zero"):
        clock_residue.discharge(result, 0.0, 1e-12)


def test_refusals():
    with pytest.raises(clock_residue.ResidueError, match="S7 conducts 2 whole times"):
        clock_residue.residues(waves(conductions=2))
    with pytest.raises(clock_residue.ResidueError, match="never charged"):
        clock_residue.residues(waves(start=0.0))
    with pytest.raises(clock_residue.ResidueError, match="outside the run"):
        clock_residue.residues(waves(), end=30e-9)


@pytest.mark.parametrize("drop, garble, message", [("c9n", False, "no waveform of c9n"),
                                                   (None, True, "not a number")])
def test_missing_or_garbled_waves_fail(tmp_path, drop, garble, message):
    found = waves()
    columns = [name for name in ["time", *clock_residue.names()] if name != drop]
    lines = [" ".join(columns)]
    for index in range(0, len(found["time"]), 50):
        lines.append(" ".join(f"{found[name][index]:.6e}" for name in columns))
    if garble:
        lines[5] = lines[5].replace(lines[5].split()[3], "abc", 1)
    path = tmp_path / clock_residue.WAVES
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(clock_gaps.GapError, match=message):
        clock_gaps.read_waves(path, clock_residue.names())


def test_names_cover_the_bench_columns():
    bench = clock_residue.BENCH.read_text()
    line = next(line for line in bench.splitlines() if line.startswith("wrdata"))
    assert sorted(line.split()[2:]) == sorted(clock_residue.names())
