import os
import subprocess
import sys
from pathlib import Path

import pytest

from achtag.chain import BenchError, deep_levels, figures_of, ngspice_failure, nodeset_lines, with_params
from achtag.model import ModelError

ROOT = Path(__file__).resolve().parents[1]

CLEAN_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Operating point simulation skipped by 'uic',
  now using transient initial conditions.
venv_dc_mv = 89.73
"""

FALLBACK_LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Starting true gmin stepping
True gmin stepping failed
Starting source stepping
source stepping failed
Transient op started
Transient op finished successfully
venv_dc_mv = 3.1
"""

PLAIN_DECK = "vdd vdd 0 1.2\n.control\nop\ntran 50p 5u\n.endc\n.end\n"
OPTRAN_DECK = "vdd vdd 0 1.2\n.control\noptran 0 0 0 0.5u 400u 20u\nop\n.endc\n.end\n"


# run checks

def test_clean_run_is_read():
    assert ngspice_failure(0, CLEAN_LOG, PLAIN_DECK) is None


def test_unasked_transient_operating_point_fails():
    assert "fell back" in ngspice_failure(0, FALLBACK_LOG, PLAIN_DECK)


def test_transient_operating_point_asked_by_optran_is_read():
    assert ngspice_failure(0, FALLBACK_LOG, OPTRAN_DECK) is None


def test_optran_named_in_a_comment_does_not_ask():
    deck = "* no optran here\n" + PLAIN_DECK
    assert ngspice_failure(0, FALLBACK_LOG, deck) is not None


@pytest.mark.parametrize("log", ["doAnalyses: TRAN:  Timestep too small; time = 6.1e-05", "Error: no such vector",
                                 "simulation interrupted"])
def test_reported_failure_fails(log):
    assert ngspice_failure(0, CLEAN_LOG + log, PLAIN_DECK) is not None


def test_nonzero_exit_fails():
    assert ngspice_failure(1, CLEAN_LOG, PLAIN_DECK) is not None


# printed figures

def test_figures_are_read_by_name():
    text = "rf_peak_mv = 103.6\nvenv_dc_mv = 89.73\nvenv_step_mv = 5.225\n# venv_off_mv = 1\n"
    assert figures_of(text, ["venv_step_mv", "venv_dc_mv"]) == {"venv_step_mv": 5.225, "venv_dc_mv": 89.73}


@pytest.mark.parametrize("text", ["", "venv_dc_mv = \n", "venv_dc_mv = 89.73\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(BenchError):
        figures_of(text, ["venv_dc_mv", "venv_step_mv"])


def test_params_are_placed_last():
    body = with_params("title\n.param unbiased=1\n.end\n", unbiased=0)
    assert body.index(".param unbiased=0") > body.index(".param unbiased=1")
    assert body.rstrip().endswith(".end")


def test_deck_without_end_is_refused():
    with pytest.raises(BenchError):
        with_params("title\n.param unbiased=1\n", unbiased=0)


# power-up state as operating-point hints

STATE = """* Intermediate Transient Solution
* Circuit: carrier stage of the receiver chain
* Recorded at simulation time: 6e-05
.ic v(vdd) = 1.2
.ic v(xenv.g2) = 0.311712
.ic v(venv) = -4.38949e-04
"""


def test_state_becomes_nodeset_lines(tmp_path):
    state = tmp_path / "state.ic"
    state.write_text(STATE)
    assert nodeset_lines(state).splitlines() == [".nodeset v(vdd)=1.2", ".nodeset v(xenv.g2)=0.311712",
                                                 ".nodeset v(venv)=-4.38949e-04"]


@pytest.mark.parametrize("text", ["* only a comment\n", STATE + ".ic v(x) = nan\n", STATE + ".ic v(x)\n"])
def test_empty_or_garbled_state_fails(tmp_path, text):
    state = tmp_path / "state.ic"
    state.write_text(text)
    with pytest.raises(BenchError):
        nodeset_lines(state)


def test_missing_state_fails(tmp_path):
    with pytest.raises(BenchError):
        nodeset_lines(tmp_path / "state.ic")


# check after a plain deck

def run_log_check(folder, log, deck=PLAIN_DECK):
    if log is not None:
        (folder / "run.log").write_text(log)
    (folder / "run.sp").write_text(deck)
    return subprocess.run([sys.executable, "-m", "achtag.runlog"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_run_log_check_reads_a_clean_run(tmp_path):
    assert run_log_check(tmp_path, CLEAN_LOG).returncode == 0


def test_run_log_check_fails_on_a_fallback(tmp_path):
    result = run_log_check(tmp_path, FALLBACK_LOG)
    assert result.returncode != 0 and "fell back" in result.stderr


def test_run_log_check_fails_without_a_log(tmp_path):
    assert run_log_check(tmp_path, None).returncode != 0


# levels of the deep-modulation case

def test_deep_levels_follow_the_detector_law():
    # venv = k A^n with n = 1.5, so the 2% step of 60 mV is 60 ((1.02/0.98)^1.5 - 1)
    step = 60.0 * ((1.02 / 0.98) ** 1.5 - 1)
    levels = deep_levels({"rf_peak_mv": 98.0, "venv_dc_mv": 60.0, "venv_step_mv": step}, 0.2)
    assert levels["venv_dc_mv"] == pytest.approx(60.0 * (0.8 / 0.98) ** 1.5, rel=1e-9)
    assert levels["venv_step_mv"] == pytest.approx(60.0 * ((1.2 / 0.98) ** 1.5 - (0.8 / 0.98) ** 1.5), rel=1e-9)


def test_deep_levels_grow_with_the_index():
    carrier = {"rf_peak_mv": 104.1, "venv_dc_mv": 68.34, "venv_step_mv": 4.473}
    shallow, deep = deep_levels(carrier, 0.1), deep_levels(carrier, 0.2)
    assert deep["venv_step_mv"] > shallow["venv_step_mv"] > carrier["venv_step_mv"]
    assert deep["venv_dc_mv"] < shallow["venv_dc_mv"] < carrier["venv_dc_mv"]


@pytest.mark.parametrize("carrier", [{"rf_peak_mv": 104.1, "venv_dc_mv": 68.34},
                                     {"rf_peak_mv": 104.1, "venv_dc_mv": 68.34, "venv_step_mv": -4.4}])
def test_deep_levels_need_a_whole_carrier(carrier):
    with pytest.raises((KeyError, ModelError)):
        deep_levels(carrier)
