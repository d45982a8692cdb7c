"""CP-SAT placement of devices in the diffusion strips."""

from dataclasses import dataclass

from ortools.sat.python import cp_model

SEED = 1
CONFLICT_LIMIT = 200000
ABUT = 2      # gate slots between devices that share a contact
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


def least_span(devices):
    """Least distance from the first to the last gate slot of one strip, ABUT within a chain and APART between."""
    if not devices:
        raise PlacementError("a strip without devices has no span")
    return ABUT * (len(devices) - 1) + (APART - ABUT) * (chains(devices) - 1)


@dataclass
class Unit:
    """Parallel fingers of one device, placed as one piece: finger k sits ABUT * k slots right of the first."""
    devices: list

    @property
    def name(self):
        return self.devices[0].name

    @property
    def first(self):
        return self.devices[0]

    @property
    def span(self):
        return ABUT * (len(self.devices) - 1)

    def ends(self, flipped):
        """(left net, right net) of the whole unit; the fingers alternate their direction."""
        left, right = terminals(self.first, flipped)
        return left, (right if len(self.devices) % 2 else left)


def units(circuit):
    """Devices grouped into units: the fingers of one static gate device, and every other device alone."""
    groups = {}
    order = []
    for device in circuit.devices:
        # fingers are named NAMEfK, and only fingers of one device make a unit
        key = device.name.rsplit("f", 1)[0] if device.role == "static" else device.name
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(device)
    return [Unit(groups[key]) for key in order]


def expand(unit, slot, flipped):
    return {device.name: Placed(device, slot + ABUT * index, flipped != bool(index % 2))
            for index, device in enumerate(unit.devices)}


def place(circuit, limit=CONFLICT_LIMIT):
    """{device name: Placed} and the cell width in slots; the mirror pairs sit symmetric about the centre."""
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
        sized.Add(sized_width >= least_span(members) + 2 * EDGE + 1)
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
        device = unit.first
        for net in (device.gate, device.drain, device.source):
            if net not in ("VDD", "VSS"):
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
