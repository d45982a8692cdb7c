"""Routing benchmark of every drawn logic cell, and with --sim the simulation methods on 2 cores."""

import contextlib
import io
import os
import sys
import time
from pathlib import Path

from . import cli, kit as kits, spec, templates, versions

COLUMNS = ["cell", "sites", "rounds", "candidates", "selection", "conflicts", "placement s", "routing s", "build s"]


def measure(kit, cell):
    start = time.perf_counter()
    drawn = templates.get(cell).layout(kit, cell)
    total = time.perf_counter() - start
    stats = drawn.routed.stats
    return [cell.name, str(drawn.columns), str(stats["rounds"]), str(stats["candidates"]), stats["status"],
            str(stats["conflicts"]), f"{drawn.placement_seconds:.1f}", f"{stats['seconds']:.1f}", f"{total:.1f}"]


# benches as signoff runs them, each on the extracted cells that it names in signoff/ubdiff.toml
BENCHES = {"spike": ("ubdiff.sim.cellbench", ["ubdiff_xor2_1", "ubdiff_pg8_1"]),
           "mismatch": ("ubdiff.sim.cellbench", ["ubdiff_xor2_1", "ubdiff_pg8_1"]),
           "symmetry": ("ubdiff.sim.abcap", ["ubdiff_xor2_1", "ubdiff_pg8_1"]),
           "vmin": ("ubdiff.sim.vmin", ["ubdiff_xor2_1", "ubdiff_pg8_1"]),
           "phase": ("ubdiff.sim.phase", ["ubdiff_phase_1"])}
CHARACTERISED = ["ubdiff_xor2_1", "ubdiff_pg8_1", "ubdiff_phase_1", "ubdiff_inv_1", "ubdiff_buf_1"]
SIM_COLUMNS = ["method", "cell", "corner", "runs", "runs a process", "wall s, 2 cores", "exit"]


def two_cores():
    """Pins this process and its ngspice runs to the first two allowed cores."""
    allowed = sorted(os.sched_getaffinity(0))
    if len(allowed) < 2:
        raise SystemExit("ubdiff.bench: --sim needs two cores")
    os.sched_setaffinity(0, allowed[:2])
    os.environ["UBDIFF_JOBS"] = "2"


def timed(work):
    """Runs work() quietly; returns its ngspice processes, wall time and exit status.

    A bench that fails (the carry gate's lowest supply at ss, say) still gets its row, with its status.
    """
    from .sim import ngspice

    before, start = ngspice.started["count"], time.perf_counter()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
        status = work()
    return ngspice.started["count"] - before, time.perf_counter() - start, status or 0


def bench_environ(corner, cells, folder):
    from .sim import ngspice

    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(ngspice.header(corner))
    netlist.write_text("".join((cli.ROOT / "build" / "extracted" / f"{cell}.spice").read_text() for cell in cells))
    return {**os.environ, "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process,
            "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_RES": corner.res,
            "SIGNOFF_CAP": corner.cap, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder)}


def simulation():
    """Rows of every cell's characterisation and every bench at both corners."""
    import importlib

    from .characterise import __main__ as characterise
    from .sim import ngspice

    two_cores()
    rows = []
    for corner in ngspice.CORNERS.values():
        for cell in CHARACTERISED:
            folder = cli.ROOT / "build" / "bench" / "char" / corner.name / cell
            netlist = cli.ROOT / "build" / "extracted" / f"{cell}.spice"
            found = {}
            processes, seconds, status = timed(lambda: found.update(characterise.record(cell, corner, netlist,
                                                                                       folder)))
            rows.append(["characterisation", cell, corner.name, str(found["runs"]),
                         f"{found['runs'] / processes:.1f}", f"{seconds:.0f}", str(status)])
            print("  ".join(rows[-1]), file=sys.stderr, flush=True)
        for name, (module, cells) in BENCHES.items():
            environ = bench_environ(corner, cells, cli.ROOT / "build" / "bench" / name / corner.name)
            entry = importlib.import_module(module)
            work = (lambda: entry.main(name, environ)) if module.endswith("cellbench") else (lambda: entry.main(environ))
            processes, seconds, status = timed(work)
            rows.append([f"{name} bench", " ".join(cells), corner.name, str(processes), "1.0", f"{seconds:.0f}",
                         str(status)])
            print("  ".join(rows[-1]), file=sys.stderr, flush=True)
    return rows


def table(columns, rows):
    widths = [max(len(row[index]) for row in rows + [columns]) for index in range(len(columns))]
    for row in [columns] + rows:
        print("  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip())


def main(argv=None):
    names = sys.argv[1:] if argv is None else argv
    if names and names[0] == "--sim":
        table(SIM_COLUMNS, simulation())
        return 0
    versions.check()
    kit = kits.load()
    rows = []
    for path in cli.cell_paths(names):
        cell = spec.load(path)
        if templates.get(cell).circuit(cell) is None:
            continue
        rows.append(measure(kit, cell))

    table(COLUMNS, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
