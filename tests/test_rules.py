import re
import subprocess
import sys
from pathlib import Path

import pytest

try:
    import klayout.db as db
except ImportError as error:
    raise ImportError(f"the rule tests draw their layouts with klayout.db, which {sys.executable} lacks") from error

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

# a tie with N+ 2 um away, and one narrow Metal1 line, so that either rule has a figure
LATCHUP_BASE = [(ACTIV, (-100, -100, -99, -99)), (PSD, (-100, -100, -99, -99)), (ACTIV, (-98, -100, -97, -99))]
METAL_BASE = [(METAL1, (-100, -90, -95, -89.8))]

LATCHUP = re.compile(r"^LU\.b: largest distance from N\+ to a substrate tie ([\d.]+) um at \(([-\d.]+), ([-\d.]+)\) um",
                     re.MULTILINE)
SPACE = re.compile(r"^wide metal space: smallest space ([\d.]+) um on (\w+) beside a line wider than ([\d.]+) um",
                   re.MULTILINE)


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            timeout=120)
    return result.returncode, result.stdout + result.stderr


def measure(tmp_path, shapes):
    return run(write_gds(tmp_path / "layout.gds", shapes))


def beside(layer, width, space, run_length, neighbour=0.2, length=None, x=0.0, y=0.0):
    """A wide line from (x, y) and a narrow neighbour above it, the two facing over run_length."""
    length = length or run_length + 2
    top = y + width
    return [(layer, (x, y, x + length, top)),
            (layer, (x + 1, top + space, x + 1 + run_length, top + space + neighbour))]


def tie_and_nplus(far_edge, x=0.0):
    """A 1 um tie and an N+ strip on its right whose far edge lies far_edge um from it."""
    tie = (x, 0, x + 1, 10)
    return [(ACTIV, tie), (PSD, tie), (ACTIV, (x + 3, 0, x + 1 + far_edge, 10))]


def space_figure(output):
    found = SPACE.search(output)
    assert found, output
    return float(found.group(1)), found.group(2), float(found.group(3))


def latchup_figure(output):
    found = LATCHUP.search(output)
    assert found, output
    return float(found.group(1)), float(found.group(2)), float(found.group(3))


# wide-metal space

@pytest.mark.parametrize("layer, name, width, threshold, space, limit", [
    (METAL1, "Metal1", 0.35, 0.3, 0.21, 0.22),
    (METAL1, "Metal1", 0.35, 0.3, 0.23, 0.22),
    (METAL3, "Metal3", 0.40, 0.39, 0.23, 0.24),
    (METAL3, "Metal3", 0.40, 0.39, 0.25, 0.24),
])
def test_space_beside_a_wide_line(tmp_path, layer, name, width, threshold, space, limit):
    status, output = measure(tmp_path, beside(layer, width, space, 2.0) + LATCHUP_BASE)
    assert status == (1 if space < limit else 0), output
    assert space_figure(output) == (pytest.approx(space, abs=1e-3), name, pytest.approx(threshold))
    assert (f"{name} space {space:.3f} um" in output) == (space < limit)


def test_metal1_width_is_not_wide_on_metal3(tmp_path):
    status, output = measure(tmp_path, beside(METAL3, 0.35, 0.22, 2.0) + LATCHUP_BASE)
    assert status == 0, output
    assert "no line wider than its threshold" in output


def test_line_at_the_width_threshold_is_narrow(tmp_path):
    status, output = measure(tmp_path, beside(METAL1, 0.30, 0.19, 2.0) + LATCHUP_BASE)
    assert status == 0, output
    assert "no line wider than its threshold" in output

    status, output = measure(tmp_path, beside(METAL1, 0.31, 0.19, 2.0) + LATCHUP_BASE)
    assert status == 1, output
    assert space_figure(output)[:2] == (pytest.approx(0.19, abs=1e-3), "Metal1")


def test_two_wide_lines_facing(tmp_path):
    shapes = [(METAL2, (0, 0, 1.4, 3)), (METAL2, (0, 3.23, 1.4, 6))]
    status, output = measure(tmp_path, shapes + LATCHUP_BASE)
    assert status == 1, output
    assert "Metal2 space 0.230 um beside a line wider than 0.39 um, limit 0.24 um, (0.000, 3.000) to (1.400, 3.230) um" \
        in output


def test_notch_between_two_wide_arms(tmp_path):
    shapes = [(METAL1, (0, 0, 10, 1)), (METAL1, (0, 1, 1, 5)), (METAL1, (1.2, 1, 10, 5))]
    status, output = measure(tmp_path, shapes + LATCHUP_BASE)
    assert status == 1, output
    assert space_figure(output)[:2] == (pytest.approx(0.2, abs=1e-3), "Metal1")


def test_narrow_finger_of_the_same_shape(tmp_path):
    shapes = [(METAL2, (0, 0, 10, 1)), (METAL2, (10, 0, 10.2, 1.43)), (METAL2, (0, 1.23, 10.2, 1.43))]
    status, output = measure(tmp_path, shapes + LATCHUP_BASE)
    assert status == 1, output
    assert space_figure(output)[:2] == (pytest.approx(0.23, abs=1e-3), "Metal2")


@pytest.mark.parametrize("run_length, status", [(0.99, 0), (1.0, 0), (1.01, 1)])
def test_run_of_one_um(tmp_path, run_length, status):
    code, output = measure(tmp_path, beside(METAL1, 0.35, 0.19, run_length, length=5.0) + LATCHUP_BASE)
    assert code == status, output
    if status:
        assert space_figure(output)[:2] == (pytest.approx(0.19, abs=1e-3), "Metal1")
    else:
        assert "no metal within 1 um above the limit" in output


@pytest.mark.parametrize("width, space, run_length, status, limit", [
    (10.1, 0.59, 10.1, 1, 0.6),
    (10.1, 0.61, 10.1, 0, 0.6),
    (10.0, 0.59, 10.1, 0, 0.24),
    (10.1, 0.59, 9.9, 0, 0.24),
])
def test_space_beside_a_line_past_ten_um(tmp_path, width, space, run_length, status, limit):
    code, output = measure(tmp_path, beside(METAL2, width, space, run_length, length=20.0) + LATCHUP_BASE)
    assert code == status, output
    assert f"limit {limit:g} um" in output.splitlines()[1]
    if status:
        assert "Metal2 space 0.590 um beside a line wider than 10 um, limit 0.6 um" in output


def test_metal1_past_ten_um(tmp_path):
    status, output = measure(tmp_path, beside(METAL1, 10.1, 0.5, 10.1, length=20.0) + LATCHUP_BASE)
    assert status == 1, output
    assert "Metal1 space 0.500 um beside a line wider than 10 um, limit 0.6 um" in output


@pytest.mark.parametrize("width, space, run_length, status", [
    (5.1, 4.9, 50.1, 1),
    (5.1, 5.1, 50.1, 0),
    (5.1, 4.9, 49.9, 0),
    (5.0, 4.9, 50.1, 0),
])
def test_space_on_topmetal2(tmp_path, width, space, run_length, status):
    shapes = beside(TOPMETAL2, width, space, run_length, neighbour=2.0, length=60.0) + LATCHUP_BASE
    code, output = measure(tmp_path, shapes)
    assert code == status, output
    if space < 5.0 and status:
        assert space_figure(output) == (pytest.approx(4.9, abs=1e-3), "TopMetal2", pytest.approx(5.0))


@pytest.mark.parametrize("metal1, metal3, worst", [
    (0.23, 0.27, ("Metal1", 0.23)),
    (0.27, 0.25, ("Metal3", 0.25)),
])
def test_worst_margin_is_picked_across_layers(tmp_path, metal1, metal3, worst):
    shapes = beside(METAL1, 0.35, metal1, 2.0) + beside(METAL3, 0.40, metal3, 2.0, x=20.0) + LATCHUP_BASE
    status, output = measure(tmp_path, shapes)
    assert status == 0, output
    space, name, _ = space_figure(output)
    assert (name, space) == (worst[0], pytest.approx(worst[1], abs=1e-3))


@pytest.mark.parametrize("first, second", [(0.30, 0.26), (0.26, 0.30)])
def test_smallest_space_on_one_layer(tmp_path, first, second):
    shapes = beside(METAL2, 0.40, first, 2.0) + beside(METAL2, 0.40, second, 2.0, x=20.0) + LATCHUP_BASE
    status, output = measure(tmp_path, shapes)
    assert status == 0, output
    assert space_figure(output)[:2] == (pytest.approx(0.26, abs=1e-3), "Metal2")


# LU.b

@pytest.mark.parametrize("far_edge, status", [(19.9, 0), (20.1, 1)])
def test_tie_within_twenty_um(tmp_path, far_edge, status):
    code, output = measure(tmp_path, tie_and_nplus(far_edge) + METAL_BASE)
    assert code == status, output
    distance, x, _ = latchup_figure(output)
    assert distance == pytest.approx(far_edge, abs=0.005)
    assert x == pytest.approx(1 + far_edge, abs=0.01)
    if status:
        assert "N+ beyond 20 um of a tie, (21.000, 0.000) to (21.100, 10.000) um" in output


def test_whole_area_counts_not_its_nearest_part(tmp_path):
    status, output = measure(tmp_path, tie_and_nplus(30.0) + METAL_BASE)
    assert status == 1, output
    assert latchup_figure(output)[0] == pytest.approx(30.0, abs=0.005)
    assert "(21.000, 0.000) to (31.000, 10.000) um" in output


@pytest.mark.parametrize("right, left", [(12.0, 18.0), (18.0, 12.0)])
def test_farthest_area_is_picked(tmp_path, right, left):
    tie = (0, 0, 1, 10)
    shapes = [(ACTIV, tie), (PSD, tie), (ACTIV, (3, 0, 1 + right, 10)), (ACTIV, (-left, 0, -2, 10))]
    status, output = measure(tmp_path, shapes + METAL_BASE)
    assert status == 0, output
    distance, x, _ = latchup_figure(output)
    assert distance == pytest.approx(18.0, abs=0.005)
    assert x == pytest.approx(19.0 if right > left else -18.0, abs=0.01)


def test_diagonal_distance_is_euclidean(tmp_path):
    tie = (0, 0, 1, 1)
    shapes = [(ACTIV, tie), (PSD, tie), (ACTIV, (5, 5, 13, 13))]
    status, output = measure(tmp_path, shapes + METAL_BASE)
    assert status == 0, output
    assert latchup_figure(output)[0] == pytest.approx(12 * 2 ** 0.5, abs=0.005)


def test_nplus_in_an_nwell_needs_no_tie(tmp_path):
    far = [(ACTIV, (60, 0, 61, 10))]
    status, output = measure(tmp_path, tie_and_nplus(3.0) + far + [(NWELL, (58, -2, 63, 12))] + METAL_BASE)
    assert status == 0, output
    assert latchup_figure(output)[0] == pytest.approx(3.0, abs=0.005)

    status, output = measure(tmp_path, tie_and_nplus(3.0) + far + METAL_BASE)
    assert status == 1, output
    assert latchup_figure(output)[0] == pytest.approx(60.0, abs=0.005)


def test_p_plus_in_an_nwell_is_no_tie(tmp_path):
    well_tie = (5, 0, 6, 10)
    shapes = tie_and_nplus(30.0, x=-30.0) + [(ACTIV, well_tie), (PSD, well_tie), (NWELL, (4, -1, 7, 11))]
    status, output = measure(tmp_path, shapes + METAL_BASE)
    assert status == 1, output
    assert latchup_figure(output)[0] == pytest.approx(30.0, abs=0.005)


def test_no_tie_at_all(tmp_path):
    status, output = measure(tmp_path, [(ACTIV, (0, 0, 1, 1))] + METAL_BASE)
    assert status == 1, output
    assert "LU.b: no substrate tie" in output
    assert "N+ with no substrate tie, (0.000, 0.000) to (1.000, 1.000) um" in output


def test_shapes_in_placed_cells_count(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 1, 10))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(15, 0))))
    for layer, box in tie_and_nplus(5.0) + METAL_BASE:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    status, output = run(path, "--cell", "top")
    assert status == 0, output
    assert latchup_figure(output)[0] == pytest.approx(15.0, abs=0.005)


# inputs that give no figure

def test_missing_file(tmp_path):
    status, output = run(tmp_path / "absent.gds")
    assert status == 2
    assert "no such file" in output


def test_text_is_not_a_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("HEADER 600\nBGNLIB\n" * 20)
    status, output = run(path)
    assert status == 2
    assert "not a readable layout" in output


def test_truncated_gds(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie_and_nplus(5.0) + METAL_BASE)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:100])
    status, output = run(cut)
    assert status == 2
    assert "not a readable layout" in output


def test_missing_top_cell(tmp_path):
    path = write_gds(tmp_path / "layout.gds", tie_and_nplus(5.0) + METAL_BASE)
    assert run(path, "--cell", "top")[0] == 0
    status, output = run(path, "--cell", "absent")
    assert status == 2
    assert "no cell named absent" in output


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    status, output = run(path)
    assert status == 2
    assert "2 top cells" in output


def test_no_nplus(tmp_path):
    status, output = measure(tmp_path, beside(METAL1, 0.35, 0.23, 2.0))
    assert status == 2
    assert "LU.b: error, no N+ active outside an n-well" in output


def test_no_metal(tmp_path):
    status, output = measure(tmp_path, tie_and_nplus(5.0))
    assert status == 2
    assert "wide metal space: error, no metal" in output
