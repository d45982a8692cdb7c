from pathlib import Path

import pytest

from ubdiff import logic, spec
from ubdiff.characterise import screen
from ubdiff.sim import dualrail
from ubdiff.templates import lvdcsl

CELLS = Path(__file__).resolve().parents[1] / "cells"


def load(name):
    cell = spec.load(CELLS / f"{name}.yaml")
    stages = [(tree, logic.as_expr(stage.function)) for tree, stage in zip(lvdcsl.stage_trees(cell), cell.stages)]
    target = dualrail.target(cell, [])
    return cell, stages, dualrail.vectors(target)


def device(name, gate, drain, source):
    return logic.Device(name, gate, drain, source)


# conductance of small networks: units in series halve, in parallel add
@pytest.mark.parametrize("devices, expected", [
    ([device("m0", "a", "top", "n0"), device("m1", "b", "n0", "VSS")], 0.5),
    ([device("m0", "a", "top", "VSS"), device("m1", "b", "top", "VSS")], 2.0),
    ([device("m0", "a", "top", "n0"), device("m1", "b", "n0", "VSS"), device("m2", "c", "n0", "VSS")], 2 / 3),
    ([device("m0", "a", "top", "n0"), device("m1", "off", "n0", "VSS")], 0.0),
])
def test_conductance(devices, expected):
    values = {"a": True, "b": True, "c": True, "off": False}
    assert screen.conductance(devices, values, "top", {"VSS"}) == pytest.approx(expected, abs=1e-9)


# AND2 from its trees: A's late fall only matters with B high, and A_N's only with B high too, where A_N alone
# would pull the false top down; with B low the false top is down already
@pytest.mark.parametrize("rail, vectors", [
    ("A", [(0, 1)]), ("A_N", [(1, 1)]), ("B", [(0, 0), (1, 0)]), ("B_N", [(0, 1), (1, 1)]),
])
def test_and2_candidates(rail, vectors):
    cell, stages, all_vectors = load("ubdiff_and2_1")
    found = screen.candidates(cell.inputs, stages, all_vectors, rail)
    assert sorted(candidate.bits for candidate in found) == sorted(vectors)


def test_and2_scores():
    # B late with A low: B and B_N in series join the tops, against A_N alone
    cell, stages, vectors = load("ubdiff_and2_1")
    found = {candidate.bits: candidate.score for candidate in screen.candidates(cell.inputs, stages, vectors, "B")}
    assert found[(0, 0)] == pytest.approx(0.5)


def test_every_xor2_vector_is_a_candidate():
    cell, stages, vectors = load("ubdiff_xor2_1")
    for rail in ("A", "A_N", "B", "B_N"):
        assert len(screen.candidates(cell.inputs, stages, vectors, rail)) == 2


def test_carry_gate_classes():
    # G0 meets only the GG tree, so P0 never splits a class of it
    cell, stages, vectors = load("ubdiff_pg8_1")
    found = screen.candidates(cell.inputs, stages, vectors, "G0")
    assert sum(candidate.members for candidate in found) == 54
    assert len(found) == 27
    scores = [round(candidate.score, 9) for candidate in found]
    assert scores == sorted(scores, reverse=True)


@pytest.mark.parametrize("order", [1, -1])
def test_ranked_in_either_order(order):
    found = [screen.Candidate((0, 1), 0.5, 1), screen.Candidate((1, 0), 2.0, 1), screen.Candidate((0, 0), 2.0, 1)]
    assert [candidate.bits for candidate in screen.ranked(found[::order])] == [(0, 0), (1, 0), (0, 1)]


def test_rail_that_drives_nothing():
    cell, stages, vectors = load("ubdiff_xor2_1")
    with pytest.raises(screen.ScreenError, match="drives no stage"):
        screen.candidates(cell.inputs, stages, vectors, "C")
