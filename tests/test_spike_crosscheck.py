import re
import subprocess

import pytest

from ubdiff import cli, spec
from ubdiff.sim import dualrail, ngspice, schematic
from ubdiff.templates import lvdcsl


def xor2(tmp_path):
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")
    circuit = lvdcsl.circuit(cell)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.subckt(circuit))
    return dualrail.target(cell, circuit.ports), netlist


def ngspice_measures(deck, folder, lines):
    """Runs the deck with its data output replaced by ngspice's own measurements."""
    fine = dualrail.MAX_STEP / 8
    deck = re.sub(r"^\.tran .*$", f".tran 0.1p {dualrail.STOP:g}n 0 {fine:g}", deck, flags=re.MULTILINE)
    deck = re.sub(r"^wrdata .*$", "\n".join(lines), deck, flags=re.MULTILINE)
    folder.mkdir()
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    values = {}
    for name in ("lowest", "delay", "charge", "held"):
        found = re.search(rf"^{name}\s*=\s*(\S+)", result.stdout, flags=re.MULTILINE)
        assert found, f"{name} missing:\n{result.stdout[-2000:]}"
        values[name] = float(found.group(1))
    return values


def both_ways(target, case, corner, netlist, tmp_path, high, low):
    """The bench's outcome of one case, and ngspice's own measurements of the same deck."""
    header = ngspice.header(corner)
    table = dualrail.run(target, case, dualrail.BENCH_BIAS, header, netlist, tmp_path / "first").execute()
    ours = dualrail.judge(target, case, table, corner.vdd)
    half = corner.vdd / 2
    theirs = ngspice_measures(dualrail.deck(target, case, dualrail.BENCH_BIAS, header, netlist), tmp_path / "second", [
        f"meas tran lowest min v({high}) from={dualrail.CLK_RISE:g}n to={dualrail.SAMPLE:g}n",
        f"meas tran delay trig v(CLK) val={half:g} rise=1 targ v({low}) val={half:g} fall=1",
        f"meas tran charge integ i(vvss) from={dualrail.CLK_FALL:g}n to={dualrail.STOP:g}n",
        f"meas tran held avg i(vvdd) from={dualrail.HELD_FROM:g}n to={dualrail.SAMPLE:g}n",
        "print lowest delay charge held"])
    return ours, theirs


# Our figures from the sampled waveform against ngspice's own measurements of the
# same run at an eight times finer step: the high rail's lowest point, CLK to the
# falling rail, the charge into VSS at precharge entry and the mean supply current
# in the stable state.
def test_figures_against_ngspice_measurements(tmp_path, pdk_root):
    target, netlist = xor2(tmp_path)
    corner = ngspice.SLOW
    case = dualrail.Case((0, 0), tuple(sorted(dualrail.loads(target, 5, True).items())), "5:1")
    ours, theirs = both_ways(target, case, corner, netlist, tmp_path, "Y_N", "Y")

    assert ours.correct
    assert ours.high_min == pytest.approx(theirs["lowest"] / corner.vdd, abs=0.01)
    assert ours.delay == pytest.approx(theirs["delay"], abs=2e-12)
    assert ours.crowbar == pytest.approx(theirs["charge"], rel=0.05)
    assert ours.crowbar > 0
    # the source's current is negative while it delivers
    assert ours.held == pytest.approx(-theirs["held"], rel=0.05)
    assert ours.held > 0


# The carry gate's kill-then-generates vector, CLK to the falling GG, from the bench and from
# ngspice's own measurement at an eight times finer step, at tt on the schematic netlist.
def test_carry_gate_delay_against_ngspice_measurement(tmp_path, pdk_root):
    cell = spec.load(cli.ROOT / "cells" / "ubdiff_pg8_1.yaml")
    circuit = lvdcsl.circuit(cell)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic.subckt(circuit))
    target = dualrail.target(cell, circuit.ports)
    corner = ngspice.TYPICAL
    # P0..P3 = 0, G0..G2 = 1, G3 = 0: bit 3 kills, so GG falls
    bits = (0, 0, 0, 0, 1, 1, 1, 0)
    case = dualrail.Case(bits, tuple(sorted(dualrail.loads(target, 1, True).items())), "1:1")
    ours, theirs = both_ways(target, case, corner, netlist, tmp_path, "GG_N", "GG")

    assert ours.correct
    assert 100e-12 < theirs["delay"] < 1e-9
    assert ours.delay == pytest.approx(theirs["delay"], abs=2e-12)
