"""Non-overlap, input window and CLK delay of the phase generator over CK and PRE edges."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cellbench, measure, ngspice

ROOT = Path(__file__).resolve().parents[2]
CELL = "ubdiff_phase_1"
PORTS = ["CK", "PRE", "CLK", "CLK_N", "VDD", "VSS"]
COLUMNS = ["v(CK)", "v(PRE)", "v(CLK)", "v(CLK_N)"]

NS = 1e-9
PS = 1e-12
FF = 1e-15
PF = 1e-12

# levels, as a share of VDD
LOW = 0.1
HALF = 0.5
HIGH = 0.9

# stimulus, in ns, with every time taken at 50 % of VDD
# 5 ns is the demonstrator's planned period at ss: three levels of about 0.8 ns each fit in the high half.
PERIOD = 5.0
EDGE = 0.06
FIRST_RISE = 1.0
RISES = 8
STOP = 40.0
MAX_STEP = 0.005


@dataclass(frozen=True)
class PreEdge:
    phase: int          # CK rise that the edge follows
    after: float        # ns after that rise
    level: int          # PRE after the edge

    def time(self):
        return FIRST_RISE + self.phase * PERIOD + self.after


# PRE is high from the start, so phase 0 stays in precharge
PRE_EDGES = [
    PreEdge(1, 0.3, 0),
    PreEdge(4, 1.5, 1),
    PreEdge(4, PERIOD / 2 + 0.1, 0),
]

# phase 1 sees the release only at its CK fall; phase 4 evaluates until PRE cuts its pulse short
EVALUATES = (False, False, True, True, True, True, True, True)

# stated load
LIBERTY = ROOT / "views" / "lib" / "ubdiff_typ.lib"
GATE = "ubdiff_xor2_1"
# ubdiff_in_1 is not built yet, so its CLK_N pin is an estimate until the cell exists
INPUT_CLK_N = 2.0 * FF


@dataclass(frozen=True)
class Load:
    name: str
    about: str
    gates: int
    inputs: int         # input cells, on CLK_N only
    wiring: float       # F on each net

    def clk(self, pins):
        return self.gates * pins["CLK"] + self.wiring

    def clk_n(self, pins):
        return self.gates * pins["CLK_N"] + self.inputs * INPUT_CLK_N + self.wiring


WINDOW_LOAD = "stated"

# ubdiff_and2_1 has the XOR2's output stage, so the XOR2's clock pins stand for every gate.
# The wiring is an estimate until the block is routed: 40 fF is about 200 um of Metal2 and
# Metal3 at 0.2 fF/um.
LOADS = [
    Load("stated", "level-1 generator of cla8, 8 ubdiff_xor2_1 and 9 ubdiff_and2_1 with 17 input cells",
         17, 17, 40 * FF),
    Load("light", "level-3 generator of cla8, 2 gates", 2, 0, 10 * FF),
]


# Liberty

def group(text, kind, name, where):
    """Body of the one group `kind (name) { ... }` in text."""
    pattern = re.compile(rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{")
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise cellbench.BenchError(f"{where}: {len(found)} groups {kind} ({name}), expected one")
    depth = 1
    for index in range(found[0].end(), len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[found[0].end():index]
    raise cellbench.BenchError(f"{where}: group {kind} ({name}) is not closed")


def clock_pins(path=LIBERTY, cell=GATE):
    """CLK and CLK_N pin capacitance of a cell in a Liberty file, in F."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise cellbench.BenchError(f"{path}: {error.strerror or error}") from None
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)

    unit = re.findall(r"\bcapacitive_load_unit\s*\(([^)]*)\)", text)
    if [value.replace(" ", "").lower() for value in unit] != ["1,pf"]:
        raise cellbench.BenchError(f"{path}: capacitive_load_unit is not (1, pf)")

    body = group(text, "cell", cell, path)
    pins = {}
    for pin in ("CLK", "CLK_N"):
        values = re.findall(r"\bcapacitance\s*:\s*([^;\n]*);", group(body, "pin", pin, f"{path} {cell}"))
        if len(values) != 1:
            raise cellbench.BenchError(f"{path}: {cell} pin {pin} has {len(values)} capacitance lines, expected one")
        try:
            value = float(values[0])
        except ValueError:
            raise cellbench.BenchError(f"{path}: {cell} pin {pin} capacitance {values[0]!r} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise cellbench.BenchError(f"{path}: {cell} pin {pin} capacitance {value:g} pF is not positive")
        pins[pin] = value * PF
    return pins


# deck

def pwl(initial, edges, vdd):
    """A clean source from its initial level and its (time at 50 %, level) edges, in ns."""
    points = [(0.0, initial * vdd)]
    level = initial
    for time, after in sorted(edges):
        if after == level:
            raise ValueError(f"edge at {time:g} ns leaves the level at {after}")
        start = time - EDGE / 2
        if start <= points[-1][0]:
            raise ValueError(f"edge at {time:g} ns overlaps the one before")
        points += [(start, level * vdd), (start + EDGE, after * vdd)]
        level = after
    return "pwl(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def ck_rises():
    return [FIRST_RISE + index * PERIOD for index in range(RISES)]


def ck_edges():
    return [edge for rise in ck_rises() for edge in ((rise, 1), (rise + PERIOD / 2, 0))]


def pre_edges():
    return [(edge.time(), edge.level) for edge in PRE_EDGES]


def deck(header, netlist, vdd, clk_load, clk_n_load, label):
    lines = [f"* ubdiff phase bench {CELL} {label}",
             header.rstrip(),
             f".include {Path(netlist).resolve()}",
             # the same tolerances as the characterisation decks
             ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
             f"vvdd VDD 0 {vdd:g}",
             "vvss VSS 0 0",
             f"vck CK 0 {pwl(0, ck_edges(), vdd)}",
             f"vpre PRE 0 {pwl(1, pre_edges(), vdd)}",
             f"xdut {' '.join(PORTS)} {CELL}",
             f"cload_clk CLK 0 {clk_load:.6g}",
             f"cload_clk_n CLK_N 0 {clk_n_load:.6g}",
             f".tran 1p {STOP:g}n 0 {MAX_STEP:g}n",
             *ngspice.control(COLUMNS)]
    return "\n".join(lines) + "\n"


# measurement

def edges(time, values, level, edge):
    """Every crossing of level on the given edge, in time order."""
    measure.check(time, values)
    if edge not in ("rise", "fall"):
        raise measure.MeasureError(f"edge must be rise or fall, not {edge!r}")
    found = []
    for index in range(1, len(time)):
        v0, v1 = values[index - 1], values[index]
        if edge == "rise" and v0 < level <= v1 or edge == "fall" and v0 > level >= v1:
            t0, t1 = time[index - 1], time[index]
            found.append(t0 + (t1 - t0) * (level - v0) / (v1 - v0))
    return found


def check_swing(time, values, vdd, name):
    """Every pulse goes from below LOW to at least HIGH of VDD and back, or the other way."""
    measure.check(time, values)
    low, high = LOW * vdd, HIGH * vdd

    def band(value):
        return 0 if value < low else 2 if value >= high else 1

    settled = band(values[0])
    if settled == 1:
        raise measure.MeasureError(f"{name} starts at {values[0] / vdd:.3f} VDD, between the levels")
    left = None
    for index in range(1, len(time)):
        now = band(values[index])
        if now == 1 and left is None:
            left = index
        elif now != 1 and now != settled:
            settled, left = now, None
        elif now == settled and left is not None:
            # the pulse left its level and came back without reaching the other
            level = low if settled == 0 else high
            t0, t1 = time[left - 1], time[left]
            v0, v1 = values[left - 1], values[left]
            start = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
            if settled == 0:
                peak = measure.maximum(time, values, start, time[index]) / vdd
                raise measure.MeasureError(f"{name}: runt at {start / NS:.4f} ns, rises through {LOW:g} VDD and "
                                           f"falls back from {peak:.3f} VDD, short of {HIGH:g} VDD")
            dip = measure.minimum(time, values, start, time[index]) / vdd
            raise measure.MeasureError(f"{name}: runt at {start / NS:.4f} ns, falls through {HIGH:g} VDD and "
                                       f"rises back from {dip:.3f} VDD, short of {LOW:g} VDD")
    if left is not None:
        raise measure.MeasureError(f"{name} ends at {values[-1] / vdd:.3f} VDD, between the levels")


def separations(time, rising, falling, level, names):
    """(time, separation) for each rise of one clock through level, against the other clock's
    latest fall through level before it.

    Where the other clock is still at or above the level, the separation is negative: minus
    the time until it next falls through the level.
    """
    rising_name, falling_name = names
    falls = edges(time, falling, level, "fall")
    found = []
    for when in edges(time, rising, level, "rise"):
        if measure.value_at(time, falling, when) < level:
            before = [fall for fall in falls if fall <= when]
            if not before:
                raise measure.MeasureError(f"{falling_name} never falls before {rising_name} rises at "
                                           f"{when / NS:.4f} ns")
            found.append((when, when - before[-1]))
        else:
            after = [fall for fall in falls if fall > when]
            if not after:
                raise measure.MeasureError(f"{rising_name} rises at {when / NS:.4f} ns while {falling_name} is "
                                           f"high, and {falling_name} never falls after it")
            found.append((when, when - after[0]))
    if not found:
        raise measure.MeasureError(f"{rising_name} never rises through {level:.4g} V")
    return found


def phase_starts(time, ck, vdd, evaluates):
    starts = edges(time, ck, HALF * vdd, "rise")
    if len(starts) != len(evaluates):
        raise measure.MeasureError(f"{len(starts)} CK rises where the schedule has {len(evaluates)}")
    return starts


def clock_delays(time, ck, clk, vdd, evaluates):
    """(CK rise, delay) from each CK rise that starts an evaluation to the next CLK rise, at 50 %.

    The next CLK rise is taken anywhere up to the end of the run, so that a generator with
    swapped outputs gives a delay of half a period or more rather than an error.
    """
    clk_rises = edges(time, clk, HALF * vdd, "rise")
    found = []
    for index, (start, evaluate) in enumerate(zip(phase_starts(time, ck, vdd, evaluates), evaluates)):
        if not evaluate:
            continue
        later = [rise for rise in clk_rises if rise > start]
        if not later:
            raise measure.MeasureError(f"CLK never rises after CK rise {index} at {start / NS:.4f} ns")
        found.append((start, later[0] - start))
    return found


def check_pattern(time, table, vdd, evaluates):
    """One CLK rise and one CLK_N fall in each CK period that evaluates, none in the others.

    A period runs from its CK rise to the next, not only through CK high, so that a late CLK
    (swapped outputs) still counts in its own period and reaches the polarity figure.
    """
    starts = phase_starts(time, table["v(CK)"], vdd, evaluates)
    bounds = starts + [math.inf]
    for name, column, edge in (("CLK", "v(CLK)", "rise"), ("CLK_N", "v(CLK_N)", "fall")):
        found = edges(time, table[column], HALF * vdd, edge)
        early = [when for when in found if when < starts[0]]
        if early:
            raise measure.MeasureError(f"{name} {edge}s at {early[0] / NS:.4f} ns, before the first CK rise")
        for index, evaluate in enumerate(evaluates):
            count = sum(bounds[index] <= when < bounds[index + 1] for when in found)
            if count != int(evaluate):
                what = "an evaluation" if evaluate else "no evaluation"
                raise measure.MeasureError(f"CK phase {index} (from {starts[index] / NS:.4f} ns): {name} {edge}s "
                                           f"{count} times where {what} is expected")


# printed figures, in print order, and whether the least or the greatest is the worst
FIGURES = {"gap_eval_ps": min, "gap_precharge_ps": min, "clk_delay_frac": max, "window_ps": min}


@dataclass
class Figures:
    gap_eval: list          # (time, s) at each CLK rise
    gap_precharge: list     # (time, s) at each CLK_N rise
    window: list            # (time, s) at each CLK rise
    delays: list            # (CK rise, s) at each CK rise that evaluates
    period: float           # s

    def values(self, name):
        """(time, value) at each event of one printed figure, in the figure's unit."""
        if name == "clk_delay_frac":
            return [(start, delay / self.period) for start, delay in self.delays]
        found = {"gap_eval_ps": self.gap_eval, "gap_precharge_ps": self.gap_precharge, "window_ps": self.window}
        return [(when, value / PS) for when, value in found[name]]


def worst(results, name):
    """(value, load, time) of one printed figure over every (load, Figures) pair; the first of equal ones."""
    return FIGURES[name](((value, load, when) for load, found in results for when, value in found.values(name)),
                         key=lambda item: item[0])


def figures(table, vdd, period=PERIOD * NS, evaluates=EVALUATES):
    time = table["time"]
    clk, clk_n = table["v(CLK)"], table["v(CLK_N)"]
    check_swing(time, clk, vdd, "CLK")
    check_swing(time, clk_n, vdd, "CLK_N")
    check_pattern(time, table, vdd, evaluates)
    delays = clock_delays(time, table["v(CK)"], clk, vdd, evaluates)
    if not delays:
        raise measure.MeasureError("no CK rise in the schedule starts an evaluation")
    return Figures(separations(time, clk, clk_n, LOW * vdd, ("CLK", "CLK_N")),
                   separations(time, clk_n, clk, LOW * vdd, ("CLK_N", "CLK")),
                   separations(time, clk, clk_n, HALF * vdd, ("CLK", "CLK_N")),
                   delays, period)


# bench

def check_netlist(netlist):
    found = [ports for name, ports in cellbench.subckts(Path(netlist).read_text()) if name == CELL]
    if len(found) != 1:
        raise cellbench.BenchError(f"{netlist}: {len(found)} subcircuits {CELL}, expected one")
    if found[0] != PORTS:
        raise cellbench.BenchError(f"{netlist}: {CELL} ports {' '.join(found[0])}, expected {' '.join(PORTS)}")


def schedule_lines():
    lines = [f"CK period {PERIOD:g} ns, 50 % duty, {EDGE * 1e3:g} ps edges (0 to 100 %), run to {STOP:g} ns "
             f"at steps of at most {MAX_STEP * 1e3:g} ps; PRE high from the start"]
    for index, (rise, evaluate) in enumerate(zip(ck_rises(), EVALUATES)):
        pre = [f"PRE {'asserted' if edge.level else 'released'} at {edge.time():.3f} ns"
               for edge in PRE_EDGES if edge.phase == index]
        lines.append(f"  CK phase {index} from {rise:.3f} ns: {'evaluates' if evaluate else 'no evaluation'}"
                     + "".join(f", {text}" for text in pre))
    return lines


def event_lines(found):
    lines = [f"  CLK rise at {when / NS:.4f} ns: gap_eval {gap / PS:.1f} ps, window {window / PS:.1f} ps"
             for (when, gap), (_, window) in zip(found.gap_eval, found.window)]
    lines += [f"  CLK_N rise at {when / NS:.4f} ns: gap_precharge {gap / PS:.1f} ps"
              for when, gap in found.gap_precharge]
    lines += [f"  CK rise at {start / NS:.4f} ns: CLK {delay / PS:.1f} ps later, {delay / found.period:.4f} period"
              for start, delay in found.delays]
    return lines


def bench(context):
    check_netlist(context.netlist)
    # the stated load is taken from the typ library at both corners
    pins = clock_pins()
    vdd = context.corner.vdd
    runs = [ngspice.Run(context.folder / load.name,
                        deck(context.header, context.netlist, vdd, load.clk(pins), load.clk_n(pins), load.name),
                        COLUMNS)
            for load in LOADS]
    tables = ngspice.run_all(runs)

    corner = context.corner
    lines = [f"{CELL} at {corner.name} ({corner.process}, {vdd:g} V, {corner.temp:g} C), netlist {context.netlist}",
             f"{GATE} pins from {LIBERTY.relative_to(ROOT)}: CLK {pins['CLK'] / FF:.3f} fF, "
             f"CLK_N {pins['CLK_N'] / FF:.3f} fF; input cell CLK_N {INPUT_CLK_N / FF:g} fF (estimate)",
             *schedule_lines(),
             f"gaps at {LOW:g} VDD, window and delays at {HALF:g} VDD"]
    results = []
    for load, table in zip(LOADS, tables):
        try:
            found = figures(table, vdd)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{load.name} load: {error}") from None
        results.append((load.name, found))
        lines.append(f"{load.name} load, {load.about}, {load.wiring / FF:g} fF wiring (estimate): "
                     f"CLK {load.clk(pins) / FF:.1f} fF, CLK_N {load.clk_n(pins) / FF:.1f} fF")
        lines += event_lines(found)

    values = []
    lines.append("worst over both loads, the window at the stated load:")
    for name in FIGURES:
        # only the level-1 generator opens the window for input cells
        value, load, when = worst([item for item in results if name != "window_ps" or item[0] == WINDOW_LOAD], name)
        text = f"{value:.4f}" if name == "clk_delay_frac" else f"{value:.1f}"
        values.append((name, text))
        lines.append(f"  {name} {text} ({load} load, at {when / NS:.4f} ns)")
    return values, lines


def main(environ=None):
    """Runs the bench and prints its figures; the details go to report.txt in the run folder."""
    try:
        where = cellbench.context(environ)
        values, lines = bench(where)
        (where.folder / "report.txt").write_text("\n".join(lines) + "\n")
    except (cellbench.BenchError, ngspice.SimError, measure.MeasureError, OSError) as error:
        print(f"phase: {error}", file=sys.stderr)
        return 1
    for name, text in values:
        print(f"{name} = {text}")
    return 0
