import json
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from layout import wide_space
from layout.wide_space import CheckError, check, rule_values

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_TABLE = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), wide_space.TABLE)
M2, M3, TM2, IND = (10, 0), (30, 0), (134, 0), (27, 0)


def gds(path, shapes, tops=("cell",)):
    """A layout of boxes (layer, x0, y0, x1, y1) in um, in the first of its top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(name) for name in tops]
    for layer, *corners in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return str(path)


def junk(path):
    path.write_text("not a layout\n")
    return str(path)


def markers(tmp_path, shapes, rule):
    _, lines = check([gds(tmp_path / "t.gds", shapes)], KIT_TABLE)
    return [line for line in lines if line.startswith(f"  cell {rule} at")]


def two_lines(first_width, second_width, space, run, layer=M3):
    """Two vertical lines, the first on the left, facing each other over a run of the given length."""
    return [(layer, 0.0, 0.0, first_width, run),
            (layer, first_width + space, 0.0, first_width + space + second_width, run)]


def test_the_rule_values_are_the_kit_table_s():
    values = rule_values(KIT_TABLE)
    assert values["M3.f"] == (0.6, 10.0, 10.0)
    assert values["M2.e"] == (0.24, 0.39, 1.0)
    assert values["M1.e"] == (0.22, 0.3, 1.0)
    assert values["TM2.bR"] == (5.0, 5.0, 50.0)


def test_two_wide_lines_too_close_give_one_marker_between_them(tmp_path):
    found = markers(tmp_path, two_lines(20.0, 20.0, 0.4, 20.0), "M3.f")
    assert len(found) == 1
    # the marker's box spans the gap, 20 to 20.4 um, over the run (with the Euclidean corners)
    assert "at (20.200, 10.000)" in found[0]


def test_two_plates_over_10_um_wide_facing_over_11_um(tmp_path):
    # plates 12 um wide and 11 um long, side by side: 0.4 um apart one marker, 0.6 um apart none
    assert len(markers(tmp_path, two_lines(12.0, 12.0, 0.4, 11.0), "M3.f")) == 1
    assert len(markers(tmp_path, two_lines(12.0, 12.0, 0.6, 11.0), "M3.f")) == 0


@pytest.mark.parametrize("space, expected", [(0.4, 1), (0.59, 1), (0.6, 0), (1.2, 0)])
def test_the_space_limit_is_0p6_um(tmp_path, space, expected):
    assert len(markers(tmp_path, two_lines(20.0, 20.0, space, 20.0), "M3.f")) == expected


@pytest.mark.parametrize("run, expected", [(5.5, 0), (9.5, 0), (10.5, 1), (20.0, 1)])
def test_the_run_must_be_over_10_um(tmp_path, run, expected):
    # lines 12 um wide: still wide lines when their run is short
    assert len(markers(tmp_path, two_lines(12.0, 12.0, 0.4, run), "M3.f")) == expected


@pytest.mark.parametrize("first, second, expected", [
    (10.5, 5.0, 1), (5.0, 10.5, 1),   # one wide line beside a narrow one, in either order
    (6.0, 6.0, 0), (9.9, 9.9, 0),     # no line over 10 um wide
    (20.0, 0.5, 1), (0.5, 20.0, 1),
])
def test_one_line_must_be_wider_than_10_um(tmp_path, first, second, expected):
    assert len(markers(tmp_path, two_lines(first, second, 0.4, 20.0), "M3.f")) == expected


def test_horizontal_lines_and_the_lower_metals_rule(tmp_path):
    # two Metal2 lines 1 um wide, 0.2 um apart over 5 um: M2.e (0.24 um), not M2.f
    shapes = [(M2, 0.0, 0.0, 5.0, 1.0), (M2, 0.0, 1.2, 5.0, 2.2)]
    assert len(markers(tmp_path, shapes, "M2.e")) == 1
    assert len(markers(tmp_path, shapes, "M2.f")) == 0
    assert len(markers(tmp_path, shapes, "M3.e")) == 0


def test_topmetal2_inside_the_inductor_layer_is_not_a_wide_line(tmp_path):
    lines = two_lines(10.0, 10.0, 4.0, 60.0, layer=TM2)
    assert len(markers(tmp_path, lines, "TM2.bR")) == 1
    under_ind = [(IND, -1.0, -1.0, 26.0, 61.0)]
    assert len(markers(tmp_path, lines + under_ind, "TM2.bR")) == 0


def test_the_command_exits_1_on_a_marker_and_0_without(tmp_path):
    bad = gds(tmp_path / "bad.gds", two_lines(20.0, 20.0, 0.4, 20.0))
    good = gds(tmp_path / "good.gds", two_lines(20.0, 20.0, 0.6, 20.0))
    script = os.path.join(ROOT, "layout", "wide_space.py")
    run = subprocess.run([sys.executable, script, good, bad], capture_output=True, text=True)
    assert run.returncode == 1 and "wide_space: 1 marker(s)" in run.stdout
    run = subprocess.run([sys.executable, script, good], capture_output=True, text=True)
    assert run.returncode == 0 and "wide_space: 0 marker(s)" in run.stdout


@pytest.mark.parametrize("make, message", [
    (lambda p: str(p / "missing.gds"), "missing.gds"),
    (lambda p: junk(p / "junk.gds"), "junk.gds"),
    (lambda p: gds(p / "two.gds", two_lines(1, 1, 1, 1), tops=("a", "b")), "2 top cells"),
    (lambda p: gds(p / "empty.gds", [((1, 0), 0, 0, 1, 1)]), "no shape on any checked metal"),
])
def test_an_unreadable_layout_fails(tmp_path, make, message):
    with pytest.raises(CheckError, match=message):
        check([make(tmp_path)], KIT_TABLE)


def test_a_garbled_or_missing_rule_table_fails(tmp_path):
    table = json.load(open(KIT_TABLE))
    del table["drc_rules"]["Mn_f_cr"]
    garbled = tmp_path / "table.json"
    garbled.write_text(json.dumps(table))
    with pytest.raises(CheckError, match="Mn_f_cr"):
        rule_values(str(garbled))
    with pytest.raises(CheckError, match="nothing.json"):
        rule_values(str(tmp_path / "nothing.json"))


def test_the_command_fails_without_the_kit_or_an_input(tmp_path):
    script = os.path.join(ROOT, "layout", "wide_space.py")
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    layout = gds(tmp_path / "good.gds", two_lines(20.0, 20.0, 0.6, 20.0))
    assert subprocess.run([sys.executable, script, layout], env=env, capture_output=True).returncode == 2
    assert subprocess.run([sys.executable, script], capture_output=True).returncode == 2
    missing = str(tmp_path / "missing.gds")
    assert subprocess.run([sys.executable, script, missing], capture_output=True).returncode == 2


def test_the_planted_strap_run_in_pump_switches_is_reported(tmp_path):
    """The deliberate test bug tests/faults/vdd_strap_run.patch, on a copy of the layout script."""
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    copy = tmp_path / "layout"
    copy.mkdir()
    shutil.copy(os.path.join(ROOT, "layout", "pump_switches.py"), copy)
    subprocess.run(["git", "apply", "-p1", os.path.join(ROOT, "tests", "faults", "vdd_strap_run.patch")],
                   cwd=tmp_path, check=True)
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout"))
    planted = tmp_path / "planted.gds"
    subprocess.run([python, str(copy / "pump_switches.py"), str(planted)], env=env, check=True,
                   capture_output=True)
    total, lines = check([str(planted)], KIT_TABLE)
    found = [line for line in lines if line.startswith("  pump_switches M3.f at")]
    assert total == 2 and len(found) == 2
    assert "(136.500, 21.500)" in found[0] and "23.500)" in found[1]
