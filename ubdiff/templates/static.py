"""Static CMOS gates on the row template."""

import itertools
import math
from dataclasses import dataclass

from .. import logic, netlist
from . import PASSED
from .lvdcsl import Circuit, Device

MAX_FINGER = 1.0
GRID = 0.005
HALVES = {"lower": ("nlo", "plo"), "upper": ("nhi", "phi")}


@dataclass(frozen=True)
class GateType:
    inputs: int
    function: object         # bits -> bool
    nmos: tuple              # (input index, drain, source); Y is the output, mn an inner node
    pmos: tuple              # likewise, with mp


GATES = {
    "inv": GateType(1, lambda a: not a,
                    ((0, "Y", "VSS"),),
                    ((0, "Y", "VDD"),)),
    "nand2": GateType(2, lambda a, b: not (a and b),
                      ((0, "Y", "mn"), (1, "mn", "VSS")),
                      ((0, "Y", "VDD"), (1, "Y", "VDD"))),
    "nor2": GateType(2, lambda a, b: not (a or b),
                     ((0, "Y", "VSS"), (1, "Y", "VSS")),
                     ((0, "Y", "mp"), (1, "mp", "VDD"))),
    "aoi21": GateType(3, lambda a1, a2, b: not (a1 and a2 or b),
                      ((0, "Y", "mn"), (1, "mn", "VSS"), (2, "Y", "VSS")),
                      ((2, "mp", "VDD"), (0, "Y", "mp"), (1, "Y", "mp"))),
}


@dataclass
class Gate:
    name: str
    kind: str
    inputs: list
    output: str
    nmos: float              # width of each device of the pull-down, all fingers together
    pmos: float
    half: str = "lower"
    line: int = 0


@dataclass
class Latch:
    state: str               # the state's name in the functions
    net: str                 # the net that holds it
    enable: str
    data: str
    preset: str = ""


class StaticError(Exception):
    pass


def fingers(width, what):
    """(count, width of each) for a device no wider than MAX_FINGER, on the drawing grid."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
    each = width / count
    if abs(round(each / GRID) * GRID - each) > 1e-9:
        raise StaticError(f"{what}: {width:g} um does not split into {count} equal fingers on the {GRID} um grid")
    return count, round(each, 3)


def devices(gate):
    """The gate's transistors, each finger a device of its own."""
    kind = GATES[gate.kind]
    nstrip, pstrip = HALVES[gate.half]
    result = []
    for letter, network, width, strip in (("n", kind.nmos, gate.nmos, nstrip), ("p", kind.pmos, gate.pmos, pstrip)):
        count, each = fingers(width, f"{gate.name} {letter}mos")
        for position, (index, drain, source) in enumerate(network):
            for finger in range(count):
                net = {"Y": gate.output, "mn": f"{gate.name}_mn", "mp": f"{gate.name}_mp"}
                result.append(Device(f"{gate.name}_{letter}{position}f{finger}", letter, gate.inputs[index],
                                     net.get(drain, drain), net.get(source, source), each, strip, gate.name,
                                     "static"))
    return result


def columns(gate, made):
    """(NMOS, PMOS) pairs that share a gate column: the same input and finger, as in a static gate."""
    by_input = {}
    for device in made:
        letter, rest = device.name[len(gate.name) + 1], device.name[len(gate.name) + 2:]
        position, finger = (int(part) for part in rest.split("f"))
        network = GATES[gate.kind].nmos if letter == "n" else GATES[gate.kind].pmos
        by_input.setdefault((network[position][0], finger), {})[letter] = device.name
    return [(pair["n"], pair["p"]) for _, pair in sorted(by_input.items()) if len(pair) == 2]


def circuit(spec):
    ports = [*spec.inputs, *spec.outputs, "VDD", "VSS"]
    result = Circuit(spec.name, ports)
    result.outputs = list(spec.outputs)
    for gate in spec.gates:
        made = devices(gate)
        result.devices += made
        result.columns += columns(gate, made)
    return result


# function check

def drivers(spec):
    """{net: gate}, after checking that every net has one driver and every input is driven."""
    found = {}
    problems = []
    for gate in spec.gates:
        if gate.output in spec.inputs:
            problems.append(f"gate {gate.name} drives input {gate.output}")
        elif gate.output in found:
            problems.append(f"{gate.output} is driven by {found[gate.output].name} and {gate.name}")
        else:
            found[gate.output] = gate
    for gate in spec.gates:
        for net in gate.inputs:
            if net not in found and net not in spec.inputs:
                problems.append(f"gate {gate.name} reads {net}, which nothing drives")
    for output in spec.outputs:
        if output not in found:
            problems.append(f"output {output} is not driven")
    if spec.latch and spec.latch.net not in found:
        problems.append(f"latch net {spec.latch.net} is not driven")
    read = {net for gate in spec.gates for net in gate.inputs} | set(spec.outputs)
    problems += [f"{net} of gate {gate.name} is read by nothing" for net, gate in found.items() if net not in read]
    return found, problems


def settle(spec, values, limit, held=()):
    """Evaluate the gates in order until nothing changes; nets in held keep their values."""
    values = dict(values)
    for _ in range(limit):
        changed = False
        for gate in spec.gates:
            if gate.output in held:
                continue
            new = GATES[gate.kind].function(*[values[net] for net in gate.inputs])
            if values[gate.output] != new:
                values[gate.output] = new
                changed = True
        if not changed:
            return values
    return None


def next_state(latch, values, old):
    if latch.preset and logic.evaluate(logic.parse(latch.preset), values):
        return True
    if logic.evaluate(logic.parse(latch.enable), values):
        return logic.evaluate(logic.parse(latch.data), values)
    return old


def function_check(spec):
    """Problems where the gates do not do what the outputs' functions and the latch say."""
    found, problems = drivers(spec)
    if problems:
        return problems
    limit = 4 * len(spec.gates) + 4
    states = [False, True] if spec.latch else [False]
    vectors = list(itertools.product([False, True], repeat=len(spec.inputs)))

    # settled starting points: each input vector with each state it can hold
    starts = []
    for bits, state in itertools.product(vectors, states):
        values = {net: False for net in found}
        values.update(zip(spec.inputs, bits))
        if spec.latch:
            values[spec.latch.net] = state
            values = settle(spec, values, limit, held={spec.latch.net}) or values
        settled = settle(spec, values, limit)
        if settled is None:
            problems.append(f"the gates do not settle at {logic.vector_text(spec.inputs, bits)}")
            continue
        if spec.latch and settled[spec.latch.net] != state:
            continue
        starts.append(settled)

    for start, bits in itertools.product(starts, vectors):
        values = dict(start)
        values.update(zip(spec.inputs, bits))
        where = logic.vector_text(spec.inputs, bits)
        settled = settle(spec, values, limit)
        if settled is None:
            problems.append(f"the gates do not settle at {where}")
            continue
        expected = dict(zip(spec.inputs, bits))
        if spec.latch:
            old = start[spec.latch.net]
            where += f" from {spec.latch.state}={int(old)}"
            expected[spec.latch.state] = next_state(spec.latch, expected, old)
            if settled[spec.latch.net] != expected[spec.latch.state]:
                problems.append(f"{spec.latch.net} is {int(settled[spec.latch.net])} but "
                                f"{spec.latch.state} should be {int(expected[spec.latch.state])} at {where}")
        for output, function in spec.outputs.items():
            want = logic.evaluate(logic.parse(function), expected)
            if settled[output] != want:
                problems.append(f"{output} is {int(settled[output])} but its function gives {int(want)} at {where}")
    return sorted(set(problems), key=problems.index)


def check(spec):
    problems = function_check(spec)
    if problems:
        shown = "; ".join(problems[:4])
        more = f"; and {len(problems) - 4} more" if len(problems) > 4 else ""
        raise logic.LogicError(f"{spec.name}: {shown}{more}")
    return PASSED


def cdl(spec):
    check(spec)
    return netlist.cdl(circuit(spec), f"cells/{spec.path.name}")


def layout(kit, spec):
    # draw pulls in OR-Tools, so it is loaded on use
    from .. import draw
    check(spec)
    return draw.build(kit, circuit(spec))
