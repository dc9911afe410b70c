import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, cell="lna_core"):
    """Write a GDS with one top cell holding (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True, timeout=120)
    # the reader's warnings also go to standard output
    found = re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)
    figures = {name: float(value) for name, value in found}
    return result.returncode, figures


def tie(left, bottom=0.0, right=None, top=10.0):
    """A substrate tie: p+ Activ under pSD, outside NWell."""
    right = left + 1.0 if right is None else right
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def nplus(left, bottom=4.0, width=2.0, height=2.0):
    return [(ACTIV, (left, bottom, left + width, bottom + height))]


# LU.B
@pytest.mark.parametrize("far_edge, violations", [(16.0, 0), (26.0, 1)])
def test_tie_distance_is_measured_to_the_far_edge(tmp_path, far_edge, violations):
    # the tie's right edge is at x = 1 and the N+ area spans 2 um up to FAR_EDGE
    gds = draw(tmp_path / "lu.gds", tie(0.0) + nplus(far_edge - 2.0))
    code, figures = check(gds)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_tie_distance_max_um"] == pytest.approx(far_edge - 1.0, abs=0.02)
    assert code == (1 if violations else 0)


def test_tie_distance_is_euclidean(tmp_path):
    # 15 um right of and 15 um above the tie's corner: 21.2 um, which a square sizing would pass
    gds = draw(tmp_path / "diagonal.gds", tie(0.0) + nplus(14.0, bottom=23.0, width=2.0, height=2.0))
    code, figures = check(gds)
    assert figures["lu_b_tie_distance_max_um"] == pytest.approx(math.hypot(15.0, 15.0), abs=0.03)
    assert figures["lu_b_violations"] == 1
    assert code == 1


@pytest.mark.parametrize("order", [1, -1])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    areas = [nplus(11.0, bottom=0.0), nplus(17.0, bottom=6.0)]
    gds = draw(tmp_path / "two.gds", tie(0.0) + sum(areas[::order], []))
    code, figures = check(gds)
    assert figures["lu_b_tie_distance_max_um"] == pytest.approx(18.0, abs=0.02)
    assert (code, figures["lu_b_violations"]) == (0, 0)


def test_tie_and_n_plus_inside_nwell_do_not_count(tmp_path):
    # p+ in NWell 3 um away is no tie, so the real tie 25 um away decides, and N+ in NWell is left out
    well_pplus = tie(12.0) + [(NWELL, (11.0, -1.0, 14.0, 11.0))]
    well_nplus = nplus(60.0) + [(NWELL, (59.0, 3.0, 63.0, 7.0))]
    gds = draw(tmp_path / "well.gds", tie(-17.0) + well_pplus + nplus(7.0) + well_nplus)
    code, figures = check(gds)
    assert figures["lu_b_tie_distance_max_um"] == pytest.approx(25.0, abs=0.02)
    assert figures["lu_b_violations"] == 1
    assert code == 1


def test_n_plus_without_any_tie_fails(tmp_path):
    code, figures = check(draw(tmp_path / "untied.gds", nplus(0.0)))
    assert figures["lu_b_violations"] == 1
    assert math.isinf(figures["lu_b_tie_distance_max_um"])
    assert code == 1


# WIDE-LINE SPACING
def lines(layer, width, space, run, count=2):
    return [(layer, (n * (width + space), 0.0, n * (width + space) + width, run)) for n in range(count)]


@pytest.mark.parametrize("space, violations", [(0.3, 1), (0.7, 0)])
def test_very_wide_metal2_needs_0_6_um(tmp_path, space, violations):
    # 11 um wide over 12 um passes the 0.24 um rule at 0.3 um, not the 0.6 um one
    code, figures = check(draw(tmp_path / "m2.gds", lines(METAL2, 11.0, space, 12.0)))
    assert figures["wide_space_violations"] == violations
    assert figures["wide_space_min_um"] == pytest.approx(space, abs=0.002)
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("space, run, violations", [(0.2, 5.0, 1), (0.25, 5.0, 0), (0.2, 0.9, 0)])
def test_wide_metal1_beside_a_narrow_line(tmp_path, space, run, violations):
    shapes = [(METAL1, (0.0, 0.0, 1.0, 20.0)), (METAL1, (1.0 + space, 3.0, 1.2 + space, 3.0 + run))]
    code, figures = check(draw(tmp_path / "m1.gds", shapes))
    assert figures["wide_space_violations"] == violations
    assert code == (1 if violations else 0)
    if run > 1.0:
        assert figures["wide_space_min_um"] == pytest.approx(space, abs=0.002)


def test_narrow_metal1_lines_are_not_wide(tmp_path):
    code, figures = check(draw(tmp_path / "narrow.gds", lines(METAL1, 0.3, 0.2, 20.0)))
    assert (code, figures["wide_space_violations"]) == (0, 0)
    assert math.isinf(figures["wide_space_min_um"])


@pytest.mark.parametrize("run, violations", [(60.0, 1), (40.0, 0)])
def test_topmetal2_needs_5_um_over_a_long_run(tmp_path, run, violations):
    code, figures = check(draw(tmp_path / "tm2.gds", lines(TOPMETAL2, 6.0, 4.0, run)))
    assert figures["wide_space_violations"] == violations
    assert code == (1 if violations else 0)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_space_in_either_order(tmp_path, order):
    # a 1 um Metal3 line with neighbours 0.2 and 0.23 um away, drawn in both orders
    neighbours = [(METAL3, (-0.7, 0.0, -0.2, 8.0)), (METAL3, (1.23, 0.0, 1.73, 8.0))]
    shapes = [(METAL3, (0.0, 0.0, 1.0, 8.0))] + neighbours[::order]
    code, figures = check(draw(tmp_path / "m3.gds", shapes))
    assert figures["wide_space_min_um"] == pytest.approx(0.2, abs=0.002)
    assert figures["wide_space_violations"] == 2
    assert code == 1


# INPUTS THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    code, figures = check(tmp_path / "absent.gds")
    assert code == 2 and not figures


def test_garbled_gds_fails(tmp_path):
    whole = draw(tmp_path / "whole.gds", tie(0.0) + nplus(5.0)).read_bytes()
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(whole[:40] + b"\x00\xff" * 16)
    code, figures = check(garbled)
    assert code == 2 and not figures


def test_layout_without_a_top_cell_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    db.Layout().write(str(empty))
    code, figures = check(empty)
    assert code == 2 and not figures


def test_named_cell_must_exist(tmp_path):
    gds = draw(tmp_path / "named.gds", tie(0.0) + nplus(5.0))
    assert check(gds, "--cell", "lna_core")[0] == 0
    code, figures = check(gds, "--cell", "nokit_core")
    assert code == 2 and not figures
