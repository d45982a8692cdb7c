"""Lowest working supply of the dual-rail cells against the model thresholds of the kit."""

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .. import logic, spec
from . import cellbench, dualrail, measure, ngspice

# constant-current threshold of a 1 um / 0.13 um device
WIDTH = 1.0
LENGTH = 0.13
CURRENT_PER_SQUARE = 100e-9
TARGET = CURRENT_PER_SQUARE * WIDTH / LENGTH
DRAIN = 0.05
SWEEP_TOP = 1.2
SWEEP_STEP = 1e-3
PMOS_SOURCE = 1.2
MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}

# supply search
FLOOR = 0.3
RESOLUTION = 0.005
MARGIN = 0.02


@dataclass
class Supply:
    vdd: float                  # lowest supply found to work
    failing: float = None       # highest supply found to fail
    floor: bool = False         # the cells still work at the bottom of the range
    tried: list = field(default_factory=list)      # (vdd, correct) in call order


def threshold_deck(header, kind):
    if kind not in MODELS:
        raise ValueError(f"device kind must be 'n' or 'p', not {kind!r}")
    model = MODELS[kind]
    lines = [f"* ubdiff threshold bench {model}", header.rstrip()]

    # the swept sources sit between the terminals, so the PMOS sweep runs on positive values too
    if kind == "n":
        lines += ["vgs g 0 0",
                  f"vds d 0 {DRAIN:g}",
                  f"xdut d g 0 0 {model} w={WIDTH:g}u l={LENGTH:g}u"]
    else:
        lines += [f"vsup s 0 {PMOS_SOURCE:g}",
                  "vgs s g 0",
                  f"vds s d {DRAIN:g}",
                  f"xdut d g s s {model} w={WIDTH:g}u l={LENGTH:g}u"]

    lines += [f".dc vgs 0 {SWEEP_TOP:g} {SWEEP_STEP:g}",
              *ngspice.control(["id"], ["run", "let id = abs(i(vds))"])]
    return "\n".join(lines) + "\n"


def threshold(header, folder, kind):
    """|VGS| at which the drain current of a 1 um / 0.13 um device reaches 100 nA per square."""
    table = ngspice.Run(Path(folder), threshold_deck(header, kind), ["id"]).execute()
    try:
        return current_threshold(table["time"], table["id"], TARGET)
    except ValueError as error:
        raise ngspice.SimError(f"{MODELS[kind]} in {folder}: {error}") from None


def current_threshold(vgs, current, target):
    """Interpolated VGS of the one upward crossing of target.

    The data must rise strictly wherever the current lies between half and twice the
    target, and must not drop below the target again once it has crossed.
    """
    if len(vgs) != len(current):
        raise ValueError(f"{len(vgs)} gate voltages against {len(current)} currents")
    if len(vgs) < 2:
        raise ValueError("a current curve needs at least two points")
    if any(later <= earlier for earlier, later in zip(vgs, vgs[1:])):
        raise ValueError("gate voltage does not increase")
    if current[0] >= target:
        raise ValueError(f"current is already {current[0]:.4g} A at {vgs[0]:g} V, above the "
                         f"target {target:.4g} A")

    above = next((index for index, value in enumerate(current) if value >= target), None)
    if above is None:
        raise ValueError(f"current never reaches {target:.4g} A (largest {max(current):.4g} A "
                         f"up to {vgs[-1]:g} V)")
    if any(value < target for value in current[above:]):
        raise ValueError(f"current falls below {target:.4g} A again after {vgs[above]:g} V")

    for index in range(1, len(current)):
        near = target / 2 <= current[index - 1] <= 2 * target or target / 2 <= current[index] <= 2 * target
        if near and current[index] <= current[index - 1]:
            raise ValueError(f"current does not rise between {vgs[index - 1]:g} and {vgs[index]:g} V "
                             f"near the target")

    v0, v1 = vgs[above - 1], vgs[above]
    i0, i1 = current[above - 1], current[above]
    return v0 + (v1 - v0) * (target - i0) / (i1 - i0)


def search_steps(low, high, resolution=RESOLUTION):
    return max(1, math.ceil(math.log2((high - low) / resolution)))


def lowest_supply(correct_at, low, high, steps):
    """Least supply in [low, high] at which correct_at holds, by bisection with a fixed step count.

    The search trusts that cells which work at one supply work at every higher one, and
    the bench checks that near the answer afterwards.
    """
    if not low < high:
        raise ValueError(f"empty supply range {low:g} to {high:g} V")
    result = Supply(high)
    passed = correct_at(high)
    result.tried.append((high, passed))
    if not passed:
        raise cellbench.BenchError(f"the cells fail at the corner's own supply {high:g} V")
    passed = correct_at(low)
    result.tried.append((low, passed))
    if passed:
        result.vdd, result.floor = low, True
        return result

    failing, working = low, high
    for _ in range(steps):
        middle = (failing + working) / 2
        passed = correct_at(middle)
        result.tried.append((middle, passed))
        if passed:
            working = middle
        else:
            failing = middle
    result.vdd, result.failing = working, failing
    return result


@dataclass
class Evaluation:
    vdd: float
    outcomes: list             # (target, outcome) pairs
    stopped: bool = False      # ended at the first wrong batch, so not every vector ran

    @property
    def wrong(self):
        return [(target, outcome) for target, outcome in self.outcomes if not outcome.correct]


def evaluate(context, targets, vdd, tag, order=None):
    """Every legal vector of every target at equal lightest loads, in one pool.

    With an order (a key of (cell, bits)), the vectors run in batches of one pool's size, hardest first,
    and the evaluation stops after the first batch with a wrong vector: one wrong vector fails the supply.
    """
    # each deck runs in its own folder, so a relative netlist path would not be found
    netlist = Path(context.netlist).resolve()
    runs, cases = [], []
    for target in targets:
        folder = context.folder / tag / target.cell
        for index, case in enumerate(cellbench.load_cases(target, [1])):
            runs.append(dualrail.run(target, case, dualrail.BENCH_BIAS, context.header, netlist,
                                     folder / f"run{index}", vdd))
            cases.append((target, case))
    keys = None if order is None else [order(target.cell, case.bits) for target, case in cases]
    found = cellbench.judged(runs, lambda index, table: dualrail.judge(*cases[index], table, vdd), keys)
    return Evaluation(vdd, [(cases[index][0], outcome) for index, outcome in found], len(found) < len(runs))


def wrong_text(evaluation, shown=3):
    """The first few wrong vectors; a supply far too low fails every one of them."""
    text = "; ".join(f"{cellbench.describe(target, outcome)}: {', '.join(outcome.wrong)}"
                     for target, outcome in evaluation.wrong[:shown])
    hidden = len(evaluation.wrong) - shown
    return text + (f"; and {hidden} more" if hidden > 0 else "")


def supply_ratio(vdd, thresholds):
    """The supply over twice the larger threshold."""
    return vdd / (2 * max(thresholds.values()))


def bench(context, targets):
    """Lowest working supply over twice the larger of the NMOS and PMOS thresholds."""
    vth = {kind: threshold(context.header, context.folder / "vth" / kind, kind) for kind in MODELS}
    lines = [f"threshold at {CURRENT_PER_SQUARE * 1e9:g} nA per square, |VDS| {DRAIN * 1e3:g} mV, "
             f"W/L {WIDTH:g}u/{LENGTH:g}u:"]
    lines += [f"  {MODELS[kind]}: {value:.4f} V" for kind, value in vth.items()]

    # supply search
    # Every supply after the first runs the slowest vectors at the corner's own supply first and
    # stops at the first wrong one, because the bench's timing is what fails first as the supply drops.
    evaluations = []
    delays = {}

    def correct_at(vdd):
        order = (lambda cell, bits: -delays[(cell, bits)]) if delays else None
        evaluation = evaluate(context, targets, vdd, f"vmin/{vdd:.4f}", order)
        if not delays:
            delays.update({(target.cell, outcome.case.bits): outcome.delay for target, outcome in evaluation.outcomes})
        evaluations.append(evaluation)
        return not evaluation.wrong

    high = context.corner.vdd
    steps = search_steps(FLOOR, high)
    supply = lowest_supply(correct_at, FLOOR, high, steps)
    lines.append(f"supply search from {FLOOR:g} to {high:g} V in {steps} halvings "
                 f"({(high - FLOOR) / 2 ** steps * 1e3:.1f} mV):")
    for evaluation in evaluations:
        verdict = "correct" if not evaluation.wrong else f"{len(evaluation.wrong)} wrong: {wrong_text(evaluation)}"
        if evaluation.stopped:
            verdict += f" (stopped after {len(evaluation.outcomes)} runs)"
        lines.append(f"  {evaluation.vdd:.4f} V: {verdict}")
    if supply.floor:
        lines.append(f"lowest working supply {supply.vdd:.4f} V, the bottom of the range")
    else:
        lines.append(f"lowest working supply {supply.vdd:.4f} V (fails at {supply.failing:.4f} V)")

    # cross-check
    above = evaluate(context, targets, supply.vdd + MARGIN, "vmin/check_above")
    evaluations.append(above)
    if above.wrong:
        raise cellbench.BenchError(f"cross-check failed: {len(above.wrong)} wrong vectors at "
                                   f"{above.vdd:.4f} V, above the found supply: {wrong_text(above)}")
    lines.append(f"cross-check: every vector correct at {above.vdd:.4f} V")
    if supply.floor:
        lines.append("cross-check below the supply skipped at the bottom of the range")
    else:
        below = evaluate(context, targets, supply.vdd - MARGIN, "vmin/check_below",
                         lambda cell, bits: -delays[(cell, bits)])
        evaluations.append(below)
        if not below.wrong:
            raise cellbench.BenchError(f"cross-check failed: every vector correct at {below.vdd:.4f} V, "
                                       f"below the found supply")
        lines.append(f"cross-check: {len(below.wrong)} wrong at {below.vdd:.4f} V")

    runs = sum(len(evaluation.outcomes) for evaluation in evaluations)
    lines.append(f"{len(evaluations)} supplies, {runs} transient runs and 2 threshold sweeps")
    ratio = supply_ratio(supply.vdd, vth)
    lines.append(f"ratio to twice the larger threshold: {ratio:.4f}")
    return ratio, lines


def main(environ=None):
    """Runs the bench and prints its figure; the details go to report.txt in the run folder."""
    try:
        where = cellbench.context(environ)
        value, lines = bench(where, cellbench.dual_rail_targets(where.netlist))
    except (cellbench.BenchError, ngspice.SimError, measure.MeasureError, spec.SpecError,
            logic.LogicError) as error:
        print(f"vmin: {error}", file=sys.stderr)
        return 1
    (where.folder / "report.txt").write_text("\n".join(lines) + "\n")
    print(f"ratio_to_2vth = {value:.4f}")
    return 0
