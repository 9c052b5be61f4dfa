"""Layout rules against drawn cells with a known answer"""

import math
import random
import subprocess
import sys

import klayout.db as db
import pytest

from measure.__main__ import main
from measure.rules import SEARCH_RATIO, figures
from measure.waves import MeasureError

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, device=(), offset=(0, 0), tops=1):
    """GDS with shapes in the top cell and device shapes in a subcell placed at offset, all in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell("TOP" if tops == 1 else f"TOP{index}") for index in range(tops)]
    for layer, *box in shapes:
        cells[0].shapes(layout.layer(*layer)).insert(db.DBox(*box))
    if device:
        subcell = layout.create_cell("DEVICE")
        for layer, *box in device:
            subcell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        cells[0].insert(db.DCellInstArray(subcell.cell_index(), db.DTrans(db.DVector(*offset))))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1, y1, x2, y2)]


def mirrored(shapes):
    return [(layer, -x2, y1, -x1, y2) for layer, x1, y1, x2, y2 in shapes]


# latch-up ties

def test_known_tie_distance(tmp_path):
    # The tie sits in a subcell placed 2 um to the right, so the flattening is exercised.
    path = draw(tmp_path / "cell.gds", [(ACTIV, 5, 0, 15, 3)], device=tie(-2, 0, -1, 1), offset=(2, 0))
    found = figures(path, {})
    print(f"lub_um {found['lub_um']}")
    assert found["lub_um"] == pytest.approx(math.hypot(14, 2), abs=0.05)


@pytest.mark.parametrize("order", ["far first", "far last"])
@pytest.mark.parametrize("side", ["right", "left"])
def test_far_nplus_is_worst(tmp_path, order, side):
    near, far = [(ACTIV, -4, 0, -2, 1)], [(ACTIV, 18, 6, 24, 8)]
    shapes = far + tie(0, 0, 1, 1) + near if order == "far first" else near + tie(0, 0, 1, 1) + far
    if side == "left":
        shapes = mirrored(shapes)
    found = figures(draw(tmp_path / "cell.gds", shapes), {})
    print(f"{order}, far N+ on the {side}: lub_um {found['lub_um']}")
    assert found["lub_um"] == pytest.approx(math.hypot(23, 7), abs=0.05)
    assert found["lub_um"] > 20


def overlap(first, second):
    return first[0] < second[2] and second[0] < first[2] and first[1] < second[3] and second[1] < first[3]


def box_distance(x, y, box):
    return math.hypot(max(box[0] - x, 0, x - box[2]), max(box[1] - y, 0, y - box[3]))


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_random_cell_matches_sampling(tmp_path, seed):
    generator = random.Random(seed)
    boxes = []
    while len(boxes) < 7:
        x, y = round(generator.uniform(0, 30), 2), round(generator.uniform(0, 30), 2)
        box = (x, y, x + round(generator.uniform(0.5, 4), 2), y + round(generator.uniform(0.5, 4), 2))
        if not any(overlap(box, other) for other in boxes):
            boxes.append(box)
    ties, nplus = boxes[:3], boxes[3:]

    # Sample every N+ box on a 0.05 um grid, which reads low by at most 0.036 um
    sampled = 0
    for x1, y1, x2, y2 in nplus:
        columns, rows = round((x2 - x1) / 0.05), round((y2 - y1) / 0.05)
        for column in range(columns + 1):
            for row in range(rows + 1):
                x, y = x1 + (x2 - x1) * column / columns, y1 + (y2 - y1) * row / rows
                sampled = max(sampled, min(box_distance(x, y, tie_box) for tie_box in ties))

    shapes = [shape for box in ties for shape in tie(*box)] + [(ACTIV, *box) for box in nplus]
    found = figures(draw(tmp_path / "cell.gds", shapes), {})["lub_um"]
    print(f"seed {seed}: lub_um {found}, sampled {sampled:.3f}")
    assert sampled - 0.002 <= found <= sampled + 0.05


def test_nplus_in_nwell_is_left_out(tmp_path):
    path = draw(tmp_path / "cell.gds", [(NWELL, -1, -1, 6, 4), (ACTIV, 0, 0, 5, 3)])
    assert figures(path, {})["lub_um"] == 0


def test_gate_is_not_a_tie(tmp_path):
    shapes = tie(0, 0, 1, 1) + [(GATPOLY, -0.5, -0.5, 1.5, 1.5), (ACTIV, 3, 0, 5, 1)]
    with pytest.raises(MeasureError, match="no substrate tie"):
        figures(draw(tmp_path / "cell.gds", shapes), {})


# wide metal

def test_metal1_known_space(tmp_path):
    path = draw(tmp_path / "cell.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.5, 0, 1.7, 5)])
    found = figures(path, {})
    print(found)
    assert found["wide_pieces"] == 1
    assert found["wide_space_ratio"] == pytest.approx(0.5 / 0.22, abs=1e-3)


@pytest.mark.parametrize("spaces", [(0.2, 0.6), (0.3, 0.45)])
@pytest.mark.parametrize("order", ["smaller first", "smaller last"])
def test_smaller_space_is_reported(tmp_path, spaces, order):
    shapes = []
    for index, space in enumerate(sorted(spaces) if order == "smaller first" else sorted(spaces, reverse=True)):
        left = 10 * index
        shapes += [(METAL1, left, 0, left + 1, 5), (METAL1, left + 1 + space, 0, left + 1.2 + space, 5)]
    found = figures(draw(tmp_path / "cell.gds", shapes), {})
    print(f"spaces {spaces}, {order}: {found}")
    assert found["wide_pieces"] == 2
    assert found["wide_space_ratio"] == pytest.approx(min(spaces) / 0.22, abs=1e-3)


def test_touching_shapes_are_merged(tmp_path):
    path = draw(tmp_path / "cell.gds", [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.2, 0, 0.4, 5), (METAL1, 0.65, 0, 0.85, 5)])
    found = figures(path, {})
    assert found["wide_pieces"] == 1
    assert found["wide_space_ratio"] == pytest.approx(0.25 / 0.22, abs=1e-3)


def test_no_wide_metal_gives_no_ratio(tmp_path):
    found = figures(draw(tmp_path / "cell.gds", [(METAL1, 0, 0, 0.2, 5), (METAL1, 0.5, 0, 0.7, 5)]), {})
    assert found["wide_pieces"] == 0
    assert "wide_space_ratio" not in found


def test_metal2_short_run_is_exempt(tmp_path):
    shapes = [(METAL2, 0, 0, 1, 5), (METAL2, 1.22, 2, 1.42, 2.8)]
    found = figures(draw(tmp_path / "cell.gds", shapes), {})
    print(f"short run alone: {found}")
    assert found["wide_space_ratio"] == SEARCH_RATIO

    found = figures(draw(tmp_path / "cell.gds", shapes + [(METAL2, -0.5, 0, -0.3, 5)]), {})
    print(f"with a long run at 0.3 um: {found}")
    assert found["wide_space_ratio"] == pytest.approx(0.3 / 0.24, abs=1e-3)


def test_metal2_long_run(tmp_path):
    found = figures(draw(tmp_path / "cell.gds", [(METAL2, 0, 0, 1, 5), (METAL2, 1.22, 0, 1.42, 5)]), {})
    assert found["wide_space_ratio"] == pytest.approx(0.22 / 0.24, abs=1e-3)


@pytest.mark.parametrize("width, rule", [(12, 0.6), (10, 0.24)])
def test_metal2_ten_um(tmp_path, width, rule):
    shapes = [(METAL2, 0, 0, width, 20), (METAL2, width + 0.9, 0, width + 1.4, 20)]
    found = figures(draw(tmp_path / "cell.gds", shapes), {})
    print(f"{width} um wide: {found}")
    assert found["wide_space_ratio"] == pytest.approx(0.9 / rule, abs=1e-3)


def test_topmetal2_long_run(tmp_path):
    shapes = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 60)]
    found = figures(draw(tmp_path / "cell.gds", shapes), {})
    assert found["wide_space_ratio"] == pytest.approx(4 / 5, abs=1e-3)


# command and bad input

def test_command_prints_figures(tmp_path):
    path = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1) + [(ACTIV, 3, 0, 5, 1), (METAL1, 0, 0, 1, 5), (METAL1, 1.5, 0, 1.7, 5)])
    run = subprocess.run([sys.executable, "-m", "measure", "rules", "--file", str(path)],
                         capture_output=True, text=True, check=False)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert "lub_um = 4" in lines and "wide_pieces = 1" in lines
    assert any(line.startswith("wide_space_ratio = 2.27") for line in lines)


# extracted netlist of the measured cell

NETLIST = """* extracted
.subckt TOP VDD VSS A
X0 A VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
X1 A VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
Cw0 A VSS 1e-15
.ends
"""


def test_netlist_devices_are_counted(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    path = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    found = figures(path, {"netlist": str(netlist)})
    assert found["extracted_devices"] == 2


@pytest.mark.parametrize("content", [None, NETLIST.replace("TOP", "OTHER"), NETLIST.replace("sg13_lv", "res")])
def test_netlist_of_another_cell_fails(tmp_path, content):
    netlist = tmp_path / "cells.spice"
    if content is not None:
        netlist.write_text(content)
    path = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    with pytest.raises(MeasureError):
        figures(path, {"netlist": str(netlist)})


def test_unknown_option_fails(tmp_path):
    path = draw(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    with pytest.raises(MeasureError):
        figures(path, {"bogus": "1"})


def garbled(path):
    path.write_bytes(random.Random(1).randbytes(4096))
    return path


def gds_header_then_garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(2).randbytes(4096))
    return path


def text(path):
    path.write_text("lub_um = 3\n")
    return path


def no_tie(path):
    return draw(path, [(ACTIV, 0, 0, 2, 1)])


def two_tops(path):
    return draw(path, tie(0, 0, 1, 1), tops=2)


def no_top(path):
    db.Layout().write(str(path))
    return path


@pytest.mark.parametrize("make", [None, garbled, gds_header_then_garbled, text, no_tie, two_tops, no_top])
def test_bad_input_fails(tmp_path, capsys, make):
    path = tmp_path / "cell.gds"
    if make:
        make(path)
    status = main(["rules", "--file", str(path)])
    out = capsys.readouterr().out
    print(out)
    assert status != 0
    assert out.startswith("error: rules:")
    assert "lub_um" not in out
