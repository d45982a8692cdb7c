"""LVDCSL output stage with its evaluation tree."""

import math
from dataclasses import dataclass, field

from .. import logic, netlist
from . import PASSED

# mirror map of the output stage; the first of each pair is on the side of node A (sa)
MIRROR_PAIRS = [("P1", "P2"), ("H4", "H3"), ("P4", "P3"), ("T4", "T3"), ("T1", "T2"), ("T7", "T8"), ("T5", "T6")]
SIZE_KEYS = ["P1", "P2", "H3", "H4", "P3", "P4", "T3", "T4", "T1", "T2", "T7", "T8", "T5", "T6", "tree"]

LENGTH = 0.13
MAX_FINGER = 1.0     # widest device in a strip, um
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclass
class Device:
    name: str
    kind: str            # "n" or "p"
    gate: str
    drain: str
    source: str
    width: float
    strip: str           # "nlo", "plo" or "nhi"
    stage: str = ""
    role: str = ""       # "stage" or "tree"

    @property
    def body(self):
        return "VSS" if self.kind == "n" else "VDD"

    @property
    def model(self):
        return NMOS if self.kind == "n" else PMOS


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    mirror: dict = field(default_factory=dict)       # device name -> mirror device name
    net_mirror: dict = field(default_factory=dict)   # net -> mirror net
    left: list = field(default_factory=list)         # devices of the Y side, placed left of the centre
    outputs: list = field(default_factory=list)      # output ports, where no stage names them
    columns: list = field(default_factory=list)      # (device, device) pairs on one gate column
    axes: dict = field(default_factory=dict)         # stage output -> column sum of its mirror pairs, once placed


def stage_nets(output, prefix):
    return {
        "Y": output, "Y_N": f"{output}_N",
        "SA": f"{prefix}sa", "SB": f"{prefix}sb",
        "HY": f"{prefix}hy", "HN": f"{prefix}hn",
        "XF": f"{prefix}xf", "XT": f"{prefix}xt",
    }


def output_stage(output, prefix, sizes):
    """The stage of one dual-rail output; XF and XT are the tops of the false and true trees."""
    net = stage_nets(output, prefix)
    table = [
        ("P1", "p", "CLK", net["Y"], "VDD", "plo"),
        ("P2", "p", "CLK", net["Y_N"], "VDD", "plo"),
        ("H3", "p", "BIAS", net["HY"], "VDD", "plo"),
        ("H4", "p", "BIAS", net["HN"], "VDD", "plo"),
        ("P3", "p", net["SB"], net["Y"], net["HY"], "plo"),
        ("P4", "p", net["SA"], net["Y_N"], net["HN"], "plo"),
        ("T3", "n", net["SB"], net["Y"], "VSS", "nlo"),
        ("T4", "n", net["SA"], net["Y_N"], "VSS", "nlo"),
        ("T1", "n", "CLK", net["Y"], net["SA"], "nlo"),
        ("T2", "n", "CLK", net["Y_N"], net["SB"], "nlo"),
        ("T7", "n", net["Y_N"], net["SA"], net["XF"], "nlo"),
        ("T8", "n", net["Y"], net["SB"], net["XT"], "nlo"),
        ("T5", "n", "CLK_N", net["SA"], "VSS", "nlo"),
        ("T6", "n", "CLK_N", net["SB"], "VSS", "nlo"),
    ]
    # a device wider than a strip holds is drawn as equal fingers, and the fingers of a mirror pair pair up
    names = {}
    devices = []
    for name, kind, gate, drain, source, strip in table:
        count = max(1, math.ceil(sizes[name] / MAX_FINGER - 1e-9))
        names[name] = [f"{prefix}{name}" if count == 1 else f"{prefix}{name}f{index}" for index in range(count)]
        devices += [Device(finger, kind, gate, drain, source, round(sizes[name] / count, 3), strip, output, "stage")
                    for finger in names[name]]
    mirror = {}
    for left, right in MIRROR_PAIRS:
        for first, second in zip(names[left], names[right]):
            mirror[first] = second
            mirror[second] = first
    nets = {}
    for left, right in [("Y", "Y_N"), ("SA", "SB"), ("HY", "HN"), ("XF", "XT")]:
        nets[net[left]] = net[right]
        nets[net[right]] = net[left]
    return devices, mirror, nets, [finger for left, _ in MIRROR_PAIRS for finger in names[left]]


def stage_trees(spec):
    """The evaluation tree of each stage, after the function and structure checks."""
    trees = []
    for stage in spec.stages:
        prefix = "" if len(spec.stages) == 1 else f"{stage.output.lower()}_"
        tree = logic.build_tree(stage.true, stage.false, prefix)
        logic.check_function(tree, stage.function, spec.inputs, spec.legal, spec.name)
        problems = logic.structure_check(tree.devices)
        if problems:
            raise logic.LogicError(f"{spec.name}: structure check: " + "; ".join(problems[:4]))
        trees.append(tree)
    return trees


def check(spec):
    stage_trees(spec)
    return PASSED


def circuit(spec, trees=None):
    """Devices of a dual-rail cell from its spec and the trees built for each stage."""
    if trees is None:
        trees = stage_trees(spec)
    ports = []
    for name in spec.inputs:
        ports += [name, f"{name}_N"]
    ports += ["CLK", "CLK_N", "BIAS"]
    for stage in spec.stages:
        ports += [stage.output, f"{stage.output}_N"]
    ports += ["VDD", "VSS"]

    result = Circuit(spec.name, ports)
    single = len(spec.stages) == 1
    for stage, tree in zip(spec.stages, trees):
        prefix = "" if single else f"{stage.output.lower()}_"
        devices, mirror, nets, left = output_stage(stage.output, prefix, spec.sizes)
        result.devices += devices
        result.mirror.update(mirror)
        result.net_mirror.update(nets)
        result.left += left
        for index, device in enumerate(tree.devices):
            result.devices.append(Device(f"{prefix}M{index}", "n", device.gate, device.drain, device.source,
                                         spec.sizes["tree"], "nhi", stage.output, "tree"))
    return result


def cdl(spec):
    return netlist.cdl(circuit(spec), f"cells/{spec.path.name}")


def layout(kit, spec):
    # draw pulls in OR-Tools and imports this module back, so it is loaded on use
    from .. import draw
    return draw.build(kit, circuit(spec))
