import math
from pathlib import Path

import numpy as np
import pytest

from achtag.decode import HELD_PATTERNS, PATTERNS, decode, worst
from achtag.measure import chain_figures, dout_delays
from achtag.trace import TraceError, column, read_trace

CASES = Path(__file__).parent / "cases"
VDD = 1.2
EN_EDGE = 10e-6
RELEASE = EN_EDGE + 50e-6
STEP = 0.1e-6


def levels(pattern, phase_us, stop, delay_us=3.0):
    """Ideal dout: the envelope level of each half-bit, delayed by the chain."""
    time = np.arange(0, stop, STEP)
    value = np.zeros_like(time)
    bits = [pattern[0]] + list(pattern)
    for position, sent in enumerate(bits):
        start = EN_EDGE + (phase_us + (position - 1) * 100 + delay_us) * 1e-6
        middle = start + 50e-6
        end = start + 100e-6
        value[(time >= start) & (time < middle)] = 0 if sent else 1
        value[(time >= middle) & (time < end)] = 1 if sent else 0
    before = time < EN_EDGE + (phase_us - 100 + delay_us) * 1e-6
    value[before] = 0 if bits[0] else 1
    return time, value * VDD


def enable(time):
    return np.where(time >= EN_EDGE, VDD, 0.0)


def run(dout, time, pattern="rise", phase_us=0.0, release=RELEASE):
    return decode(time, dout, enable(time), PATTERNS[pattern], phase_us, VDD, release)


def after_en(time, us):
    return time < EN_EDGE + us * 1e-6


def test_clean_pattern_decodes_with_stretch_wake():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    result = run(dout, time)
    assert result.bit_errors == 0
    assert result.wake_us == pytest.approx(95.0, abs=0.01)
    assert [bit.sent for bit in result.bits] == list(PATTERNS["rise"])


def test_glitch_inside_a_half_bit_is_one_error():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    glitch = (time > EN_EDGE + 320e-6) & (time < EN_EDGE + 321e-6)
    dout[glitch] = VDD - dout[glitch]
    result = run(dout, time)
    assert result.bit_errors == 1
    assert not result.bits[3].first_ok and result.bits[3].second_ok


def test_glitch_outside_the_windows_is_ignored():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    guard = (time > EN_EDGE + 352e-6) & (time < EN_EDGE + 354e-6)
    dout[guard] = VDD - dout[guard]
    assert run(dout, time).bit_errors == 0


def test_swapped_polarity_fails_every_bit():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    result = run(VDD - dout, time)
    assert result.bit_errors == 4
    assert math.isinf(result.wake_us)


def test_other_pattern_read_as_this_one_fails():
    time, dout = levels(PATTERNS["fall"], 0, 720e-6)
    assert run(dout, time, "rise").bit_errors == 4
    assert run(dout, time, "fall").bit_errors == 0


@pytest.mark.parametrize("pattern, stuck", [("rise", 0.0), ("fall", VDD)])
def test_dout_stuck_at_settle_level_wakes_on_bit_1(pattern, stuck):
    time, dout = levels(PATTERNS[pattern], 0, 720e-6)
    dout[after_en(time, 100)] = stuck
    result = run(dout, time, pattern)
    assert result.wake_us == pytest.approx(195.0, abs=0.01)
    assert result.bit_errors == 0


@pytest.mark.parametrize("dead_until_us, wake_us, errors", [(120, 295.0, 0), (220, 395.0, 1)])
def test_wake_bit_needs_its_first_window_after_release(dead_until_us, wake_us, errors):
    time, dout = levels(PATTERNS["fall"], 0, 720e-6)
    dout[after_en(time, dead_until_us)] = 0.0
    result = run(dout, time, "fall")
    assert result.wake_us == pytest.approx(wake_us, abs=0.01)
    assert result.bit_errors == errors


def test_dout_that_misses_edges_wakes_when_it_follows():
    # preamble 1 1, mid-bit 51 us after en; dout rises at 54 us and ignores the stream until 205 us
    phase = 1.0
    time, dout = levels(PATTERNS["rise"], phase, 720e-6)
    dout[after_en(time, 54)] = 0.0
    dout[~after_en(time, 54) & after_en(time, 205)] = VDD
    result = run(dout, time, phase_us=phase)
    assert result.wake_us == pytest.approx(296.0, abs=0.01)
    assert result.bit_errors == 0


@pytest.mark.parametrize("pattern", ["rise", "fall"])
def test_transition_before_release_never_counts(pattern):
    # bit -1 has its mid-bit edge 0.5 us before release and holds its second window
    phase = 99.5
    time, dout = levels(PATTERNS[pattern], phase, 820e-6)
    result = run(dout, time, pattern, phase)
    assert result.bits[0].index == 0
    assert result.wake_us == pytest.approx(194.5, abs=0.01)
    assert result.bit_errors == 0


def test_transition_after_release_counts():
    phase = 0.5
    time, dout = levels(PATTERNS["rise"], phase, 720e-6)
    dout[after_en(time, 50)] = 0.0
    assert run(dout, time, phase_us=phase).wake_us == pytest.approx(95.5, abs=0.01)


def test_fall_stream_at_70_us_wakes_on_bit_0():
    # bit -1 holds its second window from 30 to 65 us, mostly during settle
    phase = 70.0
    time, dout = levels(PATTERNS["fall"], phase, 820e-6)
    result = run(dout, time, "fall", phase)
    assert result.wake_us == pytest.approx(165.0, abs=0.01)
    assert result.wake_us != pytest.approx(65.0, abs=1.0)


def test_release_inside_first_window_leaves_it_unchecked():
    # bit 0 runs from 25 us, its first window from 35 to 70 us holds release
    phase = 25.0
    time, dout = levels(PATTERNS["rise"], phase, 820e-6)
    dout[after_en(time, 50)] = VDD
    result = run(dout, time, phase_us=phase)
    assert not result.bits[0].first_checked and result.bits[0].counts
    assert result.wake_us == pytest.approx(120.0, abs=0.01)


def test_first_window_after_release_is_checked():
    phase = 25.0
    time, dout = levels(PATTERNS["rise"], phase, 820e-6)
    dout[after_en(time, 50)] = VDD
    result = run(dout, time, phase_us=phase, release=EN_EDGE + 20e-6)
    assert result.bits[0].first_checked and not result.bits[0].counts
    assert result.wake_us == pytest.approx(220.0, abs=0.01)


def test_windows_before_the_trace_are_skipped():
    # with en 10 us into the trace, bit -1 of a 5 us phase has its windows before time 0
    phase = 5.0
    time, dout = levels(PATTERNS["rise"], phase, 720e-6)
    result = run(dout, time, phase_us=phase)
    assert [bit.index for bit in result.bits] == [0, 1, 2, 3, 4, 5]
    assert result.wake_us == pytest.approx(100.0, abs=0.01)
    assert result.bit_errors == 0


def run_held(dout, time, pattern, phase_us):
    return decode(time, dout, enable(time), HELD_PATTERNS[pattern], phase_us, VDD, RELEASE)


@pytest.mark.parametrize("pattern, phase, wake_us", [
    ("rise_held", -5.0, 190.0), ("fall_held", -5.0, 190.0),
    ("rise_held", -50.0, 145.0), ("fall_held", -50.0, 145.0)])
def test_held_stream_followed_wakes_on_bit_1(pattern, phase, wake_us):
    time, dout = levels(HELD_PATTERNS[pattern], phase, 420e-6)
    result = run_held(dout, time, pattern, phase)
    assert [bit.index for bit in result.bits] == [1, 2]
    assert result.wake_us == pytest.approx(wake_us, abs=0.01)


@pytest.mark.parametrize("pattern, phase, first_edge_us, wake_us", [
    ("rise_held", -5.0, 145.0, 290.0), ("fall_held", -5.0, 145.0, 290.0),
    ("rise_held", -50.0, 100.0, 245.0), ("fall_held", -50.0, 100.0, 245.0)])
def test_held_stream_with_stale_dout_loses_bit_1(pattern, phase, first_edge_us, wake_us):
    # dout keeps its level from settle until the first envelope edge after release
    time, dout = levels(HELD_PATTERNS[pattern], phase, 420e-6)
    stale = ~after_en(time, 50) & after_en(time, first_edge_us + 3.0)
    dout[stale] = VDD - dout[stale]
    result = run_held(dout, time, pattern, phase)
    assert not result.bits[0].first_ok and result.bits[0].second_ok
    assert result.wake_us == pytest.approx(wake_us, abs=0.01)


def test_release_outside_the_trace_fails():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    with pytest.raises(TraceError):
        run(dout, time, release=EN_EDGE - 1e-6)
    with pytest.raises(TraceError):
        run(dout, time, release=800e-6)


def test_worst_picks_the_larger_in_both_orders():
    assert worst([195.0, 295.0]) == 295.0
    assert worst([295.0, 195.0]) == 295.0
    with pytest.raises(ValueError):
        worst([])


def test_no_enable_edge_fails():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    with pytest.raises(TraceError):
        decode(time, dout, np.zeros_like(time), PATTERNS["rise"], 0.0, VDD, RELEASE)


def test_trace_shorter_than_the_stream_fails():
    time, dout = levels(PATTERNS["rise"], 0, 500e-6)
    with pytest.raises(TraceError):
        run(dout, time)


def test_read_trace_case():
    trace = read_trace(CASES / "trace_short.txt")
    assert list(trace) == ["time", "v(dout)", "v(en)"]
    assert trace["v(dout)"][2] == pytest.approx(1.2)


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        read_trace(CASES / "no_such_trace.txt")


@pytest.mark.parametrize("name", ["trace_garbled.txt", "trace_short_row.txt", "trace_no_header.txt"])
def test_garbled_trace_fails(name):
    with pytest.raises(TraceError):
        read_trace(CASES / name)


def square_amp(time, pattern, swing, offset, vmid=0.5):
    """Inverting amplifier output: low while the envelope is high."""
    _, envelope = levels(pattern, 0, time[-1] + STEP, delay_us=0.0)
    envelope = envelope[: time.size] / VDD
    return vmid + offset + swing / 2 - swing * envelope


def test_chain_figures_known_answer():
    time = np.arange(0, 720e-6, STEP)
    pattern = PATTERNS["rise"]
    vamp = square_amp(time, pattern, 0.24, 0.012)
    vmid = np.full_like(time, 0.5)
    figures = chain_figures(time, vamp, vmid, EN_EDGE, EN_EDGE + 50e-6, pattern, 0.0)
    assert figures["swing_mv"] == pytest.approx(240.0, abs=0.5)
    assert figures["dc_offset_mv"] == pytest.approx(12.0, abs=0.5)
    assert figures["bit1_offset_mv"] == pytest.approx(12.0, abs=0.5)


def test_chain_figures_sign_of_swing_and_offset():
    time = np.arange(0, 720e-6, STEP)
    pattern = PATTERNS["fall"]
    vamp = square_amp(time, pattern, -0.1, -0.02)
    vmid = np.full_like(time, 0.5)
    figures = chain_figures(time, vamp, vmid, EN_EDGE, EN_EDGE + 50e-6, pattern, 0.0)
    assert figures["swing_mv"] == pytest.approx(-100.0, abs=0.5)
    assert figures["dc_offset_mv"] == pytest.approx(-20.0, abs=0.5)


def test_release_offset_reads_after_release():
    time = np.arange(0, 720e-6, STEP)
    vmid = np.full_like(time, 0.5)
    vamp = np.where(time < 61e-6, 0.5, 0.58)
    figures = chain_figures(time, vamp, vmid, EN_EDGE, 60e-6, PATTERNS["rise"], 0.0)
    assert figures["release_offset_mv"] == pytest.approx(80.0, abs=2.0)


def test_chain_figures_window_outside_trace_fails():
    time = np.arange(0, 300e-6, STEP)
    flat = np.full_like(time, 0.5)
    with pytest.raises(TraceError):
        chain_figures(time, flat, flat, EN_EDGE, 60e-6, PATTERNS["rise"], 0.0)


def test_stream_stimulus_levels_and_edges():
    from achtag.chain import INJECT_RATIO, stream_pwl

    text = stream_pwl(PATTERNS["rise"], 0.0, 0.070, 0.075, 712.0)
    fields = text.split()
    points = [(float(time[:-1]), float(value)) for time, value in zip(fields[::2], fields[1::2])]
    level_at = lambda t: [value for time, value in points if time <= t][-1]
    assert points[0][0] == 0.0
    # a 1 is a low envelope in its first half and a high one in its second
    assert level_at(30.0) == pytest.approx(INJECT_RATIO * 0.070)
    assert level_at(80.0) == pytest.approx(INJECT_RATIO * 0.075)
    # bit 4 is a 0 and bit 5 a 1, with en at 10 us
    assert level_at(430.0) == pytest.approx(INJECT_RATIO * 0.075)
    assert level_at(480.0) == pytest.approx(INJECT_RATIO * 0.070)
    assert level_at(530.0) == pytest.approx(INJECT_RATIO * 0.070)
    assert level_at(580.0) == pytest.approx(INJECT_RATIO * 0.075)
    assert points[-1][0] == 712.0


def envelope(pattern, phase_us, stop):
    """tin as the test pin sees it: three times venv, high for a high carrier."""
    time, level = levels(pattern, phase_us, stop, delay_us=0.0)
    return time, 0.210 + 0.014 * level / VDD


def follower(time, tin, rise_us, fall_us):
    """dout that follows each tin edge after its own delay."""
    high = tin > tin.mean()
    dout = np.where(high, VDD, 0.0)
    for i in np.flatnonzero(high[1:] != high[:-1]):
        delay = (rise_us if high[i + 1] else fall_us) * 1e-6
        stretch = (time > time[i]) & (time <= time[i] + delay)
        dout[stretch] = 0.0 if high[i + 1] else VDD
    return dout


def slowest(delays):
    return max(delays, key=lambda item: item[1])


def test_dout_delay_known_answer():
    time, tin = envelope(PATTERNS["rise"], 10.0, 720e-6)
    delays = dout_delays(time, tin, follower(time, tin, 3.0, 3.0), RELEASE, VDD)
    assert len(delays) == 10
    assert all(delay == pytest.approx(3.0, abs=0.15) for _, delay, _ in delays)
    assert delays[0][0] == pytest.approx(1e6 * EN_EDGE + 60.0, abs=0.1)
    assert delays[0][2] is True and delays[1][2] is False


@pytest.mark.parametrize("rise_us, fall_us, rising", [(3.0, 7.5, False), (7.5, 3.0, True)])
def test_dout_delay_worst_in_both_orders(rise_us, fall_us, rising):
    time, tin = envelope(PATTERNS["fall"], 0, 720e-6)
    delays = dout_delays(time, tin, follower(time, tin, rise_us, fall_us), RELEASE, VDD)
    worst_edge = slowest(delays)
    assert worst_edge[1] == pytest.approx(7.5, abs=0.15)
    assert worst_edge[2] is rising


def test_dout_delay_one_slow_edge_in_either_order():
    time, tin = envelope(PATTERNS["rise"], 0, 720e-6)
    dout = follower(time, tin, 3.0, 3.0)
    early = follower(time, tin, 9.0, 3.0)
    dout[after_en(time, 150)] = early[after_en(time, 150)]
    first = slowest(dout_delays(time, tin, dout, RELEASE, VDD))
    assert first[1] == pytest.approx(9.0, abs=0.15) and first[0] < 150.0
    dout = follower(time, tin, 3.0, 3.0)
    dout[~after_en(time, 500)] = early[~after_en(time, 500)]
    last = slowest(dout_delays(time, tin, dout, RELEASE, VDD))
    assert last[1] == pytest.approx(9.0, abs=0.15) and last[0] > 500.0


def test_dout_delay_swapped_direction_is_a_miss():
    time, tin = envelope(PATTERNS["rise"], 0, 720e-6)
    dout = VDD - follower(time, tin, 3.0, 3.0)
    delays = dout_delays(time, tin, dout, RELEASE, VDD)
    assert min(delay for _, delay, _ in delays) > 40.0


def test_dout_delay_ignores_edges_before_release():
    time, tin = envelope(PATTERNS["rise"], 99.5, 820e-6)
    dout = follower(time, tin, 3.0, 3.0)
    dout[after_en(time, 50)] = 0.0
    delays = dout_delays(time, tin, dout, RELEASE, VDD)
    assert delays[0][0] > 1e6 * RELEASE
    assert slowest(delays)[1] == pytest.approx(3.0, abs=0.15)


def test_dout_delay_missed_last_edge_runs_to_the_end():
    time, tin = envelope(PATTERNS["rise"], 0, 720e-6)
    dout = follower(time, tin, 3.0, 3.0)
    dout[~after_en(time, 590)] = VDD
    last = slowest(dout_delays(time, tin, dout, RELEASE, VDD))
    assert last[2] is False and last[1] > 50.0


def test_dout_delay_bad_input_fails():
    time, tin = envelope(PATTERNS["rise"], 0, 720e-6)
    dout = follower(time, tin, 3.0, 3.0)
    with pytest.raises(TraceError):
        dout_delays(time, np.full_like(time, 0.21), dout, RELEASE, VDD)
    garbled = dout.copy()
    garbled[3000] = np.nan
    with pytest.raises(TraceError):
        dout_delays(time, tin, garbled, RELEASE, VDD)
    with pytest.raises(TraceError):
        dout_delays(time, tin, dout, time[-1], VDD)
    with pytest.raises(TraceError):
        column(read_trace(CASES / "trace_short.txt"), "tin")


def test_dout_delay_edge_already_followed_is_zero():
    # dout sits low from release, so the falling edge 20 us after release asks nothing of it
    time, tin = envelope(PATTERNS["rise"], 70.0, 820e-6)
    dout = follower(time, tin, 3.0, 3.0)
    dout[~after_en(time, 50) & after_en(time, 75)] = 0.0
    delays = dout_delays(time, tin, dout, RELEASE, VDD)
    assert delays[0][2] is False and delays[0][1] == 0.0
    assert slowest(delays)[1] == pytest.approx(3.0, abs=0.15)


def test_dout_delay_runs_to_the_last_crossing():
    time, tin = envelope(PATTERNS["rise"], 10.0, 720e-6)
    dout = follower(time, tin, 3.0, 3.0)
    bounce = (time > EN_EDGE + 64e-6) & (time < EN_EDGE + 66e-6)
    dout[bounce] = 0.0
    first = dout_delays(time, tin, dout, RELEASE, VDD)[0]
    assert first[2] is True and first[1] == pytest.approx(6.0, abs=0.15)
