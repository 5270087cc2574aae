# ------------------------------------------------------------------------------
# test_clock_gaps.py    gaps and strobe margin on drawn waveforms
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from havsampler.measure import clock_gaps, clock_runs

import clockwaves

ROOT = Path(__file__).resolve().parents[1]
START = clockwaves.FIRST + 4 * clockwaves.PERIOD - 0.1e-9


def figures(columns, frames=2):
    return clock_gaps.figures(columns, clockwaves.VDD, START, frames)


# ------------------------------------------------------------------------------
# Figures against the drawn values
# ------------------------------------------------------------------------------

def test_drawn_gap_and_margin():
    # every window closes 40 ps after its partner opens; strobe falls 20 ps
    # after its own edge starts, 200 ps ahead of the share's span, and a share
    # leaves its on level half a ramp before its span ends
    result = figures(clockwaves.waves(gap=40e-12))
    assert result["gap_min_ps"] == pytest.approx(40, abs=0.5)
    assert result["gap_max_ps"] == pytest.approx(40, abs=0.5)
    assert result["strobe_margin_ps"] == pytest.approx(200 - 20, abs=0.5)
    assert not result["overlaps"]
    assert len(result["gaps"]) == 2 * len(clock_gaps.EXPECTED)


def test_complement_skew_shortens_the_gap():
    # S2's off line enters 15 ps early, S1's off line leaves 25 ps late
    result = figures(clockwaves.waves(gap=60e-12, skew={"S2": (15e-12, 0.0), "S1": (0.0, 25e-12)}))
    by_pair = {(gap.opening, gap.closing): gap.value * 1e12 for gap in result["gaps"]}
    assert by_pair[("S1", "S2")] == pytest.approx(60 - 15 - 25, abs=0.5)
    assert by_pair[("S2", "S1")] == pytest.approx(60, abs=0.5)
    assert by_pair[("S8", "S2")] == pytest.approx(60 - 15, abs=0.5)
    assert result["gap_min_ps"] == pytest.approx(20, abs=0.5)


@pytest.mark.parametrize("late, early", [("S2", "S3"), ("S3", "S2")])
def test_least_and_largest_in_both_orders(late, early):
    # one closing 30 ps later than the rest and another 25 ps earlier
    spans = clockwaves.windows(3, 50e-12)
    spans[late] = [(begin + 30e-12, end) for begin, end in spans[late]]
    spans[early] = [(begin - 25e-12, end) for begin, end in spans[early]]
    result = figures(clockwaves.waves(spans=spans))
    assert result["gap_max_ps"] == pytest.approx(80, abs=0.5)
    assert result["gap_min_ps"] == pytest.approx(25, abs=0.5)


def test_overlap_gives_a_negative_gap():
    spans = clockwaves.windows(3, 40e-12)
    spans["S2"] = [(begin - 70e-12, end) for begin, end in spans["S2"]]
    result = figures(clockwaves.waves(spans=spans))
    assert result["gap_min_ps"] == pytest.approx(-30, abs=0.5)
    assert {pair for pair, _ in result["overlaps"]} >= {("S1", "S2")}


def test_late_strobe_gives_a_negative_margin():
    result = figures(clockwaves.waves(strobe_lead=-10e-12))
    assert result["strobe_margin_ps"] == pytest.approx(-30, abs=0.5)


@pytest.mark.parametrize("late", [2, 3])
def test_least_margin_in_both_orders(late):
    # one share of the window (share2 or share1 of the second frame) with strobe 60 ps later
    leads = [200e-12] * 6
    leads[late] = 140e-12
    result = figures(clockwaves.waves(strobe_lead=leads))
    assert result["strobe_margin_ps"] == pytest.approx(140 - 20, abs=0.5)
    assert max(margin.value for margin in result["margins"]) * 1e12 == pytest.approx(180, abs=0.5)


def test_report_lines_carry_the_three_figures():
    lines = clock_gaps.report_lines(figures(clockwaves.waves()))
    for name in ("gap_min_ps", "gap_max_ps", "strobe_margin_ps"):
        assert sum(1 for line in lines if re.fullmatch(rf"{name} = -?\d+\.\d\d", line)) == 1
    assert all(line.startswith("* ") for line in lines[:-3])


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_phase_that_never_switches_fails():
    spans = clockwaves.windows(3, 40e-12, skip=("S5",))
    with pytest.raises(clock_gaps.GapError, match="gaps of the schedule are missing"):
        figures(clockwaves.waves(spans=spans))


def test_too_few_frames_fails():
    with pytest.raises(clock_gaps.GapError, match="missing"):
        figures(clockwaves.waves(frames=3), frames=3)


def test_strobe_that_never_falls_fails():
    columns = clockwaves.waves()
    columns["strobe"] = [0.0] * len(columns["time"])
    with pytest.raises(clock_gaps.GapError, match="strobe falls 0 times"):
        figures(columns)


def test_clk_that_never_switches_fails():
    columns = clockwaves.waves()
    columns["clk"] = [0.0] * len(columns["time"])
    with pytest.raises(clock_gaps.GapError, match="clk never crosses"):
        figures(columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(clock_gaps.GapError, match="is missing"):
        clock_gaps.read_waves(tmp_path / "clock.txt", clock_gaps.names())


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [lines[0].replace("s5_off", "s5_x")] + lines[1:], "no waveform of s5_off"),
    (lambda lines: [lines[0]] + [lines[1] + " 1.0"] + lines[2:], "holds 22 values for 21 columns"),
    (lambda lines: [lines[0]] + [lines[1].replace(lines[1].split()[3], "nan", 1)] + lines[2:], "not finite"),
    (lambda lines: [lines[0]] + [lines[1].replace(lines[1].split()[3], "1.2.3", 1)] + lines[2:], "not a number"),
    (lambda lines: [lines[0]] + [lines[2], lines[1]] + lines[3:], "does not rise"),
    (lambda lines: ["index " + lines[0]] + lines[1:], "names no time column"),
    (lambda lines: [], "is empty"),
])
def test_garbled_file_fails(tmp_path, edit, message):
    path = clockwaves.write(tmp_path / "clock.txt", clockwaves.waves())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(clock_gaps.GapError, match=message):
        clock_gaps.read_waves(path, clock_gaps.names())


def test_command_fails_without_waveforms(tmp_path, capsys):
    assert clock_gaps.main(["--folder", str(tmp_path)]) == 1
    assert "ERROR waveform file" in capsys.readouterr().out


def test_command_prints_the_figures(tmp_path, capsys):
    clockwaves.write(tmp_path / "clock.txt", clockwaves.waves(frames=4))
    assert clock_gaps.main(["--folder", str(tmp_path), "--release", str(START - clock_gaps.SETTLE)]) == 0
    output = capsys.readouterr().out
    assert re.search(r"^gap_min_ps = 40\.\d\d$", output, re.MULTILINE)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_release_matches_the_measurement():
    deck = (ROOT / "benches" / "clock.cir").read_text()
    release = re.search(r"release=(\S+)", deck).group(1)
    assert clock_runs.spice_seconds(release) == pytest.approx(4.25e-9)
    assert "--release" not in re.search(r'post\s*=\s*"([^"]*)"', (ROOT / "signoff" / "sampler.toml").read_text()).group(1)
    for _, on, off in clock_gaps.SWITCHES.values():
        assert re.search(rf"^Xs\d+ .* {on} {off} ", deck, re.MULTILINE), on
