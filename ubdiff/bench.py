"""Routing benchmark of every drawn logic cell."""

import sys
import time

from . import cli, draw, kit as kits, spec, versions
from .templates import lvdcsl, static

COLUMNS = ["cell", "sites", "rounds", "candidates", "selection", "conflicts", "placement s", "routing s", "build s"]


def measure(kit, cell):
    if cell.template == "static":
        static.check(cell)
        circuit = static.circuit(cell)
    else:
        circuit = lvdcsl.circuit(cell, cli.check(cell))
    start = time.perf_counter()
    drawn = draw.build(kit, circuit)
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
        if cell.template in spec.PHYSICAL:
            continue
        rows.append(measure(kit, cell))

    widths = [max(len(row[index]) for row in rows + [COLUMNS]) for index in range(len(COLUMNS))]
    for row in [COLUMNS] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
