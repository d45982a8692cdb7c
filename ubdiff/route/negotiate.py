"""PathFinder negotiation: every net's Steiner tree, round after round, each kept as a candidate."""

import heapq
import math
from collections import Counter, defaultdict

from .grid import Candidate, RoutingError, element_ends

ROUNDS = 200                # negotiation rounds at most

# PathFinder costs: present sharing grows each round, history stays
PRESENT_FIRST = 0.5
PRESENT_GROWTH = 1.6
HISTORY_STEP = 4


def tree(grid, net, usable, cost, targets=None):
    """A Steiner tree by the shortest-path heuristic: join the nearest part to the tree until all are in."""
    if targets is None:
        targets = grid.targets(net, usable)
    if any(not entries for entries in targets):
        raise RoutingError(f"{grid.name}: net {net} has a part with no usable grid point")
    if len(targets) < 2:
        return Candidate(frozenset())
    nodes = {node for node, _, _ in targets[0]}
    elements = set()
    pin = None
    remaining = list(range(1, len(targets)))
    while remaining:
        goals = defaultdict(list)
        for index in remaining:
            for node, extra, name in targets[index]:
                goals[node].append((sum(cost(element) for element in extra), index, extra, name))
        found = search(grid, nodes, usable, cost, goals)
        if found is None:
            names = [targets[index][0][2] for index in remaining]
            raise RoutingError(f"{grid.name}: net {net} cannot reach its part {names[0][0]} "
                               f"{names[0][1]} on the grid")
        path, (_, index, extra, name) = found
        for element in path + list(extra):
            elements.add(element)
            nodes.update(node for node in element_ends(element) if node is not None)
        if name[0] == "terminal":
            nodes.update(name[1])
        if name[0] == "pin":
            pin = name[1]
        remaining.remove(index)
    return Candidate(frozenset(elements), pin)


def search(grid, sources, usable, cost, goals):
    """Dijkstra from the tree to the cheapest goal; ties broken on the grid order."""
    best = {}
    heap = []
    for node in sorted(sources):
        best[node] = 0.0
        heapq.heappush(heap, (0.0, node, None, None))
    came = {}
    done = set()
    result = None
    while heap:
        distance_so_far, node, element, previous = heapq.heappop(heap)
        if result is not None and distance_so_far >= result[0]:
            break
        if node in done:
            continue
        done.add(node)
        if element is not None:
            came[node] = (element, previous)
        for extra_cost, index, extra, name in goals.get(node, ()):
            total = distance_so_far + extra_cost
            if result is None or (total, index) < (result[0], result[1][1]):
                result = (total, (extra_cost, index, extra, name), node)
        for element, other in grid.adjacent[node]:
            if other in done or element not in usable:
                continue
            step = distance_so_far + cost(element)
            if step < best.get(other, math.inf):
                best[other] = step
                heapq.heappush(heap, (step, other, element, node))
    if result is None:
        return None
    _, goal, node = result
    path = []
    while node in came:
        element, node = came[node]
        path.append(element)
    return path, goal


def groups(grid):
    """Nets routed in one search: a net with its mirror image, or a net alone, in a fixed order."""
    result, done = [], set()
    for net in grid.nets:
        if net in done:
            continue
        other = grid.mirror.get(net)
        group = (net, other) if other in grid.nets else (net,)
        done.update(group)
        result.append(group)

    return sorted(result, key=lambda group: (spread(grid, group[0]), group))


def spread(grid, net):
    """Sort key that puts nets with many terminals over a wide span first."""
    places = [place for terminal in grid.terminals[net] for place in terminal.entries]
    columns = [column for column, _ in places] or [0]
    return -(len(grid.terminals[net]) + (net in grid.ports)) * (max(columns) - min(columns) + 1)


def mirror_usable(grid, net, other):
    """Elements of net whose image is usable by its mirror net, and which stay clear of their own image."""
    image_usable = grid.usable[other]
    result = set()
    for element in grid.usable[net]:
        image = grid.mirror_element(element, grid.axis(net))
        if image is None or image not in image_usable:
            continue
        if image in grid.conflicts[element]:
            continue
        result.add(element)
    mirrored = sorted((grid.mirror_node((1, column, row), grid.axis(net)) or (None, -1, row))[1:]
                      for terminal in grid.terminals[net] for column, row in terminal.entries)
    own = sorted((column, row) for terminal in grid.terminals[other] for column, row in terminal.entries)
    if mirrored != own or (net in grid.ports) != (other in grid.ports):
        raise RoutingError(f"{grid.name}: nets {net} and {other} are not mirror images, so they cannot be "
                           "routed as images")
    return result


def whole_steps(grid):
    """Steps of a grid without mirror regions: each net whole, a mirror pair as one net and its image."""
    steps = []
    for group in groups(grid):
        if len(group) == 2:
            usable = mirror_usable(grid, *group)
            images = {group[0]: (group[1], grid.axis(group[0]))}
        else:
            usable = grid.usable[group[0]]
            images = {}
        steps.append(Step(group[0], group[0], usable, images=images))
    return steps


class Step:
    """One search of a round: a net or a part of it, and its image for the mirror net where it has one."""

    def __init__(self, key, net, usable, targets=None, images=None):
        self.key = key
        self.net = net
        self.usable = usable
        self.targets = targets        # None: the grid's own targets of the net, or a function of the parts so far
        self.images = images or {}    # net -> (image net, axis)


def negotiate(grid, rounds=ROUNDS):
    """PathFinder rounds; returns every net's candidates, the clear round's choice and the rounds used."""
    steps = region_steps(grid) if grid.regions else whole_steps(grid)
    history = Counter()
    pressure = defaultdict(Counter)      # element -> nets using it or a neighbour
    parts = {}                           # (step key, net) -> Candidate
    candidates = {net: [] for net in grid.nets}

    def occupy(net, elements, sign):
        for element in elements:
            for near in grid.conflicts[element]:
                pressure[near][net] += sign
                if pressure[near][net] == 0:
                    del pressure[near][net]

    def whole(net):
        elements = set()
        pin = None
        for (_, owner), part in sorted(parts.items()):
            if owner == net:
                elements |= part.elements
                pin = part.pin if part.pin is not None else pin
        return Candidate(frozenset(elements), pin)

    present = PRESENT_FIRST
    for number in range(1, rounds + 1):
        for step in steps:
            written = sorted({step.net} | {image for image, _ in step.images.values()})
            for net in written:
                if (step.key, net) in parts:
                    occupy(net, parts.pop((step.key, net)).elements, -1)

            def cost(element, step=step):
                items = [(element, step.net)]
                for image, axis in step.images.values():
                    items.append((grid.mirror_element(element, axis), image))
                total = 0.0
                for item, owner_net in items:
                    others = sum(1 for owner in pressure[item] if owner != owner_net)
                    total += (grid.costs[item] + history[item]) * (1 + present * others)
                return total

            targets = step.targets(parts) if callable(step.targets) else step.targets
            found = tree(grid, step.net, step.usable, cost, targets)
            parts[(step.key, step.net)] = found
            for image, axis in step.images.values():
                pin = None
                if found.pin is not None:
                    pin = (grid.image_column(found.pin[0], axis), found.pin[1])
                mirrored = frozenset(grid.mirror_element(element, axis) for element in found.elements)
                if image == step.net:
                    # a self-symmetric net is its part and the part's image together
                    parts[(step.key, image)] = Candidate(found.elements | mirrored, found.pin)
                else:
                    parts[(step.key, image)] = Candidate(mirrored, pin)
            for net in written:
                occupy(net, parts[(step.key, net)].elements, +1)

        # record the round, then charge history where nets still meet
        trees = {net: whole(net) for net in grid.nets}
        for net in grid.nets:
            if trees[net] not in candidates[net]:
                candidates[net].append(trees[net])
        clashing = set()
        places = set()
        for net in grid.nets:
            for element in trees[net].elements:
                if any(owner != net for owner in pressure[element]):
                    history[element] += HISTORY_STEP
                    clashing.add(net)
                    places.add(element)
        if not clashing:
            choice = {net: candidates[net].index(trees[net]) for net in grid.nets}
            return candidates, choice, number
        present *= PRESENT_GROWTH
    shown = ", ".join(f"{kind} at column {column} row {row}" for kind, column, row in sorted(places)[:6])
    raise RoutingError(f"{grid.name}: negotiation ended its {rounds} rounds with nets still in conflict: "
                       f"{', '.join(sorted(clashing))} ({len(places)} elements, such as {shown})")


# mirror regions

def region_steps(grid):
    """Steps of a grid with mirror regions.

    In each region the left part of every net that has terminals left of the axis is routed, and its image
    becomes the right part of the mirror net (of the net itself where it is self-symmetric, whose part also
    reaches the axis to join its image). A part leaves the region, upward over the VDD rail or across a
    side, where its net goes on outside. Outside, each net joins its exits, its other terminals and its pin,
    and a net without a region keeps out of every region and its band.
    """
    plan = grid.region_plan()
    steps = []
    for index, region in enumerate(grid.regions):
        for net in sorted(plan.left[index]):
            image = grid.region_nets[net]
            usable = grid.left_usable(index, net)
            targets = [[((1, column, row), (), ("terminal", tuple((1, c, r) for c, r in terminal.entries)))
                        for column, row in terminal.entries] for terminal in plan.left[index][net]]
            if net == "BIAS":
                targets.append(grid.targets("BIAS", usable)[-1])
            elif image == net:
                targets.append(grid.axis_entries(index, usable))
            if net in plan.leaves:
                targets.append(grid.exit_entries(index, usable, sideways=net in plan.shared))
            steps.append(Step(("left", index, net), net, usable, targets, {image: (image, region.axis)}))

    order = sorted(plan.leaves | (set(grid.nets) - set(grid.region_nets)), key=lambda net: (spread(grid, net), net))
    for net in order:
        usable = grid.outside_usable(net)

        def targets(parts, net=net, usable=usable):
            # A self-symmetric part is joined across its axis, so either of its two exits will do.
            found = []
            for (key, owner), part in sorted(parts.items()):
                if owner != net or key[0] != "left":
                    continue
                exits = [grid.exit_node(element) for element in sorted(part.elements)
                         if grid.exit_region(element) is not None]
                entries = [(node, (), ("terminal", (node,))) for node in exits]
                if grid.region_nets[net] == net:
                    found += [entries] if entries else []
                else:
                    found += [[entry] for entry in entries]
            own = grid.targets(net, usable, outside=True)
            return found + own

        steps.append(Step(("out", net), net, usable, targets))
    return steps
