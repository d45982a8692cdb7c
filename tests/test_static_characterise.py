import shutil
from pathlib import Path

import pytest

from ubdiff import cli, spec
from ubdiff.templates import static as static_template
from ubdiff.characterise import runs, static
from ubdiff.characterise.cell import SEARCH_STEPS, CharacteriseError
from ubdiff.sim import cellbench, ngspice, schematic
from ubdiff.sim.measure import MeasureError

from test_characterise import VDD, table

STOP = static.STOP

# CK rises over 0.1 ns around RISE and falls the same way around FALL
CK = [(0, 0), (static.RISE - 0.05, 0), (static.RISE + 0.05, 1), (static.FALL - 0.05, 1), (static.FALL + 0.05, 0)]


def pulse(top, start=static.RISE + 0.3):
    """CLK rising at 2 VDD/ns from start up to top, with its 50 % point 0.55 ns after CK's, and back after FALL."""
    return [(0, 0), (start, 0), (start + top / 2, top), (static.FALL + 0.2, top), (static.FALL + 0.2 + top / 2, 0)]


def setup():
    return runs.Setup("ubdiff_phase_1", ("CK", "PRE", "CLK", "CLK_N", "VDD", "VSS"), ("CK", "PRE"),
                      ("CLK", "CLK_N"), Path("none.spice"), "* no models\n", VDD, None)


# arc times

def test_rising_output():
    run = table({"CK": CK, "CLK": pulse(1.0)}, stop=STOP)
    delay, transition = static.arc_times(run, "CK", "rise", "CLK", "rise", static.RISE - static.SETTLE, VDD)
    assert delay == pytest.approx(0.55, abs=1e-6)
    assert transition == pytest.approx(0.3, abs=1e-6)


def test_falling_output():
    # CLK_N falls at 2.5 VDD/ns from 0.2 ns after CK rises
    falling = [(0, 1), (static.RISE + 0.2, 1), (static.RISE + 0.6, 0)]
    run = table({"CK": CK, "CLK_N": falling}, stop=STOP)
    delay, transition = static.arc_times(run, "CK", "rise", "CLK_N", "fall", static.RISE - static.SETTLE, VDD)
    assert delay == pytest.approx(0.4, abs=1e-6)
    assert transition == pytest.approx(0.24, abs=1e-6)


def test_arc_without_edge():
    run = table({"CK": CK, "CLK": pulse(0.79)}, stop=STOP)
    with pytest.raises(MeasureError, match="CLK does not rise through 0.960 V after 1.5 ns"):
        static.arc_times(run, "CK", "rise", "CLK", "rise", static.RISE - static.SETTLE, VDD)
    with pytest.raises(KeyError):
        static.arc_times(run, "CK", "rise", "CLK_N", "fall", static.RISE - static.SETTLE, VDD)


# judges of the constraint searches

@pytest.mark.parametrize("top, reference, works", [
    (1.0, 0.55 / static.PUSH_OUT + 0.001, True),
    (0.91, 0.55 / static.PUSH_OUT + 0.001, True),
    (0.89, 0.55 / static.PUSH_OUT + 0.001, False),
    (1.0, 0.55 / static.PUSH_OUT - 0.001, False),
])
def test_evaluates(top, reference, works):
    run = table({"CK": CK, "CLK": pulse(top)}, stop=STOP)
    assert static.evaluates(run, VDD, reference) is works


@pytest.mark.parametrize("top, held", [(0.0, True), (static.RUNT - 0.01, True), (static.RUNT + 0.01, False),
                                       (1.0, False)])
def test_stays_precharged(top, held):
    run = table({"CK": CK, "CLK": pulse(top)}, stop=STOP)
    assert static.stays_precharged(run, VDD) is held


# bisection

class FakeRunner:
    """Runs are their positions. Each comes back as a full CLK pulse at or past the boundary, a runt before it."""

    def __init__(self, boundary):
        self.boundary = boundary
        self.positions = []

    def make(self, position):
        return position

    def execute(self, batch):
        self.positions += batch
        return [table({"CK": CK, "CLK": pulse(1.0 if position >= self.boundary else 0.05)}, stop=STOP)
                for position in batch]


def recovered(run):
    return static.evaluates(run, VDD, 1.0)


def removed(run):
    return static.stays_precharged(run, VDD)


# (failing, working) ends, judge, boundary; the second range runs downwards
SEARCHES = [(static.RECOVERY_RANGE, recovered, 0.1573), ((1.0, -0.5), removed, -0.1309)]


@pytest.mark.parametrize("ends, works, boundary", SEARCHES)
def test_bisect_finds_the_boundary(ends, works, boundary):
    failing, working = ends
    runner = FakeRunner(boundary)
    found = static.bisect(runner, failing, working, runner.make, works)
    assert len(runner.positions) == 2 + SEARCH_STEPS
    step = abs(working - failing) / 2 ** SEARCH_STEPS
    if working > failing:
        assert boundary <= found <= boundary + step
    else:
        assert boundary - step <= found < boundary


@pytest.mark.parametrize("boundary, message", [
    (static.RECOVERY_RANGE[1], None),
    (static.RECOVERY_RANGE[1] + 0.001, "the search fails at its working end 1 ns"),
    (static.RECOVERY_RANGE[0] + 0.001, None),
    (static.RECOVERY_RANGE[0], "the search works already at its failing end -0.3 ns"),
])
def test_bisect_ends(boundary, message):
    runner = FakeRunner(boundary)
    failing, working = static.RECOVERY_RANGE
    if message:
        with pytest.raises(CharacteriseError, match=message):
            static.bisect(runner, failing, working, runner.make, recovered)
    else:
        assert static.bisect(runner, failing, working, runner.make, recovered) >= boundary


@pytest.mark.parametrize("boundary, message", [
    (-0.5, "the search fails at its working end -0.5 ns"),
    (1.001, "the search works already at its failing end 1 ns"),
])
def test_bisect_ends_downwards(boundary, message):
    runner = FakeRunner(boundary)
    with pytest.raises(CharacteriseError, match=message):
        static.bisect(runner, 1.0, -0.5, runner.make, removed)


# supply energy

def test_supply_energy():
    # 100 uA from VDD for 2 ns, of which 2 uW is leakage
    run = table({}, {"VDD": [(0, -1e-4)]}, stop=STOP)
    energy = static.supply_energy(run, setup(), 1.0, 3.0, 2000.0)
    assert energy == pytest.approx(VDD * 1e-4 * 2e-9 * 1e12 - 2e-6 * 2e-9 * 1e12, abs=1e-9)
    assert energy == pytest.approx(0.236, abs=1e-9)


def test_supply_energy_garbled():
    run = table({}, {"VDD": [(0, -1e-4)]}, stop=STOP)
    with pytest.raises(MeasureError, match="outside the run"):
        static.supply_energy(run, setup(), 8.0, STOP + 1.0, 0.0)
    with pytest.raises(KeyError):
        static.supply_energy({"time": run["time"]}, setup(), 1.0, 3.0, 0.0)


# energy split against one long run

PERIOD = 5.0
CK_RISES = (1.25, 6.25, 11.25)


def cycles():
    edges = [edge for rise in CK_RISES for edge in (runs.Edge(rise, "CK", 1, static.DEFAULT_SLEW),
                                                   runs.Edge(rise + PERIOD / 2, "CK", 0, static.DEFAULT_SLEW))]
    return runs.Stimulus({"CK": 0, "PRE": 0}, edges, len(CK_RISES) * PERIOD)


def rising(arcs, output):
    return next(item for item in arcs if (item["output"], item["edge"], item["related"]) == (output, "rise", "CK"))


# Every VDD energy of the middle period of three, against what the characterisation books for one
# period at the same point: both rising arcs, the CV^2 of both loads, the quiet CK edges and leakage.
# A window that misses an edge or a load counted twice moves the sum by more than 10 %.
def test_energy_of_a_period(tmp_path, pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the energy cross-check cannot run without it")
    # the schematic stands in for the extracted cell, because pytest runs before make lib
    netlist = tmp_path / "ubdiff_phase_1.spice"
    netlist.write_text(schematic.subckt(static_template.circuit(spec.load(cli.ROOT / "cells" / "ubdiff_phase_1.yaml"))))
    ports = [found for name, found in cellbench.subckts(netlist.read_text()) if name == "ubdiff_phase_1"]
    assert ports, f"{netlist} has no subcircuit ubdiff_phase_1"
    corner = ngspice.TYPICAL
    cell = runs.Setup("ubdiff_phase_1", tuple(ports[0]), ("CK", "PRE"), ("CLK", "CLK_N"), netlist.resolve(),
                      ngspice.header(corner), corner.vdd, None)
    runner = static.Runner(cell, tmp_path)

    # delay_arcs takes its axes from the module, so they are cut to the point of the quiet input
    # energies, which is also that of the long run (50 ps CK edges, 10 fF on each output)
    load = static.ENERGY_LOAD
    monkeypatch.setattr(static, "SLEWS", (static.DEFAULT_SLEW,))
    monkeypatch.setattr(static, "LOADS", (load,))
    plan = static.plan(cell, {"CLK": "CK & !IQ", "CLK_N": "!CK | IQ"}, True)
    leakage = static.leakage(runner, plan.leakage)[0]["value"]
    quiet = static.input_energies(runner, leakage, plan)
    arcs = static.delay_arcs(runner, leakage, quiet, plan)
    booked = (rising(arcs, "CLK")["energy_pj"][0][0] + rising(arcs, "CLK_N")["energy_pj"][0][0]
              + 2 * load * corner.vdd ** 2 + quiet["CK"]["rise"] + quiet["CK"]["fall"]
              + leakage * 1e-9 * PERIOD * 1e-9 * 1e12)

    run = runner.execute([runner.make(cycles(), load, "three periods")])[0]
    start = CK_RISES[1] - PERIOD / 4
    spent = static.supply_energy(run, cell, start, start + PERIOD, 0.0)
    print(f"one period: {spent:.5f} pJ from VDD, {booked:.5f} pJ booked")
    assert spent == pytest.approx(booked, rel=0.1)


# gates

def gate_setup(cell="ubdiff_inv_1", outputs=("Y",)):
    return runs.Setup(cell, ("A", *outputs, "VDD", "VSS"), ("A",), outputs, Path("cells.spice"), "", 1.2, None)


@pytest.mark.parametrize("function, sense, moved", [("!A", "negative_unate", ["fall", "rise"]),
                                                    ("A", "positive_unate", ["rise", "fall"])])
def test_plan_of_a_gate(function, sense, moved):
    plan = static.plan(gate_setup(), {"Y": function}, False)
    assert not plan.latch
    assert [(arc[0], arc[1], arc[2], arc[3], arc[7]) for arc in plan.arcs] == [
        ("Y", moved[0], "A", "rise", sense), ("Y", moved[1], "A", "fall", sense)]
    assert plan.leakage == [({"A": 0}, "!A"), ({"A": 1}, "A")]
    stimulus = plan.makers["toggle_A"](0.06)
    assert [(edge.time, edge.level) for edge in stimulus.edges] == [(static.RISE, 1), (static.FALL, 0)]


def test_plan_refuses_what_it_cannot_run():
    with pytest.raises(CharacteriseError, match="does not depend on A"):
        static.plan(gate_setup(), {"Y": "A | !A"}, False)
    two = runs.Setup("two", ("A", "B", "Y", "VDD", "VSS"), ("A", "B"), ("Y",), Path("cells.spice"), "", 1.2, None)
    with pytest.raises(CharacteriseError, match="only gates with one input or a latch"):
        static.plan(two, {"Y": "A & B"}, False)


def test_a_gate_has_no_quiet_edge():
    plan = static.plan(gate_setup(), {"Y": "!A"}, False)
    assert static.input_energies(None, 0.0, plan) == {"A": {"rise": 0.0, "fall": 0.0}}
