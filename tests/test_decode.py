import math
from pathlib import Path

import numpy as np
import pytest

from achtag.decode import PATTERNS, decode, worst
from achtag.measure import chain_figures
from achtag.trace import TraceError, read_trace

CASES = Path(__file__).parent / "cases"
VDD = 1.2
EN_EDGE = 10e-6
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


def run(dout, time, pattern="rise", phase_us=0.0):
    return decode(time, dout, enable(time), PATTERNS[pattern], phase_us, VDD)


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


@pytest.mark.parametrize("dead_until_us, wake_us, errors", [(120, 195.0, 0), (220, 295.0, 1)])
def test_wake_after_dead_start(dead_until_us, wake_us, errors):
    time, dout = levels(PATTERNS["fall"], 0, 720e-6)
    dout[time < EN_EDGE + dead_until_us * 1e-6] = 0.0
    result = run(dout, time, "fall")
    assert result.wake_us == pytest.approx(wake_us, abs=0.01)
    assert result.bit_errors == errors


def test_bit_decided_from_second_half():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    dout[(time > EN_EDGE + 100e-6) & (time < EN_EDGE + 150e-6)] = VDD
    dout[time < EN_EDGE + 100e-6] = 0.0
    result = run(dout, time)
    assert not result.bits[1].first_ok and result.bits[1].second_ok
    assert result.wake_us == pytest.approx(195.0, abs=0.01)


def test_stream_phase_moves_the_grid():
    phase = 97.0
    time, dout = levels(PATTERNS["rise"], phase, 820e-6)
    result = run(dout, time, phase_us=phase)
    assert result.bit_errors == 0
    assert result.bits[0].index == -1
    assert result.wake_us == pytest.approx(phase - 5.0, abs=0.01)
    assert run(dout, time, phase_us=0.0).bit_errors > 0


def test_worst_picks_the_larger_in_both_orders():
    assert worst([195.0, 295.0]) == 295.0
    assert worst([295.0, 195.0]) == 295.0
    with pytest.raises(ValueError):
        worst([])


def test_no_enable_edge_fails():
    time, dout = levels(PATTERNS["rise"], 0, 720e-6)
    with pytest.raises(TraceError):
        decode(time, dout, np.zeros_like(time), PATTERNS["rise"], 0.0, VDD)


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
