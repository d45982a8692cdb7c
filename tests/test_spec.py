import pytest

from ubdiff import spec


def test_valid_case(cases):
    cell = spec.load(cases / "spec_xor2.yaml")
    assert cell.name == "ubdiff_xor2_1"
    assert cell.template == "lvdcsl"
    assert cell.inputs == ["A", "B"]
    assert cell.legal == ""
    assert len(cell.stages) == 1
    stage = cell.stages[0]
    assert (stage.output, stage.function, stage.line) == ("Y", "A ^ B", 7)
    assert stage.true == "A & B_N | A_N & B"
    assert len(cell.sizes) == 15 and cell.sizes["tree"] == 0.8


def test_garbled_yaml(cases):
    with pytest.raises(spec.SpecError, match=r"spec_garbled\.yaml:4: YAML syntax.*from line 3"):
        spec.load(cases / "spec_garbled.yaml")


@pytest.mark.parametrize("old, new, line, message", [
    ("legal: \"\"", "legal: \"\"\nfanout: 2", 6, "unknown key 'fanout' in cell"),
    ("    false:", "    sense: A\n    false:", 10, "unknown key 'sense' in stage"),
    ("  T5: 0.30", "  T5: wide", 24, "size T5 must be a number"),
    ("  T5: 0.30", "  T5: -0.30", 24, "must be positive"),
    ("  T5: 0.30", "  T5: 0.10", 24, "outside 0.15 to 10"),
    ("  tree: 0.80", "  tree: 12", 26, "outside 0.15 to 10"),
    ("  tree: 0.80", "  tree: 0.80\n  T9: 0.80", 27, "unknown device 'T9'"),
    ("  tree: 0.80", "", 11, "lacks required key tree"),
    ("  T6: 0.30", "  T6: 0.40", 25, "mirror pair T5 and T6 differ"),
    ("template: lvdcsl", "template: domino", 2, "unknown template 'domino'"),
    ("\"A ^ B\"", "\"A ^ C\"", 8, "uses C, which is not a declared input"),
    ("\"A & B | A_N & B_N\"", "\"A & B | A_N & C_N\"", 10, "uses C_N"),
    ("\"A ^ B\"", "\"A ^ (B\"", 8, "function 'A \\^ \\(B': column 7"),
    ("\"A & B | A_N & B_N\"", "\"!(A | B)\"", 10, "only input rails"),
    ("legal: \"\"", "legal: \"A & Q\"", 5, "uses Q"),
    ("inputs: [A, B]", "inputs: A", 4, "inputs must be a non-empty list"),
    ("  - output: Y\n    function", "  - function", 7, "stage lacks required key output"),
])
def test_errors(spec_variant, old, new, line, message):
    path = spec_variant("spec_xor2.yaml", old, new)
    with pytest.raises(spec.SpecError, match=message) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert caught.value.line == line


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="cannot read"):
        spec.load(tmp_path / "spec_none.yaml")
