import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("fingers", ROOT / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fingers)


def exactly(number):
    return pytest.approx(number, rel=1e-9, abs=0)


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if fingers.parse_mos(line)}


def parameters(fields):
    return {name: fingers.value(text) for name, text in (f.split("=") for f in fields[6:]) if name != "pre_layout"}


def test_parallel_fingers_merge_with_swapped_areas():
    merged = devices(fingers.merge((CASES / "fingers_extracted.spice").read_text().splitlines(True)))
    assert set(merged) == {"X0", "X2", "X3", "X4"}
    first = parameters(merged["X0"])
    assert merged["X0"][1:4] == ["a", "g", "vss"]
    assert first["w"] == exactly(2e-6)
    assert first["ng"] == 2
    # X1 has drain and source the other way round, so its as adds to ad
    assert first["ad"] == exactly(0.4e-12)
    assert first["as"] == exactly(0.8e-12)
    assert first["pd"] == exactly(2e-6)
    assert first["ps"] == exactly(4e-6)


def test_other_gate_or_length_stays_apart():
    merged = devices(fingers.merge((CASES / "fingers_extracted.spice").read_text().splitlines(True)))
    assert parameters(merged["X3"])["ng"] == 1
    assert parameters(merged["X4"])["w"] == exactly(2e-6)
    assert parameters(merged["X2"])["w"] == exactly(1e-6)


def test_other_lines_are_kept():
    lines = (CASES / "fingers_extracted.spice").read_text().splitlines(True)
    merged = fingers.merge(lines)
    for kept in ("X5 a b cap_cmim", "Cw0 a b", ".subckt pair", ".ends pair"):
        assert any(line.startswith(kept) for line in merged)


def test_suffixes():
    assert fingers.value("95f") == exactly(95e-15)
    assert fingers.value("1.68u") == exactly(1.68e-6)
    assert fingers.value("2e-06") == exactly(2e-6)


@pytest.mark.parametrize("line", [
    "X0 a g s b sg13_lv_nmos w=1x l=1u\n",
    "X0 a g s b sg13_lv_nmos w=1u\n",
    "X0 a g s b sg13_lv_nmos w=1u l\n",
])
def test_garbled_device_fails(line):
    with pytest.raises(fingers.NetlistError):
        fingers.merge([line])


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(fingers.NetlistError):
        fingers.main(source, tmp_path / "out.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        fingers.main(tmp_path / "absent.spice", tmp_path / "out.spice")
