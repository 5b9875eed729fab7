import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules  # noqa: E402
import rules_cases as cases  # noqa: E402

RULE_NAMES = ["LU.b", "M1.e", "M2.e", "M3.e", "M4.e", "M5.e",
              "M1.f", "M2.f", "M3.f", "M4.f", "M5.f", "TM2.bR"]

LATCHUP = re.compile(r"area ([\d.]+) um2, farthest corner ([\d.]+) um from a tie, "
                     r"box \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)")
SPACING = re.compile(r"^(\S+) violation: \S+ space ([\d.]+) um < .* run ([\d.]+) um > .* "
                     r"gap \(([-\d.]+), ([-\d.]+)\) to \(([-\d.]+), ([-\d.]+)\)$")


def run(path, *extra):
    result = subprocess.run([sys.executable, str(RULES), str(path), *extra],
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def violations(output, rule=None):
    lines = [line for line in output.splitlines() if " violation: " in line]
    return [line for line in lines if rule is None or line.startswith(rule + " ")]


def spacing(output):
    found = []
    for line in violations(output):
        match = SPACING.match(line)
        if match:
            rule, *numbers = match.groups()
            found.append((rule, *map(float, numbers)))
    return found


def latchup(output):
    return [tuple(map(float, LATCHUP.search(line).groups())) for line in violations(output, "LU.b")]


# LU.B REACH
def test_tie_just_inside_reach(tmp_path):
    code, output = run(cases.strip_and_tie(tmp_path / "inside.gds", 19.9))
    assert code == 0, output
    assert "LU.b: clean (7.5 um2 of N+ outside NWell, 0.5 um2 of ties)" in output


def test_tie_just_beyond_reach(tmp_path):
    code, output = run(cases.strip_and_tie(tmp_path / "beyond.gds", 20.1))
    assert code == 1, output
    [(area, farthest, x1, y1, x2, y2)] = latchup(output)
    assert area == pytest.approx(0.05, abs=5e-4)
    assert farthest == pytest.approx(20.1, abs=1e-3)
    assert (x1, y1, x2, y2) == pytest.approx((0.0, 0.0, 0.1, 0.5), abs=1e-3)


@pytest.mark.parametrize("gap, expected", [(19.9, 0), (20.1, 1)])
def test_tie_in_a_child_cell_is_flattened(tmp_path, gap, expected):
    code, output = run(cases.tie_in_child_cell(tmp_path / "child.gds", gap))
    assert code == expected, output


def test_strip_reaching_into_the_halo_at_one_end_fails(tmp_path):
    code, output = run(cases.long_strip_beside_tie(tmp_path / "long.gds"))
    assert code == 1, output
    [(area, farthest, x1, y1, x2, y2)] = latchup(output)
    assert area == pytest.approx(20.5, abs=1e-3)
    assert farthest == pytest.approx(61.0, abs=1e-3)
    assert (x1, x2) == pytest.approx((0.0, 41.0), abs=1e-3)


def corner_area(offset, reach=20.0):
    # N+ square at the origin beyond a circle of radius reach around (offset, offset)
    edge = offset - np.sqrt(reach ** 2 - offset ** 2)
    x = np.linspace(0.0, edge, 200001)
    return np.trapezoid(offset - np.sqrt(reach ** 2 - (offset - x) ** 2), x)


def test_diagonal_tie_is_measured_round(tmp_path):
    # 14.07 um on each axis is 19.90 um away, so a square or octagon halo would differ
    code, output = run(cases.diagonal_tie(tmp_path / "near.gds", 14.07))
    assert code == 0, output

    code, output = run(cases.diagonal_tie(tmp_path / "far.gds", 14.22))
    assert code == 1, output
    [(area, farthest, *_)] = latchup(output)
    assert farthest == pytest.approx(14.22 * np.sqrt(2), abs=1e-3)
    assert area == pytest.approx(corner_area(14.22), rel=0.02)


def test_n_plus_in_nwell_is_exempt(tmp_path):
    code, output = run(cases.n_plus_in_nwell(tmp_path / "nwell.gds"))
    assert code == 0, output
    assert "LU.b: clean (0.0 um2 of N+ outside NWell" in output


def test_n_plus_without_tie_fails_whole(tmp_path):
    code, output = run(cases.n_plus_without_tie(tmp_path / "alone.gds"))
    assert code == 1, output
    [line] = violations(output, "LU.b")
    assert "area 25.0000 um2, no tie in the cell" in line


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    code, output = run(cases.tie_inside_nwell(tmp_path / "welltie.gds"))
    assert code == 1, output
    [line] = violations(output, "LU.b")
    assert "area 4.0000 um2" in line


@pytest.mark.parametrize("inner, expected", [(40.0, 0), (80.0, 1)])
def test_tie_ring_reaches_from_its_inner_edge(tmp_path, inner, expected):
    code, output = run(cases.tie_ring(tmp_path / "ring.gds", inner))
    assert code == expected, output
    if expected:
        [(area, farthest, *_)] = latchup(output)
        assert (area, farthest) == pytest.approx((4.0, 39.0), abs=1e-3)


# WIDE-METAL SPACING
@pytest.mark.parametrize("side", ["right", "left", "above", "below"])
def test_neighbour_on_each_side(tmp_path, side):
    code, output = run(cases.line_and_neighbour(tmp_path / "near.gds", side, gap=0.21))
    assert code == 1, output
    [(rule, space, run_length, x1, y1, x2, y2)] = spacing(output)
    assert (rule, space, run_length) == ("M1.e", 0.21, 5.0)
    expected = {"right": (0.5, 2.0, 0.71, 7.0), "left": (-0.21, 2.0, 0.0, 7.0),
                "above": (2.0, 0.5, 7.0, 0.71), "below": (2.0, -0.21, 7.0, 0.0)}[side]
    assert (x1, y1, x2, y2) == pytest.approx(expected, abs=1e-6)

    code, output = run(cases.line_and_neighbour(tmp_path / "far.gds", side, gap=0.22))
    assert code == 0, output


def test_unequal_neighbours_on_both_sides(tmp_path):
    shapes = [cases.box(cases.METAL1, 0, 0, 0.5, 5),
              cases.box(cases.METAL1, -0.4, 1, -0.2, 4),
              cases.box(cases.METAL1, 0.71, 0, 0.91, 5)]
    code, output = run(cases.write(tmp_path / "both.gds", shapes))
    assert code == 1, output
    found = sorted(spacing(output), key=lambda item: item[3])
    assert [(space, run_length, x1) for _, space, run_length, x1, *_ in found] == \
        pytest.approx([(0.2, 3.0, -0.2), (0.21, 5.0, 0.5)], abs=1e-6)


@pytest.mark.parametrize("width, expected", [(0.30, 0), (0.31, 1)])
def test_metal1_width_limit(tmp_path, width, expected):
    code, output = run(cases.line_and_neighbour(tmp_path / "width.gds", "right", width=width))
    assert code == expected, output


@pytest.mark.parametrize("run_length, expected", [(1.0, 0), (1.01, 1)])
def test_metal1_run_limit(tmp_path, run_length, expected):
    code, output = run(cases.line_and_neighbour(tmp_path / "run.gds", "right", run=run_length))
    assert code == expected, output
    if expected:
        assert spacing(output)[0][2] == pytest.approx(1.01, abs=1e-6)


@pytest.mark.parametrize("layer, rule", [(cases.METAL2, "M2.e"), (cases.METAL5, "M5.e")])
@pytest.mark.parametrize("width, gap, expected", [
    (0.40, 0.23, 1), (0.40, 0.24, 0), (0.39, 0.23, 0), (0.31, 0.23, 0)])
def test_upper_metal_spacing(tmp_path, layer, rule, width, gap, expected):
    path = cases.line_and_neighbour(tmp_path / "upper.gds", "left", width=width, gap=gap, layer=layer)
    code, output = run(path)
    assert code == expected, output
    if expected:
        [(found_rule, space, *_)] = spacing(output)
        assert (found_rule, space) == (rule, pytest.approx(0.23, abs=1e-6))


@pytest.mark.parametrize("side", ["right", "below"])
@pytest.mark.parametrize("width, gap, run_length, expected", [
    (10.5, 0.55, 12.0, 1), (10.5, 0.55, 10.01, 1), (10.5, 0.6, 12.0, 0), (10.5, 0.55, 10.0, 0),
    (10.0, 0.55, 12.0, 0)])
def test_ten_micron_spacing(tmp_path, side, width, gap, run_length, expected):
    path = cases.line_and_neighbour(tmp_path / "ten.gds", side, width=width, gap=gap,
                                    run=run_length, layer=cases.METAL3)
    code, output = run(path)
    assert code == expected, output
    if expected:
        [(rule, space, found_run, *_)] = spacing(output)
        assert (rule, space, found_run) == ("M3.f", 0.55, run_length)


@pytest.mark.parametrize("width, gap, run_length, expected", [
    (5.5, 4.9, 60.0, 1), (5.5, 4.9, 50.01, 1), (5.5, 5.0, 60.0, 0), (5.5, 4.9, 50.0, 0),
    (5.0, 4.9, 60.0, 0)])
def test_topmetal2_spacing(tmp_path, width, gap, run_length, expected):
    path = cases.line_and_neighbour(tmp_path / "top.gds", "right", width=width, gap=gap,
                                    run=run_length, layer=cases.TOPMETAL2, neighbour_width=2.0)
    code, output = run(path)
    assert code == expected, output
    if expected:
        [(rule, space, found_run, *_)] = spacing(output)
        assert (rule, space, found_run) == ("TM2.bR", 4.9, run_length)


def test_topmetal2_under_ind_is_not_wide(tmp_path):
    path = cases.line_and_neighbour(tmp_path / "ind.gds", "right", width=5.5, gap=4.9, run=60.0,
                                    layer=cases.TOPMETAL2, neighbour_width=2.0, wide_excluded=True)
    code, output = run(path)
    assert code == 0, output


def test_two_wide_lines_report_once(tmp_path):
    code, output = run(cases.two_wide_lines(tmp_path / "two.gds", 0.2))
    assert code == 1, output
    assert len(spacing(output)) == 1


def test_notch_in_one_polygon(tmp_path):
    code, output = run(cases.notch(tmp_path / "notch.gds", 0.2))
    assert code == 1, output
    [(rule, space, run_length, *_)] = spacing(output)
    assert (rule, space, run_length) == ("M1.e", 0.2, 5.0)


def test_shielded_run_is_split(tmp_path):
    code, output = run(cases.shielded_neighbour(tmp_path / "shield.gds"))
    assert code == 0, output

    shapes = [cases.box(cases.METAL3, 0, 0, 11, 20), cases.box(cases.METAL3, 11.59, 0, 11.79, 20)]
    code, output = run(cases.write(tmp_path / "open.gds", shapes))
    assert code == 1, output
    [(rule, space, run_length, *_)] = spacing(output)
    assert (rule, space, run_length) == ("M3.f", 0.59, 20.0)


def test_opening_keeps_a_ring_whole():
    outer = gdstk.rectangle((0, 0), (100, 100))
    ring = gdstk.boolean(outer, gdstk.rectangle((10, 10), (90, 90)), "not")
    rectangles = rules.region([np.rint(polygon.points * 1000).astype(np.int64) for polygon in ring],
                              "Metal1", 0.001)
    assert rules.area(rules.open_region(rectangles, 4000)) == 3600 * 10 ** 6
    assert rules.area(rules.open_region(rectangles, 10000)) == 0


def test_neighbour_inside_a_wide_ring(tmp_path):
    ring = cases.ring(cases.METAL1, 6.0, 5.0)
    shapes = ring + [cases.box(cases.METAL1, -4.79, -2.5, -4.59, 2.5)]
    code, output = run(cases.write(tmp_path / "ring.gds", shapes))
    assert code == 1, output
    [(rule, space, run_length, x1, y1, x2, y2)] = spacing(output)
    assert (rule, space, run_length) == ("M1.e", 0.21, 5.0)
    assert (x1, y1, x2, y2) == pytest.approx((-5.0, -2.5, -4.79, 2.5), abs=1e-6)


def test_gdstk_complaint_fails_the_check():
    with pytest.raises(rules.Unmeasurable, match="Unable to link hole"):
        with rules.gdstk_errors("testing"):
            os.write(2, b"[GDSTK] Unable to link hole in boolean operation.\n")


def test_slanted_metal_is_not_measured(tmp_path):
    code, output = run(cases.slanted_metal(tmp_path / "slant.gds"))
    assert code == 2, output
    assert "M1.e: NOT MEASURED" in output
    assert "non-Manhattan edge" in output


def test_clean_block_reports_every_rule(tmp_path):
    code, output = run(cases.clean_block(tmp_path / "clean.gds"))
    assert code == 0, output
    lines = output.splitlines()
    for name in RULE_NAMES:
        assert any(line.startswith(f"{name}: clean") for line in lines), name
    assert lines[-1].startswith("rules: PASS")


# BROKEN INPUTS
def test_missing_file(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code == 2
    assert "rules: NOT MEASURED" in output


def test_garbled_file(tmp_path):
    code, output = run(cases.garbled(tmp_path / "garbled.gds"))
    assert code == 2
    assert "rules: NOT MEASURED" in output


def test_missing_cell(tmp_path):
    path = cases.strip_and_tie(tmp_path / "cell.gds", 19.9)
    assert run(path, "--cell", cases.CELL)[0] == 0
    code, output = run(path, "--cell", "nokit_core")
    assert code == 2
    assert "has no cell nokit_core" in output


def test_two_top_cells_need_a_name(tmp_path):
    path = cases.two_tops(tmp_path / "tops.gds")
    assert run(path)[0] == 2
    assert run(path, "--cell", "first")[0] == 0


def test_empty_cell(tmp_path):
    code, output = run(cases.write(tmp_path / "empty.gds", []))
    assert code == 2
    assert "LU.b: NOT MEASURED" in output
