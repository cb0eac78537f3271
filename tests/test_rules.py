import math
import os
import subprocess
import sys

import klayout.db as db
import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, boxes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (left, bottom, right, top_edge) in boxes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return str(path)


def run(*paths):
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    return result


def figures(*paths):
    result = run(*paths)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = int(value)
    assert set(values) == {"lu_b_violations", "wide_space_violations"}
    return values


def tie(x, y):
    return [(ACTIV, (x, y, x + 2, y + 2)), (PSD, (x - 0.2, y - 0.2, x + 2.2, y + 2.2))]


def n_plus(x, y, width=1.0, height=1.0):
    return [(ACTIV, (x, y, x + width, y + height))]


# LU.B
@pytest.mark.parametrize("gap, expected", [(21.0, 1), (19.0, 0)])
def test_lu_b_gap(tmp_path, gap, expected):
    path = draw(tmp_path / "a.gds", tie(0, 0) + n_plus(2 + gap, 0.5))
    assert figures(path) == {"lu_b_violations": expected, "wide_space_violations": 0}


@pytest.mark.parametrize("gap, expected", [(21.0, 1), (19.0, 0)])
def test_lu_b_diagonal(tmp_path, gap, expected):
    step = gap / math.sqrt(2)
    path = draw(tmp_path / "a.gds", tie(0, 0) + n_plus(2 + step, 2 + step, 0.2, 0.2))
    assert figures(path)["lu_b_violations"] == expected


def test_lu_b_far_end_of_long_area(tmp_path):
    path = draw(tmp_path / "a.gds", tie(0, 0) + n_plus(7, 0.5, width=20.0))
    assert figures(path)["lu_b_violations"] == 1


@pytest.mark.parametrize("order", [0, 1])
def test_lu_b_counts_only_far_areas(tmp_path, order):
    areas = [n_plus(2 + 21.0, 0.5), n_plus(0.5, 2 + 19.0)]
    if order:
        areas.reverse()
    path = draw(tmp_path / "a.gds", tie(0, 0) + areas[0] + areas[1])
    assert figures(path)["lu_b_violations"] == 1


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    boxes = tie(0, 0) + [(NWELL, (-2, -2, 4, 4))] + n_plus(8, 0.5)
    assert figures(draw(tmp_path / "a.gds", boxes))["lu_b_violations"] == 1


def test_lu_b_n_plus_in_nwell_is_exempt(tmp_path):
    boxes = tie(0, 0) + n_plus(40, 0.5) + [(NWELL, (38, -2, 44, 4))]
    assert figures(draw(tmp_path / "a.gds", boxes))["lu_b_violations"] == 0


def test_lu_b_no_tie_at_all(tmp_path):
    assert figures(draw(tmp_path / "a.gds", n_plus(0, 0)))["lu_b_violations"] == 1


@pytest.mark.parametrize("offset, expected", [(4.0, 0), (-4.0, 1)])
def test_lu_b_tie_in_placed_subcell(tmp_path, offset, expected):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("tap")
    for layer, box in tie(0, 0):
        child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset, 0)))
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(25, 0.5, 26, 1.5))
    path = str(tmp_path / "a.gds")
    layout.write(path)
    assert figures(path)["lu_b_violations"] == expected


# WIDE SPACING
def pair(layer, wide, narrow, space, run):
    return [(layer, (0, 0, wide, run)), (layer, (wide + space, 0, wide + space + narrow, run))]


@pytest.mark.parametrize("layer, wide, space, expected", [
    (METAL1, 1.0, 0.22, 0),
    (METAL1, 1.0, 0.21, 1),
    (METAL3, 1.0, 0.24, 0),
    (METAL3, 1.0, 0.23, 1),
    (METAL2, 0.4, 0.23, 1),
    (METAL2, 0.39, 0.23, 0),
    (METAL1, 0.31, 0.21, 1),
    (METAL1, 0.3, 0.21, 0),
])
def test_wide_space_at_rule(tmp_path, layer, wide, space, expected):
    path = draw(tmp_path / "a.gds", pair(layer, wide, 0.2, space, 5.0))
    assert figures(path) == {"lu_b_violations": 0, "wide_space_violations": expected}


@pytest.mark.parametrize("space, run, expected", [
    (0.6, 20.0, 0),
    (0.59, 20.0, 1),
    (0.59, 9.0, 0),
])
def test_wide_space_very_wide(tmp_path, space, run, expected):
    path = draw(tmp_path / "a.gds", pair(METAL2, 12.0, 0.3, space, run))
    assert figures(path)["wide_space_violations"] == expected


@pytest.mark.parametrize("space, run, expected", [
    (5.0, 60.0, 0),
    (4.99, 60.0, 1),
    (4.99, 40.0, 0),
])
def test_wide_space_topmetal2(tmp_path, space, run, expected):
    path = draw(tmp_path / "a.gds", pair(TOPMETAL2, 6.0, 2.0, space, run))
    assert figures(path)["wide_space_violations"] == expected


@pytest.mark.parametrize("run, expected", [(0.8, 0), (1.2, 1)])
def test_wide_space_short_run(tmp_path, run, expected):
    boxes = [(METAL1, (0, 0, 1.0, 5.0)), (METAL1, (1.2, 2.0, 1.4, 2.0 + run))]
    assert figures(draw(tmp_path / "a.gds", boxes))["wide_space_violations"] == expected


def test_wide_space_both_wide_is_one(tmp_path):
    path = draw(tmp_path / "a.gds", pair(METAL1, 1.0, 1.0, 0.21, 5.0))
    assert figures(path)["wide_space_violations"] == 1


def test_wide_space_other_layer_ignored(tmp_path):
    boxes = [(METAL1, (0, 0, 1.0, 5.0)), (METAL2, (1.05, 0, 1.25, 5.0))]
    assert figures(draw(tmp_path / "a.gds", boxes))["wide_space_violations"] == 0


def test_counts_add_over_files(tmp_path):
    first = draw(tmp_path / "a.gds", pair(METAL1, 1.0, 0.2, 0.21, 5.0) + n_plus(0, 10))
    second = draw(tmp_path / "b.gds", pair(METAL3, 1.0, 0.2, 0.23, 5.0))
    assert figures(first, second) == {"lu_b_violations": 1, "wide_space_violations": 2}


# BAD INPUT
def test_missing_gds_fails(tmp_path):
    good = draw(tmp_path / "a.gds", tie(0, 0))
    result = run(good, str(tmp_path / "missing.gds"))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert run(str(path)).returncode != 0


def test_empty_gds_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    assert run(path).returncode != 0


def test_several_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = str(tmp_path / "core.gds")
    layout.write(path)
    assert run(path).returncode != 0


def test_top_cell_named_after_file(tmp_path):
    layout = db.Layout()
    for name in ("core", "stray"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 1))
    layout.cell("core").shapes(layout.layer(*PSD)).insert(db.DBox(-0.2, -0.2, 1.2, 1.2))
    path = str(tmp_path / "core.gds")
    layout.write(path)
    assert figures(path)["lu_b_violations"] == 0


def test_no_argument_fails():
    assert run().returncode != 0
