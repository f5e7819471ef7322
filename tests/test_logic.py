import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from achtag.chain import BenchError
from achtag.logic import CLOCK_US, SETTLE_CYCLES, WINDOW_CYCLES, Case, count_edges, judge, level, square_wave
from achtag.trace import TraceError

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
VMID = 0.5
STEP = 0.5e-6


def pwl_points(text):
    fields = text.split()
    return [(float(fields[i].rstrip("u")), float(fields[i + 1])) for i in range(0, len(fields), 2)]


def test_square_wave_edges_and_levels():
    points = pwl_points(square_wave(5e3, 0.21, 15e-3, 1000.0))
    values = {round(value, 6) for _, value in points}
    assert values == {0.2175, 0.2025}
    # one edge every 100 us, each 1 us long, high first
    falls = [time for (time, value), (_, after) in zip(points, points[1:]) if value > after]
    assert falls[:3] == [100.0, 300.0, 500.0]
    assert points[0] == (0.0, 0.2175)


def test_square_wave_edge_count_follows_the_rate():
    # edges at every half period before the stop, two points each
    slow = pwl_points(square_wave(2.5e3, 0.21, 15e-3, 1000.0))
    fast = pwl_points(square_wave(10e3, 0.21, 15e-3, 1000.0))
    assert (len(slow) - 2) // 2 == 4
    assert (len(fast) - 2) // 2 == 19


def test_square_wave_flat_without_rate():
    assert pwl_points(square_wave(0, 0.21, 15e-3, 500.0)) == [(0.0, 0.21), (500.0, 0.21)]


def test_square_wave_refuses_edges_longer_than_a_half():
    with pytest.raises(BenchError):
        square_wave(1e6, 0.21, 15e-3, 100.0)


def test_level_reads_high_low_and_refuses_the_middle():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6])
    signal = np.array([0.0, 1.2, 0.6, 1.2])
    assert level(time, signal, 1e-6, VDD) is True
    assert level(time, signal, 0.0, VDD) is False
    with pytest.raises(TraceError):
        level(time, signal, 2e-6, VDD)
    with pytest.raises(TraceError):
        level(time, signal, 5e-6, VDD)


def test_count_edges_both_ways_inside_the_window():
    time = np.arange(0, 1e-3, 1e-6)
    signal = np.where((time // 100e-6) % 2 == 0, VDD, 0.0)
    assert count_edges(time, signal, 0.0, 1e-3, VDD) == 9
    assert count_edges(time, signal, 250e-6, 550e-6, VDD) == 3
    assert count_edges(time, np.zeros_like(time), 0.0, 1e-3, VDD) == 0


def logic_trace(test_at_us=2.0, passes=True, settle_cycles=SETTLE_CYCLES, vamp_offset=0.0):
    """Ideal waveforms of one test-mode run: clock edges at 10 us and every 10 us after."""
    test_edge = (np.floor(test_at_us / CLOCK_US) + 1) * CLOCK_US * 1e-6
    release = test_edge + settle_cycles * CLOCK_US * 1e-6
    window_end = release + WINDOW_CYCLES * CLOCK_US * 1e-6
    time = np.arange(0, window_end + 60e-6, STEP)
    en_edge = CLOCK_US * 1e-6
    settle = np.where((time < release) & ((time < en_edge + 50e-6) | (time >= test_edge)), VDD, 0.0)
    vamp = np.full_like(time, VMID)
    vamp[(time > release) & (time < release + 20e-6)] += vamp_offset
    return time, {
        "time": time,
        "test_en": np.where(time >= test_edge, VDD, 0.0),
        "settle": settle,
        "vamp": vamp,
        "done": np.where(time >= window_end, VDD, 0.0),
        "pass": np.where((time >= window_end) & passes, VDD, 0.0),
        "dout": np.where((time // 100e-6) % 2 == 0, VDD, 0.0),
    }


def failed(checks):
    return [text for text, passed in checks if not passed]


def test_judge_passes_a_good_run():
    time, trace = logic_trace()
    checks, edges = judge(time, trace, Case(5e3, True), VDD, VMID)
    assert failed(checks) == []
    assert 9 <= edges <= 10


def test_judge_catches_pass_on_either_side():
    time, trace = logic_trace(passes=True)
    assert len(failed(judge(time, trace, Case(5e3, False), VDD, VMID)[0])) == 1
    time, trace = logic_trace(passes=False)
    assert len(failed(judge(time, trace, Case(5e3, True), VDD, VMID)[0])) == 1


def test_judge_catches_a_short_settle_after_a_mode_change():
    time, trace = logic_trace(test_at_us=300.0, settle_cycles=2)
    missed = failed(judge(time, trace, Case(5e3, True, test_at_us=300.0), VDD, VMID)[0])
    assert len(missed) == 1 and missed[0].startswith("settle released 20.0 us")


def test_judge_catches_an_amplifier_off_centre_in_both_directions():
    for offset in (0.3, -0.3):
        time, trace = logic_trace(vamp_offset=offset)
        missed = failed(judge(time, trace, Case(5e3, True), VDD, VMID)[0])
        assert len(missed) == 1 and missed[0].startswith("vamp 300.0 mV")


def test_judge_needs_every_column():
    time, trace = logic_trace()
    del trace["done"]
    with pytest.raises(TraceError):
        judge(time, trace, Case(5e3, True), VDD, VMID)


def test_judge_counts_a_missing_resettle_as_failures():
    time, trace = logic_trace(test_at_us=300.0)
    trace["settle"] = np.where(time < 60e-6, VDD, 0.0)
    missed = failed(judge(time, trace, Case(5e3, True, test_at_us=300.0), VDD, VMID)[0])
    assert "settle raised with test_en" in missed
    assert any(text.startswith("settle released 0.0 us") for text in missed)


# icarus reset test

def reset_test(folder, control_text):
    """tb/reset.sh run in a scratch tree whose rtl/demod_ctrl.sv holds control_text, or is missing for None."""
    for name in ("tb", "rtl", "out"):
        (folder / name).mkdir()
    for name in ("reset_tb.sv", "reset.sh"):
        shutil.copy(ROOT / "tb" / name, folder / "tb" / name)
    if control_text is not None:
        (folder / "rtl" / "demod_ctrl.sv").write_text(control_text)
    return subprocess.run(["sh", "tb/reset.sh"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder / "out")})


def control_variant(*changes):
    """rtl/demod_ctrl.sv with each (old, new) pair of changes made once."""
    text = (ROOT / "rtl" / "demod_ctrl.sv").read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    return text


def test_reset_test_passes_the_logic(tmp_path):
    result = reset_test(tmp_path, (ROOT / "rtl" / "demod_ctrl.sv").read_text())
    assert result.returncode == 0, result.stderr
    assert "settle released 5 times, each 5 periods after en or test_en changed" in result.stdout
    assert result.stdout.splitlines()[-1] == "unknown_outputs = 0"


def test_reset_test_catches_a_combinational_settle(tmp_path):
    # the earlier logic: settle as a combinational OR of the timer and en
    combinational = control_variant(
        ("            settle       <= 1'b1;\n", ""),
        ("            settle       <= (settle_next != 0) || !rx_req;\n", ""),
        ("    // edge counter, test mode only", "    assign settle = (settle_count != 0) || !en;\n\n    // edge counter, test mode only"))
    result = reset_test(tmp_path, combinational)
    assert result.returncode != 0
    assert "settle followed en or the timer between clock edges" in result.stdout + result.stderr


def test_reset_test_catches_a_settle_one_cycle_late(tmp_path):
    late = control_variant(("(settle_next != 0) || !rx_req", "(settle_count != 0) || !en"))
    result = reset_test(tmp_path, late)
    assert result.returncode != 0
    assert "60.0 us after en or test_en changed" in result.stdout + result.stderr


def test_reset_test_catches_settle_low_in_reset(tmp_path):
    low = control_variant(("settle       <= 1'b1;", "settle       <= 1'b0;"))
    result = reset_test(tmp_path, low)
    assert result.returncode != 0
    assert "settle 0 at 2.0 us (reset, inputs x), reference 1" in result.stdout + result.stderr


def test_reset_test_fails_without_the_logic(tmp_path):
    assert reset_test(tmp_path, None).returncode != 0
