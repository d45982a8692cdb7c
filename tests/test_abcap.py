import pytest

from ubdiff import cli, spec
from ubdiff.sim import abcap, cellbench, dualrail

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
@pytest.mark.parametrize("first, second", [(1.0, 1.0201), (1.0201, 1.0)])
def test_just_past_the_bound(first, second):
    assert abcap.mismatch_pct(first, second) == pytest.approx(2.01)
    assert abcap.mismatch_pct(first, second) > 2.0


@pytest.mark.parametrize("first, second", [(1.0, 1.0199), (1.0199, 1.0)])
def test_just_inside_the_bound(first, second):
    assert abcap.mismatch_pct(first, second) == pytest.approx(1.99)
    assert abcap.mismatch_pct(first, second) < 2.0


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
