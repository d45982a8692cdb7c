"""Layout of a dual-rail cell: placement, devices, routing and the shapes written with klayout.db."""

import time

import klayout.db as db

from . import devices, frame, place, route, symmetry
from .layout import DBU, box


class LayoutError(Exception):
    pass


def fixed_shapes(drawn):
    result = []
    for (net, layer), region in drawn.shapes.items():
        if layer not in ("Metal1", "Metal2", "Metal3"):
            continue
        for polygon in region.each():
            bbox = polygon.bbox()
            result.append((net, layer, (bbox.left * DBU, bbox.bottom * DBU, bbox.right * DBU, bbox.top * DBU)))
    return result


def directions(circuit):
    outputs = {device.drain for device in circuit.devices if device.role == "stage"} & set(circuit.ports)
    outputs |= set(circuit.outputs)
    return {port: ("OUTPUT" if port in outputs else "INOUT" if port in ("VDD", "VSS") else "INPUT")
            for port in circuit.ports}


def fill_notches(drawn, rules):
    """Close gaps narrower than the spacing within each net, which the deck would flag as notches."""
    for (net, layer), region in list(drawn.shapes.items()):
        if layer not in ("Metal1", "Metal2") or not net:
            continue
        space = rules.metal1_space if layer == "Metal1" else rules.metal2_space
        grow = round(space / 2 / DBU) + 1
        closed = region.merged().sized(grow).sized(-grow)
        drawn.shapes[(net, layer)] = (closed + region).merged()


def fill_areas(drawn, rules):
    """Widen a piece of metal under the least area, which only a single short Metal2 hop between two vias is."""
    for (net, layer), region in list(drawn.shapes.items()):
        if layer not in ("Metal1", "Metal2") or not net:
            continue
        least = (rules.metal1_area if layer == "Metal1" else rules.metal2_area) / DBU / DBU
        result = db.Region()
        for polygon in region.merged().each():
            result.insert(polygon)
            area = polygon.area()
            if area >= least:
                continue
            bbox = polygon.bbox()
            grow = int(-(-(least - area) // (2 * bbox.height())))
            grow = -(-grow // 5) * 5
            if grow > 20:
                raise LayoutError(f"{drawn.name}: a {layer} piece of {net} at {bbox} is far under the least area")
            result.insert(db.Box(bbox.left - grow, bbox.bottom, bbox.right + grow, bbox.top))
        drawn.shapes[(net, layer)] = result.merged()


def mirror_regions(circuit, placed, columns):
    """Each output stage's span, from its outer diffusion contacts, about its own axis."""
    result = []
    for stage in sorted(circuit.axes):
        slots = [item.slot for item in placed.values() if item.device.stage == stage and item.device.role == "stage"]
        axis = route.TRACK * (circuit.axes[stage] + 1)
        half = max(axis // 2 - frame.column_nm(min(slots) - 1), frame.column_nm(max(slots) + 1) - axis // 2)
        half = min(half, axis // 2 - route.TRACK // 2, route.TRACK * columns - route.TRACK // 2 - axis // 2)
        result.append(route.Region(axis, axis // 2 - half, axis // 2 + half))
    return result


def build(kit, circuit, place_limit=place.CONFLICT_LIMIT, route_limit=route.CONFLICT_LIMIT):
    rules = frame.Rules.read(kit)
    sizes = frame.Sizes.make(rules)
    widths = {}
    for device in circuit.devices:
        widths[device.strip] = max(widths.get(device.strip, 0), device.width)
    problems = frame.check(rules, widths)
    if problems:
        raise LayoutError(f"{circuit.name}: " + "; ".join(problems))

    start = time.perf_counter()
    placed, columns = place.place(circuit, place_limit)
    placement_seconds = time.perf_counter() - start
    problems = symmetry.placement(circuit, placed, columns)
    if problems:
        raise LayoutError("; ".join(problems))

    layout = devices.draw(circuit, placed, columns, rules, sizes, directions(circuit))
    drawn = layout.drawn
    # A cell of several slices still routes only its one-sided nets as images, because negotiation with a
    # mirror region in every slice does not clear on the carry gate (design review, finding D6).
    if len(circuit.axes) == 1:
        regions, mirror, axes = mirror_regions(circuit, placed, columns), None, None
    else:
        regions, mirror = [], symmetry.mirrored_nets(circuit)
        axes = {net: route.TRACK * (axis + 1) for net, axis in symmetry.net_axes(circuit, set(mirror)).items()}
    problem = route.Problem(circuit.name, route.TRACK * columns, layout.terminals, fixed_shapes(drawn),
                            circuit.ports, sizes, rules, mirror, axes, mirror_regions=regions,
                            region_nets=symmetry.region_nets(circuit) if regions else None)
    routed = problem.solve(route_limit)
    for net, elements in routed.wires.items():
        for element in elements:
            for layer, left, bottom, right, top in problem.shapes[element]:
                drawn.add(net, layer, box(left, bottom, right, top))
    fill_notches(drawn, rules)
    fill_areas(drawn, rules)
    drawn.placed = placed
    drawn.placement_seconds = placement_seconds
    drawn.routed = routed
    drawn.grid = problem
    drawn.regions = regions
    # static cells have no output stage, so there is nothing to mirror
    problems = symmetry.layout(circuit, drawn, rules, sizes) if circuit.mirror else []
    problems += symmetry.regions(circuit, drawn, regions)
    if problems:
        raise LayoutError("\n".join(problems))
    return drawn
