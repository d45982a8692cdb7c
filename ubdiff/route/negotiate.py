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



def tree(grid, net, usable, cost):
    """A Steiner tree by the shortest-path heuristic: join the nearest part to the tree until all are in."""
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

    def weight(group):
        net = group[0]
        places = [place for terminal in grid.terminals[net] for place in terminal.entries]
        columns = [column for column, _ in places] or [0]
        return (-(len(grid.terminals[net]) + (net in grid.ports)) * (max(columns) - min(columns) + 1), group)

    return sorted(result, key=weight)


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


def negotiate(grid, rounds=ROUNDS):
    """PathFinder rounds; returns every net's candidates, the clear round's choice and the rounds used."""
    order = groups(grid)
    history = Counter()
    pressure = defaultdict(Counter)      # element -> nets using it or a neighbour
    trees = {}
    candidates = {net: [] for net in grid.nets}
    usable = {}
    for group in order:
        if len(group) == 2:
            usable[group] = mirror_usable(grid, *group)
        else:
            usable[group] = grid.usable[group[0]]

    def occupy(net, elements, sign):
        for element in elements:
            for near in grid.conflicts[element]:
                pressure[near][net] += sign
                if pressure[near][net] == 0:
                    del pressure[near][net]

    present = PRESENT_FIRST
    for number in range(1, rounds + 1):
        for group in order:
            for net in group:
                if net in trees:
                    occupy(net, trees[net].elements, -1)

            def cost(element, group=group):
                items = (element, grid.mirror_element(element, grid.axis(group[0])))[:len(group)]
                total = 0.0
                for item in items:
                    others = sum(1 for owner in pressure[item] if owner not in group)
                    total += (grid.costs[item] + history[item]) * (1 + present * others)
                return total

            found = tree(grid, group[0], usable[group], cost)
            trees[group[0]] = found
            if len(group) == 2:
                axis = grid.axis(group[0])
                image = frozenset(grid.mirror_element(element, axis) for element in found.elements)
                pin = None
                if found.pin is not None:
                    pin = (grid.image_column(found.pin[0], axis), found.pin[1])
                trees[group[1]] = Candidate(image, pin)
            for net in group:
                occupy(net, trees[net].elements, +1)

        # record the round, then charge history where nets still meet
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

# selection
