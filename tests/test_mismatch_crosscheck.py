import re

import pytest

from ubdiff.sim import dualrail, ngspice, schematic, study

ALL_PROPAGATE = (1, 1, 1, 1, 0, 0, 0, 0)


def pg8(tmp_path):
    cell, circuit = study.load_cell("ubdiff_pg8_1")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.subckt(circuit))
    return dualrail.target(cell, circuit.ports), netlist


def judged(target, netlist, folder, ratio, heavy_true):
    """One run at a four times finer time step than the benches take."""
    corner = ngspice.SLOW
    case = dualrail.Case(ALL_PROPAGATE, tuple(sorted(dualrail.loads(target, ratio, heavy_true).items())),
                         dualrail.ratio_label(ratio, heavy_true))
    deck = dualrail.deck(target, case, dualrail.BENCH_BIAS, ngspice.header(corner), netlist)
    fine = dualrail.MAX_STEP / 4
    deck, count = re.subn(r"^\.tran .*$", f".tran 0.1p {dualrail.STOP:g}n 0 {fine:g}", deck, flags=re.MULTILINE)
    assert count == 1
    table = ngspice.Run(folder, deck, dualrail.columns(target)).execute()
    return dualrail.judge(target, case, table, corner.vdd)


# The mismatch search puts the carry gate's limit at ss between 5.05:1 and 5.23:1,
# where PP_N, falling under the heavy load with every bit propagating, is not low by
# the sample. A second simulation at a finer step must agree a fifth either side,
# and must find the other order still correct.
def test_carry_gate_mismatch_limit_at_a_finer_step(tmp_path, pdk_root):
    target, netlist = pg8(tmp_path)
    assert judged(target, netlist, tmp_path / "below", 5.05 / 1.2, False).correct
    above = judged(target, netlist, tmp_path / "above", 5.23 * 1.2, False)
    assert above.wrong == ["PP_N does not fall"]
    assert judged(target, netlist, tmp_path / "other", 5.23 * 1.2, True).correct
