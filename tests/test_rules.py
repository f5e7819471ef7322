import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rules", ROOT / "layout" / "rules.py")
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

M5, ACTIV, CONT, PSD, NWELL = (67, 0), (1, 0), (6, 0), (14, 0), (31, 0)


def cell_file(tmp_path, shapes, name="top"):
    """A GDS of one cell from (layer, (x0, y0, x1, y1)) boxes in um; returns its path."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for pair, (x0, y0, x1, y1) in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return str(path)


def found(tmp_path, shapes):
    return rules.markers(*rules.load(cell_file(tmp_path, shapes), "top"))


def centres(boxes):
    return sorted((round(b.center().x / 1000, 3), round(b.center().y / 1000, 3)) for b in boxes)


# a metal1 pad, so that a cell drawn in metal5 alone still counts as drawn
PAD = ((8, 0), (-10, -10, -9, -9))


def test_slot_between_joined_wide_plates(tmp_path):
    # two 12 um plates joined along their foot, a 0.3 um slot 26 um long between them
    plates = [(M5, (0, 0, 12, 30)), (M5, (12.3, 0, 24.3, 30)), (M5, (0, 0, 24.3, 4)), PAD]
    assert centres(found(tmp_path, plates)["M5.f"]) == [(12.15, 17.0)]


def test_slot_of_the_limit_passes(tmp_path):
    plates = [(M5, (0, 0, 12, 30)), (M5, (12.6, 0, 24.6, 30)), (M5, (0, 0, 24.6, 4)), PAD]
    assert found(tmp_path, plates)["M5.f"] == []


def test_two_wide_plates_apart(tmp_path):
    plates = [(M5, (0, 0, 20, 20)), (M5, (20.5, 0, 40.5, 30)), PAD]
    assert centres(found(tmp_path, plates)["M5.f"]) == [(20.25, 10.0)]


def test_narrow_lines_are_not_held_to_wide_space(tmp_path):
    lines = [(M5, (0, 0, 5, 30)), (M5, (5.5, 0, 10.5, 30)), PAD]
    assert found(tmp_path, lines)["M5.f"] == []


@pytest.mark.parametrize("run, count", [(12.0, 1), (8.0, 0)])
def test_wide_beside_narrow_over_a_run(tmp_path, run, count):
    shapes = [(M5, (0, 0, 20, 20)), (M5, (20.5, 0, 21.5, run)), PAD]
    assert len(found(tmp_path, shapes)["M5.f"]) == count


def test_every_metal_is_held(tmp_path):
    # metal1 to metal4 by their own layers, each with one wide pair 0.5 um apart
    layers = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0)}
    shapes = [(pair, box) for pair in layers.values() for box in ((0, 0, 20, 20), (20.5, 0, 40.5, 20))]
    result = found(tmp_path, shapes)
    assert {rule: len(boxes) for rule, boxes in result.items()} == {
        "M1.f": 1, "M2.f": 1, "M3.f": 1, "M4.f": 1, "M5.f": 0, "LU.b": 0}


def tie(x0, y0):
    return [(ACTIV, (x0, y0, x0 + 1, y0 + 1)), (PSD, (x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)),
            (CONT, (x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58))]


def test_far_end_of_a_long_active(tmp_path):
    # a 45 um strip of N+ active with a tie whose east edge is 1 um left of its west end:
    # the part beyond 20 um of the tie, from x = 19 um, is marked
    shapes = [(ACTIV, (0, 0, 45, 0.3))] + tie(-2, -0.35)
    boxes = found(tmp_path, shapes)["LU.b"]
    assert len(boxes) == 1
    assert boxes[0].right == 45000
    assert boxes[0].left / 1000 == pytest.approx(19.0, abs=0.01)


def test_ties_at_both_ends_leave_the_middle(tmp_path):
    shapes = [(ACTIV, (0, 0, 45, 0.3))] + tie(-2, -0.35) + tie(46, -0.35)
    boxes = found(tmp_path, shapes)["LU.b"]
    assert centres(boxes) == [(22.5, 0.15)]


def test_a_tie_beside_the_middle_clears_it(tmp_path):
    shapes = [(ACTIV, (0, 0, 45, 0.3))] + tie(-2, -0.35) + tie(46, -0.35) + tie(22, 2)
    assert found(tmp_path, shapes)["LU.b"] == []


def test_no_tie_without_contact_or_inside_nwell(tmp_path):
    uncontacted = [s for s in tie(22, 2) if s[0] != CONT]
    shapes = [(ACTIV, (0, 0, 45, 0.3))] + tie(-2, -0.35) + uncontacted
    assert len(found(tmp_path, shapes)["LU.b"]) == 1
    in_well = tie(60, 0) + [(NWELL, (59, -1, 62, 2)), (ACTIV, (64, 0, 65, 0.3))]
    assert len(found(tmp_path, in_well)["LU.b"]) == 1


def test_p_active_and_active_in_nwell_are_not_held(tmp_path):
    shapes = [(ACTIV, (0, 0, 45, 0.3)), (PSD, (-1, -1, 46, 1)), (ACTIV, (0, 5, 45, 5.3)), (NWELL, (-1, 4, 46, 6))]
    assert found(tmp_path, shapes)["LU.b"] == []


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *args],
                          capture_output=True, text=True)


def test_script_prints_each_rule_and_fails_on_a_marker(tmp_path):
    bad = cell_file(tmp_path, [(M5, (0, 0, 20, 20)), (M5, (20.5, 0, 40.5, 30)), PAD], "bad")
    good = cell_file(tmp_path, [(M5, (0, 0, 20, 20)), (M5, (21, 0, 41, 30)), PAD], "good")
    result = run(good, "good", bad, "bad")
    assert result.returncode == 1
    assert "rules good M5.f: 0 markers" in result.stdout
    assert "rules bad M5.f: 1 marker at (20.25, 10.00)" in result.stdout
    assert len(result.stdout.splitlines()) == 12
    assert run(good, "good").returncode == 0


def test_missing_or_garbled_input_fails(tmp_path):
    good = cell_file(tmp_path, [(M5, (0, 0, 20, 20)), PAD], "good")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    empty = cell_file(tmp_path, [], "empty")
    assert run(str(tmp_path / "absent.gds"), "good").returncode == 2
    assert run(str(garbled), "top").returncode == 2
    assert run(good, "other").returncode == 2
    assert run(empty, "empty").returncode == 2
    assert run(good).returncode == 2
    assert run().returncode == 2
