"""Sizing study of the output stage on schematic netlists of the dual-rail cells."""

import argparse
import csv
import itertools
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from .. import logic, spec
from ..templates import lvdcsl
from . import cellbench, dualrail, measure, ngspice, schematic, vmin

ROOT = Path(__file__).resolve().parents[2]
CELLS = ["ubdiff_xor2_1", "ubdiff_and2_1", "ubdiff_pg8_1"]


@dataclass(frozen=True)
class Sizing:
    sizes: tuple              # (device, width) pairs, lvdcsl.SIZE_KEYS order
    bias: dualrail.Bias
    bare_series: bool = True  # series nodes of two tree devices drawn without a contact

    @classmethod
    def make(cls, base, bias, bare_series=True, **widths):
        sizes = dict(base)
        for key, value in widths.items():
            for device in key.split("_"):
                sizes[device] = value
        return cls(tuple((key, sizes[key]) for key in lvdcsl.SIZE_KEYS), bias, bare_series)

    def label(self):
        sizes = dict(self.sizes)
        return (f"T1/T2 {sizes['T1']:g} T7/T8 {sizes['T7']:g} P3/P4 {sizes['P3']:g} H3/H4 {sizes['H3']:g} "
                f"T3/T4 {sizes['T3']:g} tree {sizes['tree']:g}, {self.bias.text()}"
                + ("" if self.bare_series else ", series nodes contacted"))


def load_cell(name, sizing=None):
    cell = spec.load(ROOT / "cells" / f"{name}.yaml")
    if sizing is not None:
        cell = replace(cell, sizes=dict(sizing.sizes))
    circuit = lvdcsl.circuit(cell)
    return cell, circuit


def open_side_nodes(circuit, target, bits):
    """Tree nodes joined to the top of a non-conducting side at this vector."""
    values = logic.rail_values(target.inputs, bits)
    tree = [device for device in circuit.devices if device.role == "tree"]
    find = logic.connected(tree, values)
    nets = {net for device in tree for net in (device.drain, device.source)} - {"VSS"}
    tops = {net for net in nets if net.endswith(("xt", "xf"))}
    open_tops = {find(top) for top in tops if find(top) != find("VSS")}
    return sum(1 for net in nets if find(net) in open_tops)


def hard_vectors(circuit, target, count):
    """Vectors whose open side reaches the most floating tree nodes, for a quick first pass."""
    ranked = sorted(dualrail.vectors(target), key=lambda bits: (-open_side_nodes(circuit, target, bits), bits))
    return ranked[:count]


def evaluate(sizing, corner, folder, cells=CELLS, ratios=dualrail.SPIKE_RATIOS, quick=0, bias=None):
    """Outcomes of every case of every cell at one sizing and corner; no sizing keeps each cell's own."""
    bias = bias or sizing.bias
    runs, jobs = [], []
    for name in cells:
        cell, circuit = load_cell(name, sizing)
        target = dualrail.target(cell, circuit.ports)
        netlist = Path(folder) / f"{name}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(schematic.subckt(circuit, sizing.bare_series if sizing else True))
        vectors = hard_vectors(circuit, target, quick) if quick else dualrail.vectors(target)
        for index, case in enumerate(cellbench.load_cases(target, ratios, vectors)):
            runs.append(dualrail.run(target, case, bias, ngspice.header(corner), netlist,
                                     Path(folder) / name / f"run{index}"))
            jobs.append((name, target, case))
    tables = ngspice.run_all(runs)
    results = {}
    for (name, target, case), table in zip(jobs, tables):
        results.setdefault(name, []).append(dualrail.judge(target, case, table, corner.vdd))
    return results


def summary(name, outcomes, inputs):
    worst = dualrail.worst_spike(outcomes)
    wrong = [outcome for outcome in outcomes if not outcome.correct]
    return {
        "cell": name,
        "runs": len(outcomes),
        "wrong": len(wrong),
        "spike": round(worst.high_min, 3),
        "spike_at": f"{logic.vector_text(inputs, worst.case.bits)} {worst.case.label}",
        "delay_ps": round(max(outcome.delay for outcome in outcomes) * 1e12, 1),
        "crowbar_fc": round(max(outcome.crowbar for outcome in outcomes) * 1e15, 2),
        "held_ua": round(max(outcome.held for outcome in outcomes) * 1e6, 2),
        "first_wrong": (f"{logic.vector_text(inputs, wrong[0].case.bits)} {wrong[0].case.label}: "
                        f"{', '.join(wrong[0].wrong)}") if wrong else "",
    }


BASE = dict(P1=0.5, P2=0.5, H3=1.0, H4=1.0, P3=0.7, P4=0.7, T3=0.8, T4=0.8, T1=1.0, T2=1.0, T7=1.0, T8=1.0,
            T5=0.3, T6=0.3, tree=0.8)


def coarse():
    for t12, t78, p34, tree, bias in itertools.product((0.3, 0.4, 0.5, 0.7), (0.6, 1.0), (0.7, 1.0),
                                                       (0.5, 0.8), (0.2, 0.3, 0.4)):
        yield Sizing.make(BASE, dualrail.Bias(voltage=bias), T1_T2=t12, T7_T8=t78, P3_P4=p34, tree=tree)


def fine():
    for t12, t78, t34, tree, bias in itertools.product((0.2, 0.3), (0.8, 1.0), (0.5, 0.8), (0.4, 0.5, 0.6),
                                                       (0.1, 0.2, 0.25)):
        yield Sizing.make(BASE, dualrail.Bias(voltage=bias), T1_T2=t12, T7_T8=t78, T3_T4=t34, P3_P4=1.0,
                          tree=tree)


def candidates():
    for t12, bias in ((0.3, 0.1), (0.2, 0.1), (0.3, 0.0)):
        yield Sizing.make(BASE, dualrail.Bias(voltage=bias), T1_T2=t12, T7_T8=0.8, T3_T4=0.5, P3_P4=1.0,
                          tree=0.4)


CHOSEN = dict(BASE, T1=0.3, T2=0.3, T7=0.8, T8=0.8, T3=0.5, T4=0.5, P3=1.0, P4=1.0, tree=0.4)


def levers():
    """The chosen sizing, then each lever moved alone."""
    yield Sizing.make(CHOSEN, dualrail.BENCH_BIAS)
    moves = [("T1_T2", 0.2), ("T1_T2", 0.4), ("T7_T8", 0.6), ("T7_T8", 1.0), ("T3_T4", 0.8), ("P3_P4", 0.7),
             ("H3_H4", 0.7), ("tree", 0.5), ("tree", 0.8)]
    for key, value in moves:
        yield Sizing.make(CHOSEN, dualrail.BENCH_BIAS, **{key: value})
    for voltage in (0.0, 0.2, 0.3):
        yield Sizing.make(CHOSEN, dualrail.Bias(voltage=voltage))
    yield Sizing.make(BASE, dualrail.BENCH_BIAS)
    yield Sizing.make(BASE, dualrail.Bias(voltage=0.45))


def contacted():
    yield Sizing.make(CHOSEN, dualrail.BENCH_BIAS, bare_series=False)


GRIDS = {"coarse": coarse, "fine": fine, "candidates": candidates, "levers": levers, "contacted": contacted}


def bias_points(folder, resistors=(1.0e3, 1.2e3, 1.5e3, 2.0e3, 4.0e3, 7.5e3)):
    """BIAS and the reference current of the bench fixture at each corner, from operating points."""
    lines = []
    for corner in ngspice.CORNERS.values():
        for resistor in resistors:
            bias = dualrail.Bias(resistor=resistor)
            deck = "\n".join([f"* ubdiff bias fixture {bias.text()}", ngspice.header(corner).rstrip(),
                              *bias.lines(),
                              *ngspice.control(["v(BIAS)"],
                                               [f"dc vvdd_bias {corner.vdd - 0.001:g} {corner.vdd:g} 0.001"])]) + "\n"
            # a two-point sweep that ends at the corner's supply, because an operating point writes one row
            table = ngspice.Run(Path(folder) / f"{corner.name}_{resistor:g}", deck, ["v(BIAS)"]).execute()
            voltage = table["v(BIAS)"][-1]
            lines.append(f"{corner.name}: {resistor / 1e3:g} kohm, BIAS {voltage:.3f} V, "
                         f"{voltage / resistor * 1e6:.1f} uA")
    return lines


def report(corner, cells, folder):
    """The spike, mismatch and lowest-supply benches on the schematic netlists at each cell's own sizes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text("".join(schematic.subckt(load_cell(name)[1]) for name in cells))
    where = cellbench.Context(corner, ngspice.header(corner), netlist.resolve(), folder)
    targets = cellbench.dual_rail_targets(netlist)
    lines = [f"schematic netlists at {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), "
             f"bias {dualrail.BENCH_BIAS.text()}"]
    spike, details = cellbench.spike(where, targets)
    lines += [f"spike: {spike:.4f} VDD"] + details
    ratio, details = cellbench.mismatch(where, targets)
    lines += [f"mismatch: {ratio:.4f}"] + details
    for target in targets:
        supply, details = vmin.bench(where, [target])
        lines += [f"vmin {target.cell}: {supply:.4f}"] + ["  " + line for line in details]
    return lines


def coupling(corner, folder):
    """Top of the carry gate's open true side just before CLK rises, kill-then-generates vector."""
    lines = []
    for label, sizing in (("starting sizes", Sizing.make(BASE, dualrail.BENCH_BIAS)),
                          ("chosen sizes", Sizing.make(CHOSEN, dualrail.BENCH_BIAS))):
        cell, circuit = load_cell("ubdiff_pg8_1", sizing)
        target = dualrail.target(cell, circuit.ports)
        netlist = Path(folder) / f"{label.split()[0]}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(schematic.subckt(circuit))
        bits = (0, 0, 0, 0, 1, 1, 1, 0)
        case = dualrail.Case(bits, tuple(sorted(dualrail.loads(target, 1, True).items())), "1:1")
        run = dualrail.run(target, case, sizing.bias, ngspice.header(corner), netlist.resolve(),
                           Path(folder) / label.split()[0])
        run.deck = run.deck.replace("wrdata data.txt ", "wrdata data.txt v(xdut.gg_xt) ")
        run.columns = ["v(xdut.gg_xt)"] + run.columns
        table = run.execute()
        before = dualrail.CLK_RISE * dualrail.NS - 10e-12
        lines.append(f"{corner.name}, {label}: XT of GG at {measure.value_at(table['time'], table['v(xdut.gg_xt)'], before):.3f} V "
                     f"10 ps before CLK rises, {logic.vector_text(target.inputs, bits)}")
    return lines


def case_rows(name, outcomes, inputs):
    return [{"cell": name, "vector": logic.vector_text(inputs, outcome.case.bits), "loads": outcome.case.label,
             "correct": int(outcome.correct), "high_min": round(outcome.high_min, 4),
             "delay_ps": round(outcome.delay * 1e12, 1), "crowbar_fc": round(outcome.crowbar * 1e15, 3),
             "held_ua": round(outcome.held * 1e6, 3),
             "wrong": "; ".join(outcome.wrong)} for outcome in outcomes]


CARRY_LETTERS = {("0", "0"): "k", ("1", "0"): "p", ("0", "1"): "g"}


def carry_letters(vector):
    """A carry gate vector 'P0=0 ... G3=1' as a letter a bit from bit 3 down: kill, propagate, generate."""
    values = dict(item.split("=") for item in vector.split())
    letters = []
    for bit in (3, 2, 1, 0):
        pair = (values[f"P{bit}"], values[f"G{bit}"])
        if pair not in CARRY_LETTERS:
            raise ValueError(f"{vector}: bit {bit} is neither kill, propagate nor generate")
        letters.append(CARRY_LETTERS[pair])
    return "".join(letters)


def vector_rows(path):
    """Per vector of a cases file: the cases, how many are wrong, the lowest high rail and the slowest output."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path}: no cases")
    groups = {}
    for row in rows:
        groups.setdefault(row["vector"], []).append(row)
    result = {}
    for vector, group in groups.items():
        low = min(group, key=lambda row: float(row["high_min"]))
        result[vector] = {"cases": len(group),
                          "wrong": sum(1 for row in group if int(row["correct"]) == 0),
                          "high_min": float(low["high_min"]), "at": low["loads"],
                          "delay_ps": max(float(row["delay_ps"]) for row in group)}
    return result


def vector_table(slow_path, typ_path, command):
    """The carry gate's result for each vector at ss and tt, as a reStructuredText list table."""
    slow, typ = vector_rows(slow_path), vector_rows(typ_path)
    if set(slow) != set(typ):
        raise ValueError(f"{slow_path} and {typ_path} hold different vectors")
    lines = [f".. generated by {command}; do not edit", "",
             "Carry gate vectors", "==================", "",
             "Each legal vector of ``ubdiff_pg8_1`` on its schematic netlist at the chosen sizes, over the seven "
             "load cases from 1:5 to 5:1. A bit is written k (kill, P and G low), p (propagate) or g (generate), "
             "bit 3 first. The lowest high rail is the lowest over both outputs and every case, and the slowest "
             "output is the slowest falling rail from ``CLK`` rising.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Bits 3 to 0"]
    for corner in ("ss", "tt"):
        lines += [f"     - {corner} wrong", f"     - {corner} lowest high rail (VDD)", f"     - {corner} at",
                  f"     - {corner} slowest output (ps)"]
    for letters, vector in sorted((carry_letters(vector), vector) for vector in slow):
        lines.append(f"   * - ``{letters}``")
        for table in (slow, typ):
            row = table[vector]
            lines += [f"     - {row['wrong']} of {row['cases']}", f"     - {row['high_min']:.3f}",
                      f"     - {row['at']}", f"     - {row['delay_ps']:.0f}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ubdiff.sim.study")
    parser.add_argument("--corner", default="slow", choices=sorted(ngspice.CORNERS))
    parser.add_argument("--grid", default="coarse", choices=sorted(GRIDS) + ["cells"],
                        help="'cells' runs each cell at the sizes of its description with the bench bias")
    parser.add_argument("--quick", type=int, default=0, help="only this many hard vectors a cell")
    parser.add_argument("--cells", nargs="*", default=CELLS)
    parser.add_argument("--ratios", nargs="*", type=float, default=list(dualrail.SPIKE_RATIOS))
    parser.add_argument("--out", default="build/study/sweep.csv")
    parser.add_argument("--bias", action="store_true", help="only the operating points of the bias fixture")
    parser.add_argument("--coupling", action="store_true", help="only the coupling of the inputs into the open tree")
    parser.add_argument("--vectors", nargs=2, metavar=("SLOW_CASES", "TYP_CASES"),
                        help="write the carry gate's table for each vector from two cases files of --grid cells")
    parser.add_argument("--report", action="store_true",
                        help="run the spike, mismatch and vmin benches on the schematic netlists instead")
    args = parser.parse_args(argv)
    corner = ngspice.CORNERS[args.corner]
    out = ROOT / args.out
    out.parent.mkdir(parents=True, exist_ok=True)
    if args.vectors:
        command = "python -m ubdiff.sim.study --vectors " + " ".join(args.vectors)
        lines = vector_table(ROOT / args.vectors[0], ROOT / args.vectors[1], command)
        out.write_text("\n".join(lines) + "\n")
        return 0
    if args.bias:
        lines = bias_points(ROOT / "build" / "study" / "bias")
        out.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    if args.coupling:
        lines = coupling(corner, ROOT / "build" / "study" / "coupling")
        out.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    if args.report:
        lines = report(corner, args.cells, ROOT / "build" / "study" / f"report_{corner.name}")
        out.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 0
    fields = ["sizing", "cell", "runs", "wrong", "spike", "spike_at", "delay_ps", "crowbar_fc", "held_ua",
              "first_wrong"]
    with out.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fields)
        writer.writeheader()
        sizings = [None] if args.grid == "cells" else GRIDS[args.grid]()
        for index, sizing in enumerate(sizings):
            results = evaluate(sizing, corner, ROOT / "build" / "study" / "runs", args.cells,
                               ratios=args.ratios, quick=args.quick, bias=dualrail.BENCH_BIAS if sizing is None else None)
            for name, outcomes in results.items():
                cell = spec.load(ROOT / "cells" / f"{name}.yaml")
                label = sizing.label() if sizing else f"{name} sizes, {dualrail.BENCH_BIAS.text()}"
                row = {"sizing": label, **summary(name, outcomes, cell.inputs)}
                writer.writerow(row)
                print(index, row, flush=True)
                if sizing is None:
                    rows = case_rows(name, outcomes, cell.inputs)
                    with out.with_name(f"{out.stem}_{name}_cases.csv").open("w", newline="") as cases_file:
                        case_writer = csv.DictWriter(cases_file, list(rows[0]))
                        case_writer.writeheader()
                        case_writer.writerows(rows)
            handle.flush()
    return 0


if __name__ == "__main__":
    sys.exit(main())
