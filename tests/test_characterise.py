import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from ubdiff import spec
from ubdiff.characterise import cell, runs
from ubdiff.sim import cellbench, dualrail, ngspice
from ubdiff.sim.measure import MeasureError

CELLS = Path(__file__).resolve().parents[1] / "cells"
NS = 1e-9
VDD = 1.2
XOR2_PORTS = "A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS".split()


@pytest.fixture(scope="module")
def xor2():
    return dualrail.target(spec.load(CELLS / "ubdiff_xor2_1.yaml"), XOR2_PORTS)


# synthetic runs

def level(points, when):
    """Piecewise-linear level through (ns, value) corners, flat outside them."""
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if when <= t1:
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def table(voltages, currents=None, stop=cell.CLK_FALL + cell.PRECHARGE):
    """A run sampled at every corner of every wave, so that interpolation in it is exact.

    Voltages are given as shares of VDD, currents in amperes.
    """
    columns = {f"v({port})": (points, VDD) for port, points in voltages.items()}
    columns.update({f"i(v{port.lower()})": (points, 1.0) for port, points in (currents or {}).items()})
    corners = sorted({0.0, stop} | {when for points, _ in columns.values() for when, _ in points})
    result = {"time": [when * NS for when in corners]}
    for name, (points, scale) in columns.items():
        result[name] = [scale * level(points, when) for when in corners]
    return result


# CLK ramps over 0.1 ns around each edge
CLOCK = [(0, 0), (cell.CLK_RISE - 0.05, 0), (cell.CLK_RISE + 0.05, 1),
         (cell.CLK_FALL - 0.05, 1), (cell.CLK_FALL + 0.05, 0)]


def falling(floor=0.0):
    """Output falling at 2 VDD/ns from 0.1 ns after CLK rises, down to floor."""
    start = cell.CLK_RISE + 0.1
    return [(0, 1), (start, 1), (start + (1 - floor) / 2, floor)]


def precharged(top=1.0):
    """Evaluated output rising at 1.25 VDD/ns from 0.2 ns after CLK falls, up to top."""
    start = cell.CLK_FALL + 0.2
    return falling() + [(start, 0), (start + top / 1.25, top)]


# stimulus

def pwl_corners(text):
    numbers = text.removeprefix("pwl(").removesuffix(")").split()
    return [float(value.removesuffix("n")) for value in numbers[::2]], [float(value) for value in numbers[1::2]]


def test_pwl_ramp_centred_on_edge():
    # given out of order, as the edges of a stimulus can be
    edges = [runs.Edge(50.0, "CLK", 0, 0.15), runs.Edge(30.0, "CLK", 1, 0.06)]
    times, levels = pwl_corners(runs.Stimulus({"CLK": 0}, edges, 52.0).pwl("CLK", VDD))
    assert times == pytest.approx([0.0, 29.95, 30.05, 49.875, 50.125])
    assert levels == pytest.approx([0.0, 0.0, VDD, VDD, 0.0])


@pytest.mark.parametrize("second, overlaps", [(11.0, False), (10.99, True)])
def test_pwl_overlapping_edges(second, overlaps):
    # both ramps last 1 ns, so they touch when the edges are 1 ns apart
    edges = [runs.Edge(second, "A", 1, 0.6), runs.Edge(10.0, "A", 0, 0.6)]
    stimulus = runs.Stimulus({"A": 1}, edges, 20.0)
    if overlaps:
        with pytest.raises(ValueError, match="overlaps"):
            stimulus.pwl("A", VDD)
    else:
        assert pwl_corners(stimulus.pwl("A", VDD))[0] == pytest.approx([0.0, 9.5, 10.5, 10.5, 11.5])


@pytest.mark.parametrize("edges", [
    [runs.Edge(10.0, "A", 1, 0.05)],
    [runs.Edge(10.0, "A", 0, 0.05), runs.Edge(20.0, "A", 0, 0.05)],
])
def test_pwl_edge_to_same_level(edges):
    with pytest.raises(ValueError, match="already"):
        runs.Stimulus({"A": 1}, edges, 30.0).pwl("A", VDD)


# vectors of the xor2

@pytest.mark.parametrize("bits, rails, falling_output, text", [
    ((0, 0), ["A", "B"], "Y", "A=0 A_N=1 B=0 B_N=1"),
    ((0, 1), ["A", "B_N"], "Y_N", "A=0 A_N=1 B=1 B_N=0"),
    ((1, 0), ["A_N", "B"], "Y_N", "A=1 A_N=0 B=0 B_N=1"),
    ((1, 1), ["A_N", "B_N"], "Y", "A=1 A_N=0 B=1 B_N=0"),
])
def test_xor2_vectors(xor2, bits, rails, falling_output, text):
    assert cell.falling_rails(xor2, bits) == rails
    assert cell.falling_outputs(xor2, bits) == [falling_output]
    assert cell.staying_outputs(xor2, bits) == [{"Y": "Y_N", "Y_N": "Y"}[falling_output]]
    assert cell.vector_text(xor2, bits) == text


# delay and transition

def test_evaluation_linear_ramps():
    delay, transition = cell.evaluation(table({"CLK": CLOCK, "Y": falling()}), "Y", VDD)
    assert delay == pytest.approx(0.35, abs=1e-6)
    assert transition == pytest.approx(0.3, abs=1e-6)


def test_precharge_linear_ramps():
    # the output's fall in evaluation lies before the window and must not count
    delay, transition = cell.precharge(table({"CLK": CLOCK, "Y_N": precharged()}), "Y_N", VDD)
    assert delay == pytest.approx(0.6, abs=1e-6)
    assert transition == pytest.approx(0.48, abs=1e-6)


@pytest.mark.parametrize("floor, reaches", [(0.21, False), (0.19, True)])
def test_evaluation_needs_twenty_percent(floor, reaches):
    run = table({"CLK": CLOCK, "Y": falling(floor)})
    if reaches:
        assert cell.evaluation(run, "Y", VDD) == pytest.approx((0.35, 0.3), abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="fall through"):
            cell.evaluation(run, "Y", VDD)


@pytest.mark.parametrize("top, reaches", [(0.79, False), (0.81, True)])
def test_precharge_needs_eighty_percent(top, reaches):
    run = table({"CLK": CLOCK, "Y": precharged(top)})
    if reaches:
        assert cell.precharge(run, "Y", VDD) == pytest.approx((0.6, 0.48), abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="rise through"):
            cell.precharge(run, "Y", VDD)


def test_swapped_edges_fail():
    rising = [(0, 0), (cell.CLK_RISE + 0.1, 0), (cell.CLK_RISE + 0.6, 1)]
    with pytest.raises(MeasureError, match="Y does not fall"):
        cell.evaluation(table({"CLK": CLOCK, "Y": rising}), "Y", VDD)
    late_fall = [(0, 1), (cell.CLK_FALL + 0.2, 1), (cell.CLK_FALL + 1.0, 0)]
    with pytest.raises(MeasureError, match="Y does not rise"):
        cell.precharge(table({"CLK": CLOCK, "Y": late_fall}), "Y", VDD)


def test_garbled_run_fails():
    run = table({"CLK": CLOCK, "Y": falling()})
    with pytest.raises(KeyError):
        cell.evaluation({"time": run["time"], "v(Y)": run["v(Y)"]}, "Y", VDD)
    with pytest.raises(MeasureError, match="time points against"):
        cell.evaluation(dict(run, **{"v(Y)": run["v(Y)"][:-1]}), "Y", VDD)


# evaluated state

def recovering(floor, end=1.0):
    """Staying output that dips to floor after CLK rises and comes back to end."""
    return [(0, 1), (cell.CLK_RISE + 0.2, 1), (cell.CLK_RISE + 0.4, floor), (cell.CLK_RISE + 1.0, end)]


@pytest.mark.parametrize("low, high, correct", [
    (falling(dualrail.LOW_LEVEL + 0.01), recovering(0.8), False),
    (falling(dualrail.LOW_LEVEL - 0.01), recovering(0.8), True),
    (falling(), recovering(dualrail.SPIKE_BOUND - 0.01), False),
    (falling(), recovering(dualrail.SPIKE_BOUND + 0.01), True),
    (falling(), recovering(0.8, dualrail.HIGH_LEVEL - 0.01), False),
    (falling(), recovering(0.8, dualrail.HIGH_LEVEL + 0.01), True),
])
def test_evaluated_levels(xor2, low, high, correct):
    # A=0 B=1: Y stays high and Y_N falls
    run = table({"Y": high, "Y_N": low}, stop=cell.INPUT_RETURN)
    assert cell.evaluated(run, xor2, (0, 1), VDD) is correct


def test_evaluated_checks_the_vector(xor2):
    run = table({"Y": recovering(0.8), "Y_N": falling()}, stop=cell.INPUT_RETURN)
    assert cell.evaluated(run, xor2, (1, 0), VDD)
    assert not cell.evaluated(run, xor2, (1, 1), VDD)


# picking the slowest side state

@pytest.mark.parametrize("pairs, chosen", [
    ([((0, 1), 0.30), ((1, 0), 0.31)], (1, 0)),
    ([((1, 0), 0.31), ((0, 1), 0.30)], (1, 0)),
    ([((0, 1), 0.30), ((1, 0), 0.30)], (0, 1)),
    ([((1, 0), 0.30), ((0, 1), 0.30)], (1, 0)),
])
def test_slowest(pairs, chosen):
    assert cell.slowest(pairs) == chosen


def test_slowest_empty():
    with pytest.raises(cell.CharacteriseError):
        cell.slowest([])


# constraint bisection

class EchoRunner:
    """Runner whose runs are their own positions, so a judge sees the position it asked for."""

    def __init__(self):
        self.batches = []

    def execute(self, batch):
        self.batches.append(list(batch))
        return list(batch)


def search(key, ends, threshold):
    failing, working = ends
    if working > failing:
        judge = lambda position: position >= threshold
    else:
        judge = lambda position: position <= threshold
    return cell.Search(key, failing, working, lambda position: position, judge)


# key, (failing end, working end), threshold
SEARCHES = [("setup", cell.SETUP_RANGE, 0.137), ("hold", cell.HOLD_RANGE, 0.5003), ("early", (1.0, -0.4), 0.2)]


def test_bisect_in_lockstep():
    steps = 8
    runner = EchoRunner()
    found = cell.bisect_all(runner, [search(*entry) for entry in SEARCHES], steps)

    # both ends in one batch, then one middle of every search a step
    assert [len(batch) for batch in runner.batches] == [2 * len(SEARCHES)] + [len(SEARCHES)] * steps

    for key, (failing, working), threshold in SEARCHES:
        resolution = abs(working - failing) / 2 ** steps
        distance = found[key] - threshold if working > failing else threshold - found[key]
        assert 0 <= distance <= resolution, key


@pytest.mark.parametrize("threshold, message", [
    (cell.SETUP_RANGE[1], None),
    (cell.SETUP_RANGE[1] + 0.001, "fails at the working end"),
    (cell.SETUP_RANGE[0] + 0.001, None),
    (cell.SETUP_RANGE[0], "still works at the failing end"),
])
def test_bisect_ends(threshold, message):
    searches = [search("hold", cell.HOLD_RANGE, 0.5), search("setup", cell.SETUP_RANGE, threshold)]
    if message:
        with pytest.raises(cell.CharacteriseError, match=message):
            cell.bisect_all(EchoRunner(), searches, 4)
    else:
        assert cell.bisect_all(EchoRunner(), searches, 4)["setup"] >= threshold


# push-out judge

@pytest.mark.parametrize("late", ["GG", "PP"])
@pytest.mark.parametrize("push, works", [(1.09, True), (1.11, False)])
def test_push_out_bound(late, push, works):
    reference = {"GG": 0.10, "PP": 0.25}
    delays = dict(reference, **{late: push * reference[late]})
    assert cell.in_time(delays.get, reference, ["GG", "PP"]) is works


@pytest.fixture(scope="module")
def pg8():
    carry = spec.load(CELLS / "ubdiff_pg8_1.yaml")
    return dualrail.target(carry, cellbench.logic_ports(carry))


@pytest.mark.parametrize("late", [0, 1])
def test_constraint_judge_reads_every_falling_output(monkeypatch, pg8, late):
    # the judge sees a table of delays, so that no run is needed
    monkeypatch.setattr(cell, "evaluated", lambda table, target, bits, vdd: table["evaluated"])
    monkeypatch.setattr(cell, "evaluation", lambda table, output, vdd: (table[output], 0.0))
    bits = dualrail.vectors(pg8)[0]
    outputs = cell.falling_outputs(pg8, bits)
    assert len(outputs) == 2
    reference = dict(zip(outputs, (0.10, 0.25)))
    runner = SimpleNamespace(target=pg8, setup=SimpleNamespace(vdd=VDD))
    judge = cell.constraint_search(runner, cell.falling_rails(pg8, bits)[0], "setup", bits, 0.02, 0.02,
                                   reference).judge

    def run(push, evaluated=True):
        return dict(reference, evaluated=evaluated, **{outputs[late]: push * reference[outputs[late]]})

    assert judge(run(1.09)) >= 0
    assert judge(run(1.11)) < 0
    assert judge(run(1.0, evaluated=False)) is None


# input charge

def test_charge_of_both_edges():
    # A_N falls at 1 ns and rises at 2 ns. The source takes 15 fC on the fall and gives 30 fC on the
    # rise, and a pulse at 0.3 ns lies outside both windows.
    voltage = [(0, 1), (0.95, 1), (1.05, 0), (1.95, 0), (2.05, 1)]
    current = [(0, 0), (0.2, 0), (0.3, 1e-3), (0.4, 0), (0.9, 0), (1.05, 1e-4), (1.2, 0),
               (1.9, 0), (2.05, -2e-4), (2.2, 0)]
    run = table({"A_N": voltage}, {"A_N": current}, stop=3.0)
    # in fC, because approx would take any charge in C as within its default absolute tolerance
    assert cell.charge(run, "A_N", "fall", VDD) / 1e-15 == pytest.approx(15)
    assert cell.charge(run, "A_N", "rise", VDD) / 1e-15 == pytest.approx(30)


def test_charge_without_edge():
    run = table({"A": [(0, 1), (1.0, 1), (1.1, 0)]}, {"A": [(0, 0)]}, stop=3.0)
    with pytest.raises(MeasureError, match="A does not rise"):
        cell.charge(run, "A", "rise", VDD)


# simulator output

def xor2_setup(netlist):
    return runs.Setup("ubdiff_xor2_1", tuple(XOR2_PORTS), ("A", "A_N", "B", "B_N", "CLK", "CLK_N"), ("Y", "Y_N"),
                      Path(netlist), "* no models\n", VDD, cell.BIAS["typ"])


def test_broken_deck(tmp_path, pdk_root, monkeypatch):
    # Run.execute reports a missing ngspice as a SimError too, which must not pass for a broken deck
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    netlist = tmp_path / "empty.sp"
    netlist.write_text("* no subcircuits\n")
    setup = xor2_setup(netlist)
    initial = {port: 1 for port in setup.driven} | {"CLK": 0}
    run = runs.run(setup, runs.Stimulus(initial, [], 1.0), {"Y": 1e-15, "Y_N": 1e-15}, tmp_path / "run")
    with pytest.raises(ngspice.SimError, match="ngspice failed"):
        run.execute()
    assert "unknown subckt" in (tmp_path / "run" / "run.log").read_text()


def data_file(path, names, rows):
    path.write_text("\n".join(" ".join(line) for line in [["time"] + names] + rows) + "\n")
    return path


def without(names, rows, column):
    index = names.index(column)
    return names[:index] + names[index + 1:], [row[:index + 1] + row[index + 2:] for row in rows]


def with_value(names, rows, column, value):
    rows = [list(row) for row in rows]
    rows[1][names.index(column) + 1] = value
    return names, rows


def swapped(names, rows, first, second):
    names = list(names)
    one, other = names.index(first), names.index(second)
    names[one], names[other] = names[other], names[one]
    return names, rows


COLUMNS = runs.columns(xor2_setup("unused.sp"))
ROWS = [["0"] + ["1.2"] * len(COLUMNS), ["1e-12"] + ["1.1"] * len(COLUMNS)]


def test_data_of_a_run(tmp_path):
    run = ngspice.read_data(data_file(tmp_path / "data.txt", COLUMNS, ROWS), COLUMNS)
    assert list(run) == ["time"] + COLUMNS
    assert run["v(Y)"] == [1.2, 1.1]


@pytest.mark.parametrize("names, rows, message", [
    (*without(COLUMNS, ROWS, "i(vbias)"), "header has"),
    (COLUMNS, [ROWS[0], ROWS[1][:-1]], "fields"),
    (*with_value(COLUMNS, ROWS, "v(Y)", "nan"), "not a finite"),
    (*with_value(COLUMNS, ROWS, "i(vclk)", "1.1.1"), "not a number"),
])
def test_garbled_data(tmp_path, names, rows, message):
    with pytest.raises(ngspice.SimError, match=message):
        ngspice.read_data(data_file(tmp_path / "data.txt", names, rows), COLUMNS)


def test_data_with_other_columns(tmp_path):
    names, rows = swapped(COLUMNS, ROWS, "v(Y)", "v(Y_N)")
    with pytest.raises(ngspice.SimError):
        ngspice.read_data(data_file(tmp_path / "data.txt", names, rows), COLUMNS)


# energy: a constant 10 uA from VDD for 1 ns around an edge is 12 fJ at 1.2 V; the precharge
# energy leaves out the 1.44 fJ that charges a 1 fF load
def energy_table(start, stop):
    time = [0.0, start * NS, start * NS + 1e-15, stop * NS, stop * NS + 1e-15, 60 * NS]
    current = [0.0, 0.0, -10e-6, -10e-6, 0.0, 0.0]
    return {"time": time, "i(vvdd)": current, "i(vbias)": [0.0] * len(time)}


def energy_setup():
    return runs.Setup("ubdiff_xor2_1", (), (), ("Y", "Y_N"), None, "", 1.2, 0.164)


@pytest.mark.parametrize("edge, start, expected_fj", [("fall", cell.CLK_RISE, 12.0),
                                                      ("rise", cell.CLK_FALL, 12.0 - 1.44)])
def test_arc_energy(edge, start, expected_fj):
    table = energy_table(start, start + 1.0)
    energy = cell.arc_energy(table, energy_setup(), edge, 1e-15, 0.0)
    assert energy * 1e3 == pytest.approx(expected_fj, abs=1e-3)


def test_energy_leaves_out_leakage():
    table = energy_table(cell.CLK_RISE, cell.CLK_RISE + 1.0)
    window = cell.SETTLE + cell.ENERGY_AFTER
    leaking = cell.arc_energy(table, energy_setup(), "fall", 1e-15, 1000.0)
    # 1000 nW over the window is window fJ
    assert (12.0 - leaking * 1e3) == pytest.approx(window, abs=1e-3)


# constraint search from a guess

@pytest.mark.parametrize("key, ends, threshold", SEARCHES)
@pytest.mark.parametrize("guess_share", [0.0, 0.3, 0.7, 1.0])
def test_guess_ends_on_the_same_grid_point(key, ends, threshold, guess_share):
    failing, working = ends
    from_ends = cell.bisect_all(EchoRunner(), [search(key, ends, threshold)])[key]
    guessed = search(key, ends, threshold)
    guessed.guess = failing + guess_share * (working - failing)
    assert cell.search_all(EchoRunner(), [guessed])[key] == pytest.approx(from_ends, abs=1e-12)


def test_guess_near_the_answer_takes_few_runs():
    found = cell.bisect_all(EchoRunner(), [search("setup", cell.SETUP_RANGE, 0.137)])["setup"]
    guessed = search("setup", cell.SETUP_RANGE, 0.137)
    guessed.guess = found
    cell.search_all(EchoRunner(), [guessed])
    assert guessed.runs == 2


def test_judge_that_changes_twice():
    broken = search("setup", cell.SETUP_RANGE, 0.0)
    broken.judge = lambda position: position >= 0.0 or position < -0.2
    with pytest.raises(cell.CharacteriseError, match="works at|still works"):
        cell.bisect_all(EchoRunner(), [broken])


# screened constraints on made-up thresholds

CANDIDATE_BITS = [(0, 1), (1, 0), (0, 0)]


def fake_constraints(monkeypatch, thresholds, candidates_of=None, runner=None, margins=False):
    """constraints() with each run judged against a made-up threshold of (rail, kind, bits, point)."""
    target = SimpleNamespace(inputs=["A"], cell="made_up")
    monkeypatch.setattr(cell, "rails", lambda target: ["A", "A_N"])
    monkeypatch.setattr(cell, "references", lambda runner, pairs: {pair: {} for pair in pairs})

    def made_up_search(runner, rail, kind, bits, clk_slew, data_slew, reference, guess=None):
        key = (rail, kind, bits, clk_slew, data_slew)
        threshold = thresholds(*key)
        failing, working = cell.SETUP_RANGE if kind == "setup" else cell.HOLD_RANGE
        if margins:
            return cell.Search(key, failing, working, lambda position: position,
                               lambda position: position - threshold, guess)
        return cell.Search(key, failing, working, lambda position: position,
                           lambda position: position >= threshold, guess)

    monkeypatch.setattr(cell, "constraint_search", made_up_search)
    monkeypatch.setattr(cell, "vector_text", lambda target, bits: str(bits))
    runner = runner or EchoRunner()
    runner.target = target
    candidates = candidates_of or {rail: [SimpleNamespace(bits=bits) for bits in CANDIDATE_BITS]
                                   for rail in ("A", "A_N")}
    return runner, cell.constraints(runner, candidates)


@pytest.mark.parametrize("worst", range(3))
def test_worst_vector_picked_wherever_it_is_screened(monkeypatch, worst):
    def thresholds(rail, kind, bits, clk, data):
        base = 0.05 + (0.2 if kind == "hold" else 0.0) + 0.1 * clk + 0.05 * data
        return base + (0.08 if bits == CANDIDATE_BITS[worst] else 0.01 * CANDIDATE_BITS.index(bits))

    _, found = fake_constraints(monkeypatch, thresholds)
    for record in found:
        assert record["state"] == str(CANDIDATE_BITS[worst])
        for row, clk in enumerate(cell.CONSTRAINT_SLEWS):
            for column, data in enumerate(cell.CONSTRAINT_SLEWS):
                expected = thresholds(record["pin"], record["kind"], CANDIDATE_BITS[worst], clk, data)
                assert expected <= record["values_ns"][row][column] <= expected + 0.006


def test_the_least_margin_is_searched_first(monkeypatch):
    # three candidates fail at the top one's value; the one furthest out sets the value
    vectors = [(0, 0), (0, 1), (1, 0), (1, 1)]
    threshold = dict(zip(vectors, (0.1, 0.15, 0.3, 0.2)))
    runner, found = fake_constraints(
        monkeypatch, lambda rail, kind, bits, clk, data: threshold[bits] + 0.1 * clk, runner=EchoRunner(),
        candidates_of={"A": [SimpleNamespace(bits=bits) for bits in vectors], "A_N": [SimpleNamespace(bits=(0, 0))]},
        margins=True)
    for record in found:
        if record["pin"] == "A":
            assert record["state"] == str((1, 0))
            assert 0.3 <= record["values_ns"][0][0] <= 0.3 + 0.006


def test_rail_without_candidates(monkeypatch):
    with pytest.raises(cell.CharacteriseError, match="A_N: no vector"):
        fake_constraints(monkeypatch, lambda *key: 0.1,
                         {"A": [SimpleNamespace(bits=(0, 1))], "A_N": []})


class GarbledRunner(EchoRunner):
    """The third batch of runs is missing, or its runs hold no crossing of the output."""

    def __init__(self, fault):
        super().__init__()
        self.fault = fault

    def execute(self, batch):
        if len(self.batches) == 2:
            if self.fault == "missing":
                raise ngspice.SimError(f"1 of {len(batch)} runs failed; first: no simulation data at run7/data.txt")
            batch = [None] * len(batch)
        return super().execute(batch)


@pytest.mark.parametrize("fault, error, message", [("missing", ngspice.SimError, "no simulation data"),
                                                   ("garbled", MeasureError, "does not fall")])
def test_missing_or_garbled_run_fails(monkeypatch, fault, error, message):
    def thresholds(*key):
        return 0.1

    def judge_of(judge):
        def checked(position):
            if position is None:
                raise MeasureError("Y_N does not fall through 0.600 V after 29.5 ns")
            return judge(position)
        return checked

    original = cell.Search
    monkeypatch.setattr(cell, "Search", lambda key, failing, working, make, judge, *rest:
                        original(key, failing, working, make, judge_of(judge), *rest))
    with pytest.raises(error, match=message):
        fake_constraints(monkeypatch, thresholds, runner=GarbledRunner(fault))


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_setup_that_works_at_the_failing_end(kind):
    # a late fall can stop mattering once the stage has latched; a hold cannot work at its failing end
    failing, working = cell.SETUP_RANGE if kind == "setup" else cell.HOLD_RANGE
    search_of_end = cell.Search(kind, failing, working, lambda position: position, lambda position: True,
                                guess=0.1, open_end=kind == "setup")
    if kind == "setup":
        assert cell.search_all(EchoRunner(), [search_of_end])[kind] == failing
    else:
        with pytest.raises(cell.CharacteriseError, match="still works at the failing end"):
            cell.search_all(EchoRunner(), [search_of_end])


# margin-aimed steps

def steep_margin(threshold, sign=1):
    """Margin that is flat far on the working side and drops fast near the threshold, as push-out does."""
    def margin(position):
        distance = sign * (position - threshold)
        if distance < -0.05:
            return None
        return 0.03 * (1 - math.exp(-distance / 0.02))
    return margin


@pytest.mark.parametrize("key, ends, threshold", SEARCHES)
@pytest.mark.parametrize("guess_share", [None, 0.0, 0.45, 1.0])
def test_margin_aimed_search_ends_where_bisection_does(key, ends, threshold, guess_share):
    failing, working = ends
    sign = 1 if working > failing else -1
    from_ends = cell.bisect_all(EchoRunner(), [search(key, ends, threshold)])[key]
    aimed = cell.Search(key, failing, working, lambda position: position, steep_margin(threshold, sign))
    if guess_share is not None:
        aimed.guess = failing + guess_share * (working - failing)
    assert cell.search_all(EchoRunner(), [aimed])[key] == pytest.approx(from_ends, abs=1e-12)
    if guess_share is None:
        assert aimed.runs <= 2 + cell.SEARCH_STEPS


def test_margin_that_misleads():
    # margins that grow towards the failing end still end on the same point, only later
    def margin(position):
        return 0.2 - 0.1 * (position - 0.137) if position >= 0.137 else -0.01 - 0.1 * (position + 0.4)
    from_ends = cell.bisect_all(EchoRunner(), [search("setup", cell.SETUP_RANGE, 0.137)])["setup"]
    aimed = cell.Search("setup", *cell.SETUP_RANGE, lambda position: position, margin, guess=0.5)
    assert cell.search_all(EchoRunner(), [aimed])["setup"] == pytest.approx(from_ends, abs=1e-12)


# Listed miss: the search trusts that the verdict changes once over the range. The carry gate's hold
# of P2 at tt in one class (P3..P0 = 0010, G3..G0 = 0001) fails again for returns from 391 to 432 ps
# after CLK, just before the slow GG stage output crosses, and works from 438 ps (probes/screen_all.py on the
# record of commit c42670a), so the table's 391 ps is 47 ps short.
@pytest.mark.xfail(strict=True, reason="a verdict that fails again above the working point is not found")
def test_hold_with_a_second_failing_window():
    def judge(position):
        return position >= 0.438 or 0.20 <= position < 0.391

    window = cell.Search("hold", *cell.HOLD_RANGE, lambda position: position, judge, guess=0.30)
    assert cell.search_all(EchoRunner(), [window])["hold"] >= 0.432
