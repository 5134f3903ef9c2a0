# ------------------------------------------------------------------------------
# test_rules.py
# Known-answer tests of the layout rule script
# ------------------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1      = (8, 0)
METAL3      = (30, 0)
TOPMETAL2   = (134, 0)

LINE = re.compile(r"^(\w+)\s+= (\S+)(?: (?:need|limit) (\S+))?.*?(?: at \(([-\d.]+), ([-\d.]+)\))?(  VIOLATION)?$")


# ------------------------------------------------------------------------------
# Drawing and running
# ------------------------------------------------------------------------------

def write_gds(path, shapes, cell_name="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for layer, x1, y1, x2, y2 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, x, y, x + 1, y + 1),
            (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def n_plus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def line_pair(layer, width, space, run, x=0.0, y=0.0, neighbour=0.2):
    """A wide line and a narrow neighbour above it, facing over the run."""
    return [(layer, x, y, x + run + 4, y + width),
            (layer, x + 2, y + width + space, x + 2 + run, y + width + space + neighbour)]


def measure(tmp_path, capsys, shapes, *options):
    path = write_gds(tmp_path / "case.gds", shapes)
    code = rules.main([path, *options])
    return code, parse(capsys.readouterr().out)


def parse(output):
    lines = output.strip().splitlines()
    figures = {}
    for text in lines[:-1]:
        match = LINE.match(text)
        assert match, text
        name, value, need, x, y, violation = match.groups()
        figures[name] = {
            "value": None if value == "none" else float(value),
            "need": float(need) if need else None,
            "place": (float(x), float(y)) if x else None,
            "violation": bool(violation),
        }
    figures["verdict"] = lines[-1]
    return figures


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def test_lu_b_within_limit(tmp_path, capsys):
    code, figures = measure(tmp_path, capsys, tie(0, 0) + n_plus(14, 0, 16, 1))
    lu_b = figures["lu_b_max_um"]
    assert code == 0 and figures["verdict"] == "RULES PASS"
    assert lu_b["value"] == pytest.approx(15.0, abs=0.01)
    assert lu_b["need"] == 20.0 and not lu_b["violation"]
    assert lu_b["place"][0] == pytest.approx(16.0, abs=0.01)
    assert 0.0 <= lu_b["place"][1] <= 1.0


def test_lu_b_beyond_limit(tmp_path, capsys):
    code, figures = measure(tmp_path, capsys, tie(0, 0) + n_plus(-25, 0, -23, 1))
    lu_b = figures["lu_b_max_um"]
    assert code == 1 and figures["verdict"] == "RULES FAIL (lu_b_max_um)"
    assert lu_b["value"] == pytest.approx(25.0, abs=0.01) and lu_b["violation"]
    assert lu_b["place"][0] == pytest.approx(-25.0, abs=0.01)


def test_lu_b_is_euclidean(tmp_path, capsys):
    # 9 um across and 12 um up from the tie's corner: 15 um, not 12 or 21
    code, figures = measure(tmp_path, capsys, tie(0, 0) + n_plus(9.5, 12.5, 10, 13))
    lu_b = figures["lu_b_max_um"]
    assert code == 0
    assert lu_b["value"] == pytest.approx(15.0, abs=0.03)
    assert lu_b["place"] == pytest.approx((10.0, 13.0), abs=0.02)


@pytest.mark.parametrize("far_side", [1, -1])
@pytest.mark.parametrize("far_first", [True, False])
def test_lu_b_picks_farther_area(tmp_path, capsys, far_side, far_first):
    near = n_plus(-12, 0, -11, 1) if far_side > 0 else n_plus(12, 0, 13, 1)
    far = n_plus(17, 0, 18, 1) if far_side > 0 else n_plus(-17, 0, -16, 1)
    areas = far + near if far_first else near + far
    code, figures = measure(tmp_path, capsys, tie(0, 0) + areas)
    lu_b = figures["lu_b_max_um"]
    assert code == 0
    assert lu_b["value"] == pytest.approx(17.0, abs=0.01)
    assert lu_b["place"][0] == pytest.approx(18.0 if far_side > 0 else -17.0, abs=0.01)


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, PSD, NSD_BLOCK])
def test_lu_b_ignores_covered_activ(tmp_path, capsys, cover):
    shapes = tie(0, 0) + n_plus(14, 0, 16, 1) + n_plus(40, 0, 42, 1) + [(cover, 39, -1, 43, 2)]
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 0
    assert figures["lu_b_max_um"]["value"] == pytest.approx(15.0, abs=0.01)


def test_lu_b_tie_in_nwell_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0) + tie(20, 0) + [(NWELL, 19, -1, 22, 2)] + n_plus(24, 0, 25, 1)
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 1
    assert figures["lu_b_max_um"]["value"] == pytest.approx(24.0, abs=0.01)


def test_lu_b_tie_without_contact_does_not_count(tmp_path, capsys):
    shapes = tie(0, 0) + tie(20, 0)[:2] + n_plus(24, 0, 25, 1)
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 1
    assert figures["lu_b_max_um"]["value"] == pytest.approx(24.0, abs=0.01)


def test_lu_b_without_tie_fails(tmp_path, capsys):
    code, figures = measure(tmp_path, capsys, n_plus(0, 0, 2, 1))
    assert code == 1
    assert figures["lu_b_max_um"]["violation"]
    assert figures["verdict"] == "RULES FAIL (lu_b_max_um)"


def test_lu_b_butted_tie(tmp_path, capsys):
    shapes = [(ACTIV, 0, 0, 3, 1), (PSD, -0.1, -0.1, 1, 1.1), (CONT, 0.4, 0.4, 0.56, 0.56)]
    code, figures = measure(tmp_path, capsys, shapes)
    assert code == 0
    assert figures["lu_b_max_um"]["value"] == pytest.approx(2.0, abs=0.01)


def test_lu_b_without_n_plus(tmp_path, capsys):
    code, figures = measure(tmp_path, capsys, tie(0, 0))
    assert code == 0
    assert figures["lu_b_max_um"]["value"] is None


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

# name, layer, wider than, run above, space, neighbour width
TIERS = [
    ("metal1_wide_space_um",    METAL1,    0.30,  1.0, 0.22, 0.2),
    ("metal3_wide_space_um",    METAL3,    0.39,  1.0, 0.24, 0.2),
    ("metal3_wide_space_um",    METAL3,    10.0, 10.0, 0.60, 0.2),
    ("topmetal2_wide_space_um", TOPMETAL2, 5.0,  50.0, 5.00, 2.0),
]
STEP = 0.01


def place_of(width, space, run, x=0.0, y=0.0):
    return (x + 2 + run / 2, y + width + space / 2)


@pytest.mark.parametrize("name, layer, width, run, space, neighbour", TIERS)
@pytest.mark.parametrize("offset, code", [(-STEP, 1), (STEP, 0)])
def test_space_threshold(tmp_path, capsys, name, layer, width, run, space, neighbour, offset, code):
    shapes = line_pair(layer, width + STEP, space + offset, run + STEP, neighbour=neighbour)
    result, figures = measure(tmp_path, capsys, shapes)
    figure = figures[name]
    assert result == code
    assert figure["value"] == pytest.approx(space + offset, abs=1e-3)
    assert figure["need"] == space
    assert figure["violation"] == (code == 1)
    assert figure["place"] == pytest.approx(place_of(width + STEP, space + offset, run + STEP), abs=0.01)


@pytest.mark.parametrize("name, layer, width, run, space, neighbour", TIERS)
@pytest.mark.parametrize("offset, code", [(-STEP, 1), (STEP, 0)])
def test_two_wide_lines(tmp_path, capsys, name, layer, width, run, space, neighbour, offset, code):
    # a wide neighbour, which its own copy among the wide lines once hid
    shapes = line_pair(layer, width + STEP, space + offset, run + STEP, neighbour=width + STEP)
    result, figures = measure(tmp_path, capsys, shapes)
    figure = figures[name]
    assert result == code
    assert figure["value"] == pytest.approx(space + offset, abs=1e-3)
    assert figure["violation"] == (code == 1)


@pytest.mark.parametrize("name, layer, width, run, space, neighbour", TIERS)
@pytest.mark.parametrize("short", ["width", "run"])
def test_narrow_or_short_line_not_flagged(tmp_path, capsys, name, layer, width, run, space, neighbour, short):
    line_width = width - STEP if short == "width" else width + STEP
    line_run = run - STEP if short == "run" else run + STEP
    found = space - STEP
    result, figures = measure(tmp_path, capsys, line_pair(layer, line_width, found, line_run, neighbour=neighbour))
    figure = figures[name]
    assert result == 0
    if space == 0.60:
        # the 0.24 um rule still applies to the pair
        assert figure["value"] == pytest.approx(found, abs=1e-3)
        assert figure["need"] == 0.24
    else:
        assert figure["value"] is None


@pytest.mark.parametrize("layer", [(10, 0), (30, 0), (50, 0), (67, 0)])
def test_each_lower_metal(tmp_path, capsys, layer):
    name = {10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5"}[layer[0]] + "_wide_space_um"
    result, figures = measure(tmp_path, capsys, line_pair(layer, 0.4, 0.23, 2))
    assert result == 1
    assert [key for key, figure in figures.items() if key != "verdict" and figure["violation"]] == [name]


@pytest.mark.parametrize("name, layer, width, run, space, neighbour", TIERS)
@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_space_in_both_orders(tmp_path, capsys, name, layer, width, run, space, neighbour, worse_first):
    worse = line_pair(layer, width + STEP, space + STEP, run + STEP, y=0, neighbour=neighbour)
    better = line_pair(layer, width + STEP, space + 3 * STEP, run + STEP, y=20, neighbour=neighbour)
    result, figures = measure(tmp_path, capsys, worse + better if worse_first else better + worse)
    figure = figures[name]
    assert result == 0
    assert figure["value"] == pytest.approx(space + STEP, abs=1e-3)
    assert figure["place"] == pytest.approx(place_of(width + STEP, space + STEP, run + STEP), abs=0.01)


@pytest.mark.parametrize("wide_first", [True, False])
def test_worst_margin_across_rules(tmp_path, capsys, wide_first):
    # 0.59 um beside a 10 um line misses by 0.01, while 0.25 um beside a 0.4 um line passes
    wide = line_pair(METAL3, 10.01, 0.59, 10.01, y=0)
    narrow = line_pair(METAL3, 0.4, 0.25, 2, y=30)
    result, figures = measure(tmp_path, capsys, wide + narrow if wide_first else narrow + wide)
    figure = figures["metal3_wide_space_um"]
    assert result == 1
    assert figure["value"] == pytest.approx(0.59, abs=1e-3)
    assert figure["need"] == 0.6
    assert figure["place"] == pytest.approx(place_of(10.01, 0.59, 10.01), abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert capsys.readouterr().out.strip().splitlines()[-1] == "RULES ERROR"


@pytest.mark.parametrize("content", ["random", "truncated", "empty"])
def test_garbled_file(tmp_path, capsys, content):
    whole = open(write_gds(tmp_path / "whole.gds", tie(0, 0) + n_plus(14, 0, 16, 1)), "rb").read()
    data = {
        "random": bytes(random.Random(7).randrange(256) for _ in range(4096)),
        "truncated": whole[: len(whole) // 2],
        "empty": b"",
    }[content]
    path = tmp_path / "garbled.gds"
    path.write_bytes(data)
    assert rules.main([str(path)]) == 2
    assert capsys.readouterr().out.strip().splitlines()[-1] == "RULES ERROR"


def test_cell_missing(tmp_path, capsys):
    path = write_gds(tmp_path / "other.gds", tie(0, 0) + n_plus(14, 0, 16, 1), cell_name="other")
    assert rules.main([path]) == 2
    assert rules.main([path, "--cell", "other"]) == 0


def test_empty_layout(tmp_path, capsys):
    path = write_gds(tmp_path / "empty.gds", [((63, 0), 0, 0, 1, 1)])
    assert rules.main([path]) == 2
    assert capsys.readouterr().out.strip().splitlines()[-1] == "RULES ERROR"


@pytest.mark.parametrize("case, code", [("pass", 0), ("fail", 1), ("absent", 2)])
def test_command_exit_status(tmp_path, case, code):
    shapes = {"pass": tie(0, 0) + n_plus(14, 0, 16, 1), "fail": tie(0, 0) + n_plus(24, 0, 26, 1)}
    path = write_gds(tmp_path / "case.gds", shapes[case]) if case in shapes else str(tmp_path / "absent.gds")
    script = os.path.join(ROOT, "layout", "rules.py")
    result = subprocess.run([sys.executable, script, path], capture_output=True, text=True, timeout=120)
    assert result.returncode == code
