"""Routing benchmark of every drawn logic cell."""

import sys
import time

from . import cli, kit as kits, spec, templates, versions

COLUMNS = ["cell", "sites", "rounds", "candidates", "selection", "conflicts", "placement s", "routing s", "build s"]


def measure(kit, cell):
    start = time.perf_counter()
    drawn = templates.get(cell).layout(kit, cell)
    total = time.perf_counter() - start
    stats = drawn.routed.stats
    return [cell.name, str(drawn.columns), str(stats["rounds"]), str(stats["candidates"]), stats["status"],
            str(stats["conflicts"]), f"{drawn.placement_seconds:.1f}", f"{stats['seconds']:.1f}", f"{total:.1f}"]


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    versions.check()
    kit = kits.load()
    rows = []
    for path in cli.cell_paths(names):
        cell = spec.load(path)
        if templates.get(cell).circuit(cell) is None:
            continue
        rows.append(measure(kit, cell))

    widths = [max(len(row[index]) for row in rows + [COLUMNS]) for index in range(len(COLUMNS))]
    for row in [COLUMNS] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
