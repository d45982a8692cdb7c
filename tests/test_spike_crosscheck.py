import re
import subprocess

import pytest

from ubdiff import cli, spec
from ubdiff.sim import dualrail, ngspice, schematic
from ubdiff.templates import lvdcsl


def xor2(tmp_path):
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    circuit = lvdcsl.circuit(cell, cli.check(cell))
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.subckt(circuit))
    return dualrail.target(cell, circuit.ports), netlist


# The spike figure from our sampled waveform against ngspice's own minimum of the
# same rail in a second run with an eight times finer step.
def test_spike_against_ngspice_minimum(tmp_path, pdk_root):
    target, netlist = xor2(tmp_path)
    corner = ngspice.SLOW
    case = dualrail.Case((0, 0), tuple(sorted(dualrail.loads(target, 5, True).items())), "5:1")
    header = ngspice.header(corner)

    table = dualrail.run(target, case, dualrail.BENCH_BIAS, header, netlist, tmp_path / "first").execute()
    ours = dualrail.judge(target, case, table, corner.vdd).high_min

    deck = dualrail.deck(target, case, dualrail.BENCH_BIAS, header, netlist)
    fine = dualrail.MAX_STEP / 8
    deck = re.sub(r"^\.tran .*$", f".tran 0.1p {dualrail.STOP:g}n 0 {fine:g}", deck, flags=re.MULTILINE)
    deck = re.sub(r"^wrdata .*$", f"meas tran lowest min v(Y_N) from={dualrail.CLK_RISE:g}n "
                                  f"to={dualrail.SAMPLE:g}n\nprint lowest", deck, flags=re.MULTILINE)
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"^lowest\s*=\s*(\S+)", result.stdout, flags=re.MULTILINE)
    assert found, result.stdout[-2000:]
    theirs = float(found.group(1)) / corner.vdd

    assert ours == pytest.approx(theirs, abs=0.01)
