import copy
import re
import shutil
import subprocess

import pytest
import yaml

from ubdiff import liberty, verilog, versions

# PRE asserted, released while CK is high, then one CK cycle and PRE asserted again while CK is high
BENCH = """`timescale 1ns/1ps
module bench;
  reg CK = 1, PRE = {initial};
  wire CLK, CLK_N;
  ubdiff_phase_1 generator (CK, PRE, CLK, CLK_N);
  initial begin
    #1 PRE = 1;
    #1 $display("preset %b%b", CLK, CLK_N);
    PRE = 0;
    #2 $display("released %b%b", CLK, CLK_N);
    CK = 0;
    #2 $display("low %b%b", CLK, CLK_N);
    CK = 1;
    #0.3 $display("gap %b%b", CLK, CLK_N);
    #1.7 $display("high %b%b", CLK, CLK_N);
    PRE = 1;
    #2 $display("asserted %b%b", CLK, CLK_N);
  end
endmodule
"""


@pytest.fixture
def record(cases):
    return yaml.safe_load((cases / "record_phase_typ.yaml").read_text())


@pytest.fixture
def xor2(cases):
    return yaml.safe_load((cases / "record_xor2_typ.yaml").read_text())


def groups(text, opening):
    """Every braced group that starts with the given line, in order."""
    found = []
    start = text.find(opening + "\n")
    while start >= 0:
        depth = 0
        for position in range(start, len(text)):
            depth += {"{": 1, "}": -1}.get(text[position], 0)
            if depth == 0 and text[position] == "}":
                found.append(text[start:position + 1])
                break
        else:
            raise AssertionError(f"{opening!r} is not closed")
        start = text.find(opening + "\n", start + 1)
    return found


def group(text, opening):
    found = groups(text, opening)
    assert len(found) == 1, f"{len(found)} groups {opening!r}"
    return found[0]


def timings(pin_text):
    return groups(pin_text, "      timing () {")


# Liberty

def test_cell_group(record):
    text = liberty.library([record], "typ")
    assert text == liberty.library([copy.deepcopy(record)], "typ")
    cell = group(text, "  cell (ubdiff_phase_1) {")
    assert group(cell, "    latch (IQ, IQN) {").splitlines()[1:4] == [
        '      enable : "!CK";', '      data_in : "0";', '      preset : "PRE";']
    assert "clock : true;" in group(cell, "    pin (CK) {")
    assert "clock : true;" not in group(cell, "    pin (PRE) {")
    assert cell.count("leakage_power () {") == 3

    # recovery and removal of PRE's release
    recovery, removal = timings(group(cell, "    pin (PRE) {"))
    assert "timing_type : recovery_rising;" in recovery and "timing_type : removal_rising;" in removal
    for item, first in ((recovery, "0.157, 0.2027"), (removal, "-0.1309, -0.1777")):
        assert '        related_pin : "CK";' in item
        assert f'          values ("{first}", \\' in item
        assert "fall_constraint (constraint_2x2)" in item and "rise_constraint" not in item


def test_output_timing(record):
    cell = group(liberty.library([record], "typ"), "  cell (ubdiff_phase_1) {")
    clk, clk_n = group(cell, "    pin (CLK) {"), group(cell, "    pin (CLK_N) {")
    assert '      function : "CK & !IQ";' in clk
    assert '      function : "!CK | IQ";' in clk_n

    # CK is combinational, PRE a clear of CLK and a preset of CLK_N
    from_clock, from_preset = timings(clk)
    assert '"CK"' in from_clock and "timing_type" not in from_clock
    assert "timing_sense : positive_unate;" in from_clock
    assert "cell_rise (drive_4x4)" in from_clock and "cell_fall (drive_4x4)" in from_clock
    assert '"PRE"' in from_preset and "timing_type : clear;" in from_preset
    assert "timing_sense : negative_unate;" in from_preset
    assert "cell_fall (drive_4x4)" in from_preset and "cell_rise" not in from_preset

    from_clock, from_preset = timings(clk_n)
    assert '"CK"' in from_clock and "timing_sense : negative_unate;" in from_clock
    assert "cell_rise (drive_4x4)" in from_clock and "cell_fall (drive_4x4)" in from_clock
    assert "timing_type : preset;" in from_preset and "timing_sense : positive_unate;" in from_preset
    assert "cell_rise (drive_4x4)" in from_preset and "cell_fall" not in from_preset


def test_internal_power_follows_rising_arcs(record):
    cell = group(liberty.library([record], "typ"), "  cell (ubdiff_phase_1) {")

    # CLK rises only from CK, CLK_N from CK and from PRE
    (from_clock,) = groups(group(cell, "    pin (CLK) {"), "      internal_power () {")
    assert '        related_pin : "CK";' in from_clock
    assert "rise_power (drive_power_4x4)" in from_clock and "fall_power (drive_power_4x4)" in from_clock
    from_clock, from_preset = groups(group(cell, "    pin (CLK_N) {"), "      internal_power () {")
    assert '        related_pin : "CK";' in from_clock
    assert '        related_pin : "PRE";' in from_preset
    assert '          values ("0.1031, 0.1041, 0.1055, 0.1067", \\' in from_preset
    assert "fall_power" not in from_preset


def test_templates(record):
    text = liberty.library([record], "typ")
    for name in ("drive_4x4", "drive_power_4x4", "constraint_2x2"):
        assert text.count(f"_template ({name}) {{") == 1, name
    assert "  power_lut_template (drive_power_4x4) {" in text
    assert "  default_max_transition : 0.4;" in text


def test_with_the_xor2(record, xor2):
    text = liberty.library([xor2, record], "typ")
    assert text == liberty.library([record, xor2], "typ")
    assert text.count("library (") == 1
    assert text.index("  cell (ubdiff_phase_1) {") < text.index("  cell (ubdiff_xor2_1) {")
    assert text.count("    latch (IQ, IQN) {") == text.count("    ff (IQ, IQN) {") == 1
    for name in ("drive_4x4", "drive_power_4x4", "delay_4x4", "power_4x4", "constraint_2x2"):
        assert text.count(f"_template ({name}) {{") == 1, name


# record checks

def missing_latch(record):
    del record["latch"]


def unknown_pin(record):
    record["functions"]["CLK"] = "CK & !IQ & EN"


def clear_positive(record):
    record["arcs"][4]["sense"] = "positive_unate"


def arc_twice(record):
    record["arcs"].append(copy.deepcopy(record["arcs"][0]))


def short_table(record):
    del record["arcs"][3]["energy_pj"][2]


def short_row(record):
    del record["arcs"][5]["transition_ns"][1][3]


def not_finite(record):
    record["constraints"][1]["values_ns"][1][0] = float("nan")


def setup_kind(record):
    record["constraints"][0]["kind"] = "setup"


def zero_capacitance(record):
    record["capacitance_pf"]["PRE"] = 0.0


@pytest.mark.parametrize("garble, message", [
    (missing_latch, "record of ubdiff_phase_1: missing latch"),
    (unknown_pin, "ubdiff_phase_1: function of CLK uses EN"),
    (clear_positive, "ubdiff_phase_1: arc PRE to CLK fall: type 'clear' with sense 'positive_unate'"),
    (arc_twice, "ubdiff_phase_1: arc CK to CLK rise: given twice"),
    (short_table, "ubdiff_phase_1: arc CK to CLK_N rise: energy_pj: table must have 4 rows to match its 4x4 "
                  "template"),
    (short_row, "ubdiff_phase_1: arc PRE to CLK_N rise: transition_ns: every row must have 4 values to match "
                "its 4x4 template"),
    (not_finite, "ubdiff_phase_1: removal of PRE: nan is not a finite number"),
    (setup_kind, "ubdiff_phase_1: setup of PRE is not a constraint of this writer"),
    (zero_capacitance, "ubdiff_phase_1: capacitance of PRE is not positive"),
])
def test_refused(record, garble, message):
    liberty.static_check(record)
    garble(record)
    with pytest.raises(ValueError, match=f"^{re.escape(message)}$"):
        liberty.static_check(record)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty.library([record], "typ")


def no_removal(record):
    del record["constraints"][1]


def recovery_twice(record):
    record["constraints"].append(copy.deepcopy(record["constraints"][0]))


def release_on_rise(record):
    record["constraints"][0]["edge"] = "rise"


def no_clock_fall(record):
    del record["arcs"][1]


# An incomplete record must fail too. The Liberty would lose a table and the Verilog its $recrem.
@pytest.mark.parametrize("garble, message", [
    (no_removal, "recovery and removal must be given together"),
    (recovery_twice, "recovery of PRE: given twice"),
    (release_on_rise, "edge 'rise' is not the release of the latch's preset"),
    (no_clock_fall, "combinational arc from CK to CLK has edges rise, not fall, rise"),
])
def test_incomplete_refused(record, garble, message):
    garble(record)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty.static_check(record)


def test_small_capacitance_passes(record):
    record["capacitance_pf"]["PRE"] = 1e-6
    liberty.static_check(record)


# Verilog

def test_model_text(record):
    text = verilog.static_model(record, (1, 1))
    assert text == verilog.static_model(copy.deepcopy(record), (1, 1))
    assert text.splitlines()[0] == (f"// generated by ubdiff ({versions.summary()}) from the typical Liberty data "
                                    "at slew index 1 (0.06 ns) and load index 1 (0.03 pF)")
    for line in ["module ubdiff_phase_1 (CK, PRE, CLK, CLK_N);",
                 "  assign IQ = PRE | (~CK ? 1'b0 : IQ);",
                 "  assign CLK = CK & ~IQ;",
                 "  assign CLK_N = ~CK | IQ;",
                 "    (CK => CLK) = (0.442, 0.2167);",
                 "    (PRE => CLK) = 0.3078;",
                 "    (CK => CLK_N) = (0.4294, 0.2179);",
                 "    (PRE => CLK_N) = 0.5297;",
                 "    $recrem(negedge PRE, posedge CK, 0.157, -0.1309);"]:
        assert line + "\n" in text
    assert "VDD" not in text


def test_model_other_corner(record):
    record["corner"] = "slow"
    with pytest.raises(ValueError, match="record of corner 'slow', but the model takes the typ corner"):
        verilog.static_model(record, (1, 1))


# A PRE that is high from time 0 must be seen at once, as one raised at 1 ns is.
@pytest.mark.parametrize("initial", [0, 1])
def test_model_simulates(record, tmp_path, initial):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog is not on PATH: the Verilog model test cannot run without it")
    (tmp_path / "cell.v").write_text(verilog.static_model(record, (1, 1)))
    (tmp_path / "bench.v").write_text(BENCH.replace("{initial}", str(initial)))
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", "bench.vvp", "cell.v", "bench.v"], cwd=tmp_path,
                   check=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)

    # 0.3 ns after CK rises CLK_N has fallen (0.2179 ns) and CLK has not yet risen (0.442 ns)
    assert result.stdout.split() == ["preset", "01", "released", "01", "low", "01", "gap", "00", "high", "10",
                                     "asserted", "01"]


# a gate: no latch, no clock, no constraints

@pytest.fixture
def buffer(cases):
    return yaml.safe_load((cases / "record_buf_typ.yaml").read_text())


def test_gate_cell_group(buffer):
    text = liberty.library([buffer], "typ")
    assert "latch (" not in text and "recovery" not in text and "clock : true" not in text
    group = text[text.index("pin (Y)"):]
    assert 'function : "A";' in group
    assert 'related_pin : "A";' in group and "timing_sense : positive_unate;" in group
    assert "cell_rise (drive_4x4)" in group and "cell_fall (drive_4x4)" in group


def test_gate_model(buffer):
    text = verilog.static_model(buffer, (1, 1))
    assert "wire IQ" not in text and "assign Y = A;" in text
    rise, fall = buffer["arcs"][0]["delay_ns"][1][1], buffer["arcs"][1]["delay_ns"][1][1]
    assert f"(A => Y) = ({liberty.number(rise)}, {liberty.number(fall)});" in text


@pytest.mark.parametrize("garble, message", [
    (lambda record: record.update(clock="A"), "a latch needs its clock among the inputs"),
    (lambda record: record["constraints"].append({"pin": "A", "kind": "recovery", "edge": "fall",
                                                  "related": "A", "values_ns": [[0, 0], [0, 0]]}),
     "a gate without a latch has no constraints"),
    (lambda record: record["arcs"].pop(), "combinational arc from A to Y has edges rise, not fall, rise"),
])
def test_gate_refused(buffer, garble, message):
    garble(buffer)
    with pytest.raises(ValueError, match=re.escape(message)):
        liberty.static_check(buffer)
