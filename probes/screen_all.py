"""Every candidate class of every rail and kind beyond the three highest-ranked, run once at the value found.

A class that fails there is worse than the vector that a method running only the three highest-ranked
candidates chose. The characterisation now screens every class, so run this on a record made at
commit c387b1f to see the misses of the ranking. Run from the repository's root after make characterise:
PDK_ROOT=/opt/pdk build/venv/bin/python probes/screen_all.py ubdiff_pg8_1 typ
"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ubdiff import spec  # noqa: E402
from ubdiff.characterise import __main__ as main, cell, runs  # noqa: E402
from ubdiff.sim import cellbench, dualrail, ngspice  # noqa: E402

# candidates of each rail and kind that the ranked method ran, before every class was screened
RANKED = 3


def setup_of(name, corner):
    netlist = (main.ROOT / "build" / "extracted" / f"{name}.spice").resolve()
    ports = [entry[1] for entry in cellbench.subckts(netlist.read_text()) if entry[0] == name][0]
    description = spec.load(main.ROOT / "cells" / f"{name}.yaml")
    target = dualrail.target(description, ports)
    outputs = tuple(rail for output in target.outputs for rail in (output, f"{output}_N"))
    setup = runs.Setup(name, tuple(ports), tuple(cell.rails(target) + ["CLK", "CLK_N"]), outputs, netlist,
                       ngspice.header(corner), corner.vdd, cell.BIAS[corner.name])
    return description, target, setup


def main_probe(name, corner_name):
    corner = ngspice.CORNERS[corner_name]
    description, target, setup = setup_of(name, corner)
    record = json.loads((main.ROOT / "build" / "char" / corner_name / f"{name}.json").read_text())
    chosen = {(entry["pin"], entry["kind"]): entry["values_ns"][0][0] for entry in record["constraints"]}
    runner = cell.Runner(target, setup, main.ROOT / "build" / "probe" / corner_name / name)
    candidates = main.candidates(description, target)
    first = (cell.CONSTRAINT_SLEWS[0], cell.CONSTRAINT_SLEWS[0])
    pairs = [(rail, kind, candidate.bits) for rail in cell.rails(target) for kind in ("setup", "hold")
             for candidate in candidates[rail][RANKED:]]
    reference = cell.references(runner, list(dict.fromkeys((bits, *first) for _, _, bits in pairs)))
    screens = [cell.constraint_search(runner, rail, kind, bits, *first, reference[(bits, *first)],
                                      chosen[(rail, kind)])
               for rail, kind, bits in pairs]
    tables = runner.execute([search.make(chosen[search.key[:2]]) for search in screens])
    failing = [search for search, table in zip(screens, tables) if not cell.works(search.judge(table))]
    found = cell.search_all(runner, failing)
    worse = [(key, value) for key, value in found.items() if value > chosen[key[:2]] + 1e-12]
    print(f"{name} at {corner_name}: {len(pairs)} classes beyond the first {RANKED} of each rail and kind, "
          f"{runner.count} runs, {len(worse)} worse than the chosen vector")
    for key, value in worse:
        print(f"  {key[1]} of {key[0]}: {cell.vector_text(target, key[2])} at {value * 1e3:.1f} ps "
              f"against {chosen[key[:2]] * 1e3:.1f} ps")


if __name__ == "__main__":
    main_probe(*sys.argv[1:3])
