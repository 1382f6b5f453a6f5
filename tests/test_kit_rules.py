import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from bedsha import kit_rules

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)
ROOT = Path(__file__).resolve().parents[1]


def draw(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, size=1.0):
    return [(ACTIV, (x, y, x + size, y + size)), (PSD, (x - 0.2, y - 0.2, x + size + 0.2, y + size + 0.2)),
            (CONT, (x + 0.4, y + 0.4, x + 0.56, y + 0.56)), (METAL1, (x + 0.3, y + 0.3, x + 0.66, y + 0.66))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(capsys, *arguments):
    status = kit_rules.main([str(argument) for argument in arguments])
    out, err = capsys.readouterr()
    figures = dict(re.findall(r"^(\S+) = (\S+)$", out, re.M))
    return status, {name: float(value) for name, value in figures.items()}, out + err


def mirrored(shapes):
    return [(layer, (-x2, y1, -x1, y2)) for layer, (x1, y1, x2, y2) in shapes]


def arranged(shapes, mirror, reverse):
    shapes = mirrored(shapes) if mirror else list(shapes)
    return shapes[::-1] if reverse else shapes


both_orders = pytest.mark.parametrize("mirror,reverse", [(False, False), (True, False), (False, True), (True, True)])


# LU.b

@both_orders
@pytest.mark.parametrize("distance,violations", [(19.0, 0), (21.0, 1)])
def test_lub_nplus_far_edge_at_19_um_passes_and_21_um_fails(capsys, tmp_path, distance, violations, mirror, reverse):
    shapes = tie(0, 0) + nplus(distance - 2, 0, distance + 1, 1)
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", arranged(shapes, mirror, reverse)))
    assert figures["cell.lub_violations"] == violations
    assert figures["cell.lub_worst_um"] == pytest.approx(distance, abs=0.02)
    assert status == (1 if violations else 0)
    assert ("LU.b" in text) == bool(violations)


@pytest.mark.parametrize("reverse", [False, True])
def test_lub_worst_is_the_farther_of_two_nplus_areas(capsys, tmp_path, reverse):
    shapes = tie(0, 0) + nplus(12, 0, 13, 1) + nplus(-17, 0, -16, 1)
    shapes = shapes[::-1] if reverse else shapes
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(17.0, abs=0.02)
    assert figures["cell.lub_violations"] == 0
    assert status == 0


def test_lub_nplus_inside_nwell_far_from_a_tie_is_not_judged(capsys, tmp_path):
    shapes = tie(0, 0) + nplus(4, 0, 5, 1) + nplus(60, 0, 61, 1) + [(NWELL, (58, -2, 63, 3))]
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_violations"] == 0
    assert figures["cell.lub_worst_um"] == pytest.approx(4.0, abs=0.02)
    assert status == 0


@pytest.mark.parametrize("gap,worst,violations", [(36.0, 18.0, 0), (44.0, 22.0, 1)])
def test_lub_worst_point_lies_midway_between_two_ties(capsys, tmp_path, gap, worst, violations):
    shapes = tie(0, 0) + tie(gap + 1, 0) + nplus(1.5, 0, gap + 0.5, 1)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(worst, abs=0.02)
    assert figures["cell.lub_violations"] == violations
    assert status == (1 if violations else 0)


@pytest.mark.parametrize("offset,violations", [(13.0, 0), (15.0, 1)])
def test_lub_distance_to_a_corner_is_euclidean(capsys, tmp_path, offset, violations):
    shapes = tie(0, 0) + nplus(1 + offset - 0.5, 1 + offset - 0.5, 1 + offset, 1 + offset)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.03)
    assert figures["cell.lub_violations"] == violations
    assert status == (1 if violations else 0)


def test_lub_uncontacted_pplus_is_no_tie(capsys, tmp_path):
    island = [(ACTIV, (8, 0, 9, 1)), (PSD, (7.8, -0.2, 9.2, 1.2))]
    shapes = tie(0, 0) + island + nplus(29, 0, 30, 1)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(29.0, abs=0.02)
    assert figures["cell.lub_violations"] == 1
    assert status == 1


def test_lub_contacted_pplus_inside_nwell_is_no_tie(capsys, tmp_path):
    shapes = tie(0, 0) + tie(24, 0) + [(NWELL, (23, -1, 26, 2))] + nplus(29, 0, 30, 1)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(29.0, abs=0.02)
    assert figures["cell.lub_violations"] == 1
    assert status == 1


@pytest.mark.parametrize("marker", [PSD, (7, 21)])
def test_lub_activ_under_psd_or_nsd_block_is_not_nplus(capsys, tmp_path, marker):
    shapes = tie(0, 0) + nplus(4, 0, 5, 1) + [(ACTIV, (40, 0, 41, 1)), (marker, (39.8, -0.2, 41.2, 1.2))]
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.lub_worst_um"] == pytest.approx(4.0, abs=0.02)
    assert status == 0


def test_lub_without_any_tie_fails(capsys, tmp_path):
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", nplus(0, 0, 1, 1) + nplus(3, 0, 4, 1)))
    assert figures["cell.lub_violations"] == 2
    assert figures["cell.lub_worst_um"] == math.inf
    assert status == 1


# wide-line spacing

def pair(layer, wide, length, gap, narrow):
    return [(layer, (0, 0, wide, length)), (layer, (wide + gap, 0, wide + gap + narrow, length))]


def spaces(text):
    return [float(value) for value in re.findall(r"space (\S+) um", text)]


@both_orders
@pytest.mark.parametrize("layer,wide,length,gap,narrow,rule,violations", [
    (METAL1, 0.31, 1.5, 0.21, 0.2, "M1.e", 1),
    (METAL1, 0.31, 1.5, 0.22, 0.2, "M1.e", 0),
    (METAL2, 0.40, 1.5, 0.23, 0.2, "M2.e", 1),
    (METAL2, 0.40, 1.5, 0.24, 0.2, "M2.e", 0),
    ((30, 0), 0.40, 1.5, 0.23, 0.2, "M3.e", 1),
    ((50, 0), 0.40, 1.5, 0.23, 0.2, "M4.e", 1),
    ((67, 0), 0.40, 1.5, 0.23, 0.2, "M5.e", 1),
    (METAL1, 10.5, 12.0, 0.59, 0.2, "M1.f", 1),
    (METAL1, 10.5, 12.0, 0.60, 0.2, "M1.f", 0),
    (METAL2, 10.5, 12.0, 0.59, 0.2, "M2.f", 1),
    (METAL2, 10.5, 12.0, 0.60, 0.2, "M2.f", 0),
    (TOPMETAL2, 5.5, 55.0, 4.9, 2.0, "TM2.bR", 1),
    (TOPMETAL2, 5.5, 55.0, 5.0, 2.0, "TM2.bR", 0),
])
def test_wide_space_at_and_below_the_rule(capsys, tmp_path, layer, wide, length, gap, narrow, rule, violations,
                                          mirror, reverse):
    shapes = arranged(pair(layer, wide, length, gap, narrow), mirror, reverse) + tie(-30, 0) + nplus(-27, 0, -26, 1)
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.wide_space_violations"] == violations
    assert spaces(text) == [pytest.approx(gap, abs=1e-6)] * violations
    assert (rule in text) == bool(violations)
    assert status == (1 if violations else 0)


@pytest.mark.parametrize("layer,wide,length,gap,what", [
    (METAL1, 0.20, 1.5, 0.18, "a narrow pair"),
    (METAL1, 0.30, 1.5, 0.21, "a line exactly 0.3 um wide"),
    (METAL1, 0.31, 0.9, 0.21, "a run under 1 um"),
    (METAL2, 0.39, 1.5, 0.23, "a line exactly 0.39 um wide"),
    (METAL1, 9.9, 12.0, 0.59, "a line under 10 um wide"),
    (TOPMETAL2, 5.5, 45.0, 4.9, "a run under 50 um"),
])
def test_wide_space_does_not_judge(capsys, tmp_path, layer, wide, length, gap, what):
    shapes = pair(layer, wide, length, gap, 0.2) + tie(-30, 0) + nplus(-27, 0, -26, 1)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.wide_space_violations"] == 0, what
    assert status == 0


def test_wide_topmetal2_inside_an_inductor_is_not_judged(capsys, tmp_path):
    shapes = pair(TOPMETAL2, 5.5, 55.0, 4.9, 2.0) + [(IND, (-1, -1, 7, 56))] + tie(-30, 0) + nplus(-27, 0, -26, 1)
    status, figures, _ = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.wide_space_violations"] == 0
    assert status == 0


def test_wide_space_counts_both_sides_of_a_wide_line(capsys, tmp_path):
    shapes = pair(METAL1, 0.31, 1.5, 0.21, 0.2) + [(METAL1, (-0.19 - 0.2, 0, -0.19, 1.5))]
    shapes += tie(-30, 0) + nplus(-27, 0, -26, 1)
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert figures["cell.wide_space_violations"] == 2
    assert sorted(spaces(text)) == [pytest.approx(0.19, abs=1e-6), pytest.approx(0.21, abs=1e-6)]
    assert status == 1


# inputs that can't be measured

def test_missing_file_fails(capsys, tmp_path):
    status, figures, text = run(capsys, tmp_path / "absent.gds")
    assert status == 1
    assert figures == {}
    assert "does not exist" in text


def test_garbled_file_fails(capsys, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    status, figures, text = run(capsys, path)
    assert status == 1
    assert figures == {}


def test_truncated_gds_fails(capsys, tmp_path):
    path = draw(tmp_path / "cell.gds", tie(0, 0) + nplus(3, 0, 4, 1))
    path.write_bytes(path.read_bytes()[:-60])
    status, figures, _ = run(capsys, path)
    assert status == 1
    assert figures == {}


def test_empty_file_fails(capsys, tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, figures, _ = run(capsys, path)
    assert status == 1
    assert figures == {}


def test_gds_without_cells_fails(capsys, tmp_path):
    path = tmp_path / "nocell.gds"
    db.Layout().write(str(path))
    status, figures, text = run(capsys, path)
    assert status == 1
    assert figures == {}
    assert "no top cell" in text


def test_gds_without_the_rule_layers_fails(capsys, tmp_path):
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", [((63, 0), (0, 0, 5, 5))]))
    assert status == 1
    assert figures == {}
    assert "LU.b can't be measured" in text and "spacing can't be measured" in text


def test_metal_without_activ_fails_lub_only(capsys, tmp_path):
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", pair(METAL1, 0.31, 1.5, 0.22, 0.2)))
    assert status == 1
    assert figures == {"cell.wide_space_violations": 0}
    assert "no Activ" in text


def test_activ_only_inside_nwell_fails_lub(capsys, tmp_path):
    shapes = nplus(0, 0, 1, 1) + [(NWELL, (-1, -1, 2, 2)), (METAL1, (0, 0, 1, 1))]
    status, figures, text = run(capsys, draw(tmp_path / "cell.gds", shapes))
    assert status == 1
    assert "cell.lub_violations" not in figures
    assert "no N+ Activ outside NWell" in text


def test_several_top_cells_need_a_cell_name(capsys, tmp_path):
    path = tmp_path / "library.gds"
    layout = db.Layout()
    for name, distance in (("near", 5.0), ("far", 25.0)):
        cell = layout.create_cell(name)
        for layer, box in tie(0, 0) + nplus(distance, 0, distance + 1, 1) :
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))

    status, figures, text = run(capsys, path)
    assert status == 1 and figures == {} and "2 top cells" in text
    status, figures, _ = run(capsys, "--cell", "far", path)
    assert status == 1 and figures["far.lub_worst_um"] == pytest.approx(25.0, abs=0.02)
    status, figures, _ = run(capsys, "--cell", "near", path)
    assert status == 0 and figures["near.lub_worst_um"] == pytest.approx(5.0, abs=0.02)
    status, figures, _ = run(capsys, "--cell", "absent", path)
    assert status == 1 and figures == {}


def test_one_bad_file_among_good_ones_fails_the_run(capsys, tmp_path):
    good = draw(tmp_path / "good.gds", tie(0, 0) + nplus(3, 0, 4, 1) )
    status, figures, _ = run(capsys, good, tmp_path / "absent.gds", good)
    assert status == 1
    assert figures["good.lub_violations"] == 0


@pytest.mark.parametrize("distance,status", [(5.0, 0), (25.0, 1)])
def test_command_line_exit_status(tmp_path, distance, status):
    path = draw(tmp_path / "cell.gds", tie(0, 0) + nplus(distance, 0, distance + 1, 1) )
    result = subprocess.run([sys.executable, "-m", "bedsha.kit_rules", str(path)], cwd=ROOT, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == status
    assert f"cell.lub_worst_um = {distance:.2f}" in result.stdout.splitlines()
