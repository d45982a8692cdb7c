import re
import shutil

import pytest

from ubdiff import cli, spec
from ubdiff.sim import abcap, cellbench, dualrail, ngspice

NETLIST = """* two cells
.subckt other A Y VDD VSS
M1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends
.subckt ubdiff_xor2_1 A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS
X1 VSS CLK_N sa VSS sg13_lv_nmos w=0.3u l=0.13u
X16 sb CLK_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
C1 sa VSS 1e-16
.ends
"""


def xor2():
    return spec.load(cli.ROOT / "cells" / "ubdiff_xor2_1.yaml")


# mismatch over the smaller capacitance
@pytest.mark.parametrize("first, second", [(1.0, 1.05), (1.05, 1.0)])
def test_mismatch_is_positive_in_both_orders(first, second):
    assert abcap.mismatch_pct(first, second) == pytest.approx(5.0)


@pytest.mark.parametrize("value", [0.0, -1e-15, float("nan")])
def test_capacitance_must_be_positive(value):
    with pytest.raises(abcap.CapError):
        abcap.mismatch_pct(value, 1e-15)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_worst_stage_in_any_order(order):
    rows = [("a", "Y", 1, 1, 0.5), ("b", "Y", 1, 1, 3.0), ("c", "GG", 1, 1, 1.0)]
    picked = abcap.worst([rows[index] for index in order])
    assert picked[0] == "b"
    with pytest.raises(abcap.CapError):
        abcap.worst([])


def test_node_names_of_one_and_two_stages():
    assert abcap.node_names(xor2()) == [("Y", "sa", "sb")]
    carry = spec.load(cli.ROOT / "cells" / "ubdiff_pg8_1.yaml")
    assert abcap.node_names(carry) == [("GG", "gg_sa", "gg_sb"), ("PP", "pp_sa", "pp_sb")]


def test_internal_nets_become_ports():
    text = abcap.exposed(NETLIST, "ubdiff_xor2_1", ["sa", "sb"])
    assert ".subckt ubdiff_xor2_1 A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS sa sb" in text
    assert ".subckt other A Y VDD VSS\n" in text


@pytest.mark.parametrize("text, message", [
    (NETLIST.replace(".ends\n.subckt ubdiff", ".ends\n.subckt ubdiff").rsplit(".ends", 1)[0], "no .ends"),
    (NETLIST.replace("sb", "sc"), "net sb"),
    (NETLIST.replace("ubdiff_xor2_1", "ubdiff_xor3_1"), "0 subcircuits"),
    ("", "0 subcircuits"),
])
def test_garbled_or_truncated_netlist_fails(text, message):
    with pytest.raises(abcap.CapError, match=message):
        abcap.exposed(text, "ubdiff_xor2_1", ["sa", "sb"])


def test_deck_drives_one_node_and_holds_the_other():
    cell = xor2()
    target = dualrail.target(cell, cellbench.logic_ports(cell))
    text = abcap.deck(target, "* header", "cells.spice", ("sa", "sb"), "sb")
    assert "vdrive sb 0 dc 0 ac 1" in text and "vhold0 sa 0 0" in text
    assert "VSS sa sb ubdiff_xor2_1" in text
    for rail in ("y", "y_n", "clk", "clk_n", "a", "b_n"):
        assert f"v{rail} " in text
    with pytest.raises(abcap.CapError):
        abcap.deck(target, "* header", "cells.spice", ("sa", "sb"), "hy")


def test_subcircuit_opening_with_a_capacitor():
    text = NETLIST.replace("X1 VSS CLK_N sa", "C0 sa VSS 1e-16\nX1 VSS CLK_N sa")
    exposed = abcap.exposed(text, "ubdiff_xor2_1", ["sa", "sb"])
    assert ".subckt ubdiff_xor2_1 A A_N B B_N CLK CLK_N BIAS Y Y_N VDD VSS sa sb\nC0 sa VSS 1e-16\n" in exposed


# measurement through ngspice

# hand values of tests/cases/abcap_two_cells.spice: C(A) and C(B) in fF, mismatch in percent
HAND = {("ubdiff_xor2_1", "Y"): (1.00, 1.05, 5.0), ("ubdiff_and2_1", "Y"): (1.02, 1.00, 2.0)}


@pytest.fixture
def signoff(pdk_root, tmp_path, monkeypatch):
    """The variables signoff sets for a bench, with the typical header, for a given netlist."""
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    header = tmp_path / "header.spice"
    header.write_text(ngspice.header(ngspice.TYPICAL))

    def make(netlist):
        return {"SIGNOFF_CORNER": "typ", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25",
                "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}
    return make


def simulator():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH: the A/B capacitance test cannot run without it")


def reversed_cells(cases, tmp_path):
    text = (cases / "abcap_two_cells.spice").read_text()
    cells = re.findall(r"^\.subckt .*?^\.ends \S+\n", text, flags=re.MULTILINE | re.DOTALL)
    assert len(cells) == 2
    path = tmp_path / "reversed.spice"
    path.write_text(text.split(".subckt", 1)[0] + cells[1] + cells[0])
    return path


def test_measure_hand_capacitances(cases, signoff):
    simulator()
    rows = abcap.measure(cellbench.context(signoff(cases / "abcap_two_cells.spice")))
    assert [(cell, stage) for cell, stage, *_ in rows] == list(HAND)
    for cell, stage, first, second, pct in rows:
        hand_a, hand_b, hand_pct = HAND[(cell, stage)]
        assert first == pytest.approx(hand_a * 1e-15, rel=1e-3), cell
        assert second == pytest.approx(hand_b * 1e-15, rel=1e-3), cell
        assert pct == pytest.approx(hand_pct, rel=1e-3), cell


@pytest.mark.parametrize("reverse", [False, True])
def test_main_reports_the_worst_cell(cases, tmp_path, signoff, capsys, reverse):
    simulator()
    netlist = reversed_cells(cases, tmp_path) if reverse else cases / "abcap_two_cells.spice"
    assert abcap.main(signoff(netlist)) == 0
    assert capsys.readouterr().out == "ab_cap_mismatch_pct = 5.0000\n"
    report = (tmp_path / "run" / "report.txt").read_text()
    assert "ubdiff_xor2_1 Y: A 1.000 fF, B 1.050 fF, 5.00 %\n" in report
    assert "ubdiff_and2_1 Y: A 1.020 fF, B 1.000 fF, 2.00 %\n" in report


@pytest.mark.parametrize("key, value, message", [
    ("SIGNOFF_NETLIST", "nothing.spice", "nothing.spice not found"),
    ("SIGNOFF_HEADER", "", "SIGNOFF_HEADER is not set"),
])
def test_main_without_its_inputs_fails(cases, tmp_path, signoff, capsys, key, value, message):
    environ = signoff(cases / "abcap_two_cells.spice")
    environ[key] = str(tmp_path / value) if value else value
    assert abcap.main(environ) == 1
    error = capsys.readouterr().err
    assert error.startswith("symmetry: ") and message in error


@pytest.mark.parametrize("data, message", [
    ("", "is empty"),
    ("frequency cap\n1e6 -1e-15\n", "fewer than two"),
    ("frequency cap\n1e6 -1e-15\n2e6 nan\n", "not a finite number"),
    ("frequency cap\n1e6 -1e-15 0\n2e6 -1e-15 0\n", "fields"),
    ("frequency vdrive\n1e6 -1e-15\n2e6 -1e-15\n", "column vdrive"),
    # a charge of the wrong sign is not a capacitance
    ("frequency cap\n1e6 1e-15\n2e6 1e-15\n", "not a positive number"),
])
def test_main_with_garbled_simulator_output_fails(cases, signoff, capsys, monkeypatch, data, message):
    def execute(run):
        run.folder.mkdir(parents=True, exist_ok=True)
        (run.folder / ngspice.DATA).write_text(data)
        return ngspice.read_data(run.folder / ngspice.DATA, run.columns)

    monkeypatch.setattr(ngspice.Run, "execute", execute)
    assert abcap.main(signoff(cases / "abcap_two_cells.spice")) == 1
    error = capsys.readouterr().err
    assert error.startswith("symmetry: ") and message in error
