"""Mirror checks of the output stage, on the placement and on the drawn shapes."""

import re

import klayout.db as db

from . import frame
from .frame import column_x
from .layout import DBU, box
from .templates import lvdcsl

# layers drawn without a net that make up a device
DEVICE_LAYERS = ["Activ", "GatPoly", "Cont"]


def placement(circuit, placed, columns):
    """Problems with the mirror pairs of a placement, one line each."""
    problems = []
    for name, other in sorted(circuit.mirror.items()):
        if name > other:
            continue
        if name not in placed or other not in placed:
            problems.append(f"{circuit.name}: mirror pair {name}/{other} is not placed")
            continue
        first, second = placed[name], placed[other]
        if first.device.strip != second.device.strip:
            problems.append(f"{circuit.name}: {name} in {first.device.strip} and {other} in {second.device.strip}")
        axis = circuit.axes.get(first.device.stage, columns - 1)
        if first.slot + second.slot != axis:
            problems.append(f"{circuit.name}: {name} at column {first.slot} is off the mirror position of "
                            f"{other} at column {second.slot} (mirror axis at column {axis / 2:g})")
        if first.flipped == second.flipped:
            problems.append(f"{circuit.name}: {name} and {other} face the same way")
    return problems


def mirrored_nets(circuit):
    """{net: mirror net} for the nets that stay on one side of the stage and have an exact mirror image.

    The outputs cross between the sides, and two mirror images that cross would meet on the centre line,
    so only one-sided nets (A, B and the header nodes) are routed as mirror images."""
    touching = {}
    for device in circuit.devices:
        for terminal in ("gate", "drain", "source"):
            touching.setdefault(getattr(device, terminal), []).append((device, terminal))
    by_name = {device.name: device for device in circuit.devices}
    result = {}
    for net, uses in touching.items():
        if net in ("VDD", "VSS"):
            continue
        image = circuit.net_mirror.get(net, net)
        sides = {device.name in circuit.left for device, _ in uses}
        good = len(sides) == 1 and image != net
        for device, terminal in uses:
            other = circuit.mirror.get(device.name)
            if other is None or getattr(by_name[other], terminal) != image:
                good = False
                break
        if good:
            result[net] = image
    return result


def net_axes(circuit, nets):
    """{net: mirror axis as a column sum}, from the stage of the devices on each net."""
    result = {}
    for device in circuit.devices:
        for net in (device.gate, device.drain, device.source):
            if net in nets and device.stage in circuit.axes:
                result.setdefault(net, circuit.axes[device.stage])
    return result


def stage_nodes(circuit):
    """{A: B, B: A} for the internal nodes of every output stage."""
    result = {}
    for device in circuit.devices:
        found = re.fullmatch(r"(.*)P1(f\d+)?", device.name)
        if device.role != "stage" or not found:
            continue
        nets = lvdcsl.stage_nets(device.stage, found.group(1))
        result[nets["SA"]] = nets["SB"]
        result[nets["SB"]] = nets["SA"]
    return result


def um(value):
    return f"{value * DBU:g}"


def corners(bbox):
    return f"({um(bbox.left)}, {um(bbox.bottom)})-({um(bbox.right)}, {um(bbox.top)})"


def off_grid(polygon, grid):
    points = list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        points += list(polygon.each_point_hole(hole))
    for point in points:
        if point.x % grid or point.y % grid:
            return point
    return None


def mirror_problems(name, width, pairs, grid=5):
    """Problems of region pairs that must be exact mirror images about x = width / 2, one line each.

    Coordinates are in DBU (1 nm). Every pair is (layer, first, second, first region, second region),
    and a region can be None for a net that is not drawn. A pair may carry a sixth item, twice the x
    of its own axis, where a cell has one output stage in each of several slices. A pair with no shapes
    on either side is a problem, because a comparison of nothing would pass whatever the drawing holds."""
    problems = []
    for layer, first, second, first_region, second_region, *own_axis in pairs:
        flip = db.Trans(db.Trans.M90, own_axis[0] if own_axis else width, 0)
        first_region = db.Region() if first_region is None else first_region.merged()
        second_region = db.Region() if second_region is None else second_region.merged()
        if first_region.is_empty() and second_region.is_empty():
            shapes = f"{layer} shapes" if layer else "shapes"
            problems.append(f"{name}: neither {first} nor {second} has {shapes} to compare")
            continue

        for own, other, region, images in ((first, second, first_region, second_region),
                                           (second, first, second_region, first_region)):
            for polygon in region.each():
                shape = f"{own} {layer} shape at {corners(polygon.bbox())}"
                point = off_grid(polygon, grid)
                if point is not None:
                    problems.append(f"{name}: {shape} has a point at ({um(point.x)}, {um(point.y)}) "
                                    f"off the {grid} nm grid")
                image = db.Region(polygon.transformed(flip))
                if not (images.overlapping(image) ^ image).is_empty():
                    problems.append(f"{name}: {shape} has no mirror on {other}")
    return problems


def window(item, rules, sizes):
    """Box of a placed device over both diffusion columns, its active span and its poly."""
    strip = frame.STRIPS[item.device.strip]
    bottom, top = frame.active_span(item.device.strip, item.device.width)
    half_pad = sizes.poly_pad / 2
    low = frame.snap(min(bottom - rules.poly_end, strip["gate"] - half_pad))
    high = frame.snap(max(top + rules.poly_end, strip["gate"] + half_pad))
    return box(column_x(item.slot - 1) - sizes.active_end, low, column_x(item.slot + 1) + sizes.active_end, high)


def device_pairs(circuit, placed, nets, shapes, rules, sizes, width):
    """Window regions of the mirror pairs with a terminal on one of the nets, and the problems in finding them."""
    by_name = {device.name: device for device in circuit.devices}
    pairs = []
    problems = []
    compared = 0
    for first, second in sorted(circuit.mirror.items()):
        if first > second:
            continue
        terminals = {getattr(by_name[device], terminal) for device in (first, second)
                     for terminal in ("gate", "drain", "source")}
        if not terminals & nets:
            continue
        if first not in placed or second not in placed:
            problems.append(f"{circuit.name}: mirror pair {first}/{second} is not placed")
            continue
        windows = [db.Region(window(placed[device], rules, sizes)) for device in (first, second)]
        stage = by_name[first].stage
        axis = round(frame.SITE_WIDTH / DBU) * (circuit.axes[stage] + 1) if stage in circuit.axes else width
        for layer in DEVICE_LAYERS:
            region = shapes.get(("", layer), db.Region())
            pairs.append((layer, f"device {first}", f"device {second}", region & windows[0], region & windows[1],
                          axis))
        compared += 1
    if not compared:
        problems.append(f"{circuit.name}: no mirror pair has a terminal on a mirrored net")
    return pairs, problems


def layout(circuit, drawn, rules, sizes):
    """Mirror problems of a drawn dual-rail cell, one line each.

    The nets are A and B of every stage and the other one-sided nets. The devices are the mirror pairs
    with a terminal on one of those nets, each compared within its own window of the placement the
    drawing used."""
    name = circuit.name
    nodes = stage_nodes(circuit)
    if not nodes:
        return [f"{name}: no output stage with nodes A and B to check"]
    nets = {**mirrored_nets(circuit), **nodes}
    width = round(drawn.width / DBU)
    pitch = round(frame.SITE_WIDTH / DBU)
    axes = {net: pitch * (axis + 1) for net, axis in net_axes(circuit, set(nets)).items()}

    # nets, on every layer either side is drawn on
    problems = []
    pairs = []
    for net, image in sorted(nets.items()):
        if net > image:
            continue
        layers = sorted({layer for (owner, layer), region in drawn.shapes.items()
                         if owner in (net, image) and not region.is_empty()})
        axis = axes.get(net, width)
        if not layers:
            pairs.append(("", net, image, None, None, axis))
        for layer in layers:
            pairs.append((layer, net, image, drawn.shapes.get((net, layer)), drawn.shapes.get((image, layer)), axis))

    # devices on those nets
    placed = getattr(drawn, "placed", None)
    if placed:
        windows, missing = device_pairs(circuit, placed, set(nets), drawn.shapes, rules, sizes, width)
        pairs += windows
        problems += missing
    else:
        problems.append(f"{name}: the drawing holds no placement to find the device windows in")
    return problems + mirror_problems(name, width, pairs, round(frame.GRID / DBU))


# mirror regions

REGION_LAYERS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3"]


def region_nets(circuit):
    """{net: its image} for every net a stage's region holds; clocks, BIAS and the rails are their own."""
    result = dict(circuit.net_mirror)
    result.update({net: net for net in ("CLK", "CLK_N", "BIAS", "VDD", "VSS")})
    return result


def regions(circuit, drawn, mirror_regions):
    """Problems in the mirror regions, one line each: a shape of a net with no image there, or a shape whose
    image is missing. Each region is the stage's span from y = 0 to the VDD rail's centre."""
    images = region_nets(circuit)
    pairs = []
    problems = []
    for region in mirror_regions:
        window = db.Region(box(region.left * DBU, 0, region.right * DBU, frame.VDD_Y))
        where = f"the mirror region from x = {region.left * DBU:g} to {region.right * DBU:g} um"
        clipped = {}
        for (net, layer), shapes in sorted(drawn.shapes.items()):
            if layer not in REGION_LAYERS or not net:
                continue
            inside = shapes & window
            if inside.is_empty():
                continue
            if net not in images:
                problems.append(f"{circuit.name}: net {net} has {layer} in {where} "
                                f"at {corners(inside.bbox())}")
                continue
            clipped[(net, layer)] = inside
        for net, layer in sorted(clipped):
            image = images[net]
            if net > image:
                continue
            pairs.append((layer, net, image, clipped[(net, layer)], clipped.get((image, layer)), region.axis))
        for net, layer in sorted(clipped):
            if images[net] < net and (images[net], layer) not in clipped:
                pairs.append((layer, images[net], net, None, clipped[(net, layer)], region.axis))
    return problems + mirror_problems(circuit.name, round(drawn.width / DBU), pairs, round(frame.GRID / DBU))
