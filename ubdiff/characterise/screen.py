"""Which input vectors can set a rail's setup or hold, ranked from the evaluation trees."""

from dataclasses import dataclass

from .. import logic


class ScreenError(Exception):
    pass


@dataclass(frozen=True)
class Candidate:
    bits: tuple
    score: float            # wrong-side conductance through the rail over the right side's, largest first
    members: int            # vectors that share the rail's stages in the same state


def sides(tree, values):
    """Which of the tops and VSS are joined through the conducting devices."""
    find = logic.connected(tree.devices, values)
    true, false, ground = find(tree.xt), find(tree.xf), find("VSS")
    return true == false, true == ground, false == ground


def conductance(devices, values, source, sinks):
    """Conductance from source to the joined sinks with every conducting device as one unit."""
    edges = [(device.drain, device.source) for device in devices if values.get(device.gate, False)]
    nodes = sorted({node for edge in edges for node in edge} - set(sinks) - {source})
    index = {node: number for number, node in enumerate(nodes)}

    # node equations with source at 1 and the sinks at 0
    size = len(nodes)
    matrix = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for first, second in edges:
        for here, there in ((first, second), (second, first)):
            if here not in index:
                continue
            row = index[here]
            matrix[row][row] += 1.0
            if there in index:
                matrix[row][index[there]] -= 1.0
            elif there == source:
                right[row] += 1.0
    # floating groups of nodes get a tiny leak so that the system stays regular
    for row in range(size):
        matrix[row][row] += 1e-12
    voltage = solve(matrix, right)

    current = 0.0
    for first, second in edges:
        for here, there in ((first, second), (second, first)):
            if here == source and there != source:
                current += 1.0 - (voltage[index[there]] if there in index else 0.0)
    return current


def solve(matrix, right):
    """Gaussian elimination with partial pivoting on a small dense system."""
    size = len(right)
    rows = [matrix[row][:] + [right[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for position in range(column, size + 1):
                    rows[row][position] -= factor * rows[column][position]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][position] * result[position] for position in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def score(tree, values, rail, true_wins):
    """Wrong-side conductance with the rail still on, over the right side's to VSS."""
    on = dict(values)
    on[rail] = True
    right, wrong = (tree.xt, tree.xf) if true_wins else (tree.xf, tree.xt)
    wrong_path = conductance(tree.devices, on, wrong, {"VSS", right})
    right_path = conductance(tree.devices, on, right, {"VSS"})
    if right_path <= 0:
        raise ScreenError(f"the right side of a stage does not conduct with {rail} on")
    return wrong_path / right_path


def network(tree, values, rail):
    """Names of the conducting devices, the rail's own included, joined to a top or to VSS."""
    on = dict(values)
    on[rail] = True
    find = logic.connected(tree.devices, on)
    anchors = {find(tree.xt), find(tree.xf), find("VSS")}
    return frozenset(device.name for device in tree.devices
                     if on.get(device.gate, False) and find(device.drain) in anchors)


def candidates(inputs, stages, vectors, rail):
    """The vectors in which a rail's late fall or early return can change a stage's sides, one per class.

    stages holds (tree, function expression) pairs. A class is the set of vectors that put the stages
    whose trees the rail drives in one state: the same devices conduct in the parts of each tree that
    hold a top or VSS, with the rail on. Islands that touch neither carry no current.
    """
    driven = [(tree, function) for tree, function in stages if rail in {device.gate for device in tree.devices}]
    if not driven:
        raise ScreenError(f"{rail} drives no stage")
    found = {}
    for bits in vectors:
        values = logic.rail_values(inputs, bits)
        if values[rail]:
            continue
        worst, changes = 0.0, False
        for tree, function in driven:
            on = dict(values)
            on[rail] = True
            if sides(tree, on) == sides(tree, values):
                continue
            changes = True
            worst = max(worst, score(tree, values, rail, logic.evaluate(function, values)))
        if not changes:
            continue
        key = tuple(network(tree, values, rail) for tree, _ in driven)
        if key in found:
            found[key] = Candidate(found[key].bits, found[key].score, found[key].members + 1)
        else:
            found[key] = Candidate(bits, worst, 1)
    return ranked(found.values())


def ranked(found):
    """Largest score first; among equal scores the earlier vector."""
    return sorted(found, key=lambda candidate: (-round(candidate.score, 9), candidate.bits))
