"""Timing, capacitance, energy and leakage of a static cell at one corner."""

import math
import time as clock
from dataclasses import dataclass
from pathlib import Path

from .. import logic
from ..sim import measure, ngspice
from . import runs
from .cell import CONSTRAINT_SLEWS, DEFAULT_SLEW, NS, SEARCH_STEPS, SLEWS, CharacteriseError, capacitance

# The generator drives the CLK and CLK_N pins of a whole level, so its loads run to 150 fF.
LOADS = (0.01, 0.03, 0.07, 0.15)
ENERGY_LOAD = 0.01
CLOCK = "CK"
PRESET = "PRE"

# schedule of a run, ns
RISE = 2.0
FALL = 6.0
PRE_RISE = 4.0
STOP = 9.0
SETTLE = 0.5
WINDOW = 1.5                       # energy after an edge, ns

# constraint searches: PRE falling against CK rising, ns between their 50 % points
RECOVERY_RANGE = (-0.3, 1.0)       # failing end, working end; PRE falls this long before CK rises
REMOVAL_RANGE = (-0.5, 1.0)        # PRE falls this long after CK rises
PUSH_OUT = 1.1
RUNT = 0.1                         # share of VDD that a clock held low may reach


class Runner:
    def __init__(self, setup, folder):
        self.setup, self.folder = setup, Path(folder)
        self.count = 0

    def make(self, stimulus, load, label):
        """load in pF on both outputs: each output's delay depends on the other through the feedback."""
        loads = {port: load * 1e-12 for port in self.setup.outputs}
        run = runs.run(self.setup, stimulus, loads, self.folder / f"run{self.count}", label)
        self.count += 1
        return run

    def execute(self, batch):
        return ngspice.run_all(batch)


def seconds(table, port, level, edge, start):
    found = measure.crossing(table["time"], table[f"v({port})"], level, edge, start * NS)
    if found is None:
        raise measure.MeasureError(f"{port} does not {edge} through {level:.3f} V after {start:g} ns")
    return found


def arc_times(table, related, related_edge, output, output_edge, start, vdd):
    """Related pin at VDD/2 to the output at VDD/2, and the output's 20-80 % transition, in ns."""
    begin = seconds(table, related, vdd / 2, related_edge, start)
    middle = seconds(table, output, vdd / 2, output_edge, start)
    lower = seconds(table, output, 0.2 * vdd, output_edge, start)
    upper = seconds(table, output, 0.8 * vdd, output_edge, start)
    transition = lower - upper if output_edge == "fall" else upper - lower
    return (middle - begin) / NS, transition / NS


def clock_cycle(slew):
    """CK up and down with PRE low: every combinational arc of both outputs."""
    edges = [runs.Edge(RISE, CLOCK, 1, slew), runs.Edge(FALL, CLOCK, 0, slew)]
    return runs.Stimulus({CLOCK: 0, PRESET: 0}, edges, STOP)


def assertion(slew):
    """PRE rising while CLK is high."""
    edges = [runs.Edge(RISE, CLOCK, 1, DEFAULT_SLEW), runs.Edge(PRE_RISE, PRESET, 1, slew),
             runs.Edge(FALL, CLOCK, 0, DEFAULT_SLEW)]
    return runs.Stimulus({CLOCK: 0, PRESET: 0}, edges, STOP)


# (output, output edge, related, related edge, start, stimulus, timing type, sense) of the phase generator
PHASE_ARCS = [
    ("CLK", "rise", CLOCK, "rise", RISE, "clock_cycle", "combinational", "positive_unate"),
    ("CLK", "fall", CLOCK, "fall", FALL, "clock_cycle", "combinational", "positive_unate"),
    ("CLK_N", "fall", CLOCK, "rise", RISE, "clock_cycle", "combinational", "negative_unate"),
    ("CLK_N", "rise", CLOCK, "fall", FALL, "clock_cycle", "combinational", "negative_unate"),
    ("CLK", "fall", PRESET, "rise", PRE_RISE, "assertion", "clear", "negative_unate"),
    ("CLK_N", "rise", PRESET, "rise", PRE_RISE, "assertion", "preset", "positive_unate"),
]


def toggle(pin):
    """One input up and down: every arc of a one-input gate."""
    def make(slew):
        return runs.Stimulus({pin: 0}, [runs.Edge(RISE, pin, 1, slew), runs.Edge(FALL, pin, 0, slew)], STOP)
    return make


@dataclass
class Plan:
    """What to run for one static cell: its arcs, the stimuli behind them, and its quiet states."""
    arcs: list
    makers: dict                  # stimulus name -> slew -> Stimulus
    latch: bool
    inputs: tuple
    leakage: list                 # (levels, when)


def plan(setup, functions, latch):
    """The phase generator's plan, or that of a gate with one input and no state."""
    if latch:
        return Plan(PHASE_ARCS, {"clock_cycle": clock_cycle, "assertion": assertion}, True, tuple(setup.driven),
                    LEAKAGE_STATES)
    if len(setup.driven) != 1:
        raise CharacteriseError(f"{setup.cell}: only gates with one input or a latch are characterised")
    pin = setup.driven[0]
    arcs = []
    for output, text in functions.items():
        expr = logic.parse(text)
        high, low = (logic.evaluate(expr, {pin: level}) for level in (True, False))
        if high == low:
            raise CharacteriseError(f"{setup.cell}: {output} does not depend on {pin}")
        sense = "positive_unate" if high else "negative_unate"
        for edge, start in (("rise", RISE), ("fall", FALL)):
            moved = edge if high else ("fall" if edge == "rise" else "rise")
            arcs.append((output, moved, pin, edge, start, f"toggle_{pin}", "combinational", sense))
    return Plan(arcs, {f"toggle_{pin}": toggle(pin)}, False, (pin,), [({pin: 0}, f"!{pin}"), ({pin: 1}, pin)])


def supply_energy(table, setup, start, stop, leakage_nw):
    """Energy from VDD between two times, less leakage, in pJ."""
    time = table["time"]
    taken = -setup.vdd * measure.integral(time, table["i(vvdd)"], start * NS, stop * NS)
    return (taken - leakage_nw * 1e-9 * (stop - start) * NS) * 1e12


def delay_arcs(runner, leakage_nw, quiet, cell_plan):
    """Delay, transition and energy tables of every arc. quiet: the input energies with the outputs still.

    An input edge's energy goes to the output that it raises, less that load's CV^2, or to the one that it
    lowers where it raises none, and the other arcs of the same edge get none.
    """
    setup, vdd = runner.setup, runner.setup.vdd
    stimuli = {(name, row, column): runner.make(maker(slew), load, f"{name} {slew:g} ns {load:g} pF")
               for name, maker in cell_plan.makers.items() for row, slew in enumerate(SLEWS)
               for column, load in enumerate(LOADS)}
    keys = list(stimuli)
    tables = dict(zip(keys, runner.execute([stimuli[key] for key in keys])))

    receivers = {}
    for output, edge, related, related_edge, _, maker, _, _ in cell_plan.arcs:
        event = (maker, related, related_edge)
        if event not in receivers or (edge == "rise" and receivers[event][1] == "fall"):
            receivers[event] = (output, edge)

    arcs = []
    for output, edge, related, related_edge, start, maker, kind, sense in cell_plan.arcs:
        delay = [[0.0] * len(LOADS) for _ in SLEWS]
        transition = [[0.0] * len(LOADS) for _ in SLEWS]
        energy = [[0.0] * len(LOADS) for _ in SLEWS]
        for row in range(len(SLEWS)):
            for column, load in enumerate(LOADS):
                table = tables[(maker, row, column)]
                delay[row][column], transition[row][column] = arc_times(table, related, related_edge, output,
                                                                        edge, start - SETTLE, vdd)
                if receivers[(maker, related, related_edge)] == (output, edge):
                    spent = supply_energy(table, setup, start - SETTLE, start + WINDOW, leakage_nw)
                    charged = load * vdd ** 2 if edge == "rise" else 0.0
                    energy[row][column] = spent - charged - quiet[related][related_edge]
        arcs.append({"output": output, "edge": edge, "related": related, "related_edge": related_edge,
                     "type": kind, "sense": sense, "delay_ns": delay, "transition_ns": transition,
                     "energy_pj": energy})
    return arcs


def clock_high(table, vdd, start, stop):
    return measure.maximum(table["time"], table["v(CLK)"], start * NS, stop * NS) / vdd


def constraint_stimulus(position, clock_slew, preset_slew):
    """PRE released at RISE - position while CK rises at RISE; CK falls at FALL."""
    edges = [runs.Edge(RISE - position, PRESET, 0, preset_slew), runs.Edge(RISE, CLOCK, 1, clock_slew),
             runs.Edge(FALL, CLOCK, 0, DEFAULT_SLEW)]
    return runs.Stimulus({CLOCK: 0, PRESET: 1}, edges, STOP)


def evaluates(table, vdd, reference):
    """A full CLK pulse, no later than PUSH_OUT times the delay with PRE released early."""
    if clock_high(table, vdd, RISE, FALL) < 0.9:
        return False
    delay, _ = arc_times(table, CLOCK, "rise", "CLK", "rise", RISE - SETTLE, vdd)
    return delay <= PUSH_OUT * reference


def stays_precharged(table, vdd):
    return clock_high(table, vdd, RISE - SETTLE, FALL) < RUNT


def bisect_all(runner, searches):
    """The working position closest to the failing one for each (failing, working, make, works), after
    SEARCH_STEPS halvings; every step runs one batch, so the searches share the pool."""
    bounds = [[failing, working] for failing, working, _, _ in searches]
    ends = runner.execute([make(position) for failing, working, make, _ in searches
                           for position in (failing, working)])
    for index, (failing, working, _, works) in enumerate(searches):
        if works(ends[2 * index]):
            raise CharacteriseError(f"the search works already at its failing end {failing:g} ns")
        if not works(ends[2 * index + 1]):
            raise CharacteriseError(f"the search fails at its working end {working:g} ns")
    for _ in range(SEARCH_STEPS):
        middles = [(failing + working) / 2 for failing, working in bounds]
        tables = runner.execute([search[2](middle) for search, middle in zip(searches, middles)])
        for bound, search, middle, table in zip(bounds, searches, middles, tables):
            bound[1 if search[3](table) else 0] = middle
    return [working for _, working in bounds]


def bisect(runner, failing, working, make, works):
    return bisect_all(runner, [(failing, working, make, works)])[0]


def constraints(runner):
    """Recovery and removal of PRE's release against CK rising, for each CK and PRE slew."""
    vdd = runner.setup.vdd
    early = runner.execute([runner.make(constraint_stimulus(2 * RISE / 3, clock_slew, preset_slew), LOADS[0],
                                        f"reference {clock_slew:g} {preset_slew:g}")
                            for clock_slew in CONSTRAINT_SLEWS for preset_slew in CONSTRAINT_SLEWS])
    references = {}
    for (clock_slew, preset_slew), table in zip([(c, p) for c in CONSTRAINT_SLEWS for p in CONSTRAINT_SLEWS], early):
        if not evaluates(table, vdd, math.inf):
            raise CharacteriseError("no evaluation with PRE released long before CK rises")
        references[(clock_slew, preset_slew)] = arc_times(table, CLOCK, "rise", "CLK", "rise", RISE - SETTLE,
                                                          vdd)[0]

    searches, keys = [], []
    for kind, (failing, working), sign in (("recovery", RECOVERY_RANGE, 1), ("removal", REMOVAL_RANGE, -1)):
        for clock_slew in CONSTRAINT_SLEWS:
            for preset_slew in CONSTRAINT_SLEWS:
                reference = references[(clock_slew, preset_slew)]

                def make(value, clock_slew=clock_slew, preset_slew=preset_slew, kind=kind, sign=sign):
                    return runner.make(constraint_stimulus(sign * value, clock_slew, preset_slew), LOADS[0],
                                       f"{kind} {value:g} ns, CK {clock_slew:g} ns, PRE {preset_slew:g} ns")

                if kind == "recovery":
                    def works(table, reference=reference):
                        return evaluates(table, vdd, reference)
                else:
                    def works(table):
                        return stays_precharged(table, vdd)
                searches.append((failing, working, make, works))
                keys.append((kind, clock_slew, preset_slew))
    found = dict(zip(keys, bisect_all(runner, searches)))

    return [{"pin": PRESET, "kind": kind, "edge": "fall", "related": CLOCK,
             "values_ns": [[found[(kind, clock_slew, preset_slew)] for preset_slew in CONSTRAINT_SLEWS]
                           for clock_slew in CONSTRAINT_SLEWS]}
            for kind in ("recovery", "removal")]


def capacitances(runner):
    """Charge over swing of each input, toggled with the others low, in pF."""
    vdd = runner.setup.vdd
    jobs = []
    for pin in runner.setup.driven:
        edges = [runs.Edge(RISE, pin, 1, DEFAULT_SLEW), runs.Edge(FALL, pin, 0, DEFAULT_SLEW)]
        initial = {port: 0 for port in runner.setup.driven}
        jobs.append((pin, runner.make(runs.Stimulus(initial, edges, STOP), ENERGY_LOAD, f"capacitance {pin}")))
    tables = runner.execute([run for _, run in jobs])
    return {pin: capacitance(table, pin, vdd) for (pin, _), table in zip(jobs, tables)}


def input_energies(runner, leakage_nw, cell_plan):
    """Energy from VDD on each edge of CK (PRE high) and of PRE (CK low), in pJ.

    These are the edges that leave both outputs where they are. What an edge spends on moving an output
    goes to that output's internal power instead, as Liberty counts it. Every edge of a gate's only
    input moves an output, so a gate has no quiet edge.
    """
    if not cell_plan.latch:
        return {pin: {"rise": 0.0, "fall": 0.0} for pin in cell_plan.inputs}
    setup = runner.setup
    jobs = {}
    for pin, other in ((CLOCK, PRESET), (PRESET, CLOCK)):
        edges = [runs.Edge(RISE, pin, 1, DEFAULT_SLEW), runs.Edge(FALL, pin, 0, DEFAULT_SLEW)]
        initial = {pin: 0, other: 1 if pin == CLOCK else 0}
        jobs[pin] = runner.make(runs.Stimulus(initial, edges, STOP), ENERGY_LOAD, f"energy {pin}")
    tables = dict(zip(jobs, runner.execute(list(jobs.values()))))
    return {pin: {"rise": supply_energy(table, setup, RISE - SETTLE, RISE + WINDOW, leakage_nw),
                  "fall": supply_energy(table, setup, FALL - SETTLE, FALL + WINDOW, leakage_nw)}
            for pin, table in tables.items()}


LEAKAGE_STATES = [({CLOCK: 0, PRESET: 0}, "!CK & !PRE"), ({CLOCK: 0, PRESET: 1}, "!CK & PRE"),
                  ({CLOCK: 1, PRESET: 1}, "CK & PRE")]


def leakage(runner, states=None):
    """Power from every source in the states that the pins alone decide, in nW; the parked state first."""
    setup = runner.setup
    result = []
    for index, (levels, when) in enumerate(states or LEAKAGE_STATES):
        lines = [f"* ubdiff characterisation {setup.cell} leakage {when}", setup.header.rstrip(),
                 f".include {setup.netlist}", f"vvdd VDD 0 {setup.vdd:g}", "vvss VSS 0 0",
                 "vstep step 0 0", "rstep step 0 1k"]
        lines += [f"v{port.lower()} {port} 0 {levels[port] * setup.vdd:g}" for port in setup.driven]
        lines.append(f"xdut {' '.join(setup.ports)} {setup.cell}")
        # a two-point sweep of a source that touches nothing, because an operating point writes one row
        columns = ["i(vvdd)"] + [f"i(v{port.lower()})" for port in setup.driven]
        lines += [".dc vstep 0 0.001 0.001", *ngspice.control(columns)]
        run = ngspice.Run(runner.folder / f"leakage{index}", "\n".join(lines) + "\n", columns)
        runner.count += 1
        table = run.execute()
        power = -setup.vdd * table["i(vvdd)"][0]
        power -= sum(levels[port] * setup.vdd * table[f"i(v{port.lower()})"][0] for port in setup.driven)
        result.append({"when": when, "value": power * 1e9})
    return result


def characterise(setup, folder, area, functions=None, latch=True):
    started = clock.monotonic()
    runner = Runner(setup, folder)
    cell_plan = plan(setup, functions or {}, latch)
    states = leakage(runner, cell_plan.leakage)
    energies = input_energies(runner, states[0]["value"], cell_plan)
    arcs = delay_arcs(runner, states[0]["value"], energies, cell_plan)
    constraint_list = constraints(runner) if cell_plan.latch else []
    capacitance = capacitances(runner)
    for value in [v for arc in arcs for table in (arc["delay_ns"], arc["transition_ns"]) for row in table
                  for v in row]:
        if not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{setup.cell}: a delay or transition of {value!r} ns")
    return {
        "kind": "static", "cell": setup.cell, "area_um2": area, "ports": list(setup.ports),
        "inputs": list(setup.driven), "clock": CLOCK if cell_plan.latch else "",
        "slews_ns": list(SLEWS), "loads_pf": list(LOADS), "constraint_slews_ns": list(CONSTRAINT_SLEWS),
        "capacitance_pf": capacitance, "leakage_nw": states, "cell_leakage_nw": states[0]["value"],
        "arcs": arcs, "constraints": constraint_list, "input_energy_pj": energies,
        "runs": runner.count, "seconds": round(clock.monotonic() - started, 1),
    }
