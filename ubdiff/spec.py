"""Cell description files."""

import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import logic
from .templates import lvdcsl, static

TEMPLATES = {"lvdcsl": lvdcsl, "static": static}
PHYSICAL = ["tap", "fill"]
MAX_SITES = 16
MIN_WIDTH = 0.15
MAX_WIDTH = 10.0
RESERVED = {"CLK", "CLK_N", "BIAS", "VDD", "VSS"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*\Z")

CELL_KEYS = {"cell": True, "template": True, "description": False, "inputs": True,
             "legal": False, "stages": True, "sizes": True}
STAGE_KEYS = {"output": True, "function": True, "true": True, "false": True}
PHYSICAL_KEYS = {"cell": True, "template": True, "description": False, "width": True}
STATIC_KEYS = {"cell": True, "template": True, "description": False, "inputs": True, "outputs": True,
               "latch": False, "sizes": True, "gates": True}
GATE_KEYS = {"name": False, "type": True, "inputs": True, "output": True, "n": False, "p": False, "half": False}
LATCH_KEYS = {"state": True, "net": True, "enable": True, "data": True, "preset": False}
STATIC_SIZE_KEYS = ["n", "p"]


class SpecError(Exception):
    def __init__(self, path, line, message):
        super().__init__(f"{path}:{line}: {message}")
        self.path = path
        self.line = line


@dataclass
class Stage:
    output: str
    function: str
    true: str
    false: str
    line: int = 0


@dataclass
class CellSpec:
    name: str
    template: str
    description: str
    inputs: list
    legal: str
    stages: list
    sizes: dict
    path: Path = field(default_factory=Path)
    width: int = 0                              # sites, physical cells only
    lines: dict = field(default_factory=dict)   # key -> line, physical cells only
    outputs: dict = field(default_factory=dict) # output -> function, static cells only
    latch: object = None
    gates: list = field(default_factory=list)


def line_of(node):
    return node.start_mark.line + 1


class Reader:
    def __init__(self, path):
        self.path = Path(path)

    def error(self, node, message):
        return SpecError(self.path, line_of(node) if node is not None else 1, message)

    def compose(self):
        try:
            text = self.path.read_text()
        except OSError as error:
            raise SpecError(self.path, 0, f"cannot read: {error.strerror or error}") from error
        try:
            root = yaml.compose(text, Loader=yaml.SafeLoader)
        except yaml.MarkedYAMLError as error:
            mark = error.problem_mark or error.context_mark
            line = mark.line + 1 if mark else 1
            message = f"YAML syntax: {error.problem or error.context}"
            if error.context and error.context_mark and mark is not error.context_mark:
                message += f" ({error.context} from line {error.context_mark.line + 1})"
            raise SpecError(self.path, line, message) from error
        except yaml.YAMLError as error:
            raise SpecError(self.path, 1, f"YAML syntax: {error}") from error
        if root is None:
            raise SpecError(self.path, 1, "file is empty")
        return root

    def value(self, node):
        return yaml.constructor.SafeConstructor().construct_object(node, deep=True)

    def mapping(self, node, keys, what, item="key", owner=None):
        """Key and value nodes of a mapping, checked against the known keys."""
        if not isinstance(node, yaml.MappingNode):
            raise self.error(node, f"{what} must be a mapping")
        found = {}
        for key_node, value_node in node.value:
            # Read keys as written: YAML 1.1 would turn the stage keys true and false into booleans.
            key = key_node.value if isinstance(key_node, yaml.ScalarNode) else None
            if key is None:
                raise self.error(key_node, f"{what} keys must be names")
            if key in found:
                raise self.error(key_node, f"duplicate key {key!r} in {what}")
            if key not in keys:
                raise self.error(key_node, f"unknown {item} {key!r} in {what}; expected one of {', '.join(keys)}")
            found[key] = (key_node, value_node)
        missing = [key for key, needed in keys.items() if needed and key not in found]
        if missing:
            raise self.error(owner or node, f"{what} lacks required key {', '.join(missing)}")
        return found

    def text(self, node, what, empty=False):
        value = self.value(node) if isinstance(node, yaml.ScalarNode) else None
        if value is None and empty:
            return ""
        if not isinstance(value, str):
            raise self.error(node, f"{what} must be a string")
        if not empty and not value.strip():
            raise self.error(node, f"{what} is empty")
        return value

    def name(self, node, what):
        value = self.text(node, what)
        if not NAME.match(value):
            raise self.error(node, f"{what} {value!r} is not a valid name")
        return value

    def expression(self, node, what, rails, known="a declared input rail"):
        text = self.text(node, what)
        try:
            expr = logic.parse(text)
        except logic.LogicError as error:
            raise self.error(node, f"{what} {text!r}: {error}") from error
        unknown = sorted(logic.literals(expr) - rails)
        if unknown:
            raise self.error(node, f"{what} uses {', '.join(unknown)}, which is not {known}")
        return text, expr

    # cell

    def load(self):
        root = self.compose()
        if self.peek(root, "template") in PHYSICAL:
            return self.physical(root)
        if self.peek(root, "template") == "static":
            return self.static(root)
        found = self.mapping(root, CELL_KEYS, "cell")

        name = self.name(found["cell"][1], "cell")
        template_node = found["template"][1]
        template = self.text(template_node, "template")
        if template not in TEMPLATES:
            known = ", ".join([*TEMPLATES, *PHYSICAL])
            raise self.error(template_node, f"unknown template {template!r}; known: {known}")
        description = self.text(found["description"][1], "description", empty=True) if "description" in found else ""

        inputs = self.inputs(found["inputs"][1])
        rails = set(inputs) | {f"{x}_N" for x in inputs}
        legal = ""
        if "legal" in found:
            legal_node = found["legal"][1]
            legal = self.text(legal_node, "legal", empty=True)
            if legal.strip():
                self.expression(legal_node, "legal", rails)

        stages = self.stages(found["stages"][1], rails)
        sizes = self.sizes(*found["sizes"], TEMPLATES[template])
        return CellSpec(name, template, description, inputs, legal, stages, sizes, self.path)

    def peek(self, root, key):
        """A scalar value of the top mapping, read before its keys are checked."""
        if not isinstance(root, yaml.MappingNode):
            return None
        for key_node, value_node in root.value:
            if isinstance(key_node, yaml.ScalarNode) and key_node.value == key:
                if isinstance(value_node, yaml.ScalarNode):
                    return value_node.value
        return None

    def physical(self, root):
        found = self.mapping(root, PHYSICAL_KEYS, "cell")
        name = self.name(found["cell"][1], "cell")
        template = self.text(found["template"][1], "template")
        description = self.text(found["description"][1], "description", empty=True) if "description" in found else ""

        width_node = found["width"][1]
        width = self.value(width_node) if isinstance(width_node, yaml.ScalarNode) else None
        if isinstance(width, bool) or not isinstance(width, int):
            raise self.error(width_node, "width must be a whole number of sites")
        if not 1 <= width <= MAX_SITES:
            raise self.error(width_node, f"width {width} is outside 1 to {MAX_SITES} sites")

        lines = {key: line_of(value_node) for key, (_, value_node) in found.items()}
        return CellSpec(name, template, description, [], "", [], {}, self.path, width, lines)

    def static(self, root):
        found = self.mapping(root, STATIC_KEYS, "cell")
        name = self.name(found["cell"][1], "cell")
        description = self.text(found["description"][1], "description", empty=True) if "description" in found else ""
        inputs = self.inputs(found["inputs"][1])

        outputs_node = found["outputs"][1]
        if not isinstance(outputs_node, yaml.MappingNode) or not outputs_node.value:
            raise self.error(outputs_node, "outputs must map each output to its function")
        latch = self.latch(found["latch"][1], inputs) if "latch" in found else None
        names = set(inputs) | ({latch.state} if latch else set())
        outputs = {}
        for key_node, value_node in outputs_node.value:
            output = self.name(key_node, "output")
            if output in inputs or output in outputs or output in ("VDD", "VSS"):
                raise self.error(key_node, f"output {output} clashes with another port")
            outputs[output], _ = self.expression(value_node, f"function of {output}", names,
                                                 "an input or the latch state")

        defaults = self.static_sizes(found["sizes"][1])
        gates = self.gates(found["gates"][1], defaults, set(inputs) | set(outputs))
        if latch and latch.net in set(inputs) | set(outputs):
            raise self.error(found["latch"][1], f"latch net {latch.net} is a port")
        return CellSpec(name, "static", description, inputs, "", [], {}, self.path, outputs=outputs, latch=latch,
                        gates=gates)

    def latch(self, node, inputs):
        found = self.mapping(node, LATCH_KEYS, "latch")
        state = self.name(found["state"][1], "latch state")
        if state in inputs:
            raise self.error(found["state"][1], f"latch state {state} clashes with an input")
        net = self.name(found["net"][1], "latch net")
        texts = {}
        for key in ("enable", "data", "preset"):
            if key in found:
                texts[key], _ = self.expression(found[key][1], f"latch {key}", set(inputs), "an input")
        return static.Latch(state, net, texts["enable"], texts["data"], texts.get("preset", ""))

    def static_sizes(self, node):
        found = self.mapping(node, {key: True for key in STATIC_SIZE_KEYS}, "sizes", item="size")
        return {key: self.width(value_node, key) for key, (_, value_node) in found.items()}

    def width(self, node, key):
        value = self.value(node) if isinstance(node, yaml.ScalarNode) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise self.error(node, f"size {key} must be a number in um")
        if not MIN_WIDTH <= value <= MAX_WIDTH:
            raise self.error(node, f"size {key} = {value} um is outside {MIN_WIDTH} to {MAX_WIDTH} um")
        return float(value)

    def gates(self, node, defaults, ports):
        if not isinstance(node, yaml.SequenceNode) or not node.value:
            raise self.error(node, "gates must be a non-empty list")
        gates = []
        names = set()
        for index, item in enumerate(node.value):
            found = self.mapping(item, GATE_KEYS, "gate")
            name = self.name(found["name"][1], "gate name") if "name" in found else f"g{index}"
            if name in names or name in ports:
                raise self.error(item, f"gate name {name} is used twice")
            names.add(name)
            kind_node = found["type"][1]
            kind = self.text(kind_node, "gate type")
            if kind not in static.GATES:
                raise self.error(kind_node, f"unknown gate type {kind!r}; known: {', '.join(static.GATES)}")
            inputs_node = found["inputs"][1]
            if not isinstance(inputs_node, yaml.SequenceNode):
                raise self.error(inputs_node, "gate inputs must be a list of nets")
            inputs = [self.name(net, "gate input") for net in inputs_node.value]
            if len(inputs) != static.GATES[kind].inputs:
                raise self.error(inputs_node, f"{kind} takes {static.GATES[kind].inputs} inputs, not {len(inputs)}")
            output = self.name(found["output"][1], "gate output")
            for net, net_node in [*zip(inputs, inputs_node.value), (output, found["output"][1])]:
                if net in ("VDD", "VSS"):
                    raise self.error(net_node, f"gate {name} ties {net} to a gate pin; use a tie cell")
            widths = {key: self.width(found[key][1], key) if key in found else defaults[key] for key in ("n", "p")}
            half = self.text(found["half"][1], "half") if "half" in found else "lower"
            if half not in static.HALVES:
                raise self.error(found["half"][1], f"half must be one of {', '.join(static.HALVES)}, not {half!r}")
            gate = static.Gate(name, kind, inputs, output, widths["n"], widths["p"], half, line_of(item))
            for letter in ("n", "p"):
                try:
                    static.fingers(getattr(gate, "nmos" if letter == "n" else "pmos"), f"gate {name}")
                except static.StaticError as error:
                    raise self.error(found[letter][1] if letter in found else item, str(error)) from error
            gates.append(gate)
        return gates

    def inputs(self, node):
        if not isinstance(node, yaml.SequenceNode) or not node.value:
            raise self.error(node, "inputs must be a non-empty list of names")
        inputs = []
        for item in node.value:
            name = self.name(item, "input")
            if name in RESERVED:
                raise self.error(item, f"input {name} clashes with a cell port")
            if name in inputs:
                raise self.error(item, f"input {name} is listed twice")
            inputs.append(name)
        for name in inputs:
            if f"{name}_N" in inputs:
                raise self.error(node, f"input {name}_N clashes with the false rail of {name}")
        return inputs

    def stages(self, node, rails):
        if not isinstance(node, yaml.SequenceNode) or not node.value:
            raise self.error(node, "stages must be a non-empty list")
        stages = []
        outputs = set()
        for item in node.value:
            found = self.mapping(item, STAGE_KEYS, "stage")
            output_node = found["output"][1]
            output = self.name(output_node, "output")
            if output in outputs or output in rails or output in RESERVED or output.endswith("_N"):
                raise self.error(output_node, f"output {output} clashes with another port")
            outputs |= {output, f"{output}_N"}

            function, _ = self.expression(found["function"][1], "function", rails)
            sides = []
            for side in ("true", "false"):
                side_node = found[side][1]
                text, expr = self.expression(side_node, side, rails)
                try:
                    logic.paths(expr)
                except logic.LogicError as error:
                    raise self.error(side_node, f"{side} {text!r}: {error}") from error
                sides.append(text)
            stages.append(Stage(output, function, sides[0], sides[1], line_of(item)))
        return stages

    def sizes(self, owner, node, template):
        if not isinstance(node, yaml.MappingNode):
            raise self.error(node, "sizes must be a mapping")
        keys = {key: True for key in template.SIZE_KEYS}
        found = self.mapping(node, keys, "sizes", item="device", owner=owner)

        sizes = {}
        for key, (key_node, value_node) in found.items():
            value = self.value(value_node) if isinstance(value_node, yaml.ScalarNode) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise self.error(value_node, f"size {key} must be a number in um")
            if not value > 0:
                raise self.error(value_node, f"size {key} must be positive, not {value}")
            if not MIN_WIDTH <= value <= MAX_WIDTH:
                raise self.error(value_node, f"size {key} = {value} um is outside {MIN_WIDTH} to {MAX_WIDTH} um")
            sizes[key] = float(value)

        for left, right in template.MIRROR_PAIRS:
            if sizes[left] != sizes[right]:
                raise self.error(found[right][0], f"mirror pair {left} and {right} differ: "
                                                  f"{sizes[left]} against {sizes[right]} um")
        return sizes


def load(path):
    return Reader(path).load()
