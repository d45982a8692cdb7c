"""Routing of a cell on a grid of Metal1 and Metal2 points, solved as an ILP with CP-SAT."""

import math
import os
from collections import defaultdict, deque
from dataclasses import dataclass

from ortools.linear_solver import pywraplp

from . import frame
from .frame import column_x

SEED = 1
NODE_LIMIT = 20000
ALLOWED = ("OPTIMAL", "FEASIBLE")
MARGIN = 2          # columns a net may stray beyond its terminals
ROW_MARGIN = 6      # rows likewise
WIDEST_SPACE = 0.3
PIN_TRIES = 6       # pin places tried for each port
PIN_ROWS = 3        # grid points in a Metal2 pin
BIAS_ROW = frame.ROWS.index(frame.BIAS_Y)

COST = {"h1": 10, "v1": 10, "h2": 12, "v2": 12, "via1": 20, "via2": 20}


class RoutingError(Exception):
    pass


class Model:
    """A MIP on SCIP with one thread, a fixed seed and a limit on branch-and-bound nodes."""

    STATUS = {pywraplp.Solver.OPTIMAL: "OPTIMAL", pywraplp.Solver.FEASIBLE: "FEASIBLE",
              pywraplp.Solver.INFEASIBLE: "INFEASIBLE", pywraplp.Solver.UNBOUNDED: "UNBOUNDED",
              pywraplp.Solver.ABNORMAL: "ABNORMAL", pywraplp.Solver.MODEL_INVALID: "MODEL_INVALID",
              pywraplp.Solver.NOT_SOLVED: "NOT_SOLVED"}

    def __init__(self):
        self.solver = pywraplp.Solver.CreateSolver("SCIP")
        if self.solver is None:
            raise RoutingError("SCIP is not in this build of OR-Tools")
        self.count = 0

    def bool(self, name=""):
        self.count += 1
        return self.solver.BoolVar(name or f"b{self.count}")

    def real(self, name=""):
        self.count += 1
        return self.solver.NumVar(0.0, 1.0, name or f"r{self.count}")

    def add(self, constraint):
        self.solver.Add(constraint)

    def implication(self, first, second):
        self.solver.Add(first <= second)

    def minimize(self, expression):
        self.solver.Minimize(expression)

    def solve(self, limit):
        self.solver.SetNumThreads(1)
        accepted = self.solver.SetSolverSpecificParametersAsString(
            f"limits/nodes = {limit}\nrandomization/randomseedshift = {SEED}\n"
            "parallel/maxnthreads = 1\nlp/threads = 1\n")
        if not accepted:
            raise RoutingError("SCIP refused the node limit, seed or thread settings")
        if os.environ.get("UBDIFF_SOLVER_LOG"):
            self.solver.EnableOutput()
        return self.STATUS.get(self.solver.Solve(), "UNKNOWN")

    def value(self, variable):
        return round(variable.solution_value())


@dataclass
class Routed:
    wires: dict          # net -> list of elements
    pins: dict           # net -> (column, first row)
    status: str


def element_ends(element):
    """The two grid nodes an element joins, as (layer, column, row)."""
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


def mirror_element(element, columns):
    kind, column, row = element
    if kind in ("h1", "h2"):
        return (kind, columns - 2 - column, row)
    return (kind, columns - 1 - column, row)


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


def bucket_keys(layer, rect, margin):
    for gx in range(int((rect[0] - margin) // 1.0), int((rect[2] + margin) // 1.0) + 1):
        for gy in range(int((rect[1] - margin) // 1.0), int((rect[3] + margin) // 1.0) + 1):
            yield layer, gx, gy


def rows_of(element):
    kind, _, row = element
    return (row, row + 1) if kind in ("v1", "v2") else (row, row)


def columns_of(element):
    kind, column, _ = element
    return (column, column + 1) if kind in ("h1", "h2") else (column, column)


class Problem:
    """The routing model of one cell."""

    def __init__(self, name, columns, terminals, fixed, ports, sizes, rules, mirror=None):
        self.name = name
        self.columns = columns
        self.sizes = sizes
        self.rules = rules
        self.spacing = {"Metal1": rules.metal1_space, "Metal2": rules.metal2_space,
                        "Via1": rules.via_space, "Via2": rules.via_space, "Metal3": rules.metal2_space}
        self.fixed = fixed              # list of (net, layer, (l, b, r, t))
        self.mirror = mirror or {}      # net -> mirror net, for nets routed as mirror images

        self.terminals = defaultdict(list)
        for terminal in terminals:
            if terminal.net in ("VDD", "VSS"):
                continue
            self.terminals[terminal.net].append(terminal)
        self.ports = [port for port in ports if port not in ("VDD", "VSS", "BIAS")]
        self.nets = sorted(set(self.terminals) | set(self.ports))

    # net ranges

    def span(self, net):
        """(first column, last column, first row, last row) a net may use."""
        places = [place for terminal in self.terminals[net] for place in terminal.entries]
        if net == "BIAS":
            places += [(0, BIAS_ROW), (self.columns - 1, BIAS_ROW)]
        if not places:
            return 0, self.columns - 1, 0, len(frame.ROWS) - 1
        columns = [column for column, _ in places]
        rows = [row for _, row in places]
        low_row = max(0, min(rows) - ROW_MARGIN)
        high_row = min(len(frame.ROWS) - 1, max(rows) + ROW_MARGIN)
        if net in self.ports and high_row - low_row + 1 < PIN_ROWS + 1:
            high_row = min(len(frame.ROWS) - 1, low_row + PIN_ROWS)
            low_row = max(0, high_row - PIN_ROWS)
        return (max(0, min(columns) - MARGIN), min(self.columns - 1, max(columns) + MARGIN), low_row, high_row)

    def ranges(self):
        result = {net: self.span(net) for net in self.nets}
        for net, other in self.mirror.items():
            if net in result and other in result:
                low, high, bottom, top = result[net]
                other_low, other_high, other_bottom, other_top = result[other]
                low = min(low, self.columns - 1 - other_high)
                high = max(high, self.columns - 1 - other_low)
                bottom, top = min(bottom, other_bottom), max(top, other_top)
                result[net] = (low, high, bottom, top)
                result[other] = (self.columns - 1 - high, self.columns - 1 - low, bottom, top)
        return result

    def allowed(self, nets, fixed):
        """{net: set of elements} that keep clear of the fixed shapes of other nets."""
        shapes = self.shapes
        buckets = defaultdict(list)
        for owner, layer, rect in fixed:
            for key in bucket_keys(layer, rect, WIDEST_SPACE):
                buckets[key].append((owner, rect))
        foreign = defaultdict(set)
        for element, parts in shapes.items():
            for layer, *rect in parts:
                seen = set()
                for key in bucket_keys(layer, rect, 0.0):
                    for owner, fixed_rect in buckets.get(key, ()):
                        if id(fixed_rect) in seen:
                            continue
                        seen.add(id(fixed_rect))
                        space = self.spacing[layer]
                        if layer == "Metal1" and min(fixed_rect[2] - fixed_rect[0],
                                                     fixed_rect[3] - fixed_rect[1]) > 0.3:
                            space = self.rules.metal1_wide_space
                        if distance(rect, fixed_rect) < space - 1e-6:
                            foreign[element].add(owner)

        ranges = self.ranges()
        result = {}
        for net in nets:
            low, high, bottom, top = ranges[net]
            usable = set()
            for element in shapes:
                first, last = columns_of(element)
                if first < low or last > high:
                    continue
                lowest, highest = rows_of(element)
                if lowest < bottom or highest > top:
                    continue
                if element[0] == "via2" and net != "BIAS":
                    continue
                if foreign[element] - {net}:
                    continue
                usable.add(element)
            result[net] = usable
        return result

    def neighbours(self, elements):
        """Pairs of elements whose shapes come closer than the spacing of a shared layer."""
        buckets = defaultdict(list)
        for element in elements:
            for layer, *rect in self.shapes[element]:
                buckets[layer].append((element, rect))
        pairs = set()
        for layer, items in buckets.items():
            space = self.spacing[layer]
            grid = defaultdict(list)
            for index, (element, rect) in enumerate(items):
                for gx in range(int((rect[0] - space) // 1.0), int((rect[2] + space) // 1.0) + 1):
                    for gy in range(int((rect[1] - space) // 1.0), int((rect[3] + space) // 1.0) + 1):
                        grid[gx, gy].append(index)
            for members in grid.values():
                for i, first in enumerate(members):
                    for second in members[i + 1:]:
                        one, two = items[first], items[second]
                        if one[0] == two[0]:
                            continue
                        key = (one[0], two[0]) if one[0] < two[0] else (two[0], one[0])
                        if key in pairs:
                            continue
                        if distance(one[1], two[1]) < space - 1e-6:
                            pairs.add(key)
        return pairs

    def fixed_metal(self, net, fixed):
        """Metal1 and Metal2 grid nodes covered by a fixed shape of the net."""
        nodes = set()
        for owner, layer, rect in fixed:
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

    def groups(self):
        """Nets routed together: a net with its mirror image, or a net alone; hardest first."""
        result, done = [], set()
        for net in self.nets:
            if net in done:
                continue
            other = self.mirror.get(net)
            group = sorted({net, other}) if other in self.nets else [net]
            done.update(group)
            result.append(group)

        def weight(group):
            low, high, _, _ = self.span(group[0])
            count = max(len(self.terminals[net]) + (net in self.ports) for net in group)
            return (-count * (high - low + 1), group)

        return sorted(result, key=weight)

    def solve(self, limit=NODE_LIMIT):
        """Route the groups one after another; a group that fails goes first and the routing starts again."""
        self.shapes = {element: element_shapes(element, self.sizes) for element in all_elements(self.columns)}
        order = self.groups()
        moved = set()
        solved = {}
        for attempt in range(2 * len(self.nets) + 1):
            fixed = list(self.fixed)
            wires, pins, statuses = {}, {}, []
            failed = None
            for group in order:
                if os.environ.get("UBDIFF_ROUTE_LOG"):
                    print(f"route {self.name}: {' '.join(group)} ...", flush=True)
                key = (tuple(group), tuple(sorted((net, tuple(items)) for net, items in wires.items())))
                try:
                    if key not in solved:
                        solved[key] = self.solve_group(group, fixed, limit)
                    routed = solved[key]
                    if isinstance(routed, RoutingError):
                        raise routed
                except RoutingError as error:
                    solved[key] = error
                    failed = (group, error)
                    if os.environ.get("UBDIFF_ROUTE_LOG"):
                        print(f"route {self.name}: {error}", flush=True)
                    break
                if os.environ.get("UBDIFF_ROUTE_LOG"):
                    print(f"route {self.name}: {' '.join(group)} {routed.status}", flush=True)
                wires.update(routed.wires)
                pins.update(routed.pins)
                statuses.append(routed.status)
                for net in group:
                    for element in routed.wires[net]:
                        for layer, *rect in self.shapes[element]:
                            fixed.append((net, layer, tuple(rect)))
            if failed is None:
                status = "OPTIMAL" if all(item == "OPTIMAL" for item in statuses) else "FEASIBLE"
                result = Routed(wires, pins, status)
                self.check_connected(result)
                return result
            # a group that fails goes first; when it fails again it is routed together with the groups
            # before it that share its area
            group, error = failed
            position = order.index(group)
            if tuple(group) not in moved and position > 0:
                moved.add(tuple(group))
                order = [group] + [item for item in order if item != group]
                continue
            blockers = [item for item in order[:position] if self.overlap(item, group)]
            if not blockers:
                raise error
            merged = sorted(set(group).union(*blockers))
            first = order.index(blockers[0])
            order = [item for item in order[:first]] + [merged] + \
                [item for item in order[first:] if item != group and item not in blockers]
        raise RoutingError(f"{self.name}: the nets do not route within {len(self.nets)} merges")

    def overlap(self, first, second):
        ranges = self.ranges()
        for one in first:
            for two in second:
                a, b = ranges[one], ranges[two]
                if a[0] <= b[1] and b[0] <= a[1] and a[2] <= b[3] and b[2] <= a[3]:
                    return True
        return False

    def pin_candidates(self, net):
        """Metal2 runs on the net's own columns, in the free band above VDD for the output stage's nets."""
        places = [place for terminal in self.terminals[net] for place in terminal.entries]
        if max(row for _, row in places) < frame.HALF:
            firsts = [frame.HALF]
        else:
            firsts = [frame.HALF + 2, frame.HALF + 3]
        result = []
        for first in firsts:
            for column, _ in places:
                if (column, first) not in result:
                    result.append((column, first))
        return result[:PIN_TRIES]

    def solve_group(self, nets, fixed, limit):
        ports = [net for net in nets if net in self.ports]
        lists = {net: self.pin_candidates(net) for net in ports}
        tries = max([len(items) for items in lists.values()] or [1])
        error = None
        for index in range(tries):
            self.pin_choice = {net: items[min(index, len(items) - 1)] for net, items in lists.items() if items}
            if len(self.pin_choice) < len(ports):
                raise RoutingError(f"{self.name}: no room for a pin of {', '.join(ports)}")
            try:
                return self.solve_pinned(nets, fixed, limit)
            except RoutingError as failure:
                error = failure
        raise error

    def solve_pinned(self, nets, fixed, limit):
        model = Model()
        allowed = self.allowed(nets, fixed)
        use = {net: {element: model.bool(f"u_{net}_{element[0]}_{element[1]}_{element[2]}")
                     for element in sorted(allowed[net])} for net in nets}

        # one net for each element
        holders = defaultdict(list)
        for net in nets:
            for element, variable in use[net].items():
                holders[element].append((net, variable))
        occupied = {}
        for element, owners in holders.items():
            if len(owners) == 1:
                occupied[element] = owners[0][1]
            else:
                variable = model.bool(f"occ_{element[0]}_{element[1]}_{element[2]}")
                model.add(variable == sum(owner for _, owner in owners))
                occupied[element] = variable

        # spacing between nets
        for first, second in self.neighbours(list(holders)):
            for one, two in ((first, second), (second, first)):
                for net, variable in holders[one]:
                    same = use[net].get(two)
                    if same is None:
                        model.add(variable + occupied[two] <= 1)
                    else:
                        model.add(variable + occupied[two] - same <= 1)

        # mirror images
        for net, other in self.mirror.items():
            if net not in use or other not in use:
                continue
            for element, variable in use[net].items():
                image = use[other].get(mirror_element(element, self.columns))
                if image is None:
                    model.add(variable == 0)
                else:
                    model.add(variable == image)

        pins = {}
        for net in nets:
            pins[net] = self.connect(model, net, use[net], fixed)

        model.minimize(sum(COST[element[0]] * variable
                           for net in nets for element, variable in use[net].items()))
        status = model.solve(limit)
        if status not in ALLOWED:
            raise RoutingError(f"{self.name}: routing of {', '.join(nets)} ended {status}, not OPTIMAL or FEASIBLE")

        wires = {net: sorted(element for element, variable in use[net].items() if model.value(variable))
                 for net in nets}
        chosen = {net: place for net, candidates in pins.items() for place in candidates}
        return Routed(wires, chosen, status)

    def connect(self, model, net, use, fixed):
        """Flow from the first terminal to every other; returns the pin choices of a port."""
        sources = []
        for terminal in self.terminals[net]:
            sources.append([((1, column, row), None) for column, row in terminal.entries])
        if net == "BIAS":
            sources.insert(0, [((2, column, row), element) for element in use if element[0] == "via2"
                               for _, column, row in [element]])
        pins = {}
        if net in self.ports:
            column, first = self.pin_choice[net]
            edges = [("v2", column, row) for row in range(first, first + PIN_ROWS - 1)]
            if not all(edge in use for edge in edges):
                raise RoutingError(f"{self.name}: the pin of {net} at column {column} row {first} is blocked")
            for edge in edges:
                model.add(use[edge] == 1)
            pins[column, first] = None
            sources.append([((2, column, row), None) for row in range(first, first + PIN_ROWS)])

        # vias need wire on both sides to meet the least metal areas
        covered = self.fixed_metal(net, fixed)
        incident = defaultdict(list)
        for element, variable in use.items():
            if element[0] in ("via1", "via2"):
                continue
            for node in element_ends(element):
                incident[node].append(variable)
        for element, variable in use.items():
            if element[0] == "via1":
                _, column, row = element
                for level in (1, 2):
                    if (level, column, row) not in covered:
                        model.add(sum(incident[(level, column, row)]) >= variable)
            if element[0] == "via2":
                _, column, row = element
                model.add(sum(incident[(2, column, row)]) >= variable)

        # one unit of flow from the first terminal to each other, so the relaxation stays tight
        count = len(sources)
        if count < 2:
            return pins
        # directed copies of each wire, so the relaxation is the bidirected cut one
        directed = {}
        for element, variable in use.items():
            first, second = element_ends(element)
            if second is None:
                continue
            forward = model.bool()
            backward = model.bool()
            model.add(forward + backward <= variable)
            directed[element] = (first, second, forward, backward)
        for sink in range(1, count):
            balance = defaultdict(list)
            for element, (first, second, way, back) in directed.items():
                forward = model.real()
                backward = model.real()
                model.implication(forward, way)
                model.implication(backward, back)
                balance[first] += [(-1, forward), (1, backward)]
                balance[second] += [(1, forward), (-1, backward)]
            for index, entries in enumerate(sources):
                terminal = ("terminal", index)
                for node, gate in entries:
                    forward = model.real()
                    backward = model.real()
                    if gate is not None and gate[0] == "pin":
                        model.add(forward + backward <= sum(gate[1]))
                    elif gate is not None:
                        model.add(forward + backward <= use[gate])
                    balance[terminal] += [(-1, forward), (1, backward)]
                    balance[node] += [(1, forward), (-1, backward)]
            for node, terms in balance.items():
                total = sum(sign * variable for sign, variable in terms)
                if node == ("terminal", 0):
                    model.add(total == -1)
                elif node == ("terminal", sink):
                    model.add(total == 1)
                else:
                    model.add(total == 0)
        return pins

    def check_connected(self, routed):
        """Walk the wires of each net from its first terminal and fail on any part left out."""
        for net in self.nets:
            graph = defaultdict(set)
            wires = routed.wires[net]
            for element in wires:
                first, second = element_ends(element)
                if second is not None:
                    graph[first].add(second)
                    graph[second].add(first)
                else:
                    graph[first].add(("M3", 0, 0))
                    graph[("M3", 0, 0)].add(first)
            groups = [[(1, column, row) for column, row in terminal.entries] for terminal in self.terminals[net]]
            if net == "BIAS":
                groups.insert(0, [("M3", 0, 0)])
            if net in routed.pins:
                column, first = routed.pins[net]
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
