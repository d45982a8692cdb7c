"""Boolean expressions and the DCVS evaluation trees built from them."""

import itertools
import re
from dataclasses import dataclass, field


class LogicError(Exception):
    def __init__(self, message, column=None):
        super().__init__(message if column is None else f"column {column}: {message}")
        self.column = column


# expression nodes

@dataclass(frozen=True)
class Const:
    value: bool


@dataclass(frozen=True)
class Var:
    name: str


@dataclass(frozen=True)
class Not:
    arg: object


@dataclass(frozen=True)
class Binary:
    op: str
    left: object
    right: object


Expr = Const | Var | Not | Binary

BINARY_LEVELS = ["|", "^", "&"]
TOKEN = re.compile(r"(?:([A-Za-z][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!&^|()]))")


# parser

def tokenize(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            break
        match = TOKEN.match(text, position)
        if not match:
            raise LogicError(f"unexpected {text[position]!r}", position + 1)
        name, constant, symbol = match.groups()
        column = position + 1
        if name:
            tokens.append(("name", name, column))
        elif constant:
            tokens.append(("const", constant, column))
        else:
            tokens.append((symbol, symbol, column))
        position = match.end()
    tokens.append(("end", "", len(text) + 1))
    return tokens


class Parser:
    def __init__(self, text):
        self.tokens = tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def binary(self, level):
        if level == len(BINARY_LEVELS):
            return self.unary()
        op = BINARY_LEVELS[level]
        left = self.binary(level + 1)
        while self.peek()[0] == op:
            self.take()
            left = Binary(op, left, self.binary(level + 1))
        return left

    def unary(self):
        kind, value, column = self.take()
        if kind == "!":
            return Not(self.unary())
        if kind == "name":
            return Var(value)
        if kind == "const":
            return Const(value == "1")
        if kind == "(":
            inner = self.binary(0)
            if self.peek()[0] != ")":
                raise LogicError(f"missing ')' for '(' at column {column}", self.peek()[2])
            self.take()
            return inner
        if kind == "end":
            raise LogicError("expression ends early", column)
        raise LogicError(f"unexpected {value!r}", column)


def parse(text):
    if not isinstance(text, str):
        raise LogicError(f"expression must be a string, not {type(text).__name__}")
    parser = Parser(text)
    expr = parser.binary(0)
    kind, value, column = parser.peek()
    if kind != "end":
        raise LogicError(f"unexpected {value!r}", column)
    return expr


def as_expr(expr):
    return parse(expr) if isinstance(expr, str) else expr


def evaluate(expr, values):
    match expr:
        case Const(value):
            return value
        case Var(name):
            if name not in values:
                raise LogicError(f"no value for {name}")
            return bool(values[name])
        case Not(arg):
            return not evaluate(arg, values)
        case Binary("&", left, right):
            return evaluate(left, values) and evaluate(right, values)
        case Binary("|", left, right):
            return evaluate(left, values) or evaluate(right, values)
        case Binary("^", left, right):
            return evaluate(left, values) != evaluate(right, values)
    raise LogicError(f"not an expression: {expr!r}")


def literals(expr):
    match expr:
        case Var(name):
            return {name}
        case Not(arg):
            return literals(arg)
        case Binary(_, left, right):
            return literals(left) | literals(right)
    return set()


def rail_values(inputs, bits):
    values = {}
    for name, bit in zip(inputs, bits):
        values[name] = bool(bit)
        values[f"{name}_N"] = not bit
    return values


# tree building

@dataclass
class Device:
    name: str
    gate: str
    drain: str
    source: str


@dataclass
class Tree:
    devices: list
    xt: str
    xf: str
    nodes: list = field(default_factory=list)

    @property
    def height(self):
        depth = {"VSS": 0}
        for device in self.devices:
            depth[device.drain] = depth[device.source] + 1
        return max(depth.values())


def paths(expr):
    """Series paths of a tree expression, each listed from VSS upward."""
    expr = as_expr(expr)
    match expr:
        case Var(name):
            return [[name]]
        case Const(False):
            return []
        case Binary("|", left, right):
            return paths(left) + paths(right)
        case Binary("&", left, right):
            return [lower + upper for lower in paths(left) for upper in paths(right)]
    raise LogicError("tree expressions use only input rails, '&' and '|'")


@dataclass
class TrieNode:
    order: int
    children: dict = field(default_factory=dict)
    end: str = ""


def build_tree(true_expr, false_expr, prefix=""):
    root = TrieNode(0)
    count = 1
    for side, expr in (("true", true_expr), ("false", false_expr)):
        for path in paths(expr):
            if not path:
                raise LogicError(f"the {side} side ties its top straight to VSS")
            node = root
            for literal in path:
                if node.end:
                    raise LogicError(f"the {side} path {' & '.join(path)} runs through the top of a shorter path")
                if literal not in node.children:
                    node.children[literal] = TrieNode(count)
                    count += 1
                node = node.children[literal]
            if node.children:
                raise LogicError(f"the {side} path {' & '.join(path)} ends inside a longer path")
            if node.end and node.end != side:
                raise LogicError(f"a true and a false path both end at {' & '.join(path)}; XT would short to XF")
            node.end = side

    # inner nodes get numbers in creation order
    inner = sorted((node for node in walk(root) if node is not root and node.children), key=lambda node: node.order)
    names = {id(node): f"{prefix}n{i}" for i, node in enumerate(inner)}
    names[id(root)] = "VSS"
    tops = {"true": f"{prefix}xt", "false": f"{prefix}xf"}

    devices = []

    def place(node):
        for literal, child in node.children.items():
            drain = tops[child.end] if child.end else names[id(child)]
            devices.append(Device(f"{prefix}M{len(devices)}", literal, drain, names[id(node)]))
            place(child)

    place(root)
    return Tree(devices, tops["true"], tops["false"], [names[id(node)] for node in inner])


def walk(node):
    yield node
    for child in node.children.values():
        yield from walk(child)


# checks

def connected(devices, values):
    """Nets joined to VSS and to each other through the conducting devices."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for device in devices:
        if values.get(device.gate, False):
            parent[find(device.drain)] = find(device.source)
    return find


def vector_text(inputs, bits):
    return " ".join(f"{name}={int(bit)}" for name, bit in zip(inputs, bits))


def function_check(tree, function_expr, inputs, legal=""):
    function_expr = as_expr(function_expr)
    legal_expr = as_expr(legal) if legal else None
    rails = set(inputs) | {f"{name}_N" for name in inputs}
    problems = [f"gate {gate} is not an input rail" for gate in sorted({d.gate for d in tree.devices} - rails)]
    if problems:
        return problems

    for bits in itertools.product([False, True], repeat=len(inputs)):
        values = rail_values(inputs, bits)
        if legal_expr is not None and not evaluate(legal_expr, values):
            continue
        where = vector_text(inputs, bits)
        find = connected(tree.devices, values)
        true_side = find(tree.xt) == find("VSS")
        false_side = find(tree.xf) == find("VSS")
        expected = evaluate(function_expr, values)
        if true_side and false_side:
            problems.append(f"both sides conduct at {where}")
        elif not true_side and not false_side:
            if find(tree.xt) == find(tree.xf):
                problems.append(f"XT and XF short through the tree at {where}")
            problems.append(f"neither side conducts at {where}")
        elif true_side != expected:
            problems.append(f"tree gives {int(true_side)} but function gives {int(expected)} at {where}")
    return problems


def check_function(tree, function_expr, inputs, legal="", cell=""):
    problems = function_check(tree, function_expr, inputs, legal)
    if problems:
        shown = "; ".join(problems[:4])
        more = f"; and {len(problems) - 4} more" if len(problems) > 4 else ""
        raise LogicError(f"{cell or 'tree'}: {shown}{more}")


def structure_check(devices):
    rows = []
    for i, device in enumerate(devices):
        if isinstance(device, Device):
            rows.append((device.name, device.gate, device.drain, device.source))
        else:
            gate, drain, source = device
            rows.append((f"#{i}", gate, drain, source))

    problems = []
    seen = {}
    for name, gate, drain, source in rows:
        key = (gate, source)
        if key in seen:
            problems.append(f"{seen[key]} and {name} both have gate {gate} on {source}; they should be one device")
        else:
            seen[key] = name

    drains = {drain for _, _, drain, _ in rows}
    floating = sorted({source for _, _, _, source in rows if source != "VSS" and source not in drains})
    problems += [f"branch at {net} floats: no device drives it" for net in floating]
    return problems
