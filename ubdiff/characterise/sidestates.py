"""python -m ubdiff.characterise.sidestates: a table entry against every side state at its point.

signoff holds each delay and slew to the slowest side state that it finds, and on a wide cell it can
miss the slowest one. This runs every legal vector in which the output falls at one table point and
checks that the record's delay and transition are those of the slowest vector, within 5 % or 2 ps.
"""

import argparse
import json
import sys
from pathlib import Path

from .. import spec
from ..sim import cellbench, dualrail, measure, ngspice
from . import cell, runs

TOLERANCE = 0.05
FLOOR_NS = 0.002


class SideStateError(Exception):
    pass


def close(table_ns, simulated_ns):
    return abs(table_ns - simulated_ns) <= max(FLOOR_NS, TOLERANCE * abs(simulated_ns))


def compare(record, output, edge, point, measured):
    """Report lines and whether the table entry matches the slowest measured vector."""
    arcs = [arc for arc in record["arcs"] if arc["output"] == output and arc["edge"] == edge]
    if len(arcs) != 1:
        raise SideStateError(f"{record['cell']}: {len(arcs)} arcs for {output} {edge}")
    row, column = point
    delay, transition = arcs[0]["delay_ns"][row][column], arcs[0]["transition_ns"][row][column]
    if not measured:
        raise SideStateError("no vector to compare")
    bits, worst_delay, worst_transition = cell.slowest([(entry, entry[1]) for entry in measured])
    passed = close(delay, worst_delay) and close(transition, worst_transition)
    lines = [f"{record['cell']} {record['corner']} {output} {edge} at {record['slews_ns'][row]:g} ns, "
             f"{record['loads_pf'][column]:g} pF over {len(measured)} vectors: table {delay * 1e3:.1f} / "
             f"{transition * 1e3:.1f} ps, slowest {worst_delay * 1e3:.1f} / {worst_transition * 1e3:.1f} ps "
             f"({bits}) {'pass' if passed else 'FAIL'}"]
    return passed, lines


def simulate(record, target, setup, output, edge, point, folder):
    runner = cell.Runner(target, setup, folder)
    slew, load = record["slews_ns"][point[0]], record["loads_pf"][point[1]]
    vectors = [bits for bits in dualrail.vectors(target) if output in cell.falling_outputs(target, bits)]
    if edge == "fall":
        made = [cell.stimulus(target, bits, rise_slew=slew) for bits in vectors]
        arc = cell.evaluation
    else:
        made = [cell.stimulus(target, bits, fall_slew=slew) for bits in vectors]
        arc = cell.precharge
    tables = ngspice.run_all([runner.make(stimulus, load, f"side {output} {edge}", output) for stimulus in made])
    measured = []
    for bits, table in zip(vectors, tables):
        if not cell.evaluated(table, target, bits, setup.vdd):
            raise SideStateError(f"{cell.vector_text(target, bits)} evaluates the wrong way")
        measured.append((cell.vector_text(target, bits), *arc(table, output, setup.vdd)))
    return measured


def target_and_setup(name, corner, netlist):
    description = spec.load(Path.cwd() / "cells" / f"{name}.yaml")
    ports = [entry[1] for entry in cellbench.subckts(Path(netlist).read_text()) if entry[0] == name]
    if not ports:
        raise SideStateError(f"{netlist} has no subcircuit {name}")
    target = dualrail.target(description, ports[0])
    outputs = tuple(rail for output in target.outputs for rail in (output, f"{output}_N"))
    setup = runs.Setup(name, tuple(ports[0]), tuple(cell.rails(target) + ["CLK", "CLK_N"]), outputs,
                       Path(netlist).resolve(), ngspice.header(corner), corner.vdd, cell.BIAS[corner.name])
    return target, setup


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubdiff.characterise.sidestates")
    parser.add_argument("cell")
    parser.add_argument("--corner", required=True, choices=sorted(ngspice.CORNERS))
    parser.add_argument("--arc", required=True, action="append", help="OUTPUT/EDGE/SLEW_INDEX/LOAD_INDEX")
    args = parser.parse_args(argv)
    corner = ngspice.CORNERS[args.corner]
    passed = True
    try:
        record = json.loads((Path.cwd() / "build" / "char" / corner.name / f"{args.cell}.json").read_text())
        target, setup = target_and_setup(args.cell, corner, Path.cwd() / "build" / "extracted" / f"{args.cell}.spice")
        for text in args.arc:
            fields = text.split("/")
            if len(fields) != 4 or fields[1] not in ("rise", "fall"):
                raise SideStateError(f"arc {text!r} is not OUTPUT/EDGE/SLEW_INDEX/LOAD_INDEX")
            output, edge, point = fields[0], fields[1], (int(fields[2]), int(fields[3]))
            folder = Path.cwd() / "build" / "sidestates" / corner.name / f"{output}_{edge}"
            measured = simulate(record, target, setup, output, edge, point, folder)
            ok, lines = compare(record, output, edge, point, measured)
            print("\n".join(lines))
            passed = passed and ok
    except (OSError, ValueError, KeyError, IndexError, SideStateError, cell.CharacteriseError, ngspice.SimError,
            measure.MeasureError, spec.SpecError) as error:
        print(f"ubdiff.characterise.sidestates: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
