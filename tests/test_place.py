import pytest

from ubdiff import cli, place, spec, symmetry
from ubdiff.templates import lvdcsl


@pytest.fixture(scope="module")
def circuit():
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    return lvdcsl.circuit(cell, cli.check(cell))


@pytest.fixture(scope="module")
def placement(circuit):
    return place.place(circuit)


def test_mirror_pairs_and_sides(circuit, placement):
    placed, columns = placement
    assert symmetry.placement(circuit, placed, columns) == []
    for name in circuit.left:
        assert 2 * placed[name].slot < columns - 1, name
    for name, other in circuit.mirror.items():
        assert placed[name].slot + placed[other].slot == columns - 1


def test_strips_do_not_overlap(placement):
    placed, _ = placement
    strips = {}
    for item in placed.values():
        strips.setdefault(item.device.strip, []).append(item)
    for members in strips.values():
        members.sort(key=lambda item: item.slot)
        for left, right in zip(members, members[1:]):
            gap = right.slot - left.slot
            assert gap >= place.APART or (gap >= place.ABUT and left.right == right.left)


def test_conflict_limit_fails(circuit):
    with pytest.raises(place.PlacementError, match=r"ubdiff_xor2_1: placement.* ended (FEASIBLE|UNKNOWN)"):
        place.place(circuit, limit=1)


@pytest.mark.parametrize("moved", ["T2", "T6", "T8"])
def test_device_off_its_mirror(circuit, placement, moved):
    placed, columns = placement
    shifted = dict(placed)
    item = placed[moved]
    shifted[moved] = place.Placed(item.device, item.slot + 1, item.flipped)
    problems = symmetry.placement(circuit, shifted, columns)
    assert len(problems) == 1
    assert f"off the mirror position" in problems[0] and moved in problems[0]


def test_same_facing_pair(circuit, placement):
    placed, columns = placement
    turned = dict(placed)
    item = placed["T6"]
    turned["T6"] = place.Placed(item.device, item.slot, not item.flipped)
    assert any("face the same way" in problem for problem in symmetry.placement(circuit, turned, columns))


def test_only_one_sided_nets_are_mirrored(circuit):
    nets = symmetry.mirrored_nets(circuit)
    assert nets == {"sa": "sb", "sb": "sa", "hn": "hy", "hy": "hn"}
