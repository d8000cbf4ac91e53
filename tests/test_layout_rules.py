"""Latch-up and wide-metal spacing measurements"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

ACTIV, PSD, CONT, NWELL, GATPOLY = (1, 0), (14, 0), (6, 0), (31, 0), (5, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
         "Metal5": (67, 0), "TopMetal2": (134, 0)}


def draw(path, shapes):
    """Write a one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*number)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def nplus(left, bottom, right, top):
    return [(ACTIV, left, bottom, right, top)]


def tie(left, bottom, right=None, top=None):
    right = left + 1.0 if right is None else right
    top = bottom + 1.0 if top is None else top
    x, y = (left + right) / 2, (bottom + top) / 2
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2),
            (CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)]


def run(path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/rules.py"), str(path)],
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def latchup_worst(path):
    layout, top = rules.read_layout(path)
    return rules.latchup(layout, top)[0]


def wide_space(path, name):
    layout, top = rules.read_layout(path)
    rule = next(rule for rule in rules.WIDE_RULES if rule.name == name)
    return rules.wide_spacing(layout, top, rule)


# LU.b

def test_latchup_pass(tmp_path):
    path = draw(tmp_path / "near.gds", nplus(0, 0, 2, 1) + tie(12, 0))
    assert latchup_worst(path) == pytest.approx(12.0, abs=0.02)
    assert run(path).returncode == 0


def test_latchup_violation(tmp_path):
    path = draw(tmp_path / "far.gds", nplus(0, 0, 2, 1) + tie(24, 0))
    assert latchup_worst(path) == pytest.approx(24.0, abs=0.02)
    result = run(path)
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_latchup_diagonal(tmp_path):
    # The far corner of the N+ area sets the figure, so 16 um across and 16 um up give 22.6 um
    path = draw(tmp_path / "diagonal.gds", nplus(0, 0, 1, 1) + tie(16, 16))
    assert latchup_worst(path) == pytest.approx(16 * 2 ** 0.5, abs=0.05)
    assert run(path).returncode == 1


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_worst_area(tmp_path, order):
    near, far = nplus(10, 0, 11, 1), nplus(-26, 0, -25, 1)
    shapes = (near + far if order == "near first" else far + near) + tie(0, 0)
    path = draw(tmp_path / "two.gds", shapes)
    assert latchup_worst(path) == pytest.approx(26.0, abs=0.02)
    assert run(path).returncode == 1


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_latchup_nearest_tie(tmp_path, order):
    near, far = tie(5, 0), tie(-31, 0)
    shapes = nplus(0, 0, 1, 1) + (near + far if order == "near first" else far + near)
    path = draw(tmp_path / "ties.gds", shapes)
    assert latchup_worst(path) == pytest.approx(5.0, abs=0.02)
    assert run(path).returncode == 0


def test_latchup_ignores_well_and_untied_diffusion(tmp_path):
    # N+ inside a well needs no substrate tie, and P+ with no contact is no tie
    shapes = nplus(0, 0, 1, 1) + [(NWELL, -1, -1, 2, 2)]
    shapes += nplus(50, 0, 51, 1) + [(ACTIV, 55, 0, 56, 1), (PSD, 54.8, -0.2, 56.2, 1.2)]
    path = draw(tmp_path / "well.gds", shapes)
    assert latchup_worst(path) == float("inf")
    assert run(path).returncode == 1


def test_latchup_gate_is_no_tie(tmp_path):
    shapes = nplus(0, 0, 1, 1) + tie(5, 0) + [(GATPOLY, 5.4, -0.5, 5.6, 1.5)] + tie(30, 0)
    path = draw(tmp_path / "gate.gds", shapes)
    assert latchup_worst(path) == pytest.approx(30.0, abs=0.02)


# Wide-metal spacing

def pair(layer, wide, narrow, space, run, offset=0.0):
    """A wide line and a narrow one beside it, overlapping by run."""
    number = METAL[layer]
    return [(number, 0, 0, wide, 20 + run),
            (number, wide + space, offset, wide + space + narrow, offset + run)]


@pytest.mark.parametrize("layer, name, wide, space, under", [
    ("Metal1", "M1.e", 0.4, 0.25, 0),
    ("Metal1", "M1.e", 0.4, 0.20, 1),
    ("Metal2", "M2.e", 0.5, 0.25, 0),
    ("Metal2", "M2.e", 0.5, 0.22, 1),
    ("Metal3", "M3.e", 0.5, 0.22, 1),
    ("Metal4", "M4.e", 0.5, 0.22, 1),
    ("Metal5", "M5.e", 0.5, 0.25, 0),
    ("Metal5", "M5.e", 0.5, 0.22, 1),
])
def test_wide_space_short_rules(tmp_path, layer, name, wide, space, under):
    path = draw(tmp_path / "pair.gds", pair(layer, wide, 0.3, space, 5.0))
    found, count = wide_space(path, name)
    assert found == pytest.approx(space, abs=0.001)
    assert count == under
    assert run(path).returncode == (1 if under else 0)


@pytest.mark.parametrize("layer, name", [("Metal1", "M1.f"), ("Metal3", "M3.f")])
@pytest.mark.parametrize("space, under", [(0.7, 0), (0.5, 1)])
def test_wide_space_ten_micron_rules(tmp_path, layer, name, space, under):
    path = draw(tmp_path / "wide.gds", pair(layer, 12.0, 0.4, space, 12.0))
    found, count = wide_space(path, name)
    assert found == pytest.approx(space, abs=0.001)
    assert count == under
    assert run(path).returncode == (1 if under else 0)


@pytest.mark.parametrize("space, run_length, under", [(5.5, 60, 0), (4.0, 60, 1), (4.0, 40, 0)])
def test_wide_space_top_metal(tmp_path, space, run_length, under):
    path = draw(tmp_path / "top.gds", pair("TopMetal2", 6.0, 2.0, space, run_length))
    found, count = wide_space(path, "TM2.bR")
    assert count == under
    if run_length > 50:
        assert found == pytest.approx(space, abs=0.001)
    assert run(path).returncode == (1 if under else 0)


def test_wide_space_needs_a_wide_line(tmp_path):
    # Lines of exactly 0.3 um are not wider than 0.3 um, so 0.2 um between them is legal
    path = draw(tmp_path / "narrow.gds", pair("Metal1", 0.3, 0.3, 0.20, 5.0))
    assert wide_space(path, "M1.e") == (None, 0)
    assert run(path).returncode == 0


def test_wide_space_needs_a_long_run(tmp_path):
    # A run of 0.8 um is under the 1 um that the rule names
    path = draw(tmp_path / "short.gds", pair("Metal2", 0.5, 0.3, 0.22, 0.8))
    assert wide_space(path, "M2.e") == (None, 0)
    assert run(path).returncode == 0


@pytest.mark.parametrize("order", ["close first", "far first"])
def test_wide_space_picks_the_closest(tmp_path, order):
    number = METAL["Metal2"]
    wide = (number, 0, 0, 0.6, 10)
    close = (number, 0.6 + 0.23, 0, 0.6 + 0.23 + 0.3, 10)
    far = (number, -0.5 - 0.3, 0, -0.5, 10)
    shapes = [wide, close, far] if order == "close first" else [far, wide, close]
    path = draw(tmp_path / "three.gds", shapes)
    found, count = wide_space(path, "M2.e")
    assert found == pytest.approx(0.23, abs=0.001)
    assert count == 1
    assert run(path).returncode == 1


@pytest.mark.parametrize("space, under", [(0.6, 0), (0.22, 1)])
def test_wide_space_between_two_wide_lines(tmp_path, space, under):
    # Two straps wider than the rule's width, as the array's Metal3 straps are
    number = METAL["Metal3"]
    shapes = [(number, 0, 0, 1.0, 30), (number, 1.0 + space, 0, 1.6 + space, 30)]
    path = draw(tmp_path / "straps.gds", shapes)
    found, count = wide_space(path, "M3.e")
    assert found == pytest.approx(space, abs=0.001)
    assert count == under
    assert run(path).returncode == (1 if under else 0)


# The drawn array

def test_drawn_array_passes(tmp_path):
    path = tmp_path / "trim_array.gds"
    print("drawing the trim array")
    drawn = subprocess.run([sys.executable, str(ROOT / "layout/trim_array.py"), "-o", str(path)],
                           capture_output=True, text=True, timeout=300)
    print(drawn.stdout, drawn.stderr)
    assert drawn.returncode == 0
    result = run(path)
    assert result.returncode == 0
    assert "LU.b no N+ area outside a well" in result.stdout
    assert "M3.e Metal3 space_um = 0.600" in result.stdout


# Bad inputs

def test_missing_layout_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stdout


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is no stream file" * 4)
    result = run(path)
    assert result.returncode != 0
    assert "not a readable layout" in result.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert run(path).returncode != 0


def test_clean_layout_passes(tmp_path):
    shapes = nplus(0, 0, 2, 1) + tie(4, 0) + pair("Metal2", 0.5, 0.3, 0.3, 5.0)
    result = run(draw(tmp_path / "clean.gds", shapes))
    assert result.returncode == 0
    assert "PASS" in result.stdout
