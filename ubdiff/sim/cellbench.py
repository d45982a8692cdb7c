"""Specification benches of the dual-rail cells, run by signoff on its extracted netlists."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import logic, spec
from . import dualrail, measure, ngspice

ROOT = Path(__file__).resolve().parents[2]
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


class BenchError(Exception):
    pass


@dataclass
class Context:
    corner: ngspice.Corner
    header: str
    netlist: Path
    folder: Path


def context(environ=None):
    environ = os.environ if environ is None else environ
    corner = ngspice.corner_from_env(environ)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not environ.get(key):
            raise BenchError(f"{key} is not set; run this bench from signoff")
    header = Path(environ["SIGNOFF_HEADER"])
    # every run works in its own folder, so the netlist path must be absolute
    netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} not found")
    return Context(corner, header.read_text(), netlist, Path(environ["SIGNOFF_DIR"]))


def subckts(text):
    """Name and port list of every subcircuit, in file order; continuation lines are joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        match = SUBCKT.match(line)
        if match:
            ports = [word for word in match.group(2).split() if "=" not in word]
            found.append((match.group(1), ports))
    return found


def dual_rail_targets(netlist, cells_dir=None):
    """Targets of every dual-rail cell in the netlist; other cells are left out."""
    cells_dir = Path(cells_dir or ROOT / "cells")
    targets = []
    for name, ports in subckts(Path(netlist).read_text()):
        path = cells_dir / f"{name}.yaml"
        if not path.is_file():
            continue
        cell = spec.load(path)
        if cell.template != "lvdcsl":
            continue
        expected = set(logic_ports(cell))
        if set(ports) != expected:
            raise BenchError(f"{name}: netlist ports {' '.join(ports)} differ from the description's "
                             f"{' '.join(sorted(expected))}")
        targets.append(dualrail.target(cell, ports))
    if not targets:
        raise BenchError(f"no dual-rail cell in {netlist}")
    return targets


def logic_ports(cell):
    ports = [rail for name in cell.inputs for rail in (name, f"{name}_N")]
    ports += ["CLK", "CLK_N", "BIAS"]
    ports += [rail for stage in cell.stages for rail in (stage.output, f"{stage.output}_N")]
    return ports + ["VDD", "VSS"]


def load_cases(target, ratios, vectors=None):
    cases = []
    for bits in dualrail.vectors(target) if vectors is None else vectors:
        for ratio in ratios:
            for heavy_true in ([True] if ratio == 1 else [True, False]):
                loads = dualrail.loads(target, ratio, heavy_true)
                cases.append(dualrail.Case(bits, tuple(sorted(loads.items())),
                                           dualrail.ratio_label(ratio, heavy_true)))
    return cases


def heavy_cases(target, vectors=None):
    """Every vector with the heaviest table load on every output rail."""
    rails = [rail for output in target.outputs for rail in (output, f"{output}_N")]
    load = tuple(sorted((rail, dualrail.HEAVIEST) for rail in rails))
    label = f"1:1 at {dualrail.HEAVIEST / dualrail.FF:g} fF"
    return [dualrail.Case(bits, load, label) for bits in (dualrail.vectors(target) if vectors is None else vectors)]


def judged(runs, judge, keys=None):
    """(index, outcome) of each run, from one pool.

    With keys (a sort key per run), the runs go in batches of the pool's size, lowest key first,
    and stop after the first batch with a wrong outcome.
    """
    if keys is None:
        batches = [list(range(len(runs)))]
    else:
        ranked = sorted(range(len(runs)), key=lambda index: keys[index])
        size = ngspice.workers()
        batches = [ranked[start:start + size] for start in range(0, len(ranked), size)]
    found = []
    for batch in batches:
        tables = ngspice.run_all([runs[index] for index in batch])
        if len(tables) != len(batch):
            raise BenchError(f"{len(tables)} results for a batch of {len(batch)} runs")
        outcomes = [(index, judge(index, table)) for index, table in zip(batch, tables)]
        found += outcomes
        if keys is not None and not all(outcome.correct for _, outcome in outcomes):
            break
    return found


def simulate(context, target, cases, tag, bias=None, vdd=None, order=None):
    """Outcomes of the cases in the order they ran; with an order (a key of the case), as judged() runs them."""
    bias = bias or dualrail.BENCH_BIAS
    folder = context.folder / tag / target.cell
    runs = [dualrail.run(target, case, bias, context.header, context.netlist, folder / f"run{index}", vdd)
            for index, case in enumerate(cases)]
    supply = context.corner.vdd if vdd is None else vdd
    keys = None if order is None else [order(case) for case in cases]
    found = judged(runs, lambda index, table: dualrail.judge(target, cases[index], table, supply), keys)
    return [outcome for _, outcome in found]


def describe(target, outcome):
    return f"{target.cell} {logic.vector_text(target.inputs, outcome.case.bits)} at {outcome.case.label}"


def spike(context, targets):
    """Lowest high rail over every cell, legal vector and load ratio from 1:5 to 5:1."""
    lines, worst, wrong_count = [], None, 0
    for target in targets:
        cases = load_cases(target, dualrail.SPIKE_RATIOS) + heavy_cases(target)
        outcomes = simulate(context, target, cases, "spike")
        low = dualrail.worst_spike(outcomes)
        wrong = [outcome for outcome in outcomes if not outcome.correct]
        wrong_count += len(wrong)
        equal = [outcome for outcome in outcomes if outcome.case.label == dualrail.ratio_label(1, True)]
        lines.append(f"{target.cell}: {len(outcomes)} runs, lowest high rail {low.high_min:.3f} VDD at "
                     f"{describe(target, low)}, {len(wrong)} wrong")
        lines.append(f"  CLK to output {max(outcome.delay for outcome in equal) * 1e12:.1f} ps at equal loads, "
                     f"{max(outcome.delay for outcome in outcomes) * 1e12:.1f} ps over every ratio; "
                     f"charge into VSS at precharge entry up to {max(o.crowbar for o in outcomes) * 1e15:.2f} fC; "
                     f"supply current while evaluated up to {max(o.held for o in outcomes) * 1e6:.2f} uA")
        lines += [f"  wrong: {describe(target, outcome)}: {', '.join(outcome.wrong)}" for outcome in wrong]
        if worst is None or low.high_min < worst[0]:
            worst = (low.high_min, describe(target, low))
    return worst[0], lines, {"wrong_cases": wrong_count}


def mismatch(context, targets):
    """Largest load ratio in both orders at the lightest load with every vector still correct."""
    lines, least = [], None
    for target in targets:
        ratio, details = ratio_limit(context, target)
        lines += details
        least = ratio if least is None else min(least, ratio)
    return least, lines, {}


def ratio_limit(context, target):
    """Mismatch limit of one cell and its report lines."""
    # The heavy rail falls later as the ratio grows, and the search ends where it is not low by the
    # sample. So every ratio after the first runs the vectors slowest at equal loads first, both orders
    # of a vector side by side, and stops after the first batch with a wrong case.
    steps, keys = [], {}

    def correct_at(ratio):
        cases = load_cases(target, [ratio])
        order = (lambda case: keys[case.bits]) if keys else None
        outcomes = simulate(context, target, cases, f"mismatch/{ratio:.4f}", order=order)
        wrong = [outcome for outcome in outcomes if not outcome.correct]
        if not wrong and len(outcomes) != len(cases):
            raise BenchError(f"{target.cell} at {ratio:.4f}: {len(outcomes)} outcomes for {len(cases)} cases")
        if not keys and not wrong:
            keys.update(hardness(target, outcomes))
        steps.append((ratio, len(cases), outcomes, wrong))
        return not wrong

    limit = dualrail.search_ratio(correct_at)
    runs = sum(len(outcomes) for _, _, outcomes, _ in steps)
    lines = [f"{target.cell}: every vector correct up to {limit:.2f}:1 in both orders, "
             f"{len(steps)} ratios and {runs} runs"]
    for ratio, count, outcomes, wrong in steps:
        verdict = "correct" if not wrong else f"{len(wrong)} wrong: " + "; ".join(
            f"{describe(target, outcome)}: {', '.join(outcome.wrong)}" for outcome in wrong)
        if len(outcomes) < count:
            verdict += f" (stopped after {len(outcomes)} of {count} runs)"
        lines.append(f"  {ratio:.4f}: {verdict}")
    return limit, lines


def hardness(target, outcomes):
    """Sort key of each legal vector from its run at equal loads: the slowest first, then the lowest high rail."""
    keys = {}
    for outcome in outcomes:
        if not (math.isfinite(outcome.delay) and outcome.delay > 0 and math.isfinite(outcome.high_min)):
            raise BenchError(f"{describe(target, outcome)}: no delay or high rail to rank by "
                             f"({outcome.delay!r} s, {outcome.high_min!r} VDD)")
        keys[outcome.case.bits] = (-outcome.delay, outcome.high_min)
    missing = [bits for bits in dualrail.vectors(target) if bits not in keys]
    if missing:
        raise BenchError(f"{target.cell}: {len(missing)} vectors without a run at equal loads, "
                         f"first {logic.vector_text(target.inputs, missing[0])}")
    return keys


BENCHES = {"spike": ("high_min_frac", spike), "mismatch": ("ratio_max", mismatch)}


def main(kind, environ=None):
    """Runs one bench and prints its figure; the details go to report.txt in the run folder."""
    figure, bench = BENCHES[kind]
    try:
        where = context(environ)
        value, lines, more = bench(where, dual_rail_targets(where.netlist))
    except (BenchError, ngspice.SimError, measure.MeasureError, spec.SpecError, logic.LogicError) as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    (where.folder / "report.txt").write_text("\n".join(lines) + "\n")
    # vectors are written with '=' and signoff reads every 'name = number', so they stay in the report
    print(f"{figure} = {value:.4f}")
    for name, number in more.items():
        print(f"{name} = {number}")
    return 0
