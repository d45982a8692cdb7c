"""CP-SAT placement of devices in the diffusion strips."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

from .templates.lvdcsl import Circuit

SEED = 1
CONFLICT_LIMIT = 200000
ABUT = 2      # gate slots between devices that share a contact
BARE = 1      # gate slots between devices that share a bare series node
APART = 4     # gate slots between devices on separate diffusions
EDGE = 2      # first gate slot, leaving slot 0 free of diffusion


class PlacementError(Exception):
    pass


@dataclass
class Placed:
    device: object
    slot: int          # gate column
    flipped: bool      # drain on the left

    @property
    def left(self):
        return self.device.drain if self.flipped else self.device.source

    @property
    def right(self):
        return self.device.source if self.flipped else self.device.drain


def solver(limit):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_number_of_conflicts = limit
    return engine


def terminals(device, flipped):
    return (device.drain, device.source) if flipped else (device.source, device.drain)


def chains(devices):
    """Least number of abutted chains that hold the devices of one strip."""
    degree = {}
    joined = {}
    for device in devices:
        if not device.source or not device.drain:
            raise PlacementError(f"{device.name} has no source or drain net")
        for net, other in ((device.source, device.drain), (device.drain, device.source)):
            degree[net] = degree.get(net, 0) + 1
            joined.setdefault(net, set()).add(other)

    # Every chain is a trail in the diffusion graph, with nets as nodes and devices as edges.
    # A connected part with k odd nets needs max(1, k / 2) trails.
    count = 0
    seen = set()
    for start in sorted(joined):
        if start in seen:
            continue
        seen.add(start)
        part = [start]
        for net in part:
            for other in sorted(joined[net] - seen):
                seen.add(other)
                part.append(other)
        odd = sum(degree[net] % 2 for net in part)
        count += max(1, odd // 2)
    return count


def least_span(devices, bare=0):
    """Least distance from the first to the last gate slot of one strip, ABUT within a chain and APART between;
    each of the strip's bare series nodes saves a slot."""
    if not devices:
        raise PlacementError("a strip without devices has no span")
    return ABUT * (len(devices) - 1) + (APART - ABUT) * (chains(devices) - 1) - (ABUT - BARE) * bare


def bare_nets(devices, ports=()):
    """{net: (device, device)} for the tree's series nodes that join two devices and nothing else.

    Such a node needs no contact, so its devices sit BARE slots apart with uncontacted diffusion between
    their gates. Only the upper NMOS strip has a free row for the second gate contact."""
    ends, gates = {}, set()
    for device in devices:
        gates.add(device.gate)
        for net in (device.drain, device.source):
            ends.setdefault(net, []).append(device)
    return {net: tuple(found) for net, found in sorted(ends.items())
            if len(found) == 2 and found[0] is not found[1] and net not in gates
            and net not in ("VDD", "VSS") and net not in ports
            and all(device.role == "tree" and device.strip == "nhi" for device in found)}


@dataclass
class Unit:
    """Devices placed as one piece: the parallel fingers of one device, finger k ABUT * k slots right of the
    first and turned every other time, or two devices on a bare series node, BARE slots apart."""
    devices: list
    bare: str = ""               # the node between the two devices of a bare pair

    @property
    def name(self):
        return self.devices[0].name

    @property
    def first(self):
        return self.devices[0]

    @property
    def span(self):
        return BARE if self.bare else ABUT * (len(self.devices) - 1)

    def outer(self, device):
        return device.drain if device.source == self.bare else device.source

    def ends(self, flipped):
        """(left net, right net) of the whole unit."""
        if self.bare:
            ends = (self.outer(self.devices[0]), self.outer(self.devices[1]))
            return ends[::-1] if flipped else ends
        left, right = terminals(self.first, flipped)
        return left, (right if len(self.devices) % 2 else left)


def units(circuit):
    """Devices grouped into units: the fingers of one static gate device, the two devices of each bare series
    node, and every other device alone."""
    groups = {}
    order = []
    bare = {}
    for net, pair in bare_nets(circuit.devices, circuit.ports).items():
        for device in pair:
            bare[device.name] = net
    for device in circuit.devices:
        # fingers are named NAMEfK, and only fingers of one device make a unit
        key = device.name.rsplit("f", 1)[0] if device.role == "static" else device.name
        if device.name in bare:
            key = ("bare", bare[device.name])
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    return [Unit(groups[key], key[1] if isinstance(key, tuple) else "") for key in order]


def expand(unit, slot, flipped):
    if unit.bare:
        # unturned, the first device is on the left with the node on its right
        left, right = unit.devices[::-1] if flipped else unit.devices
        return {left.name: Placed(left, slot, left.source == unit.bare),
                right.name: Placed(right, slot + BARE, right.drain == unit.bare)}
    return {device.name: Placed(device, slot + ABUT * index, flipped != bool(index % 2))
            for index, device in enumerate(unit.devices)}


def place(circuit, limit=CONFLICT_LIMIT):
    """{device name: Placed} and the cell width in slots; each stage's mirror axis goes into circuit.axes.

    A cell with one output stage is placed in one model, with the mirror pairs symmetric about the centre.
    A cell with more is placed as slices, one for each stage, side by side."""
    stages = list(dict.fromkeys(device.stage for device in circuit.devices if device.role == "stage"))
    if len(stages) > 1:
        return place_slices(circuit, stages, limit)
    placed, width = solve(circuit, limit)
    for stage in stages:
        circuit.axes[stage] = width - 1
    return placed, width


def part(circuit, label, devices):
    names = {device.name for device in devices}
    return Circuit(f"{circuit.name} {label}", circuit.ports, devices,
                   {name: other for name, other in circuit.mirror.items() if name in names},
                   left=[name for name in circuit.left if name in names])


def place_slices(circuit, stages, limit):
    """Each output stage as a symmetric block in the lower strips, its tree alone in the upper strip and
    centred over it, and the slices side by side. Every model is small enough to be proved."""
    placed, offset = {}, 0
    for stage in stages:
        block = part(circuit, f"{stage} stage", [device for device in circuit.devices
                                                 if device.stage == stage and device.role == "stage"])
        tree = part(circuit, f"{stage} tree", [device for device in circuit.devices
                                               if device.stage == stage and device.role == "tree"])
        block_placed, block_width = solve(block, limit)
        tree_placed, tree_width = solve(tree, limit) if tree.devices else ({}, 0)
        width = max(block_width, tree_width)
        block_start = offset + (width - block_width) // 2
        tree_start = offset + (width - tree_width) // 2
        for items, start in ((block_placed, block_start), (tree_placed, tree_start)):
            for name, item in items.items():
                placed[name] = Placed(item.device, item.slot + start, item.flipped)
        circuit.axes[stage] = 2 * block_start + block_width - 1
        offset += width
    unplaced = sorted({device.name for device in circuit.devices} - set(placed))
    if unplaced:
        raise PlacementError(f"{circuit.name}: {', '.join(unplaced)} belong to no slice")
    return placed, offset


def solve(circuit, limit=CONFLICT_LIMIT):
    """One placement model: the least width, then the least net spans at that width."""
    model = cp_model.CpModel()
    devices = units(circuit)
    unit_of = {device.name: unit for unit in devices for device in unit.devices}
    most = sum(APART + unit.span for unit in devices) + 2 * EDGE + 2
    width = model.NewIntVar(0, most, "width")
    slot = {d.name: model.NewIntVar(EDGE, most, f"slot_{d.name}") for d in devices}
    flip = {d.name: model.NewBoolVar(f"flip_{d.name}") for d in devices}

    for device in devices:
        if device.span:
            model.Add(slot[device.name] + device.span + EDGE <= width - 1)
        else:
            model.Add(slot[device.name] + EDGE <= width - 1)

    # no overlap within a strip
    strips = {}
    for device in devices:
        strips.setdefault(device.first.strip, []).append(device)
    for members in strips.values():
        for i, first in enumerate(members):
            for second in members[i + 1:]:
                first_left = model.NewBoolVar(f"order_{first.name}_{second.name}")
                for left, right, before in ((first, second, first_left), (second, first, first_left.Not())):
                    share = model.NewBoolVar(f"share_{left.name}_{right.name}")
                    model.AddImplication(share, before)
                    gap = slot[right.name] - slot[left.name]
                    if left.span:
                        gap = gap - left.span
                    model.Add(gap >= ABUT).OnlyEnforceIf(before)
                    model.Add(gap >= APART).OnlyEnforceIf([before, share.Not()])
                    for left_flip in (False, True):
                        for right_flip in (False, True):
                            if left.ends(left_flip)[1] != right.ends(right_flip)[0]:
                                model.AddBoolOr([share.Not(),
                                                 flip[left.name].Not() if left_flip else flip[left.name],
                                                 flip[right.name].Not() if right_flip else flip[right.name]])

    # NMOS and PMOS of one static gate input on one column
    for first, second in circuit.columns:
        model.Add(slot[unit_of[first].name] == slot[unit_of[second].name])

    # mirror pairs, with the Y side of the stage on the left
    for name, other in circuit.mirror.items():
        if name < other:
            model.Add(slot[name] + slot[other] == width - 1)
            model.Add(flip[name] != flip[other])
    for name in circuit.left:
        model.Add(2 * slot[name] < width - 1)

    # least width, with a bound from each strip
    # Pairwise ordering alone cannot prove the width of a long chain, so we add the strip bounds.
    # They go into a copy only. At a fixed width they are redundant, but in the span solve they
    # would change which of several equal placements comes back.
    sized = model.clone()
    sized_width = sized.get_int_var_from_proto_index(width.Index())
    for strip in sorted(strips):
        members = [device for unit in strips[strip] for device in unit.devices]
        nodes = sum(1 for unit in strips[strip] if unit.bare)
        sized.Add(sized_width >= least_span(members, nodes) + 2 * EDGE + 1)
    sized.Minimize(sized_width)
    engine = solver(limit)
    status = engine.Solve(sized)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{circuit.name}: placement ended {engine.StatusName(status)}, not OPTIMAL")
    least = engine.Value(sized_width)

    # least net spans at that width
    model.Add(width == least)

    spans = []
    touching = {}
    for unit in devices:
        for device in unit.devices:
            for net in (device.gate, device.drain, device.source):
                if net not in ("VDD", "VSS") and net != unit.bare:
                    touching.setdefault(net, set()).add(unit.name)
    for net, names in sorted(touching.items()):
        if len(names) < 2:
            continue
        low = model.NewIntVar(0, most, f"low_{net}")
        high = model.NewIntVar(0, most, f"high_{net}")
        model.AddMinEquality(low, [slot[name] for name in sorted(names)])
        model.AddMaxEquality(high, [slot[name] for name in sorted(names)])
        spans.append(high - low)
    model.Minimize(sum(spans))
    engine = solver(limit)
    status = engine.Solve(model)
    if status != cp_model.OPTIMAL:
        raise PlacementError(f"{circuit.name}: placement of the net spans ended {engine.StatusName(status)}, "
                             "not OPTIMAL")
    placed = {}
    for unit in devices:
        placed.update(expand(unit, engine.Value(slot[unit.name]), bool(engine.Value(flip[unit.name]))))
    return placed, engine.Value(width)
