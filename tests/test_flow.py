from pathlib import Path

import pytest

from achtag.flow import (FlowError, antenna_violations, design_summary, drc_violations, make_variables,
                         read_report, router_violations, sections, timing, worst_slack)

CASES = Path(__file__).parent / "cases"


def sta_text():
    return (CASES / "flow_sta_fast.log").read_text()


def report_section(text, name):
    return sections(text, ("units", "annotation", "unloaded outputs", "setup", "hold"))[name]


def swap_paths(lines):
    """The same report with its first path moved last."""
    starts = [index for index, line in enumerate(lines) if line.startswith("Startpoint:")]
    assert len(starts) == 2
    return lines[starts[1]:] + lines[:starts[1]]


# detailed router

def test_drc_report_counts_its_entries():
    assert drc_violations(read_report(CASES / "flow_drc_5.rpt")) == 5


def test_empty_drc_report_is_clean():
    assert drc_violations("") == 0


def test_drc_entry_without_bbox_fails():
    text = (CASES / "flow_drc_5.rpt").read_text()
    lines = [line for line in text.splitlines() if "bbox" not in line or "net27" in line]
    with pytest.raises(FlowError):
        drc_violations("\n".join(lines))


def test_drc_report_with_foreign_line_fails():
    text = (CASES / "flow_drc_5.rpt").read_text()
    with pytest.raises(FlowError, match="unparsed"):
        drc_violations(text + "Total 5\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        read_report(tmp_path / "5_route_drc.rpt")


def test_router_log_gives_last_iteration():
    assert router_violations((CASES / "flow_route_5.log").read_text()) == 5


def test_router_log_takes_last_count_in_either_order():
    done = "[INFO DRT-0198] Complete detail routing.\n"
    first = "[INFO DRT-0199]   Number of violations = 57.\n"
    second = "[INFO DRT-0199]   Number of violations = 5.\n"
    assert router_violations(first + second + done) == 5
    assert router_violations(second + first + done) == 57


def test_router_log_without_count_or_completion_fails():
    text = (CASES / "flow_route_5.log").read_text()
    with pytest.raises(FlowError):
        router_violations(text.replace("Number of violations", "violations"))
    with pytest.raises(FlowError):
        router_violations(text.replace("Complete detail routing", "Detail routing"))


# antennas and design summary

def test_check_session_known_answer():
    parts = sections((CASES / "flow_check.log").read_text(), ("antennas", "design"))
    assert antenna_violations(parts["antennas"]) == (0, 0)
    summary = design_summary(parts["design"])
    assert summary == {"cells": 150, "registers": 21, "cell_area_um2": 2429.5, "die_um": [113.12, 113.12]}


def test_antenna_counts_in_either_order():
    nets = "[INFO ANT-0002] Found 2 net violations."
    pins = "[INFO ANT-0001] Found 3 pin violations."
    assert antenna_violations([nets, pins]) == (2, 3)
    assert antenna_violations([pins, nets]) == (2, 3)


@pytest.mark.parametrize("lines", [
    ["[INFO ANT-0002] Found 0 net violations."],
    ["[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0001] Found 0 pin violations.",
     "[INFO ANT-0002] Found 1 net violations."],
    ["[INFO ANT-0002] Found some net violations.", "[INFO ANT-0001] Found 0 pin violations."],
])
def test_garbled_antenna_check_fails(lines):
    with pytest.raises(FlowError):
        antenna_violations(lines)


def test_design_summary_with_missing_or_garbled_line_fails():
    with pytest.raises(FlowError, match="no registers"):
        design_summary(["cells 150", "cell_area_um2 2429.5", "die_um 113.12 113.12"])
    with pytest.raises(FlowError):
        design_summary(["cells many", "registers 21", "cell_area_um2 2429.5", "die_um 113.12 113.12"])


def test_session_without_end_marker_fails():
    text = (CASES / "flow_check.log").read_text().replace("== end", "")
    with pytest.raises(FlowError, match="end is missing"):
        sections(text, ("antennas", "design"))


# timing

def test_timing_known_answer():
    result = timing(sta_text())
    setup, hold = result["setup"], result["hold"]
    assert setup[0] == pytest.approx(7998.6821, abs=1e-4)
    assert hold[0] == pytest.approx(0.1877, abs=1e-4)
    assert hold[1:] == ("window_count[4]$_DFFE_PN0P_", "window_count[4]$_DFFE_PN0P_", "clk")
    assert setup[1] == "rx_req"


@pytest.mark.parametrize("check, path_type, worst", [("setup", "max", 7998.6821), ("hold", "min", 0.1877)])
def test_worst_path_in_either_order(check, path_type, worst):
    lines = report_section(sta_text(), check)
    assert worst_slack(lines, path_type)[0] == pytest.approx(worst, abs=1e-4)
    assert worst_slack(swap_paths(lines), path_type)[0] == pytest.approx(worst, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    text = sta_text().replace("0.1877   slack (MET)", "-0.1877   slack (VIOLATED)")
    assert timing(text)["hold"][0] == pytest.approx(-0.1877, abs=1e-4)


def test_picoseconds_are_scaled_to_nanoseconds():
    text = sta_text().replace(" time 1ns", " time 1ps")
    assert timing(text)["hold"][0] == pytest.approx(0.1877e-3, abs=1e-7)


@pytest.mark.parametrize("old, new", [
    ("0.1877   slack (MET)", "-0.1877   slack (MET)"),
    ("0.1877   slack (MET)", "0.1877   slack (VIOLATED)"),
    ("0.1877   slack (MET)", "-0.0000   slack (VIOLATED)"),
    ("0.1877   slack (MET)", "slack (MET)"),
    ("0.1877   slack (MET)", ""),
    ("Path Type: min", "Path Type: max"),
    (" time 1ns", " time 1s"),
    ("== hold", "== hold\nTiming is not up to date."),
    ("Found 3 unannotated drivers.\n clkload0/Y\n", "Found 4 unannotated drivers.\n clkload0/Y\n _112_/X\n"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n _112_/X"),
    ("== unloaded outputs\nclkload0/Y\n", "== unloaded outputs\n"),
    ("== setup", "== checks"),
])
def test_garbled_timing_report_fails(old, new):
    text = sta_text()
    assert old in text
    with pytest.raises(FlowError):
        timing(text.replace(old, new, 1))


def test_report_without_paths_fails():
    with pytest.raises(FlowError, match="no paths"):
        worst_slack(["No paths found."], "min")
    with pytest.raises(FlowError, match="no path"):
        worst_slack([""], "min")


# make

def test_make_variables_known_answer():
    text = "SLOW_LIB_FILES: /lib/slow.lib \nFAST_LIB_FILES: /lib/fast.lib /lib/io_fast.lib"
    found = make_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
    assert found == {"SLOW_LIB_FILES": ["/lib/slow.lib"], "FAST_LIB_FILES": ["/lib/fast.lib", "/lib/io_fast.lib"]}


@pytest.mark.parametrize("text", [
    "SLOW_LIB_FILES: /lib/slow.lib",
    "SLOW_LIB_FILES: /lib/slow.lib\nFAST_LIB_FILES: ",
    "SLOW_LIB_FILES: /lib/slow.lib\nFAST_LIB_FILES: /lib/fast.lib\nmake: warning",
])
def test_missing_or_garbled_make_variables_fail(text):
    with pytest.raises(FlowError):
        make_variables(text, ("SLOW_LIB_FILES", "FAST_LIB_FILES"))
