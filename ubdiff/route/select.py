"""Selection ILP: one candidate a net, no element shared or too close, mirror pairs equal, least cost."""

from collections import defaultdict, deque

from ortools.sat.python import cp_model

from .grid import PIN_ROWS, RoutingError, element_ends, pin_run

SEED = 1
CONFLICT_LIMIT = 200000


def cost(grid, candidate):
    return sum(grid.costs[element] for element in candidate.elements)


def select(grid, candidates, hint, limit=CONFLICT_LIMIT):
    """The least-cost choice of one candidate for each net, with no element shared or too close."""
    model = cp_model.CpModel()
    choose = {net: [model.NewBoolVar(f"{net}_{index}") for index in range(len(items))]
              for net, items in candidates.items()}
    for net in grid.nets:
        model.AddExactlyOne(choose[net])
    for net, other in sorted(grid.mirror.items()):
        if net < other and net in choose and other in choose:
            for first, second in zip(choose[net], choose[other]):
                model.Add(first == second)

    # occupancy of each element by each net
    uses = defaultdict(lambda: defaultdict(list))
    for net in grid.nets:
        for index, candidate in enumerate(candidates[net]):
            for element in candidate.elements:
                uses[element][net].append(choose[net][index])
    for element in sorted(uses):
        for near in grid.conflicts[element]:
            if near < element or near not in uses:
                continue
            for net in sorted(uses[element]):
                others = [variable for owner in sorted(uses[near]) if owner != net
                          for variable in uses[near][owner]]
                if others:
                    model.Add(sum(uses[element][net]) + sum(others) <= 1)

    # every element in a mirror region has its image on the image net
    for element in sorted(uses):
        index = grid.region_of(element)
        if index is None:
            index = grid.exit_region(element)
        if index is None:
            continue
        image = grid.mirror_element(element, grid.regions[index].axis)
        for net in sorted(uses[element]):
            if net not in grid.region_nets:
                continue
            mirrored = uses[image][grid.region_nets[net]] if image in uses else []
            model.Add(sum(uses[element][net]) == sum(mirrored))

    model.Minimize(sum(cost(grid, candidate) * choose[net][index] for net in grid.nets
                       for index, candidate in enumerate(candidates[net])))
    for net in grid.nets:
        for index, variable in enumerate(choose[net]):
            model.AddHint(variable, index == hint[net])

    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_number_of_conflicts = limit
    status = engine.Solve(model)
    name = engine.StatusName(status)
    if status == cp_model.FEASIBLE:
        raise RoutingError(f"{grid.name}: selection ended FEASIBLE, not OPTIMAL, at its count of {limit} "
                           f"conflicts, which is a timeout (nets {', '.join(grid.nets)})")
    if status != cp_model.OPTIMAL:
        raise RoutingError(f"{grid.name}: selection ended {name}, not OPTIMAL, after {engine.NumConflicts()} "
                           f"of {limit} conflicts (nets {', '.join(grid.nets)})")
    chosen = {net: candidates[net][next(index for index, variable in enumerate(choose[net])
                                        if engine.Value(variable))] for net in grid.nets}
    return chosen, {"status": name, "conflicts": engine.NumConflicts(), "objective": engine.ObjectiveValue()}


def check_connected(grid, routed):
    """Walk each net from its first part and fail on a part left out or a via with bare metal."""
    for net in grid.nets:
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
                    if node is not None and node not in metal and node not in grid.covered[net]:
                        raise RoutingError(f"{grid.name}: net {net} has a via at {element[1:]} with no "
                                           "wire on one of its metals")

        groups = [[(1, column, row) for column, row in terminal.entries] for terminal in grid.terminals[net]]
        if net == "BIAS":
            groups.insert(0, [("Metal3",)])
        if net in grid.ports:
            if net not in routed.pins:
                raise RoutingError(f"{grid.name}: port {net} has no pin")
            column, first = routed.pins[net]
            if not set(pin_run(column, first)) <= set(wires):
                raise RoutingError(f"{grid.name}: the pin of {net} is not drawn")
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
                raise RoutingError(f"{grid.name}: net {net} is not connected at its part {index}")
