import re

import pytest

from ubdiff import block, cli, frame

VIEWS = cli.ROOT / "views"
ROW_CELLS = ["ubdiff_tap_1", "ubdiff_fill_1", "ubdiff_xor2_1", "ubdiff_pg8_1", "ubdiff_phase_1", "ubdiff_inv_1",
             "ubdiff_buf_1"]


def makefile_cells():
    text = (cli.ROOT / "Makefile").read_text()
    return re.search(r"^LAYOUT_CELLS := (.*)$", text, flags=re.MULTILINE).group(1).split()


def test_row_cells_are_the_drawn_ones():
    assert sorted(makefile_cells()) == sorted(ROW_CELLS)


@pytest.fixture(scope="module")
def coverage():
    return block.coverage_files(VIEWS, block.logic_cells(makefile_cells()))


def test_committed_coverage_is_the_generated_one(coverage):
    for name, text in coverage.items():
        assert (cli.ROOT / "block" / "coverage" / name).read_text() == text, name


def test_every_logic_cell_in_an_r0_and_an_mx_row(coverage):
    rows = dict((name, int(row)) for name, row, _ in
                re.findall(r"^  (u_\w+) (\d+) (\d+)$", coverage["placement.tcl"], flags=re.MULTILINE))
    instances = {}
    for cell, name in re.findall(r"^  (ubdiff_\w+) (u_\w+) \(", coverage["ubdiff_coverage.v"], flags=re.MULTILINE):
        instances.setdefault(cell, []).append(name)
    assert sorted(instances) == sorted(block.logic_cells(ROW_CELLS))
    for cell, names in instances.items():
        # rows alternate R0 (even) and MX (odd) from the bottom
        assert sorted(rows[name] % 2 for name in names) == [0, 1], cell


def test_shared_nets_reach_every_dual_rail_gate(coverage):
    loads = block.netlist_loads(coverage["ubdiff_coverage.v"], block.SHARED)
    for net in block.SHARED:
        assert sorted(instance for instance, _ in loads[net]) == ["u_pg8_0", "u_pg8_1", "u_xor2_0", "u_xor2_1"]


def test_instances_fit_between_the_taps(coverage):
    taken = {}
    for name, row, column in re.findall(r"^  (u_\w+) (\d+) (\d+)$", coverage["placement.tcl"], flags=re.MULTILINE):
        cell = re.search(rf"^  (ubdiff_\w+) {name} \(", coverage["ubdiff_coverage.v"], flags=re.MULTILINE).group(1)
        width = block.lef_width(VIEWS, cell)
        taken.setdefault(int(row), []).append((int(column), int(column) + width))
    tap = block.tap_width()
    taps = [(tap * index + block.SEGMENT * index, tap * (index + 1) + block.SEGMENT * index)
            for index in range(block.SEGMENTS + 1)]
    for spans in taken.values():
        spans = sorted(spans + taps)
        assert all(first[1] <= second[0] for first, second in zip(spans, spans[1:]))
        assert spans[-1][1] == taps[-1][1]


def test_too_wide_an_instance_is_refused():
    with pytest.raises(block.BlockError, match="u_wide_0 .57 sites. fits in no segment"):
        block.place_instances([block.Instance("u_wide_0", "wide", block.SEGMENT + 1)])


def test_straps_sit_over_the_taps():
    pitch, vdd, vss = block.straps()
    tap = block.tap_width() * frame.SITE_WIDTH
    assert vdd == pytest.approx(tap / 2)
    assert vss - vdd == pytest.approx(pitch / 2)
    assert (vss - tap / 2) / frame.SITE_WIDTH == pytest.approx(block.tap_width() + block.SEGMENT)


def test_platform_lef_holds_the_site_and_every_cell():
    text = block.merged_lef(VIEWS, ROW_CELLS)
    assert len(re.findall(r"^SITE ubdiff_site$", text, flags=re.MULTILINE)) == 1
    assert sorted(re.findall(r"^MACRO (\S+)", text, flags=re.MULTILINE)) == sorted(ROW_CELLS)
    assert text.rstrip().endswith("END LIBRARY") and text.count("END LIBRARY") == 1


def test_a_lef_without_a_macro_is_refused():
    with pytest.raises(block.BlockError, match="without a MACRO"):
        block.lef_macros("VERSION 5.8 ;\nEND LIBRARY\n")


# nets of the routed block

NETLIST = """module top (CLK, a, y);
  ubdiff_xor2_1 u_one (.A(a), .CLK(CLK), .Y(y));
  ubdiff_xor2_1 u_two (.A(a), .CLK(CLK), .Y(z));
endmodule
"""


def report(*pins):
    return [f"net CLK {instance} {pin}" for instance, pin in pins]


def test_same_pins_pass():
    assert block.check_nets(NETLIST, report(("u_two", "CLK"), ("u_one", "CLK")), ["CLK"]) == []


def test_a_buffer_on_a_shared_net_is_found():
    problems = block.check_nets(NETLIST, report(("u_one", "CLK"), ("buffer7", "A")), ["CLK"])
    assert problems == ["CLK gained buffer7/A in place and route", "CLK lost u_two/CLK in place and route"]


def test_a_net_missing_from_the_database_fails():
    with pytest.raises(block.BlockError, match="net CLK is not in the final database"):
        block.check_nets(NETLIST, ["net CLK missing"], ["CLK"])


def test_a_net_with_no_pins_in_the_netlist_fails():
    assert block.check_nets(NETLIST, [], ["BIAS"]) == ["BIAS has no pins in the netlist"]


class Kit:
    def __init__(self, limit):
        self.limit = limit

    def rule(self, key):
        assert key == "LU_a"
        return self.limit


def test_taps_within_the_latch_up_distance(monkeypatch):
    reach = block.SEGMENT * frame.SITE_WIDTH / 2
    assert block.latch_up_reach(Kit(reach + 0.01)) == pytest.approx(reach)
    with pytest.raises(block.BlockError, match="over the kit's LU.a"):
        block.latch_up_reach(Kit(reach - 0.01))


def test_the_kits_latch_up_distance(pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    from ubdiff import kit
    assert block.latch_up_reach(kit.load()) < kit.load().rule("LU_a")


def test_dual_rail_outputs_are_left_alone(coverage):
    # the resizer keeps off the dual-rail rails, while the static outputs stay open to it
    kept = [line for line in coverage["ubdiff_coverage.sdc"].splitlines() if line.startswith("set_dont_touch")]
    rails = kept[1].split("{")[1].rstrip("}]").split()
    assert {"xor20_y", "xor21_y_n", "pg80_gg_n", "pg81_pp"} <= set(rails)
    assert not any(net.startswith(("inv", "buf", "phase")) for net in rails)
