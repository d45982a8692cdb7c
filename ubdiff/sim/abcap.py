"""Capacitance of the internal nodes A and B of every output stage, on the extracted netlists."""

import math
import re
import sys
from pathlib import Path

from .. import spec
from . import cellbench, dualrail, ngspice

FREQUENCY = 1e6         # Hz, far below any pole of the stage
SUBCKT = re.compile(r"^([ \t]*\.subckt[ \t]+(\S+))((?:[ \t]+[^\s=]+)*)[ \t]*$", re.IGNORECASE | re.MULTILINE)


class CapError(Exception):
    pass


def node_names(cell):
    """(A, B) net names of each stage, as the template names them."""
    prefix = (lambda stage: "") if len(cell.stages) == 1 else (lambda stage: f"{stage.output.lower()}_")
    return [(stage.output, f"{prefix(stage)}sa", f"{prefix(stage)}sb") for stage in cell.stages]


def exposed(text, cell, nets):
    """The netlist with the named internal nets added to the ports of one subcircuit."""
    body = re.sub(r"\n\+", " ", text)
    found = [match for match in SUBCKT.finditer(body) if match.group(2) == cell]
    if len(found) != 1:
        raise CapError(f"{cell}: {len(found)} subcircuits of that name in the netlist")
    match = found[0]
    end = body.find(".ends", match.end())
    if end < 0:
        raise CapError(f"{cell}: the subcircuit has no .ends")
    inside = body[match.end():end]
    for net in nets:
        if not re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", inside, flags=re.IGNORECASE):
            raise CapError(f"{cell}: net {net} does not appear in the netlist")
    return body[:match.start()] + match.group(1) + match.group(3) + " " + " ".join(nets) + body[match.end():]


def deck(target, header, netlist, nodes, driven):
    """Small-signal run with one node driven and its mirror held.

    CLK, CLK_N, every input rail and every output are held low, so T1, T2, T5, T6, T7 and T8 are
    all off and A and B see their own wiring, junctions and gates, not the trees behind T7 and T8,
    which differ between the two sides.
    """
    lines = [f"* ubdiff A/B capacitance {target.cell} {driven}", header.rstrip(), f".include {netlist}",
             "vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    lines += dualrail.BENCH_BIAS.lines()
    lines += ["vclk CLK 0 0", "vclk_n CLK_N 0 0"]
    lines += [f"v{rail.lower()} {rail} 0 0" for name in target.inputs for rail in (name, f"{name}_N")]
    lines += [f"v{rail.lower()} {rail} 0 0" for name in target.outputs for rail in (name, f"{name}_N")]
    held = [node for node in nodes if node != driven]
    if len(held) != len(nodes) - 1:
        raise CapError(f"{target.cell}: {driven} is not one of {' '.join(nodes)}")
    lines.append(f"vdrive {driven} 0 dc 0 ac 1")
    lines += [f"vhold{index} {node} 0 0" for index, node in enumerate(held)]
    # the exposed nets follow the ports in the order the netlist was given them
    lines.append(f"xdut {' '.join(list(target.ports) + list(nodes))} {target.cell}")
    lines += [f".ac lin 3 {FREQUENCY:g} {2 * FREQUENCY:g}",
              *ngspice.control(["cap"], ["run", "let cap = real(imag(i(vdrive)) / (2 * pi * real(frequency)))"])]
    return "\n".join(lines) + "\n"


def mismatch_pct(first, second):
    """Difference of two capacitances over the smaller one, in percent."""
    for value in (first, second):
        if not math.isfinite(value) or value <= 0:
            raise CapError(f"capacitance {value!r} is not a positive number")
    return abs(first - second) / min(first, second) * 100


def worst(rows):
    """The row with the largest mismatch; the first of equal ones."""
    if not rows:
        raise CapError("no output stage to compare")
    result = rows[0]
    for row in rows[1:]:
        if row[-1] > result[-1]:
            result = row
    return result


def measure(context, cells_dir=None):
    """(cell, stage, C(A), C(B), mismatch %) of every output stage in the netlist, capacitances in F."""
    cells_dir = Path(cells_dir or cellbench.ROOT / "cells")
    text = Path(context.netlist).read_text()
    targets = cellbench.dual_rail_targets(context.netlist, cells_dir)
    runs, keys = [], []
    for target in targets:
        cell = spec.load(cells_dir / f"{target.cell}.yaml")
        for stage, node_a, node_b in node_names(cell):
            netlist = context.folder / "netlists" / f"{target.cell}_{stage}.spice"
            netlist.parent.mkdir(parents=True, exist_ok=True)
            netlist.write_text(exposed(text, target.cell, [node_a, node_b]))
            for driven in (node_a, node_b):
                folder = context.folder / target.cell / stage / driven
                runs.append(ngspice.Run(folder, deck(target, context.header, netlist.resolve(), (node_a, node_b),
                                                     driven), ["cap"]))
            keys.append((target.cell, stage))
    tables = ngspice.run_all(runs)
    rows = []
    for index, (cell, stage) in enumerate(keys):
        first, second = tables[2 * index]["cap"][0], tables[2 * index + 1]["cap"][0]
        # ngspice gives the current into the source, so the node's charge comes back negative
        first, second = -first, -second
        rows.append((cell, stage, first, second, mismatch_pct(first, second)))
    return rows


def main(environ=None):
    try:
        where = cellbench.context(environ)
        rows = measure(where)
    except (CapError, cellbench.BenchError, ngspice.SimError, spec.SpecError) as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    lines = [f"{cell} {stage}: A {first * 1e15:.3f} fF, B {second * 1e15:.3f} fF, {pct:.2f} %"
             for cell, stage, first, second, pct in rows]
    (where.folder / "report.txt").write_text("\n".join(lines) + "\n")
    print(f"ab_cap_mismatch_pct = {worst(rows)[-1]:.4f}")
    return 0
