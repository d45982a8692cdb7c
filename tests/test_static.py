import itertools
import re
from pathlib import Path

import pytest

from ubdiff import frame, kit, logic, place, spec
from ubdiff.templates import lvdcsl, static

from test_place import assert_no_overlap

CELLS = Path(__file__).parents[1] / "cells"
PHASE = CELLS / "ubdiff_phase_1.yaml"


@pytest.fixture(scope="module")
def phase():
    return spec.load(PHASE)


@pytest.fixture(scope="module")
def circuit(phase):
    return static.circuit(phase)


@pytest.fixture(scope="module")
def placement(circuit):
    return place.place(circuit)


# gate networks

def pulled_to(devices, values):
    """Rails the output reaches through the conducting devices."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            net = parent[net]
        return net

    for device in devices:
        if values[device.gate] == (device.kind == "n"):
            parent[root(device.drain)] = root(device.source)
    return {rail for rail in ("VDD", "VSS") if root(rail) == root("out")}


@pytest.mark.parametrize("kind", sorted(static.GATES))
def test_networks_match_function(kind):
    gate_type = static.GATES[kind]
    inputs = ["A", "B", "C"][:gate_type.inputs]
    gate = static.Gate("g", kind, inputs, "out", 1.0, 1.0)
    devices = static.devices(gate)
    assert len(devices) == len(gate_type.nmos) + len(gate_type.pmos)

    for bits in itertools.product([False, True], repeat=len(inputs)):
        rails = pulled_to(devices, dict(zip(inputs, bits)))
        want = "VDD" if gate_type.function(*bits) else "VSS"
        assert rails == {want}, f"{kind} at {logic.vector_text(inputs, bits)}"


# fingers

@pytest.mark.parametrize("width, count, each", [
    (5.0, 5, 1.0), (0.7, 1, 0.7), (1.5, 2, 0.75), (1.0, 1, 1.0), (2.01, 3, 0.67),
])
def test_fingers(width, count, each):
    assert static.fingers(width, "m") == (count, each)


@pytest.mark.parametrize("width, count", [(1.001, 2), (1.005, 2)])
def test_fingers_off_grid(width, count):
    with pytest.raises(static.StaticError, match=f"m: {width} um does not split into {count} equal fingers on the 0.005 um"):
        static.fingers(width, "m")


# function check

def test_phase_passes(phase):
    assert static.function_check(phase) == []
    static.check(phase)


def test_swapped_drivers_fail(cases):
    cell = spec.load(cases / "static_swapped_gates.yaml")
    problems = static.function_check(cell)
    assert "CLK is 1 but its function gives 0 at CK=0 PRE=0 from IQ=0" in problems
    with pytest.raises(logic.LogicError, match=r"ubdiff_phase_1: CLK is 1 .*; and \d+ more"):
        static.check(cell)


def test_swapped_outputs_pass(cases):
    """CLK and CLK_N renamed everywhere, functions too, still make a consistent generator.

    The function check cannot tell this cell from the right one. Only the polarity row of the
    phase bench, which looks at which output rises with CK, catches it.
    """
    assert static.function_check(spec.load(cases / "static_swapped_outputs.yaml")) == []


def test_latch_without_preset_fails(cases):
    # PRE now loads the latch only while CK is low, so only the preset row differs
    cell = spec.load(cases / "static_no_preset.yaml")
    assert static.function_check(cell) == [
        "held is 0 but IQ should be 1 at CK=1 PRE=1 from IQ=0",
        "CLK is 1 but its function gives 0 at CK=1 PRE=1 from IQ=0",
        "CLK_N is 0 but its function gives 1 at CK=1 PRE=1 from IQ=0",
    ]


@pytest.mark.parametrize("case, problems", [
    ("static_undriven", ["gate first reads B, which nothing drives"]),
    ("static_two_drivers", ["Y is driven by first and second"]),
    ("static_output_undriven", ["output Z is not driven"]),
    ("static_unread", ["unused of gate spare is read by nothing"]),
    ("static_drives_input", ["gate back drives input A"]),
    ("static_ring", ["the gates do not settle at A=0", "the gates do not settle at A=1"]),
])
def test_connection_problems(cases, case, problems):
    assert static.function_check(spec.load(cases / f"{case}.yaml")) == problems


def test_supply_as_gate_output(cases):
    with pytest.raises(spec.SpecError, match=r"static_supply_output.yaml:8: gate first ties VSS to a gate pin"):
        spec.load(cases / "static_supply_output.yaml")


# spec errors

@pytest.mark.parametrize("old, new, line, message", [
    ("type: nand2", "type: nand3", 15, "unknown gate type 'nand3'; known: inv, nand2, nor2, aoi21"),
    ("inputs: [CK, run], output: stop", "inputs: [CK, run, PRE], output: stop", 15, "nand2 takes 2 inputs, not 3"),
    ("inputs: [CK, held, PRE]", "inputs: [CK, held]", 13, "aoi21 takes 3 inputs, not 2"),
    ("output: clk_on, half: upper", "output: clk_on, half: middle", 18,
     "half must be one of lower, upper, not 'middle'"),
    ("outputs:\n  CLK: \"CK & !IQ\"\n  CLK_N: \"!CK | IQ\"\n", "", 2, "cell lacks required key outputs"),
    ("outputs:\n  CLK: \"CK & !IQ\"\n  CLK_N: \"!CK | IQ\"", "outputs: {}", 6, "outputs must map each output"),
    ("\"CK & !IQ\"", "\"CK & !IX\"", 7, "function of CLK uses IX, which is not an input or the latch state"),
    ("net: held", "net: CLK", 9, "latch net CLK is a port"),
    ("net: held", "net: PRE", 9, "latch net PRE is a port"),
    ("n: 2.0, p: 3.0}", "n: 1.005, p: 3.0}", 19, "gate clk_pre: 1.005 um does not split into 2 equal fingers"),
    # a default off the grid is reported at the first gate that takes it
    ("sizes: {n: 0.5", "sizes: {n: 0.503", 13, "gate hold: 0.503 um does not split"),
])
def test_errors(spec_variant, old, new, line, message):
    path = spec_variant("static_phase.yaml", old, new)
    with pytest.raises(spec.SpecError, match=re.escape(message)) as caught:
        spec.load(path)
    assert str(caught.value).startswith(f"{path}:{line}: ")
    assert caught.value.line == line


def test_case_copy_passes(cases):
    assert static.function_check(spec.load(cases / "static_phase.yaml")) == []


def test_garbled_yaml(cases):
    with pytest.raises(spec.SpecError, match=r"static_garbled\.yaml:4: YAML syntax.*from line 3"):
        spec.load(cases / "static_garbled.yaml")


# circuit

def test_circuit(circuit):
    assert circuit.ports == ["CK", "PRE", "CLK", "CLK_N", "VDD", "VSS"]
    assert len(circuit.devices) == 58

    halves = {gate.name: gate.half for gate in spec.load(PHASE).gates}
    for device in circuit.devices:
        assert device.strip in static.HALVES[halves[device.stage]], device.name
        assert device.strip[0] == device.kind, device.name


def test_columns(circuit):
    by_name = {device.name: device for device in circuit.devices}
    assert circuit.columns
    for first, second in circuit.columns:
        nmos, pmos = by_name[first], by_name[second]
        assert (nmos.kind, pmos.kind) == ("n", "p")
        assert (nmos.stage, nmos.gate) == (pmos.stage, pmos.gate)
        assert first.rsplit("f", 1)[1] == second.rsplit("f", 1)[1]


# placement

def test_units_abut(circuit, placement):
    placed, _ = placement
    units = place.units(circuit)
    assert any(len(unit.devices) > 1 for unit in units)
    for unit in units:
        fingers = [placed[device.name] for device in unit.devices]
        for index, (left, right) in enumerate(zip(fingers, fingers[1:])):
            assert right.slot == left.slot + place.ABUT, unit.name
            assert right.flipped != left.flipped, unit.name
            assert left.right == right.left, f"{unit.name} finger {index}"


def test_phase_strips_do_not_overlap(placement):
    placed, _ = placement
    assert_no_overlap(placed)


def test_columns_share_a_slot(circuit, placement):
    placed, _ = placement
    for first, second in circuit.columns:
        assert placed[first].slot == placed[second].slot, (first, second)


def test_xor2_units_are_devices():
    cell = spec.load(CELLS / "ubdiff_xor2_1.yaml")
    circuit = lvdcsl.circuit(cell)
    units = place.units(circuit)
    assert [unit.devices for unit in units] == [[device] for device in circuit.devices]


def test_tied_inputs_place(cases):
    circuit = static.circuit(spec.load(cases / "static_tied_inputs.yaml"))
    placed, _ = place.place(circuit)
    for first, second in circuit.columns:
        assert placed[first].slot == placed[second].slot


# frame

@pytest.fixture
def rules(pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    return frame.Rules.read(kit.load())


@pytest.mark.parametrize("width", [1.0, 1.08])
def test_phi_fits(rules, width):
    assert frame.check(rules, {"phi": width}) == []


@pytest.mark.parametrize("width, message", [
    (1.085, "phi width 1.085 um reaches the gate contact row"),
    (1.1, "phi width 1.1 um reaches the gate contact row"),
    (1.225, "phi width 1.225 um leaves the NWell enclosure under 0.31 um"),
    (1.3, "phi width 1.3 um leaves the NWell enclosure under 0.31 um"),
])
def test_phi_too_wide(rules, width, message):
    assert message in frame.check(rules, {"phi": width})


def test_phi_enclosure_limit(rules):
    # the gate row limit is tighter, so 1.22 um fails there but not yet on the NWell
    assert not any("NWell" in problem for problem in frame.check(rules, {"phi": 1.22}))
