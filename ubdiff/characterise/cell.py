"""Timing, capacitance and leakage of one dual-rail cell at one corner."""

import math
import time as clock
from dataclasses import dataclass, field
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
    """A cell's runs, numbered in the order they are made and counted by the first word of their label."""

    def __init__(self, target, setup, folder):
        self.target, self.setup, self.folder = target, setup, Path(folder)
        self.count = 0
        self.tally = {}

    def make(self, stimulus, load, label, measured=None):
        """load in pF on the measured outputs and the lightest table load on the others; on every output
        when none is measured. measured is one output or a list of them."""
        if isinstance(measured, str):
            measured = [measured]
        loads = {port: (load if measured is None or port in measured else LOADS[0]) * 1e-12
                 for port in self.setup.outputs}
        run = runs.run(self.setup, stimulus, loads, self.folder / f"run{self.count}", label)
        self.counted(label)
        return run

    def counted(self, label):
        self.count += 1
        kind = label.split()[0] if label.split() else "other"
        self.tally[kind] = self.tally.get(kind, 0) + 1

    def execute(self, batch):
        return ngspice.run_all(batch)


def delay_arcs(runner, leakage_nw):
    """Both arcs of every output rail: evaluation at CLK rising and precharge at CLK falling."""
    target, vdd = runner.target, runner.setup.vdd
    slew, load = SLEWS[PROBE[0]], LOADS[PROBE[1]]
    arcs_of = {"fall": (evaluation, lambda bits, slew: stimulus(target, bits, rise_slew=slew)),
               "rise": (precharge, lambda bits, slew: stimulus(target, bits, fall_slew=slew))}
    # one probe a vector gives both edges of every output that falls in it
    vectors = dualrail.vectors(target)
    probes = runner.execute([runner.make(stimulus(target, bits, rise_slew=slew, fall_slew=slew), load,
                                         f"probe {vector_text(target, bits)}", falling_outputs(target, bits))
                             for bits in vectors])

    chosen = {}
    for output in [rail for name in target.outputs for rail in (name, f"{name}_N")]:
        for edge, (measure_arc, _) in arcs_of.items():
            candidates = [(bits, measure_arc(table, output, vdd)[0]) for bits, table in zip(vectors, probes)
                          if output in falling_outputs(target, bits)]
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
    """A constraint search on the grid that SEARCH_STEPS halvings of the range give.

    Index 0 is the failing end and the last index the working end. Without a guess both ends run
    first. With one the search starts there and steps towards the end it has not met yet. A judge
    may give a margin (ns of output delay to spare, negative when late, None when the cell evaluates
    the wrong way) instead of a plain verdict, and a search from a guess then aims its steps where the
    margins cross zero. Bracketing and halving fall back on bisection, so the search always ends on
    the working grid point next to the failing one, as a bisection from both ends would, as long as
    the verdict changes once over the range. A search from both ends only halves.

    A late data fall can stop mattering once the stage has latched, so a setup search that still
    works at the failing end may take that end (open_end) as a safe bound.
    """
    key: tuple
    failing: float
    working: float
    make: object            # position -> run
    judge: object           # table -> bool, or a margin in ns or None
    guess: float = None
    open_end: bool = False
    steps: int = SEARCH_STEPS
    worst_failing: int = None
    least_working: int = None
    jump: int = 1
    runs: int = 0
    margins: dict = field(default_factory=dict)
    halve: bool = False
    confirm: bool = False
    last: int = None

    @property
    def size(self):
        return 2 ** self.steps

    def position(self, index):
        if index == self.size:
            return self.working
        return self.failing + (self.working - self.failing) * index / self.size

    def done(self):
        if self.least_working is None:
            return False
        if self.open_end and self.least_working == 0:
            return True
        return self.worst_failing is not None and self.least_working - self.worst_failing <= 1

    def crossing(self, first, second):
        """Index where the margins at two indices cross zero, or None where one is not measured."""
        low, high = self.margins.get(first), self.margins.get(second)
        if low is None or high is None or low == high:
            return None
        return first + (second - first) * (0.0 - low) / (high - low)

    def index_of(self, position):
        share = (position - self.failing) / (self.working - self.failing)
        return min(self.size, max(0, round(share * self.size)))

    def next_indices(self):
        known = (self.worst_failing is not None, self.least_working is not None)
        if known == (False, False):
            if self.guess is None:
                return [self.size, 0]
            return [self.index_of(self.guess)]

        if known == (True, True):
            low, high = self.worst_failing, self.least_working
            # a search from both ends halves, as margins far from the threshold aim poorly
            aim = self.crossing(low, high) if self.guess is not None else None
            if aim is None or self.halve:
                self.halve, self.confirm = False, False
                return [(low + high) // 2]
            # after an aimed step its neighbour closes the bracket if the aim was right, else halve
            if self.confirm:
                self.confirm, self.halve = False, True
                return [self.last - 1 if self.last == high else self.last + 1]
            self.confirm = True
            return [min(high - 1, max(low + 1, round(aim)))]

        # one end met: widen the step each time, or aim just past the extrapolated crossing when that is nearer
        measured = [index for index, margin in self.margins.items() if margin is not None]
        aim = self.crossing(*measured[-2:]) if len(measured) >= 2 else None
        if known == (False, True):
            if self.least_working == 0:
                raise CharacteriseError(f"{self.key}: still works at the failing end {self.failing:g} ns")
            step = self.jump
            if aim is not None and aim < self.least_working:
                step = min(step, max(1, self.least_working - round(aim) + 1))
            index = max(0, self.least_working - step)
        else:
            if self.worst_failing == self.size:
                raise CharacteriseError(f"{self.key}: fails at the working end {self.working:g} ns")
            step = self.jump
            if aim is not None and aim > self.worst_failing:
                step = min(step, max(1, round(aim) - self.worst_failing + 1))
            index = min(self.size, self.worst_failing + step)
        self.jump *= 2
        return [index]

    def record(self, index, verdict):
        """verdict is the judge's answer: a bool, or a margin in ns, or None for a wrong evaluation."""
        self.runs += 1
        self.last = index
        if not isinstance(verdict, bool):
            self.margins.pop(index, None)
            self.margins[index] = verdict
        if works(verdict):
            if self.least_working is None or index < self.least_working:
                self.least_working = index
        elif self.worst_failing is None or index > self.worst_failing:
            self.worst_failing = index
        if self.least_working is not None and self.worst_failing is not None \
                and self.least_working <= self.worst_failing:
            raise CharacteriseError(f"{self.key}: works at {self.position(self.least_working):g} ns but fails "
                                    f"at {self.position(self.worst_failing):g} ns, nearer the working end")

    @property
    def value(self):
        """The working grid point next to the failing one."""
        return self.position(self.least_working)


def works(verdict):
    """A judge's verdict as pass or fail: a bool, or a margin in ns, or None for a wrong evaluation."""
    if isinstance(verdict, bool):
        return verdict
    return verdict is not None and verdict >= 0


def shortfall(verdict):
    """Sort key of a failing verdict, the worst first: a wrong evaluation, then the least margin."""
    if verdict is None or verdict is False:
        return -math.inf
    return verdict


def search_all(runner, searches):
    """Every search in lockstep, one pool batch a round; returns the value of each by key."""
    active = list(searches)
    while active:
        asked = [(search, index) for search in active for index in search.next_indices()]
        tables = runner.execute([search.make(search.position(index)) for search, index in asked])
        for (search, index), table in zip(asked, tables):
            if not search.done():
                search.record(index, search.judge(table))
        active = [search for search in active if not search.done()]
    return {search.key: search.value for search in searches}


def bisect_all(runner, searches, steps=SEARCH_STEPS):
    """Searches from both ends; returns the working end of each."""
    for search in searches:
        search.steps = steps
    return search_all(runner, searches)


def margin(delay, reference, outputs):
    """Delay to spare on the latest output against PUSH_OUT times its reference, in ns."""
    return min(PUSH_OUT * reference[output] - delay(output) for output in outputs)


def in_time(delay, reference, outputs):
    """True while no output is later than PUSH_OUT times its reference; delay maps an output to its delay."""
    return all(delay(output) <= PUSH_OUT * reference[output] for output in outputs)


def constraint_search(runner, rail, kind, bits, clk_slew, data_slew, reference, guess=None):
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
            return None
        return margin(lambda output: evaluation(table, output, vdd)[0], reference, outputs)

    failing, working = SETUP_RANGE if kind == "setup" else HOLD_RANGE
    return Search((rail, kind, bits, clk_slew, data_slew), failing, working, make, judge, guess,
                  open_end=kind == "setup")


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


def constraints(runner, candidates):
    """Setup and hold of every rail over every vector class in which it can matter.

    candidates maps a rail to its ranked screen.Candidate list. At the first table point the top
    candidate of each rail is searched, the first rail of each kind from both ends and every other
    rail from that value. Every other candidate is screened with one run at the value found, and of
    those that fail there the one with the least margin is searched on, until none fails. The ranking
    alone misses the worst vector on the carry gate, so no candidate is left out. The other table
    points take the chosen vector. The two next to the first start from the rail's first value
    shifted as the first rail's moved, and the far corner from the sum of both shifts.
    """
    target = runner.target
    rail_list = rails(target)
    kinds = ("setup", "hold")
    points = [(clk_slew, data_slew) for clk_slew in CONSTRAINT_SLEWS for data_slew in CONSTRAINT_SLEWS]
    first = points[0]
    tried = {}
    for rail in rail_list:
        if not candidates.get(rail):
            raise CharacteriseError(f"{rail}: no vector can set its setup or hold")
        for kind in kinds:
            tried[(rail, kind)] = [candidate.bits for candidate in candidates[rail]]
    reference = {}

    def ensure(pairs):
        wanted = [pair for pair in dict.fromkeys(pairs) if pair not in reference]
        if wanted:
            reference.update(references(runner, wanted))

    def search(rail, kind, bits, point, guess=None):
        return constraint_search(runner, rail, kind, bits, *point, reference[(bits, *point)], guess)

    # first point, the top candidate of every rail
    ensure([(bits[0], *first) for bits in tried.values()])
    leads = {kind: rail_list[0] for kind in kinds}
    found = search_all(runner, [search(leads[kind], kind, tried[(leads[kind], kind)][0], first) for kind in kinds])
    lead_value = {kind: found[(leads[kind], kind, tried[(leads[kind], kind)][0], *first)] for kind in kinds}
    found.update(search_all(runner, [search(rail, kind, tried[(rail, kind)][0], first, lead_value[kind])
                                     for rail in rail_list for kind in kinds if rail != leads[kind]]))

    # every other candidate screened with one run at the top one's value; of those that fail there,
    # the one with the least margin is searched and the rest are screened again at its value
    ensure([(bits, *first) for vectors in tried.values() for bits in vectors[1:]])
    chosen = {key: vectors[0] for key, vectors in tried.items()}
    bar = {key: found[(*key, vectors[0], *first)] for key, vectors in tried.items()}
    waiting = {key: vectors[1:] for key, vectors in tried.items()}
    while any(waiting.values()):
        asked = [(key, bits) for key, vectors in waiting.items() for bits in vectors]
        screens = [search(*key, bits, first, bar[key]) for key, bits in asked]
        tables = runner.execute([screen.make(bar[key]) for screen, (key, _) in zip(screens, asked)])
        failing = {}
        for screen, (key, bits), table in zip(screens, asked, tables):
            verdict = screen.judge(table)
            if not works(verdict):
                screen.record(screen.index_of(bar[key]), verdict)
                failing.setdefault(key, []).append((screen, verdict))
        searches, waiting = [], {}
        for key, entries in failing.items():
            worst = min(entries, key=lambda entry: shortfall(entry[1]))[0]
            searches.append(worst)
            waiting[key] = [entry[0].key[2] for entry in entries if entry[0] is not worst]
        search_all(runner, searches)
        for worst in searches:
            bar[worst.key[:2]], chosen[worst.key[:2]] = worst.value, worst.key[2]
            found[worst.key] = worst.value

    # the two points next to the first from the lead rail's shift, the far corner as if the two slews
    # added their effects
    def value(rail, kind, point):
        return found[(rail, kind, chosen[(rail, kind)], *point)]

    near, far = points[1:3], points[3]
    ensure([(bits, *point) for bits in chosen.values() for point in points[1:]])
    found.update(search_all(runner, [search(leads[kind], kind, chosen[(leads[kind], kind)], point,
                                            value(leads[kind], kind, first))
                                     for kind in kinds for point in near]))
    shift = {(kind, point): value(leads[kind], kind, point) - value(leads[kind], kind, first)
             for kind in kinds for point in near}
    found.update(search_all(runner, [search(rail, kind, bits, point, value(rail, kind, first) + shift[(kind, point)])
                                     for (rail, kind), bits in chosen.items() if rail != leads[kind]
                                     for point in near]))
    found.update(search_all(runner, [search(rail, kind, bits, far, value(rail, kind, near[0])
                                            + value(rail, kind, near[1]) - value(rail, kind, first))
                                     for (rail, kind), bits in chosen.items()]))
    return constraint_records(target, chosen, found)


def full_search(runner):
    """Setup of every rail's fall and hold of its return, for the slowest vector in which it falls.

    Every vector is searched from both ends at the first table point. This is the reference that
    the screened method is compared with, and it is too slow for the carry gate.
    """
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

    return constraint_records(target, chosen, found)


def constraint_records(target, chosen, found):
    """One record a rail and kind; a setup that still worked at the failing end lists those points."""
    result = []
    for (rail, kind), bits in chosen.items():
        values = [[found[(rail, kind, bits, clk, data)] for data in CONSTRAINT_SLEWS] for clk in CONSTRAINT_SLEWS]
        record = {"pin": rail, "kind": kind, "edge": "fall" if kind == "setup" else "rise",
                  "related": "CLK", "state": vector_text(target, bits), "values_ns": values}
        ends = [[row, column] for row, line in enumerate(values) for column, value in enumerate(line)
                if kind == "setup" and value == SETUP_RANGE[0]]
        if ends:
            record["range_end"] = ends
        result.append(record)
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
    runner.counted("leakage")
    table = run.execute()
    levels = {"i(vvdd)": setup.vdd, "i(vbias)": setup.bias}
    levels.update({f"i(v{port.lower()})": level for port, level in sources.items()})
    power = -sum(level * table[column][0] for column, level in levels.items())
    when = " & ".join(["!CLK", "CLK_N"] + rails(target))
    return [{"when": when, "value": power * 1e9}]


def characterise(target, setup, folder, area, candidates):
    """The cell's record for the Liberty and Verilog writers; candidates as constraints() takes them."""
    started = clock.monotonic()
    runner = Runner(target, setup, folder)
    states = leakage(runner)
    arcs = delay_arcs(runner, states[0]["value"])
    constraint_list = constraints(runner, candidates)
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
        "runs": runner.count, "runs_by_kind": runner.tally, "seconds": round(clock.monotonic() - started, 1),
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
    runner.counted("capacitance")
    table = run.execute()
    taken = -measure.integral(table["time"], table["i(vbias)"], 0.5 * NS, 2.5 * NS)
    if taken <= 0:
        raise CharacteriseError(f"BIAS takes no charge ({taken:.3g} C)")
    return taken / (setup.vdd - setup.bias) * 1e12
