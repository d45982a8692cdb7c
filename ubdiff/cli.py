"""ubdiff command line."""

import argparse
import sys
from pathlib import Path

from . import versions

# place and route import OR-Tools, so a missing package stops the import
# before main() can check the versions
try:
    from . import draw, kit as kits, lef, logic, place, route, spec, templates
    from .templates import static
except ModuleNotFoundError as error:
    if error.name not in versions.PINS:
        raise
    sys.exit(f"ubdiff: {versions.absent(error.name)}")

ROOT = Path.cwd()


def cell_paths(names):
    if names:
        return [ROOT / "cells" / f"{name}.yaml" for name in names]
    return sorted((ROOT / "cells").glob("*.yaml"))


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def build(path, views, layout=True):
    cell = spec.load(path)
    template = templates.get(cell)
    kit = kits.load() if layout else None
    text = template.cdl(cell)
    drawn = template.layout(kit, cell) if layout else None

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


def vectors_entry(cell):
    """TOML lines of a cell's vectors, each evaluation on two lines."""
    from .sim import dualrail

    steps = dualrail.clock_order(dualrail.target(cell, []))
    lines = [f"# written by python -m ubdiff.cli vectors {cell.name}", "vectors = ["]
    for start in range(0, len(steps), 7):
        group = steps[start:start + 7]
        lines.append("    " + ", ".join(f'"{step}"' for step in group[:4]) + ",")
        closing = "" if start + 7 >= len(steps) else ","
        lines.append("    " + ", ".join(f'"{step}"' for step in group[4:]) + closing)
    return "\n".join(lines + ["]"])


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
    command = commands.add_parser("vectors", help="the vectors entry of a dual-rail cell for signoff's config")
    command.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command in ("build", "cdl"):
            versions.check()
        for path in cell_paths(arguments.cells):
            if arguments.command == "vectors":
                print(vectors_entry(spec.load(path)))
            elif arguments.command == "check":
                cell = spec.load(path)
                print(f"{path.stem}: {templates.get(cell).check(cell)}")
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
