# ------------------------------------------------------------------------------
# test_clock_protocol.py    release and assertion checks on drawn waveforms
# ------------------------------------------------------------------------------

import pytest

from havsampler.measure import clock_protocol

import clockwaves

TIMES = clock_protocol.plan(0)


def judged(spans, partial=True):
    columns = clockwaves.protocol_waves(TIMES, spans, partial)
    return clock_protocol.check(columns, TIMES, clockwaves.VDD)


def test_plan_follows_the_sampling_edge():
    # a release 0.125 ns before the fall is sampled at it, 0.125 ns after at the next
    early, late = clock_protocol.plan(3), clock_protocol.plan(4)
    assert early["release"] < clockwaves.FIRST + 2.5 * clockwaves.PERIOD < late["release"]
    assert late["slot0"] - early["slot0"] == pytest.approx(clockwaves.PERIOD)
    # the assertion falls at the same offset into slot 3 of the second frame
    assert late["assert"] - late["slot0"] == pytest.approx(7 * clockwaves.PERIOD + clock_protocol.offset(4))
    assert [clock_protocol.offset(index) * 1e12 for index in (0, 7)] == pytest.approx([125, 1875])


def test_clean_run_has_no_problem():
    result = judged(clockwaves.protocol_spans(TIMES))
    assert result["problems"] == []
    window = result["release"]
    # intov conducts one slot less the gap, Cs1 two slots from the opening of reset1
    assert window["intov_first"] == pytest.approx(clockwaves.PERIOD - 40e-12, abs=1e-12)
    assert window["cs1_first"] == pytest.approx(2 * clockwaves.PERIOD, abs=1e-12)
    assert result["shares"]["marked"] == 3
    assert result["end_state"] == clock_protocol.RESET_STATE


@pytest.mark.parametrize("late, fails", [(90e-12, False), (110e-12, True)])
def test_first_window_shortened_by_the_release(late, fails):
    spans = clockwaves.protocol_spans(TIMES)
    first = next(index for index, span in enumerate(spans["S3"]) if span[0] > TIMES["release"])
    begin, end = spans["S3"][first]
    spans["S3"][first] = (begin + late, end)
    problems = judged(spans)["problems"]
    assert any("first intov window" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("early, fails", [(90e-12, False), (110e-12, True)])
def test_first_intov_window_longer_than_a_slot(early, fails):
    spans = clockwaves.protocol_spans(TIMES)
    first = next(index for index, span in enumerate(spans["S3"]) if span[0] > TIMES["release"])
    begin, end = spans["S3"][first]
    spans["S3"][first] = (begin - early, end)
    problems = judged(spans)["problems"]
    assert any("more than 100 ps longer" in problem for problem in problems) == fails, problems


@pytest.mark.parametrize("late, fails", [(130e-12, False), (150e-12, True)])
def test_first_cs1_window_cut_short(late, fails):
    # reset1 releasing Cs1 late shortens the first Cs1 window; it starts one
    # 40 ps gap longer than a settled one, so 140 ps late is the limit
    spans = clockwaves.protocol_spans(TIMES)
    begin, end = spans["S7"][0]
    spans["S7"][0] = (begin, end + late)
    problems = judged(spans)["problems"]
    assert any("first cs1 window" in problem for problem in problems) == fails, problems


def test_longer_first_cs1_window_passes():
    # the first window of Cs1 begins as S7 opens with S1 already closed
    spans = clockwaves.protocol_spans(TIMES)
    begin, end = spans["S7"][0]
    spans["S7"][0] = (begin, end - 150e-12)
    assert not any("cs1" in problem for problem in judged(spans)["problems"])


@pytest.mark.parametrize("cut, fails", [(90e-12, False), (110e-12, True)])
def test_share_cut_short(cut, fails):
    spans = clockwaves.protocol_spans(TIMES)
    begin, end = spans["S4"][-1]
    spans["S4"][-1] = (begin, end - cut)
    problems = judged(spans)["problems"]
    assert any("cut short" in problem for problem in problems) == fails, problems
    assert any("strobe marks a cut-short share of S4" in problem for problem in problems) == fails


def test_strobe_on_the_partial_share_fails():
    problems = judged(clockwaves.protocol_spans(TIMES), partial=False)["problems"]
    assert "the first strobe after the release marks S5, not share1 (S4)" in problems


def test_wrong_end_state_fails():
    spans = clockwaves.protocol_spans(TIMES)
    begin, _ = spans["S3"][-1]
    spans["S3"][-1] = (begin, TIMES["stop"] + 1e-9)
    problems = judged(spans)["problems"]
    assert any(problem.startswith("after the assertion S1, S3, S7, S8, S9 conducts") for problem in problems), problems


def test_slot0_off_plan_fails():
    times = dict(TIMES, slot0=TIMES["slot0"] + clockwaves.PERIOD)
    columns = clockwaves.protocol_waves(TIMES, clockwaves.protocol_spans(TIMES))
    with pytest.raises(clock_protocol.ProtocolError, match="not in the high half after the planned rise"):
        clock_protocol.check(columns, times, clockwaves.VDD)


def test_intov_that_never_conducts_fails():
    spans = clockwaves.protocol_spans(TIMES)
    spans["S3"] = [span for span in spans["S3"] if span[0] < TIMES["release"]]
    with pytest.raises(clock_protocol.ProtocolError, match="intov conducts 0 whole times"):
        judged(spans)
