"""Timing, capacitance and leakage of one dual-rail cell at one corner."""

import math
import time as clock
from dataclasses import dataclass
from pathlib import Path

from ..sim import dualrail, measure, ngspice
from . import runs

NS = 1e-9

# table indices: 20-80 % slews in ns, loads on every output in pF
SLEWS = (0.02, 0.06, 0.15, 0.4)
LOADS = (0.001, 0.0025, 0.006, 0.015)
CONSTRAINT_SLEWS = (0.02, 0.15)
PROBE = (1, 1)                      # table point where side states are compared
DEFAULT_SLEW = 0.05                 # signoff's own edges
DEFAULT_LOAD = 0.0025

# BIAS of the benches' fixture (1.2 kohm under a 1 um diode) at each corner
BIAS = {"typ": 0.164, "slow": 0.105}

# Schedule of a run, ns: one step a change, as signoff's arcs check drives the cell at step_ns = 10.
# The precharge arc slows the longer CLK has been high, because B (or A) creeps up through T2 (or T1)
# and T3 (or T4) fights P1 (or P2) harder, so both must hold CLK high for the same two steps.
STEP = 10.0
CLK_N_FALL = STEP
INPUT_FALL = 2 * STEP
CLK_RISE = 3 * STEP
INPUT_RETURN = 4 * STEP
CLK_FALL = 5 * STEP
PRECHARGE = 2.0                     # CLK falling to the end of the run
SETTLE = 0.5                        # an edge's crossings are looked for from this long before it

# constraint searches, ns between the 50 % points of the data rail and CLK
SETUP_RANGE = (-0.4, 1.0)           # failing end, working end
HOLD_RANGE = (-0.3, 1.2)
SEARCH_STEPS = 8
PUSH_OUT = 1.1                      # a constraint holds while the output is at most this much later


# energy windows after an edge, ns; the creeping current while CLK stays high is left out
ENERGY_AFTER = 2.5


class CharacteriseError(Exception):
    pass


def rails(target):
    return [rail for name in target.inputs for rail in (name, f"{name}_N")]


def falling_rails(target, bits):
    """The rail of each input that carries a false value and falls before evaluation."""
    return [name if bit == 0 else f"{name}_N" for name, bit in zip(target.inputs, bits)]


def falling_outputs(target, bits):
    return [output if value == 0 else f"{output}_N" for output, value in dualrail.expected(target, bits).items()]


def staying_outputs(target, bits):
    return [f"{output}_N" if value == 0 else output for output, value in dualrail.expected(target, bits).items()]


def vector_text(target, bits):
    return " ".join(f"{rail}={0 if rail in falling_rails(target, bits) else 1}" for rail in rails(target))


def stimulus(target, bits, data_slew=None, rise_slew=None, fall_slew=None, moved=None):
    """One evaluation from precharge, and a precharge after it when fall_slew is given.

    Edges that are not measured take the default slew, as in signoff's runs. moved shifts one rail's
    fall or return, given as (rail, fall, back).
    """
    data_slew = data_slew or DEFAULT_SLEW
    initial = {rail: 1 for rail in rails(target)}
    initial.update(CLK=0, CLK_N=1)
    edges = [runs.Edge(CLK_N_FALL, "CLK_N", 0, DEFAULT_SLEW), runs.Edge(CLK_RISE, "CLK", 1, rise_slew or DEFAULT_SLEW)]
    for rail in falling_rails(target, bits):
        fall, back = INPUT_FALL, (INPUT_RETURN if fall_slew else None)
        if moved and moved[0] == rail:
            fall, back = moved[1], moved[2]
        edges.append(runs.Edge(fall, rail, 0, data_slew))
        if back is not None:
            edges.append(runs.Edge(back, rail, 1, data_slew))
    stop = INPUT_RETURN
    if fall_slew:
        edges.append(runs.Edge(CLK_FALL, "CLK", 0, fall_slew))
        stop = CLK_FALL + PRECHARGE
    return runs.Stimulus(initial, edges, stop)


def seconds(table, port, level, edge, start):
    found = measure.crossing(table["time"], table[f"v({port})"], level, edge, start * NS)
    if found is None:
        raise measure.MeasureError(f"{port} does not {edge} through {level:.3f} V after {start:g} ns")
    return found


def arc_times(table, output, vdd, clk_edge, output_edge, start):
    """CLK at VDD/2 to the output at VDD/2, and the output's 20-80 % transition, in ns."""
    clk = seconds(table, "CLK", vdd / 2, clk_edge, start)
    middle = seconds(table, output, vdd / 2, output_edge, start)
    lower = seconds(table, output, 0.2 * vdd, output_edge, start)
    upper = seconds(table, output, 0.8 * vdd, output_edge, start)
    transition = lower - upper if output_edge == "fall" else upper - lower
    return (middle - clk) / NS, transition / NS


def evaluation(table, output, vdd):
    """CLK rising to the falling output."""
    return arc_times(table, output, vdd, "rise", "fall", CLK_RISE - SETTLE)


def precharge(table, output, vdd):
    """CLK falling to the rising output."""
    return arc_times(table, output, vdd, "fall", "rise", CLK_FALL - SETTLE)


def supply_energy(table, setup, start, stop, leakage_nw):
    """Energy from VDD and BIAS between two times (ns), less the parked leakage over that time, in pJ."""
    time = table["time"]
    taken = -(setup.vdd * measure.integral(time, table["i(vvdd)"], start * NS, stop * NS)
              + setup.bias * measure.integral(time, table["i(vbias)"], start * NS, stop * NS))
    return (taken - leakage_nw * 1e-9 * (stop - start) * NS) * 1e12


def arc_energy(table, setup, edge, load, leakage_nw):
    """Evaluation energy after CLK rises, or precharge energy after it falls less the load's C V^2, in pJ."""
    if edge == "fall":
        return supply_energy(table, setup, CLK_RISE - SETTLE, CLK_RISE + ENERGY_AFTER, leakage_nw)
    charged = load * setup.vdd ** 2 * 1e12
    return supply_energy(table, setup, CLK_FALL - SETTLE, CLK_FALL + PRECHARGE, leakage_nw) - charged


def evaluated(table, target, bits, vdd):
    """True when each falling output is low and each other output high at the end of evaluation."""
    time = table["time"]
    end = (INPUT_RETURN - 0.1) * NS
    for rail in falling_outputs(target, bits):
        if measure.value_at(time, table[f"v({rail})"], end) > dualrail.LOW_LEVEL * vdd:
            return False
    for rail in staying_outputs(target, bits):
        wave = table[f"v({rail})"]
        if measure.minimum(time, wave, CLK_RISE * NS, end) < dualrail.SPIKE_BOUND * vdd:
            return False
        if measure.value_at(time, wave, end) < dualrail.HIGH_LEVEL * vdd:
            return False
    return True


def slowest(pairs):
    """The key with the largest value; the first of equal ones."""
    if not pairs:
        raise CharacteriseError("no side state to pick from")
    best = pairs[0]
    for pair in pairs[1:]:
        if pair[1] > best[1]:
            best = pair
    return best[0]


class Runner:
    """A cell's runs, numbered in the order they are made."""

    def __init__(self, target, setup, folder):
        self.target, self.setup, self.folder = target, setup, Path(folder)
        self.count = 0

    def make(self, stimulus, load, label, measured=None):
        """load in pF on the measured output and the lightest table load on the others; on every output
        when none is measured."""
        loads = {port: (load if measured in (None, port) else LOADS[0]) * 1e-12 for port in self.setup.outputs}
        run = runs.run(self.setup, stimulus, loads, self.folder / f"run{self.count}", label)
        self.count += 1
        return run

    def execute(self, batch):
        return ngspice.run_all(batch)


def delay_arcs(runner, leakage_nw):
    """Both arcs of every output rail: evaluation at CLK rising and precharge at CLK falling."""
    target, vdd = runner.target, runner.setup.vdd
    slew, load = SLEWS[PROBE[0]], LOADS[PROBE[1]]
    arcs_of = {"fall": (evaluation, lambda bits, slew: stimulus(target, bits, rise_slew=slew)),
               "rise": (precharge, lambda bits, slew: stimulus(target, bits, fall_slew=slew))}
    pairs = [(bits, output, edge) for bits in dualrail.vectors(target) for output in falling_outputs(target, bits)
             for edge in arcs_of]
    probes = runner.execute([runner.make(arcs_of[edge][1](bits, slew), load,
                                         f"probe {vector_text(target, bits)} {output} {edge}", output)
                             for bits, output, edge in pairs])

    chosen = {}
    for output in [rail for name in target.outputs for rail in (name, f"{name}_N")]:
        for edge, (measure_arc, _) in arcs_of.items():
            candidates = [(bits, measure_arc(table, output, vdd)[0]) for (bits, measured, kind), table
                          in zip(pairs, probes) if measured == output and kind == edge]
            if not candidates:
                raise CharacteriseError(f"{output} never falls")
            chosen[(output, edge)] = slowest(candidates)

    batch, keys = [], []
    for (output, edge), bits in chosen.items():
        for row, slew in enumerate(SLEWS):
            for column, load in enumerate(LOADS):
                batch.append(runner.make(arcs_of[edge][1](bits, slew), load,
                                         f"table {vector_text(target, bits)} {output} {edge} {slew:g} ns {load:g} pF",
                                         output))
                keys.append((output, edge, row, column))
    tables = dict(zip(keys, runner.execute(batch)))

    arcs = []
    for (output, edge), bits in chosen.items():
        measure_arc = arcs_of[edge][0]
        delay = [[0.0] * len(LOADS) for _ in SLEWS]
        transition = [[0.0] * len(LOADS) for _ in SLEWS]
        energy = [[0.0] * len(LOADS) for _ in SLEWS]
        for row in range(len(SLEWS)):
            for column in range(len(LOADS)):
                table = tables[(output, edge, row, column)]
                if not evaluated(table, target, bits, vdd):
                    raise CharacteriseError(f"{target.cell} evaluates {vector_text(target, bits)} the wrong way "
                                            f"at {SLEWS[row]:g} ns and {LOADS[column]:g} pF")
                delay[row][column], transition[row][column] = measure_arc(table, output, vdd)
                energy[row][column] = arc_energy(table, runner.setup, edge, LOADS[column] * 1e-12, leakage_nw)
        arcs.append({"output": output, "edge": edge, "related": "CLK", "state": vector_text(target, bits),
                     "delay_ns": delay, "transition_ns": transition, "energy_pj": energy})
    return arcs


@dataclass
class Search:
    key: tuple
    failing: float
    working: float
    make: object            # position -> run
    judge: object           # table -> bool


def bisect_all(runner, searches, steps=SEARCH_STEPS):
    """Bisects every search in lockstep, one pool batch a step; returns the working end of each."""
    ends = runner.execute([search.make(search.working) for search in searches] +
                          [search.make(search.failing) for search in searches])
    count = len(searches)
    for search, works, fails in zip(searches, ends[:count], ends[count:]):
        if not search.judge(works):
            raise CharacteriseError(f"{search.key}: fails at the working end {search.working:g} ns")
        if search.judge(fails):
            raise CharacteriseError(f"{search.key}: still works at the failing end {search.failing:g} ns")
    for _ in range(steps):
        middles = [(search.failing + search.working) / 2 for search in searches]
        tables = runner.execute([search.make(middle) for search, middle in zip(searches, middles)])
        for search, middle, table in zip(searches, middles, tables):
            if search.judge(table):
                search.working = middle
            else:
                search.failing = middle
    return {search.key: search.working for search in searches}


def in_time(delay, reference, outputs):
    """True while no output is later than PUSH_OUT times its reference; delay maps an output to its delay."""
    return all(delay(output) <= PUSH_OUT * reference[output] for output in outputs)


def constraint_search(runner, rail, kind, bits, clk_slew, data_slew, reference):
    """Setup of a rail's fall or hold of its return against CLK rising, between 50 % points."""
    target, vdd = runner.target, runner.setup.vdd
    outputs = falling_outputs(target, bits)

    def make(position):
        if kind == "setup":
            moved = (rail, CLK_RISE - position, None)
        else:
            moved = (rail, INPUT_FALL, CLK_RISE + position)
        return runner.make(stimulus(target, bits, data_slew, clk_slew, moved=moved), DEFAULT_LOAD,
                           f"{kind} {rail} at {position:g} ns, {vector_text(target, bits)}")

    def judge(table):
        if not evaluated(table, target, bits, vdd):
            return False
        return in_time(lambda output: evaluation(table, output, vdd)[0], reference, outputs)

    failing, working = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    return Search((rail, kind, bits, clk_slew, data_slew), failing, working, make, judge)


def references(runner, pairs):
    """CLK-to-output delays with every rail settled early, for each (vector, CLK slew, data slew)."""
    target, vdd = runner.target, runner.setup.vdd
    tables = runner.execute([runner.make(stimulus(target, bits, data_slew, clk_slew), DEFAULT_LOAD,
                                         f"reference {vector_text(target, bits)}")
                             for bits, clk_slew, data_slew in pairs])
    result = {}
    for pair, table in zip(pairs, tables):
        if not evaluated(table, runner.target, pair[0], vdd):
            raise CharacteriseError(f"{target.cell} evaluates {vector_text(target, pair[0])} the wrong way")
        result[pair] = {output: evaluation(table, output, vdd)[0] for output in falling_outputs(target, pair[0])}
    return result


def constraints(runner):
    """Setup of every rail's fall and hold of its return, for the slowest vector in which it falls."""
    target = runner.target
    vectors = dualrail.vectors(target)
    points = [(clk_slew, data_slew) for clk_slew in CONSTRAINT_SLEWS for data_slew in CONSTRAINT_SLEWS]
    reference = references(runner, [(bits, clk, data) for bits in vectors for clk, data in points])

    # slowest vector at the first point, then the other points for it
    first = points[0]
    searches = [constraint_search(runner, rail, kind, bits, *first, reference[(bits, *first)])
                for rail in rails(target) for kind in ("setup", "hold")
                for bits in vectors if rail in falling_rails(target, bits)]
    found = bisect_all(runner, searches)
    chosen = {}
    for rail in rails(target):
        for kind in ("setup", "hold"):
            pairs = [(key[2], value) for key, value in found.items() if key[0] == rail and key[1] == kind]
            chosen[(rail, kind)] = slowest(pairs)

    searches = [constraint_search(runner, rail, kind, bits, clk, data, reference[(bits, clk, data)])
                for (rail, kind), bits in chosen.items() for clk, data in points[1:]]
    found.update(bisect_all(runner, searches))

    result = []
    for (rail, kind), bits in chosen.items():
        values = [[found[(rail, kind, bits, clk, data)] for data in CONSTRAINT_SLEWS] for clk in CONSTRAINT_SLEWS]
        result.append({"pin": rail, "kind": kind, "edge": "fall" if kind == "setup" else "rise",
                       "related": "CLK", "state": vector_text(target, bits), "values_ns": values})
    return result


def charge(table, port, edge, vdd):
    """Charge that a driver gives on one edge, from its current 0.5 ns either side of the 50 % point."""
    wave, time = table[f"v({port})"], table["time"]
    middle = measure.crossing(time, wave, vdd / 2, edge)
    if middle is None:
        raise measure.MeasureError(f"{port} does not {edge}")
    start = middle - 0.5 * NS
    current = table[f"i(v{port.lower()})"]
    # the source's current is negative while it pulls its node up
    taken = measure.integral(time, current, start, middle + 0.5 * NS)
    return -taken if edge == "rise" else taken


def capacitances(runner):
    """Charge over swing of every input, the mean of its fall and its rise, in pF."""
    target, vdd = runner.target, runner.setup.vdd
    initial = {rail: 1 for rail in rails(target)}
    initial.update(CLK=0, CLK_N=1)
    jobs = []
    for rail in rails(target) + ["CLK_N"]:
        edges = [runs.Edge(1.0, rail, 0, DEFAULT_SLEW), runs.Edge(2.0, rail, 1, DEFAULT_SLEW)]
        jobs.append((rail, runner.make(runs.Stimulus(dict(initial), edges, 3.0), DEFAULT_LOAD,
                                       f"capacitance {rail}")))
    bits = dualrail.vectors(target)[0]
    jobs.append(("CLK", runner.make(stimulus(target, bits, fall_slew=DEFAULT_SLEW), DEFAULT_LOAD,
                                    "capacitance CLK")))
    tables = runner.execute([run for _, run in jobs])
    return {port: capacitance(table, port, vdd) for (port, _), table in zip(jobs, tables)}


def capacitance(table, port, vdd):
    """The mean of a pin's fall and rise charge over the swing, in pF."""
    charges = [charge(table, port, edge, vdd) for edge in ("fall", "rise")]
    if min(charges) <= 0:
        raise CharacteriseError(f"{port}: no charge on one of its edges ({charges[0]:.3g}, {charges[1]:.3g} C)")
    return sum(charges) / 2 / vdd * 1e12


def input_energies(runner, leakage_nw):
    """Energy of each rail's fall in the input window and its return while CLK is high, each alone, in pJ.

    The other inputs' rails fall half a step earlier and return half a step earlier, so that only this
    rail moves in its windows.
    """
    target, setup = runner.target, runner.setup
    vectors = dualrail.vectors(target)
    initial = {rail: 1 for rail in rails(target)}
    initial.update(CLK=0, CLK_N=1)
    jobs = []
    for rail in rails(target):
        bits = next(bits for bits in vectors if rail in falling_rails(target, bits))
        edges = [runs.Edge(CLK_N_FALL, "CLK_N", 0, DEFAULT_SLEW), runs.Edge(CLK_RISE, "CLK", 1, DEFAULT_SLEW),
                 runs.Edge(INPUT_FALL, rail, 0, DEFAULT_SLEW),
                 runs.Edge(INPUT_RETURN + STEP / 2, rail, 1, DEFAULT_SLEW)]
        for other in falling_rails(target, bits):
            if other != rail:
                edges += [runs.Edge(INPUT_FALL - STEP / 2, other, 0, DEFAULT_SLEW),
                          runs.Edge(INPUT_RETURN, other, 1, DEFAULT_SLEW)]
        stimulus_alone = runs.Stimulus(dict(initial), edges, INPUT_RETURN + STEP / 2 + ENERGY_AFTER)
        jobs.append((rail, runner.make(stimulus_alone, DEFAULT_LOAD, f"energy {rail}")))
    tables = runner.execute([run for _, run in jobs])
    result = {}
    for (rail, _), table in zip(jobs, tables):
        back = INPUT_RETURN + STEP / 2
        result[rail] = {
            "fall": supply_energy(table, setup, INPUT_FALL - SETTLE, INPUT_FALL + ENERGY_AFTER, leakage_nw),
            "rise": supply_energy(table, setup, back - SETTLE, back + ENERGY_AFTER, leakage_nw)}
    return result


def leakage(runner):
    """Power from every source in the parked state: CLK low, CLK_N high, every rail high, in nW."""
    target, setup = runner.target, runner.setup
    sources = {port: setup.vdd for port in rails(target)}
    sources.update(CLK=0.0, CLK_N=setup.vdd)
    lines = [f"* ubdiff characterisation {target.cell} leakage", setup.header.rstrip(),
             f".include {setup.netlist}", f"vvdd VDD 0 {setup.vdd:g}", "vvss VSS 0 0",
             f"vbias BIAS 0 {setup.bias:g}", "vstep step 0 0", "rstep step 0 1k"]
    lines += [f"v{port.lower()} {port} 0 {level:g}" for port, level in sources.items()]
    lines.append(f"xdut {' '.join(setup.ports)} {target.cell}")
    # a two-point sweep of a source that touches nothing, because an operating point writes one row
    columns = ["i(vvdd)", "i(vbias)"] + [f"i(v{port.lower()})" for port in sources]
    lines += [".dc vstep 0 0.001 0.001", *ngspice.control(columns)]
    run = ngspice.Run(runner.folder / "leakage", "\n".join(lines) + "\n", columns)
    runner.count += 1
    table = run.execute()
    levels = {"i(vvdd)": setup.vdd, "i(vbias)": setup.bias}
    levels.update({f"i(v{port.lower()})": level for port, level in sources.items()})
    power = -sum(level * table[column][0] for column, level in levels.items())
    when = " & ".join(["!CLK", "CLK_N"] + rails(target))
    return [{"when": when, "value": power * 1e9}]


def characterise(target, setup, folder, area):
    """The cell's record for the Liberty and Verilog writers."""
    started = clock.monotonic()
    runner = Runner(target, setup, folder)
    states = leakage(runner)
    arcs = delay_arcs(runner, states[0]["value"])
    constraint_list = constraints(runner)
    capacitance = capacitances(runner)
    capacitance["BIAS"] = bias_capacitance(runner)
    energies = input_energies(runner, states[0]["value"])
    for value in [v for arc in arcs for table in (arc["delay_ns"], arc["transition_ns"]) for row in table
                  for v in row]:
        if not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{target.cell}: a delay or transition of {value!r} ns")
    return {
        "cell": target.cell, "area_um2": area, "ports": list(setup.ports), "inputs": rails(target),
        "slews_ns": list(SLEWS), "loads_pf": list(LOADS), "constraint_slews_ns": list(CONSTRAINT_SLEWS),
        "capacitance_pf": capacitance, "leakage_nw": states, "cell_leakage_nw": states[0]["value"],
        "arcs": arcs, "constraints": constraint_list, "input_energy_pj": energies,
        "runs": runner.count, "seconds": round(clock.monotonic() - started, 1),
    }


def bias_capacitance(runner):
    """Charge into BIAS as it rises from its running level to VDD in precharge, over that swing, in pF."""
    target, setup = runner.target, runner.setup
    lines = [f"* ubdiff characterisation {target.cell} BIAS capacitance", setup.header.rstrip(),
             f".include {setup.netlist}", ".option method=gear", f"vvdd VDD 0 {setup.vdd:g}", "vvss VSS 0 0"]
    ramp = DEFAULT_SLEW / runs.SLEW_SHARE
    lines.append(f"vbias BIAS 0 pwl(0 {setup.bias:g} 1n {setup.bias:g} {1 + ramp:g}n {setup.vdd:g})")
    lines += [f"v{port.lower()} {port} 0 {setup.vdd:g}" for port in rails(target)]
    lines += ["vclk CLK 0 0", f"vclk_n CLK_N 0 {setup.vdd:g}", f"xdut {' '.join(setup.ports)} {target.cell}"]
    for port in setup.outputs:
        lines.append(f"cload_{port.lower()} {port} 0 {DEFAULT_LOAD * 1e-12:g}")
    lines += [f".tran 1p 2.5n 0 {runs.MAX_STEP_NS:g}n", *ngspice.control(["v(BIAS)", "i(vbias)"])]
    run = ngspice.Run(runner.folder / "bias", "\n".join(lines) + "\n", ["v(BIAS)", "i(vbias)"])
    runner.count += 1
    table = run.execute()
    taken = -measure.integral(table["time"], table["i(vbias)"], 0.5 * NS, 2.5 * NS)
    if taken <= 0:
        raise CharacteriseError(f"BIAS takes no charge ({taken:.3g} C)")
    return taken / (setup.vdd - setup.bias) * 1e12
