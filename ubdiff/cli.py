"""ubdiff command line."""

import argparse
import sys
from pathlib import Path

from . import versions

# place and route import OR-Tools, so a missing package stops the import
# before main() can check the versions
try:
    from . import draw, kit as kits, lef, logic, netlist, place, route, spec
    from .templates import lvdcsl, physical, static
except ModuleNotFoundError as error:
    if error.name not in versions.PINS:
        raise
    sys.exit(f"ubdiff: {versions.absent(error.name)}")

ROOT = Path.cwd()


def cell_paths(names):
    if names:
        return [ROOT / "cells" / f"{name}.yaml" for name in names]
    return sorted((ROOT / "cells").glob("*.yaml"))


def check(cell):
    trees = []
    for stage in cell.stages:
        prefix = "" if len(cell.stages) == 1 else f"{stage.output.lower()}_"
        tree = logic.build_tree(stage.true, stage.false, prefix)
        logic.check_function(tree, stage.function, cell.inputs, cell.legal, cell.name)
        problems = logic.structure_check(tree.devices)
        if problems:
            raise logic.LogicError(f"{cell.name}: structure check: " + "; ".join(problems[:4]))
        trees.append(tree)
    return trees


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def build(path, views, layout=True):
    cell = spec.load(path)
    kit = kits.load() if layout else None
    if cell.template in spec.PHYSICAL:
        text = physical.cdl(cell)
        drawn = physical.build(kit, cell) if layout else None
    elif cell.template == "static":
        static.check(cell)
        circuit = static.circuit(cell)
        text = netlist.cdl(circuit, f"cells/{path.name}")
        drawn = draw.build(kit, circuit) if layout else None
    else:
        trees = check(cell)
        circuit = lvdcsl.circuit(cell, trees)
        text = netlist.cdl(circuit, f"cells/{path.name}")
        drawn = draw.build(kit, circuit) if layout else None

    for folder in views:
        write(folder / "cdl" / f"{cell.name}.cdl", text)
    if drawn is None:
        return cell
    drawn.write_gds(kit, ROOT / "build" / "gds" / f"{cell.name}.gds")
    for folder in views:
        write(folder / "lef" / f"{cell.name}.lef", lef.cell_lef(drawn))
        write(folder / "lef" / "ubdiff_site.lef", lef.site_lef())
    print(f"{cell.name}: {drawn.columns} sites wide")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubdiff")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("build", "check"):
        command = commands.add_parser(name)
        command.add_argument("cells", nargs="*")
        command.add_argument("--all", action="store_true")
    command = commands.add_parser("cdl")
    command.add_argument("cells", nargs="*")
    command.add_argument("--all", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command in ("build", "cdl"):
            versions.check()
        for path in cell_paths(arguments.cells):
            if arguments.command == "check":
                cell = spec.load(path)
                if cell.template in spec.PHYSICAL:
                    print(f"{path.stem}: physical cell, no logic to check")
                    continue
                if cell.template == "static":
                    static.check(cell)
                else:
                    check(cell)
                print(f"{path.stem}: function and structure checks pass")
            elif arguments.command == "cdl":
                build(path, [ROOT / "build" / "views"], layout=False)
            else:
                build(path, [ROOT / "build" / "views"])
    except (spec.SpecError, logic.LogicError, kits.KitError, place.PlacementError, route.RoutingError,
            draw.LayoutError, versions.VersionError, static.StaticError) as error:
        print(f"ubdiff: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
