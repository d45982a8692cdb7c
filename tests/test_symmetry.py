import copy

import klayout.db as db
import pytest

from ubdiff import cli, devices, draw, frame, kit, place, spec, symmetry
from ubdiff.templates import lvdcsl

WIDTH = 4800     # ten sites, in DBU


def boxes(*corners):
    region = db.Region()
    for corner in corners:
        region.insert(db.Box(*corner))
    return region


def flipped(region):
    return region.transformed(db.Trans(db.Trans.M90, WIDTH, 0))


def check(side_a, side_b, layer="Metal2", first="sa", second="sb"):
    return symmetry.mirror_problems("case", WIDTH, [(layer, first, second, side_a, side_b)])


@pytest.fixture(scope="module")
def circuit():
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    return lvdcsl.circuit(cell)


@pytest.fixture(scope="module")
def grid():
    rules = frame.Rules.read(kit.load())
    return rules, frame.Sizes.make(rules)


@pytest.fixture(scope="module")
def xor2(circuit):
    return draw.build(kit.load(), circuit)


# regions

def test_shape_shifted_by_one_grid_step_fails():
    side_a = boxes((1230, 4500, 1430, 4700))
    assert check(side_a, flipped(side_a)) == []
    assert check(side_a, flipped(side_a).moved(5, 0)) == [
        "case: sa Metal2 shape at (1.23, 4.5)-(1.43, 4.7) has no mirror on sb",
        "case: sb Metal2 shape at (3.375, 4.5)-(3.575, 4.7) has no mirror on sa",
    ]


@pytest.mark.parametrize("lonely, other", [("sa", "sb"), ("sb", "sa")])
def test_shape_without_mirror_fails(lonely, other):
    side_a = boxes((1230, 4500, 1430, 4700))
    side_b = flipped(side_a)
    extra = boxes((600, 1000, 800, 1200))
    if lonely == "sa":
        side_a = side_a + extra
    else:
        side_b = side_b + extra
    assert check(side_a, side_b) == [f"case: {lonely} Metal2 shape at (0.6, 1)-(0.8, 1.2) has no mirror on {other}"]


def test_point_off_grid_fails():
    side_a = boxes((1233, 4500, 1430, 4700))
    problems = check(side_a, flipped(side_a))
    assert len(problems) == 2
    assert problems[0].startswith("case: sa Metal2 shape at (1.233, 4.5)-(1.43, 4.7) has a point at (1.233, ")
    assert all(problem.endswith("off the 5 nm grid") for problem in problems)


def test_activ_one_column_longer_on_one_side_fails():
    activ = boxes((570, 380, 1830, 680))
    longer = boxes((570, 380, 2310, 680))
    problems = check(activ, flipped(longer), "Activ", "device T1", "device T2")
    assert problems == [
        "case: device T1 Activ shape at (0.57, 0.38)-(1.83, 0.68) has no mirror on device T2",
        "case: device T2 Activ shape at (2.49, 0.38)-(4.23, 0.68) has no mirror on device T1",
    ]


def test_nothing_to_compare_fails():
    assert check(None, db.Region()) == ["case: neither sa nor sb has Metal2 shapes to compare"]


# drawn xor2

def test_drawn_xor2_is_mirror_exact(circuit, xor2, grid):
    assert symmetry.layout(circuit, xor2, *grid) == []


def test_device_moved_by_one_column_fails(circuit, xor2, grid):
    placed = dict(xor2.placed)
    item = placed["T6"]
    placed["T6"] = place.Placed(item.device, item.slot + 1, item.flipped)
    moved = devices.draw(circuit, placed, xor2.columns, *grid).drawn
    moved.placed = placed
    problems = symmetry.layout(circuit, moved, *grid)
    assert any(problem.startswith("ubdiff_xor2_1: device T6 Activ shape") for problem in problems)
    assert not any("device T1" in problem or "device T3" in problem for problem in problems)


def test_net_missing_from_the_drawing_fails(circuit, xor2, grid):
    stripped = copy.copy(xor2)
    stripped.shapes = {key: region for key, region in xor2.shapes.items() if key[0] not in ("sa", "sb")}
    assert symmetry.layout(circuit, stripped, *grid) == ["ubdiff_xor2_1: neither sa nor sb has shapes to compare"]


# mirror region of the drawn xor2

def test_every_wire_in_the_region_has_its_image(circuit, xor2):
    assert len(xor2.regions) == 1
    assert symmetry.regions(circuit, xor2, xor2.regions) == []
    # the outputs, the clocks and BIAS all have shapes in the region
    window = db.Region(db.Box(xor2.regions[0].left, 0, xor2.regions[0].right, round(frame.VDD_Y * 1000)))
    for net in ("Y", "Y_N", "CLK", "CLK_N", "BIAS", "sa", "sb", "xt", "xf"):
        assert any(not (shapes & window).is_empty() for (owner, layer), shapes in xor2.shapes.items()
                   if owner == net and layer in symmetry.REGION_LAYERS), net


def test_wire_without_its_image_in_the_region_fails(circuit, xor2):
    moved = copy.copy(xor2)
    moved.shapes = dict(xor2.shapes)
    moved.shapes[("CLK_N", "Metal2")] = xor2.shapes[("CLK_N", "Metal2")] + boxes((2000, 1000, 2200, 1400))
    problems = symmetry.regions(circuit, moved, xor2.regions)
    assert problems and all("CLK_N Metal2 shape" in problem for problem in problems)


def test_other_net_in_the_region_fails(circuit, xor2):
    moved = copy.copy(xor2)
    moved.shapes = dict(xor2.shapes)
    moved.shapes[("A", "Metal2")] = xor2.shapes[("A", "Metal2")] + boxes((2000, 1000, 2200, 1400))
    problems = symmetry.regions(circuit, moved, xor2.regions)
    assert problems == ["ubdiff_xor2_1: net A has Metal2 in the mirror region from x = "
                        f"{xor2.regions[0].left / 1000:g} to {xor2.regions[0].right / 1000:g} um "
                        "at (2, 1)-(2.2, 1.4)"]
