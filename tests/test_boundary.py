import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "check" / "boundary.py"
CASES = ROOT / "tests" / "cases" / "boundary"

# tile.lef: ORIGIN 1 2, SIZE 10 BY 8
LEFT, BOTTOM, RIGHT, TOP = -1.0, -2.0, 9.0, 6.0

PSDM = (94, 20)
TAP = (65, 44)


def inset(left, bottom=None, right=None, top=None):
    bottom = left if bottom is None else bottom
    right = left if right is None else right
    top = left if top is None else top
    return (LEFT + left, BOTTOM + bottom, RIGHT - right, TOP - top)


def write_gds(path, shapes, name="tile", texts=(), child=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for (layer, datatype), box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in texts:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    if child:
        sub = layout.create_cell("unit")
        for (layer, datatype), box in child:
            sub.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
        cell.insert(db.DCellInstArray(sub.cell_index(), db.DTrans(db.DVector(2.0, 1.0))))
    layout.write(str(path))
    return path


def run(gds, lef=CASES / "tile.lef", *extra):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(gds), str(lef), *extra],
        capture_output=True, text=True, timeout=60,
    )
    return result.returncode, result.stdout, result.stderr


def line_of(stdout, name):
    for line in stdout.splitlines():
        if line.split()[0] == name:
            return line
    raise AssertionError(f"no line for {name} in:\n{stdout}")


# implant

def test_implant_at_margin_passes(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))])
    code, out, err = run(gds)
    assert code == 0, out + err
    assert "least   0.190  required 0.190" in line_of(out, "psdm")
    assert line_of(out, "psdm").endswith("pass")
    assert out.splitlines()[-1] == "boundary: 1 layers, 0 below their margin"


def test_implant_0p13_from_boundary_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.13))])
    code, out, err = run(gds)
    assert code == 1
    assert "least   0.130  required 0.190" in line_of(out, "psdm")
    assert line_of(out, "psdm").endswith("FAIL")
    assert out.splitlines()[-1] == "boundary: 1 layers, 1 below their margin"


def test_implant_one_unit_short_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.189))])
    code, out, _ = run(gds)
    assert code == 1
    assert line_of(out, "psdm").endswith("FAIL")


def test_implant_outside_boundary_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(-0.125))])
    code, out, _ = run(gds)
    assert code == 1
    assert "least  -0.125" in line_of(out, "psdm")


# tap

@pytest.mark.parametrize("margin, code", [(0.135, 0), (0.134, 1), (0.13, 1)])
def test_tap_margin(tmp_path, margin, code):
    gds = write_gds(tmp_path / "tile.gds", [(TAP, inset(margin))])
    result, out, err = run(gds)
    assert result == code, out + err
    assert line_of(out, "tap").endswith("pass" if code == 0 else "FAIL")


# least side decides

@pytest.mark.parametrize("side", ["left", "bottom", "right", "top"])
def test_small_side_fails(tmp_path, side):
    margins = {"left": 0.5, "bottom": 0.5, "right": 0.5, "top": 0.5}
    margins[side] = 0.13
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(**margins))])
    code, out, _ = run(gds)
    assert code == 1
    assert "least   0.130" in line_of(out, "psdm")


@pytest.mark.parametrize("side", ["left", "right"])
def test_small_side_at_margin_passes(tmp_path, side):
    margins = {"left": 1.0, "bottom": 0.7, "right": 1.0, "top": 0.7}
    margins[side] = 0.19
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(**margins))])
    code, out, _ = run(gds)
    assert code == 0
    assert "least   0.190" in line_of(out, "psdm")


@pytest.mark.parametrize("psdm, tap", [(0.13, 0.2), (0.3, 0.13)])
def test_one_layer_below_is_counted(tmp_path, psdm, tap):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(psdm)), (TAP, inset(tap))])
    code, out, _ = run(gds)
    assert code == 1
    assert out.splitlines()[-1] == "boundary: 2 layers, 1 below their margin"


def test_shape_in_subcell_is_measured(tmp_path):
    # the instance is shifted by (2, 1), so this box ends 0.13 from the left side
    box = (LEFT + 0.13 - 2.0, 0.0, 3.0, 3.0)
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.5))], child=[(PSDM, box)])
    code, out, _ = run(gds)
    assert code == 1
    assert "least   0.130" in line_of(out, "psdm")


# purposes that are not drawn

def test_pin_label_and_boundary_are_skipped(tmp_path):
    shapes = [(PSDM, inset(0.19)), ((68, 16), inset(0.0)), ((235, 4), inset(0.0))]
    texts = [((68, 5), "vss", LEFT, BOTTOM)]
    gds = write_gds(tmp_path / "tile.gds", shapes, texts=texts)
    code, out, err = run(gds)
    assert code == 0, out + err
    assert line_of(out, "met1.pin").endswith("skipped")
    assert line_of(out, "met1.label").endswith("skipped")
    assert line_of(out, "prBoundary").endswith("pass")
    assert out.splitlines()[-1] == "boundary: 1 layers, 0 below their margin"


def test_boundary_layer_off_the_lef_fails(tmp_path):
    shapes = [(PSDM, inset(0.19)), ((235, 4), (0.0, 0.0, 10.0, 8.0))]
    gds = write_gds(tmp_path / "tile.gds", shapes)
    code, out, _ = run(gds)
    assert code == 1
    assert line_of(out, "prBoundary").endswith("FAIL")


def test_unknown_layer_fails(tmp_path):
    shapes = [(PSDM, inset(0.19)), ((81, 4), inset(1.0))]
    gds = write_gds(tmp_path / "tile.gds", shapes)
    code, out, _ = run(gds)
    assert code == 1
    assert "81/4" in out and "not in the rule table  FAIL" in out
    assert out.splitlines()[-1] == "boundary: 1 layers, 0 below their margin, 1 not measured"


def test_boundary_layer_with_text_only_fails(tmp_path):
    texts = [((235, 4), "tile", 0.0, 0.0)]
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))], texts=texts)
    code, out, _ = run(gds)
    assert code == 1
    assert line_of(out, "prBoundary").endswith("FAIL")


def test_text_alone_on_drawn_layer_fails(tmp_path):
    texts = [((68, 20), "vss", 0.0, 0.0)]
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))], texts=texts)
    code, out, _ = run(gds)
    assert code == 1
    assert line_of(out, "met1").endswith("FAIL")


# inputs that cannot be read

def test_missing_gds_fails(tmp_path):
    code, out, err = run(tmp_path / "absent.gds")
    assert code == 1
    assert "is missing" in err


def test_missing_lef_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))])
    code, _, err = run(gds, tmp_path / "absent.lef")
    assert code == 1
    assert "is missing" in err


@pytest.mark.parametrize("lef, message", [
    ("no_size.lef", "no SIZE"),
    ("no_origin.lef", "no ORIGIN"),
    ("no_macro.lef", "no MACRO"),
    ("garbled_size.lef", "cannot read \"SIZE 10.000 BY eight ;\""),
    ("truncated.lef", "no END tile"),
    ("two_macros.lef", "2 MACROs"),
])
def test_bad_lef_fails(tmp_path, lef, message):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))])
    code, out, err = run(gds, CASES / lef)
    assert code == 1
    assert message in err
    assert out == ""


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "tile.gds"
    gds.write_text("not a stream file\n")
    code, _, err = run(gds)
    assert code == 1
    assert "cannot read GDS" in err


def test_top_cell_not_found_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [(PSDM, inset(0.19))], name="other")
    code, _, err = run(gds)
    assert code == 1
    assert "no cell tile" in err


def test_empty_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [])
    code, _, err = run(gds)
    assert code == 1
    assert "is empty" in err


def test_cell_without_drawn_layer_fails(tmp_path):
    gds = write_gds(tmp_path / "tile.gds", [((68, 16), inset(0.5))])
    code, _, err = run(gds)
    assert code == 1
    assert "no drawn layer" in err


def test_wrong_argument_count_fails():
    code, _, err = run(CASES / "tile.lef", CASES / "tile.lef", "extra")
    assert code == 1
    assert "usage" in err


# rule table against the kit's deck

def load_table():
    spec = importlib.util.spec_from_file_location("boundary", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.LAYERS


def test_table_has_each_layer_once():
    keys = [(layer, datatype) for _, layer, datatype, _, _ in load_table()]
    assert len(keys) == len(set(keys))


def test_table_spacings_match_the_deck():
    deck = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
    assert deck.is_file(), f"{deck} is missing"
    text = deck.read_text()
    for name, layer, datatype, spacing, rule in load_table():
        if spacing is None:
            continue
        pattern = r"\.space\(([0-9.]+), euclidian\)(?:\.polygons)?\.output\(\"" + re.escape(rule) + r"\""
        found = {float(value) for value in re.findall(pattern, text)}
        assert found == {spacing}, f"{name} {layer}/{datatype}: {rule} in the deck is {found}"
