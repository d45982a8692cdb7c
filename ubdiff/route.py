"""Routing of a cell on a grid of Metal1 and Metal2 points: negotiation, then a selection ILP on CP-SAT."""

import heapq
import math
import time
from collections import Counter, defaultdict, deque
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from . import frame
from .frame import column_x

SEED = 1
ROUNDS = 200                # negotiation rounds at most
CONFLICT_LIMIT = 200000     # selection
PIN_ROWS = 3                # grid points in a Metal2 pin
WIDEST_SPACE = 0.3
BIAS_ROW = frame.ROWS.index(frame.BIAS_Y)

COST = {"h1": 10, "v1": 10, "h2": 12, "v2": 12, "via1": 20, "via2": 20}

# PathFinder costs: present sharing grows each round, history stays
PRESENT_FIRST = 0.5
PRESENT_GROWTH = 1.6
HISTORY_STEP = 4


class RoutingError(Exception):
    pass


@dataclass
class Routed:
    wires: dict                  # net -> sorted elements
    pins: dict                   # net -> (column, first row)
    status: str
    stats: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Candidate:
    elements: frozenset
    pin: tuple = None            # (column, first row) of a port's Metal2 run

    @property
    def cost(self):
        return sum(COST[element[0]] for element in self.elements)


# grid elements

def element_ends(element):
    """The grid nodes an element joins, as (layer, column, row); a Via2 has only its Metal2 node."""
    kind, column, row = element
    if kind == "h1":
        return (1, column, row), (1, column + 1, row)
    if kind == "v1":
        return (1, column, row), (1, column, row + 1)
    if kind == "h2":
        return (2, column, row), (2, column + 1, row)
    if kind == "v2":
        return (2, column, row), (2, column, row + 1)
    if kind == "via1":
        return (1, column, row), (2, column, row)
    return (2, column, row), None


def element_shapes(element, sizes):
    """(layer, left, bottom, right, top) of each shape an element draws."""
    kind, column, row = element
    x, y = column_x(column), frame.ROWS[row]
    if kind in ("h1", "h2"):
        half = (sizes.wire1 if kind == "h1" else sizes.wire2) / 2
        layer = "Metal1" if kind == "h1" else "Metal2"
        return [(layer, x - half, y - half, column_x(column + 1) + half, y + half)]
    if kind in ("v1", "v2"):
        half = (sizes.wire1 if kind == "v1" else sizes.wire2) / 2
        layer = "Metal1" if kind == "v1" else "Metal2"
        return [(layer, x - half, y - half, x + half, frame.ROWS[row + 1] + half)]
    cut = sizes.via / 2
    pad2 = [("Metal2", x - sizes.pad2[0] / 2, y - sizes.pad2[1] / 2, x + sizes.pad2[0] / 2, y + sizes.pad2[1] / 2)]
    if kind == "via1":
        return [("Via1", x - cut, y - cut, x + cut, y + cut),
                ("Metal1", x - sizes.pad1[0] / 2, y - sizes.pad1[1] / 2, x + sizes.pad1[0] / 2, y + sizes.pad1[1] / 2)] + pad2
    return [("Via2", x - cut, y - cut, x + cut, y + cut)] + pad2


def mirror_element(element, axis):
    """The image of an element about the axis, given as the column sum of a column and its image."""
    kind, column, row = element
    if kind in ("h1", "h2"):
        return (kind, axis - 1 - column, row)
    return (kind, axis - column, row)


def mirror_node(node, axis):
    layer, column, row = node
    return (layer, axis - column, row)


def distance(first, second):
    dx = max(0.0, max(first[0], second[0]) - min(first[2], second[2]))
    dy = max(0.0, max(first[1], second[1]) - min(first[3], second[3]))
    return math.hypot(dx, dy)


def all_elements(columns):
    rows = len(frame.ROWS)
    result = []
    for column in range(columns):
        for row in range(rows):
            if column + 1 < columns:
                result += [("h1", column, row), ("h2", column, row)]
            if row + 1 < rows:
                if row + 1 != frame.HALF:
                    result.append(("v1", column, row))
                result.append(("v2", column, row))
            result.append(("via1", column, row))
            if row == BIAS_ROW:
                result.append(("via2", column, row))
    return result


def pin_run(column, first):
    return tuple(("v2", column, row) for row in range(first, first + PIN_ROWS - 1))


def bucket_keys(layer, rect, margin):
    for gx in range(int((rect[0] - margin) // 1.0), int((rect[2] + margin) // 1.0) + 1):
        for gy in range(int((rect[1] - margin) // 1.0), int((rect[3] + margin) // 1.0) + 1):
            yield layer, gx, gy


class Problem:
    """The routing of one cell: terminals, the shapes already drawn and the grid between them."""

    def __init__(self, name, columns, terminals, fixed, ports, sizes, rules, mirror=None, axes=None):
        self.name = name
        self.columns = columns
        self.axes = dict(axes or {})    # net -> its mirror axis as a column sum; the cell's centre by default
        self.sizes = sizes
        self.rules = rules
        self.spacing = {"Metal1": rules.metal1_space, "Metal2": rules.metal2_space,
                        "Via1": rules.via_space, "Via2": rules.via_space, "Metal3": rules.metal2_space}
        self.fixed = fixed              # list of (net, layer, (l, b, r, t))
        self.mirror = dict(mirror or {})

        self.terminals = defaultdict(list)
        for terminal in terminals:
            if terminal.net in ("VDD", "VSS"):
                continue
            self.terminals[terminal.net].append(terminal)
        self.ports = [port for port in ports if port not in ("VDD", "VSS", "BIAS")]
        self.nets = sorted(set(self.terminals) | set(self.ports))

        self.elements = all_elements(columns)
        self.shapes = {element: element_shapes(element, sizes) for element in self.elements}
        self.usable = self.clear_of_fixed()
        self.conflicts = self.neighbours()
        self.covered = {net: self.fixed_metal(net) | {(1, column, row) for terminal in self.terminals[net]
                                                      for column, row in terminal.entries}
                        for net in self.nets}
        self.adjacent = defaultdict(list)
        for element in self.elements:
            first, second = element_ends(element)
            if second is not None:
                self.adjacent[first].append((element, second))
                self.adjacent[second].append((element, first))

    # grid preparation

    def clear_of_fixed(self):
        """{net: set of elements} that keep clear of the fixed shapes of other nets."""
        buckets = defaultdict(list)
        for index, (owner, layer, rect) in enumerate(self.fixed):
            for key in bucket_keys(layer, rect, WIDEST_SPACE):
                buckets[key].append(index)
        foreign = defaultdict(set)
        for element in self.elements:
            for layer, *rect in self.shapes[element]:
                near = sorted({index for key in bucket_keys(layer, rect, 0.0) for index in buckets.get(key, ())})
                for index in near:
                    owner, _, fixed_rect = self.fixed[index]
                    space = self.spacing[layer]
                    if layer == "Metal1" and min(fixed_rect[2] - fixed_rect[0],
                                                 fixed_rect[3] - fixed_rect[1]) > WIDEST_SPACE:
                        space = self.rules.metal1_wide_space
                    if distance(rect, fixed_rect) < space - 1e-6:
                        foreign[element].add(owner)
        result = {}
        for net in self.nets:
            result[net] = {element for element in self.elements
                           if not (foreign[element] - {net}) and (element[0] != "via2" or net == "BIAS")}
        return result

    def neighbours(self):
        """{element: elements whose shapes come closer than the spacing of a shared layer}, itself included."""
        result = {element: {element} for element in self.elements}
        for layer, space in self.spacing.items():
            items = [(element, rect) for element in self.elements
                     for name, *rect in self.shapes[element] if name == layer]
            grid = defaultdict(list)
            for index, (_, rect) in enumerate(items):
                for key in bucket_keys(layer, rect, space):
                    grid[key].append(index)
            for members in grid.values():
                for position, first in enumerate(members):
                    for second in members[position + 1:]:
                        one, two = items[first], items[second]
                        if one[0] != two[0] and distance(one[1], two[1]) < space - 1e-6:
                            result[one[0]].add(two[0])
                            result[two[0]].add(one[0])
        return {element: tuple(sorted(near)) for element, near in result.items()}

    def fixed_metal(self, net):
        """Metal1 and Metal2 grid nodes covered by a fixed shape of the net."""
        nodes = set()
        for owner, layer, rect in self.fixed:
            if owner != net or layer not in ("Metal1", "Metal2"):
                continue
            level = 1 if layer == "Metal1" else 2
            for column in range(self.columns):
                x = column_x(column)
                if not rect[0] - 1e-9 <= x <= rect[2] + 1e-9:
                    continue
                for row, y in enumerate(frame.ROWS):
                    if rect[1] - 1e-9 <= y <= rect[3] + 1e-9:
                        nodes.add((level, column, row))
        return nodes

    # what each net must reach

    def targets(self, net, usable):
        """The parts a net joins: each a list of (node, elements added on arrival, name)."""
        result = []
        for terminal in self.terminals[net]:
            nodes = [(1, column, row) for column, row in terminal.entries]
            result.append([(node, (), ("terminal", tuple(nodes))) for node in nodes])
        if net == "BIAS":
            # a Via2 up to the Metal3 track, always with a Metal2 wire under it for the least area
            entries = []
            for column in range(self.columns):
                via = ("via2", column, BIAS_ROW)
                if via not in usable:
                    continue
                for element, other in self.adjacent[(2, column, BIAS_ROW)]:
                    if element in usable and element[0] in ("h2", "v2"):
                        entries.append((other, (element, via), ("bias", column)))
            result.append(entries)
        if net in self.ports:
            entries = []
            for column in range(self.columns):
                for first in range(len(frame.ROWS) - PIN_ROWS + 1):
                    run = pin_run(column, first)
                    if all(element in usable for element in run):
                        for row in range(first, first + PIN_ROWS):
                            entries.append(((2, column, row), run, ("pin", (column, first))))
            result.append(entries)
        return result

    def tree(self, net, usable, cost):
        """A Steiner tree by the shortest-path heuristic: join the nearest part to the tree until all are in."""
        targets = self.targets(net, usable)
        if any(not entries for entries in targets):
            raise RoutingError(f"{self.name}: net {net} has a part with no usable grid point")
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
            found = self.search(nodes, usable, cost, goals)
            if found is None:
                names = [targets[index][0][2] for index in remaining]
                raise RoutingError(f"{self.name}: net {net} cannot reach its part {names[0][0]} "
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

    def search(self, sources, usable, cost, goals):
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
            for element, other in self.adjacent[node]:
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

    def axis(self, net):
        return self.axes.get(net, self.columns - 1)

    # negotiation

    def groups(self):
        """Nets routed in one search: a net with its mirror image, or a net alone, in a fixed order."""
        result, done = [], set()
        for net in self.nets:
            if net in done:
                continue
            other = self.mirror.get(net)
            group = (net, other) if other in self.nets else (net,)
            done.update(group)
            result.append(group)

        def weight(group):
            net = group[0]
            places = [place for terminal in self.terminals[net] for place in terminal.entries]
            columns = [column for column, _ in places] or [0]
            return (-(len(self.terminals[net]) + (net in self.ports)) * (max(columns) - min(columns) + 1), group)

        return sorted(result, key=weight)

    def mirror_usable(self, net, other):
        """Elements of net whose image is usable by its mirror net, and which stay clear of their own image."""
        image_usable = self.usable[other]
        result = set()
        for element in self.usable[net]:
            image = mirror_element(element, self.axis(net))
            if image not in image_usable:
                continue
            if image in self.conflicts[element]:
                continue
            result.add(element)
        mirrored = sorted((mirror_node((1, column, row), self.axis(net))[1:]
                           for terminal in self.terminals[net] for column, row in terminal.entries))
        own = sorted((column, row) for terminal in self.terminals[other] for column, row in terminal.entries)
        if mirrored != own or (net in self.ports) != (other in self.ports):
            raise RoutingError(f"{self.name}: nets {net} and {other} are not mirror images, so they cannot be "
                               "routed as images")
        return result

    def negotiate(self, rounds=ROUNDS):
        """PathFinder rounds; returns every net's candidates, the clear round's choice and the rounds used."""
        order = self.groups()
        history = Counter()
        pressure = defaultdict(Counter)      # element -> nets using it or a neighbour
        trees = {}
        candidates = {net: [] for net in self.nets}
        usable = {}
        for group in order:
            if len(group) == 2:
                usable[group] = self.mirror_usable(*group)
            else:
                usable[group] = self.usable[group[0]]

        def occupy(net, elements, sign):
            for element in elements:
                for near in self.conflicts[element]:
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
                    items = (element, mirror_element(element, self.axis(group[0])))[:len(group)]
                    total = 0.0
                    for item in items:
                        others = sum(1 for owner in pressure[item] if owner not in group)
                        total += (COST[item[0]] + history[item]) * (1 + present * others)
                    return total

                found = self.tree(group[0], usable[group], cost)
                trees[group[0]] = found
                if len(group) == 2:
                    axis = self.axis(group[0])
                    image = frozenset(mirror_element(element, axis) for element in found.elements)
                    pin = None
                    if found.pin is not None:
                        pin = (axis - found.pin[0], found.pin[1])
                    trees[group[1]] = Candidate(image, pin)
                for net in group:
                    occupy(net, trees[net].elements, +1)

            # record the round, then charge history where nets still meet
            for net in self.nets:
                if trees[net] not in candidates[net]:
                    candidates[net].append(trees[net])
            clashing = set()
            places = set()
            for net in self.nets:
                for element in trees[net].elements:
                    if any(owner != net for owner in pressure[element]):
                        history[element] += HISTORY_STEP
                        clashing.add(net)
                        places.add(element)
            if not clashing:
                choice = {net: candidates[net].index(trees[net]) for net in self.nets}
                return candidates, choice, number
            present *= PRESENT_GROWTH
        shown = ", ".join(f"{kind} at column {column} row {row}" for kind, column, row in sorted(places)[:6])
        raise RoutingError(f"{self.name}: negotiation ended its {rounds} rounds with nets still in conflict: "
                           f"{', '.join(sorted(clashing))} ({len(places)} elements, such as {shown})")

    # selection

    def select(self, candidates, hint, limit=CONFLICT_LIMIT):
        """The least-cost choice of one candidate for each net, with no element shared or too close."""
        model = cp_model.CpModel()
        choose = {net: [model.NewBoolVar(f"{net}_{index}") for index in range(len(items))]
                  for net, items in candidates.items()}
        for net in self.nets:
            model.AddExactlyOne(choose[net])
        for net, other in sorted(self.mirror.items()):
            if net < other and net in choose and other in choose:
                for first, second in zip(choose[net], choose[other]):
                    model.Add(first == second)

        # occupancy of each element by each net
        uses = defaultdict(lambda: defaultdict(list))
        for net in self.nets:
            for index, candidate in enumerate(candidates[net]):
                for element in candidate.elements:
                    uses[element][net].append(choose[net][index])
        for element in sorted(uses):
            for near in self.conflicts[element]:
                if near < element or near not in uses:
                    continue
                for net in sorted(uses[element]):
                    others = [variable for owner in sorted(uses[near]) if owner != net
                              for variable in uses[near][owner]]
                    if others:
                        model.Add(sum(uses[element][net]) + sum(others) <= 1)

        model.Minimize(sum(candidate.cost * choose[net][index] for net in self.nets
                           for index, candidate in enumerate(candidates[net])))
        for net in self.nets:
            for index, variable in enumerate(choose[net]):
                model.AddHint(variable, index == hint[net])

        engine = cp_model.CpSolver()
        engine.parameters.num_workers = 1
        engine.parameters.random_seed = SEED
        engine.parameters.max_number_of_conflicts = limit
        status = engine.Solve(model)
        name = engine.StatusName(status)
        if status == cp_model.FEASIBLE:
            raise RoutingError(f"{self.name}: selection ended FEASIBLE, not OPTIMAL, at its count of {limit} "
                               f"conflicts, which is a timeout (nets {', '.join(self.nets)})")
        if status != cp_model.OPTIMAL:
            raise RoutingError(f"{self.name}: selection ended {name}, not OPTIMAL, after {engine.NumConflicts()} "
                               f"of {limit} conflicts (nets {', '.join(self.nets)})")
        chosen = {net: candidates[net][next(index for index, variable in enumerate(choose[net])
                                            if engine.Value(variable))] for net in self.nets}
        return chosen, {"status": name, "conflicts": engine.NumConflicts(), "objective": engine.ObjectiveValue()}

    def solve(self, limit=CONFLICT_LIMIT, rounds=ROUNDS):
        start = time.perf_counter()
        candidates, hint, used = self.negotiate(rounds)
        chosen, stats = self.select(candidates, hint, limit)
        stats.update(rounds=used, candidates=sum(len(items) for items in candidates.values()),
                     seconds=time.perf_counter() - start)
        routed = Routed({net: sorted(chosen[net].elements) for net in self.nets},
                        {net: chosen[net].pin for net in self.nets if chosen[net].pin is not None},
                        stats["status"], stats)
        self.check_connected(routed)
        return routed

    # the answer, walked again

    def check_connected(self, routed):
        """Walk each net from its first part and fail on a part left out or a via with bare metal."""
        for net in self.nets:
            wires = routed.wires[net]
            graph = defaultdict(set)
            metal = set()
            for element in wires:
                first, second = element_ends(element)
                if second is not None:
                    graph[first].add(second)
                    graph[second].add(first)
                    if element[0] != "via1":
                        metal.update((first, second))
                else:
                    graph[first].add(("Metal3",))
                    graph[("Metal3",)].add(first)
            for element in wires:
                if element[0] in ("via1", "via2"):
                    first, second = element_ends(element)
                    for node in (first, second):
                        if node is not None and node not in metal and node not in self.covered[net]:
                            raise RoutingError(f"{self.name}: net {net} has a via at {element[1:]} with no "
                                               "wire on one of its metals")

            groups = [[(1, column, row) for column, row in terminal.entries] for terminal in self.terminals[net]]
            if net == "BIAS":
                groups.insert(0, [("Metal3",)])
            if net in self.ports:
                if net not in routed.pins:
                    raise RoutingError(f"{self.name}: port {net} has no pin")
                column, first = routed.pins[net]
                if not set(pin_run(column, first)) <= set(wires):
                    raise RoutingError(f"{self.name}: the pin of {net} is not drawn")
                groups.append([(2, column, row) for row in range(first, first + PIN_ROWS)])
            if len(groups) < 2:
                continue

            # a terminal's own shape joins its entry points
            for group in groups:
                for node in group[1:]:
                    graph[group[0]].add(node)
                    graph[node].add(group[0])
            seen = {groups[0][0]}
            queue = deque(seen)
            while queue:
                node = queue.popleft()
                for other in graph[node]:
                    if other not in seen:
                        seen.add(other)
                        queue.append(other)
            for index, group in enumerate(groups):
                if not seen & set(group):
                    raise RoutingError(f"{self.name}: net {net} is not connected at its part {index}")
