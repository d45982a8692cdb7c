"""python -m ubdiff.characterise: one record a cell and corner, written as JSON."""

import argparse
import json
import re
import sys
from pathlib import Path

from .. import liberty, logic, spec, verilog
from ..templates import lvdcsl
from ..sim import cellbench, dualrail, measure, ngspice
from . import cell as characterisation, runs, screen, static

ROOT = Path.cwd()

# table point of the Verilog model's delays: 60 ps slew, 2.5 fF
VERILOG_POINT = (1, 1)


def area(lef):
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", Path(lef).read_text(), flags=re.MULTILINE)
    if not found:
        raise characterisation.CharacteriseError(f"{lef}: no SIZE line")
    return round(float(found.group(1)) * float(found.group(2)), 4)


def record(name, corner, netlist, folder):
    description = spec.load(ROOT / "cells" / f"{name}.yaml")
    ports = [entry[1] for entry in cellbench.subckts(Path(netlist).read_text()) if entry[0] == name]
    if not ports:
        raise characterisation.CharacteriseError(f"{netlist} has no subcircuit {name}")
    lef = ROOT / "views" / "lef" / f"{name}.lef"
    if description.template == "static":
        setup = runs.Setup(name, tuple(ports[0]), tuple(description.inputs), tuple(description.outputs),
                           Path(netlist).resolve(), ngspice.header(corner), corner.vdd, None)
        latch = description.latch
        result = static.characterise(setup, folder, area(lef), dict(description.outputs), latch is not None)
        result.update(corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                      functions=dict(description.outputs), latch=None)
        if latch:
            result["latch"] = {"state": latch.state, "enable": latch.enable, "data": latch.data,
                               "preset": latch.preset}
        return result
    target = dualrail.target(description, ports[0])
    driven = tuple(characterisation.rails(target) + ["CLK", "CLK_N"])
    outputs = tuple(rail for output in target.outputs for rail in (output, f"{output}_N"))
    setup = runs.Setup(name, tuple(ports[0]), driven, outputs, Path(netlist).resolve(), ngspice.header(corner),
                       corner.vdd, characterisation.BIAS[corner.name])
    result = characterisation.characterise(target, setup, folder, area(lef), candidates(description, target))
    result.update(corner=corner.name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                  stages=[{"output": stage.output, "function": stage.function} for stage in description.stages])
    return result


def candidates(description, target):
    """The ranked vectors of every rail, from the cell's evaluation trees."""
    trees = lvdcsl.stage_trees(description)
    stages = [(tree, logic.as_expr(stage.function)) for tree, stage in zip(trees, description.stages)]
    vectors = dualrail.vectors(target)
    return {rail: screen.candidates(description.inputs, stages, vectors, rail)
            for rail in characterisation.rails(target)}


def views(cells, records, folder):
    """Liberty of every corner and the Verilog models, from the records of the named cells."""
    for corner in ngspice.CORNERS:
        found = [json.loads((ROOT / records.format(corner=corner, cell=name)).read_text()) for name in cells]
        path = folder / "lib" / f"ubdiff_{corner}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(found, corner))
        print(f"wrote {path}")
    for name in cells:
        record_typ = json.loads((ROOT / records.format(corner="typ", cell=name)).read_text())
        path = folder / "verilog" / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        if record_typ.get("kind") == "static":
            path.write_text(verilog.static_model(record_typ, VERILOG_POINT))
        else:
            path.write_text(verilog.model(record_typ, VERILOG_POINT))
        print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubdiff.characterise")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--out", default="build/char/{corner}/{cell}.json")
    parser.add_argument("--views", help="write Liberty and Verilog into this folder from the records instead")
    args = parser.parse_args(argv)
    if args.views:
        try:
            views(args.cells, args.out, ROOT / args.views)
        except (OSError, ValueError) as error:
            print(f"ubdiff.characterise: {error}", file=sys.stderr)
            return 1
        return 0
    if not args.corner:
        parser.error("--corner is needed to characterise")
    corner = ngspice.CORNERS[args.corner]
    for name in args.cells:
        out = ROOT / args.out.format(corner=corner.name, cell=name)
        folder = ROOT / "build" / "char" / corner.name / name
        try:
            result = record(name, corner, ROOT / args.netlists.format(cell=name), folder)
        except (characterisation.CharacteriseError, ngspice.SimError, measure.MeasureError, spec.SpecError,
                screen.ScreenError, logic.LogicError, ValueError) as error:
            print(f"ubdiff.characterise: {name} at {corner.name}: {error}", file=sys.stderr)
            return 1
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(result, indent=1) + "\n")
        print(f"{name} at {corner.name}: {result['runs']} runs in {result['seconds']:g} s, wrote {out}")
        for constraint in result.get("constraints", []):
            if constraint.get("range_end"):
                print(f"  setup of {constraint['pin']} still works at the failing end of the search "
                      f"({characterisation.SETUP_RANGE[0]:g} ns) at table points {constraint['range_end']}, "
                      "which Liberty takes as the bound")
    return 0


if __name__ == "__main__":
    sys.exit(main())
