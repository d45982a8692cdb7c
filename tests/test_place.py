import pytest

from ubdiff import cli, place, spec, symmetry
from ubdiff.logic import build_tree
from ubdiff.templates import lvdcsl

from test_logic import CARRY_FALSE, CARRY_TRUE


def strip(*diffusions):
    """Tree devices in one strip, each given as (source, drain)."""
    return [lvdcsl.Device(f"M{index}", "n", f"g{index}", drain, source, 1.0, "nhi", "Y", "tree")
            for index, (source, drain) in enumerate(diffusions)]


def assert_no_overlap(placed, bare=()):
    """Neighbours share a contact two slots apart, a bare node one slot apart, or keep APART."""
    strips = {}
    for item in placed.values():
        strips.setdefault(item.device.strip, []).append(item)
    for members in strips.values():
        members.sort(key=lambda item: item.slot)
        for left, right in zip(members, members[1:]):
            gap = right.slot - left.slot
            shared = left.right == right.left
            assert (gap >= place.APART or (gap >= place.ABUT and shared)
                    or (gap == place.BARE and shared and left.right in bare))


@pytest.fixture(scope="module")
def circuit():
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    return lvdcsl.circuit(cell)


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
    assert_no_overlap(placed)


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


# strip bound

def test_path_is_one_chain():
    devices = strip(("VSS", "n0"), ("n0", "n1"), ("n1", "xt"))
    assert place.chains(devices) == 1
    assert place.least_span(devices) == 2 * place.ABUT


def test_branch_needs_a_second_chain():
    devices = strip(("VSS", "n0"), ("n0", "n1"), ("n1", "xt"), ("n0", "xf"))
    assert place.chains(devices) == 2
    assert place.least_span(devices) == 3 * place.ABUT + place.APART - place.ABUT


def test_separate_parts_are_separate_chains():
    # a parallel pair has no odd nets and still takes one chain
    devices = strip(("n0", "n1"), ("n1", "n0"), ("VSS", "xt"))
    assert place.chains(devices) == 2
    assert place.least_span(devices) == 2 * place.ABUT + place.APART - place.ABUT


def test_single_device():
    devices = strip(("VSS", "xt"))
    assert place.chains(devices) == 1
    assert place.least_span(devices) == 0


def test_empty_strip_fails():
    with pytest.raises(place.PlacementError, match="without devices"):
        place.least_span([])


def test_device_without_drain_fails():
    devices = strip(("VSS", "n0"), ("n0", ""))
    with pytest.raises(place.PlacementError, match="M1 has no source or drain net"):
        place.least_span(devices)


def test_carry_tree_alone():
    tree = build_tree(CARRY_TRUE, CARRY_FALSE)
    circuit = lvdcsl.Circuit("carry_tree", [], [
        lvdcsl.Device(device.name, "n", device.gate, device.drain, device.source, 1.0, "nhi", "Y", "tree")
        for device in tree.devices])
    assert place.chains(circuit.devices) == 1

    # the three kill pairs are bare series nodes, each a column less than a contacted one
    bare = place.bare_nets(circuit.devices)
    assert len(bare) == 3
    placed, columns = place.place(circuit)
    assert columns == place.least_span(circuit.devices, len(bare)) + 2 * place.EDGE + 1 == 28
    assert_no_overlap(placed, bare)
