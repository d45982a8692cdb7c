"""The routing grid: a column at every gate, every diffusion contact and every Metal2 track."""

import copy
import math
from collections import defaultdict
from dataclasses import dataclass, field

from .. import frame
from ..frame import NM

PIN_ROWS = 3                # grid points in a Metal2 pin
WIDEST_SPACE = 0.3
BIAS_ROW = frame.ROWS.index(frame.BIAS_Y)
TRACK = round(frame.SITE_WIDTH * NM)

# cost of a horizontal wire a track pitch long, of a vertical wire from row to row, and of a via
WIRE_COST = {"h1": 10, "v1": 10, "h2": 12, "v2": 12}
VIA_COST = 20


class RoutingError(Exception):
    pass


@dataclass
class Routed:
    wires: dict                  # net -> sorted elements
    pins: dict                   # net -> (column, first row)
    status: str
    stats: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Region:
    """The output stage's span from the lower VSS rail to the VDD rail, in which every wire has its image."""
    axis: int                    # twice the x of the axis, nm
    left: int                    # nm
    right: int


@dataclass
class RegionPlan:
    left: list                   # per region: net -> terminals left of the axis or on it
    leaves: set                  # nets that go on outside their regions
    shared: set                  # nets in more than one region, which may leave across a side


@dataclass(frozen=True)
class Candidate:
    elements: frozenset
    pin: tuple = None            # (column, first row) of a port's Metal2 run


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


def distance(first, second):
    dx = max(0.0, max(first[0], second[0]) - min(first[2], second[2]))
    dy = max(0.0, max(first[1], second[1]) - min(first[3], second[3]))
    return math.hypot(dx, dy)


def pin_run(column, first):
    return tuple(("v2", column, row) for row in range(first, first + PIN_ROWS - 1))


def bucket_keys(layer, rect, margin):
    for gx in range(int((rect[0] - margin) // 1.0), int((rect[2] + margin) // 1.0) + 1):
        for gy in range(int((rect[1] - margin) // 1.0), int((rect[3] + margin) // 1.0) + 1):
            yield layer, gx, gy


def grid_columns(width, terminals, regions):
    """Sorted x in nm: every terminal's column and every track, with their images in each mirror region."""
    xs = {x for terminal in terminals for x, _ in terminal.entries}
    xs |= {TRACK // 2 + TRACK * index for index in range(width // TRACK)}
    for left, right in regions:
        xs |= {left + right - x for x in xs if left <= x <= right}
    return sorted(x for x in xs if 0 < x < width)


class Grid:
    """Terminals, the shapes already drawn and the grid of Metal1 and Metal2 elements between them."""

    def __init__(self, name, width, terminals, fixed, ports, sizes, rules, mirror=None, axes=None, regions=(),
                 mirror_regions=(), region_nets=None):
        self.name = name
        self.width = width              # nm
        self.axes = dict(axes or {})    # net -> twice the x of its mirror axis in nm; the cell's centre by default
        self.sizes = sizes
        self.rules = rules
        self.spacing = {"Metal1": rules.metal1_space, "Metal2": rules.metal2_space,
                        "Via1": rules.via_space, "Via2": rules.via_space, "Metal3": rules.metal2_space}
        self.fixed = fixed              # list of (net, layer, (l, b, r, t))
        self.mirror = dict(mirror or {})

        self.xs = grid_columns(width, terminals, list(regions) or [(0, width)])
        self.regions = list(mirror_regions)
        self.region_nets = dict(region_nets or {})     # net -> its image net, itself where self-symmetric
        self.index = {x: column for column, x in enumerate(self.xs)}
        self.columns = len(self.xs)
        self.tracks = {self.index[x] for x in self.xs if x % TRACK == TRACK // 2}

        self.terminals = defaultdict(list)
        for terminal in terminals:
            if terminal.net in ("VDD", "VSS"):
                continue
            on_grid = copy.copy(terminal)
            on_grid.entries = [(self.index[x], row) for x, row in terminal.entries]
            self.terminals[terminal.net].append(on_grid)
        self.ports = [port for port in ports if port not in ("VDD", "VSS", "BIAS")]
        self.nets = sorted(set(self.terminals) | set(self.ports))

        self.elements = self.all_elements()
        self.shapes = {element: self.element_shapes(element) for element in self.elements}
        self.costs = {element: self.element_cost(element) for element in self.elements}
        self.usable = self.clear_of_fixed()
        if self.regions:
            self.axis_columns = [self.axis_column(region) for region in self.regions]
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

    # elements

    def x(self, column):
        return self.xs[column] / NM

    def all_elements(self):
        rows = len(frame.ROWS)
        result = []
        for column in range(self.columns):
            for row in range(rows):
                if column + 1 < self.columns:
                    result += [("h1", column, row), ("h2", column, row)]
                if row + 1 < rows:
                    if row + 1 != frame.HALF:
                        result.append(("v1", column, row))
                    result.append(("v2", column, row))
                result.append(("via1", column, row))
                if row == BIAS_ROW:
                    result.append(("via2", column, row))
        return result

    def element_shapes(self, element):
        """(layer, left, bottom, right, top) of each shape an element draws."""
        sizes = self.sizes
        kind, column, row = element
        x, y = self.x(column), frame.ROWS[row]
        if kind in ("h1", "h2"):
            half = (sizes.wire1 if kind == "h1" else sizes.wire2) / 2
            layer = "Metal1" if kind == "h1" else "Metal2"
            return [(layer, x - half, y - half, self.x(column + 1) + half, y + half)]
        if kind in ("v1", "v2"):
            half = (sizes.wire1 if kind == "v1" else sizes.wire2) / 2
            layer = "Metal1" if kind == "v1" else "Metal2"
            return [(layer, x - half, y - half, x + half, frame.ROWS[row + 1] + half)]
        cut = sizes.via / 2
        pad2 = [("Metal2", x - sizes.pad2[0] / 2, y - sizes.pad2[1] / 2, x + sizes.pad2[0] / 2,
                 y + sizes.pad2[1] / 2)]
        if kind == "via1":
            return [("Via1", x - cut, y - cut, x + cut, y + cut),
                    ("Metal1", x - sizes.pad1[0] / 2, y - sizes.pad1[1] / 2, x + sizes.pad1[0] / 2,
                     y + sizes.pad1[1] / 2)] + pad2
        return [("Via2", x - cut, y - cut, x + cut, y + cut)] + pad2

    def element_cost(self, element):
        kind, column, row = element
        if kind in ("via1", "via2"):
            return VIA_COST
        if kind[0] == "v":
            return WIRE_COST[kind]
        length = self.xs[column + 1] - self.xs[column]
        return max(1, (WIRE_COST[kind] * length + TRACK // 2) // TRACK)

    def axis(self, net):
        return self.axes.get(net, self.width)

    def image_column(self, column, axis):
        return self.index.get(axis - self.xs[column])

    def mirror_element(self, element, axis):
        """The image of an element about an axis given as twice its x in nm, or None off the grid."""
        kind, column, row = element
        if kind in ("h1", "h2"):
            left, right = self.image_column(column + 1, axis), self.image_column(column, axis)
            if left is None or right != left + 1:
                return None
            return (kind, left, row)
        image = self.image_column(column, axis)
        return None if image is None else (kind, image, row)

    def mirror_node(self, node, axis):
        layer, column, row = node
        image = self.image_column(column, axis)
        return None if image is None else (layer, image, row)

    # preparation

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
                x = self.x(column)
                if not rect[0] - 1e-9 <= x <= rect[2] + 1e-9:
                    continue
                for row, y in enumerate(frame.ROWS):
                    if rect[1] - 1e-9 <= y <= rect[3] + 1e-9:
                        nodes.add((level, column, row))
        return nodes

    # what each net must reach

    def targets(self, net, usable, outside=False):
        """The parts a net joins: each a list of (node, elements added on arrival, name); outside of the mirror
        regions only, where asked."""
        result = []
        for terminal in self.terminals[net]:
            if outside and self.terminal_region(terminal) is not None:
                continue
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
            # pins stay on the Metal2 tracks
            entries = []
            for column in sorted(self.tracks):
                for first in range(len(frame.ROWS) - PIN_ROWS + 1):
                    run = pin_run(column, first)
                    if all(element in usable for element in run):
                        for row in range(first, first + PIN_ROWS):
                            entries.append(((2, column, row), run, ("pin", (column, first))))
            result.append(entries)
        return result

    # mirror regions

    def axis_column(self, region):
        column = self.index.get(region.axis // 2) if region.axis % 2 == 0 else None
        if column is None or column not in self.tracks:
            raise RoutingError(f"{self.name}: the mirror axis at x = {region.axis / 2 / NM:g} um is not on a Metal2 "
                               "track")
        return column

    def node_inside(self, node, index, margin=0):
        region = self.regions[index]
        _, column, row = node
        return row < frame.HALF and region.left - margin <= self.xs[column] <= region.right + margin

    def region_of(self, element):
        """The region that holds every node of an element, or None."""
        nodes = [node for node in element_ends(element) if node is not None]
        for index in range(len(self.regions)):
            if all(self.node_inside(node, index) for node in nodes):
                return index
        return None

    def exit_region(self, element):
        """The region that a wire leaves, upward over the VDD rail on Metal2 or across a side, or None."""
        kind, column, row = element
        if kind == "v2" and row == frame.HALF - 1:
            inside = [(2, column, row)]
        elif kind in ("h1", "h2") and row < frame.HALF:
            inside = [node for node in element_ends(element)]
        else:
            return None
        for index in range(len(self.regions)):
            within = [self.node_inside(node, index) for node in inside]
            if kind[0] == "v" and within[0] or kind[0] == "h" and within[0] != within[1]:
                return index
        return None

    def exit_node(self, element):
        """The node outside the region of a wire that leaves it."""
        index = self.exit_region(element)
        return next(node for node in element_ends(element) if node is not None and not self.node_inside(node, index))

    def terminal_region(self, terminal):
        for index in range(len(self.regions)):
            if all(self.node_inside((1, column, row), index) for column, row in terminal.entries):
                return index
        return None

    def side(self, index, column):
        """-1 left of the axis, 0 on it, +1 right of it."""
        twice = 2 * self.xs[column]
        axis = self.regions[index].axis
        return (twice > axis) - (twice < axis)

    def region_plan(self):
        """Each net's terminals left of every axis, and the nets that go on outside; images checked."""
        left = [defaultdict(list) for _ in self.regions]
        right = [defaultdict(list) for _ in self.regions]
        touched = defaultdict(set)
        outside = set()
        for net in self.nets:
            for terminal in self.terminals[net]:
                index = self.terminal_region(terminal)
                if index is None:
                    outside.add(net)
                    continue
                if net not in self.region_nets:
                    raise RoutingError(f"{self.name}: net {net} has a terminal in the mirror region at "
                                       f"{terminal.where} but no image")
                touched[net].add(index)
                sides = {self.side(index, column) for column, _ in terminal.entries}
                if sides == {0} and self.region_nets[net] != net:
                    raise RoutingError(f"{self.name}: net {net} has a terminal on the mirror axis but is not "
                                       "self-symmetric")
                (right if max(sides) > 0 else left)[index][net].append(terminal)

        # the right terminals must be the images of the image net's left ones
        for index, region in enumerate(self.regions):
            for net in sorted(set(right[index]) | {self.region_nets[net] for net in left[index]}):
                image = self.region_nets[net]
                own = sorted((column, row) for terminal in right[index].get(net, [])
                             for column, row in terminal.entries)
                mirrored = sorted((self.image_column(column, region.axis), row)
                                  for terminal in left[index].get(image, [])
                                  for column, row in terminal.entries if self.side(index, column) < 0)
                if own != mirrored:
                    raise RoutingError(f"{self.name}: nets {net} and {image} are not mirror images in the mirror "
                                       "region, so they cannot be routed as images")

        leaves = set()
        for net in touched:
            both = any(right[index].get(net) and left[index].get(net) for index in touched[net])
            # BIAS joins on Metal3 in every half
            if net == "BIAS" and net not in outside:
                continue
            if (net in self.ports or net in outside or len(touched[net]) > 1
                    or (both and self.region_nets[net] != net)):
                leaves.add(net)
        return RegionPlan([dict(sides) for sides in left], leaves, {net for net in touched if len(touched[net]) > 1})

    def left_usable(self, index, net):
        """Elements for a net's left part in a region: inside it on the left of the axis, or leaving it,
        with an image the image net can use, and clear of that image for a pair."""
        image_net = self.region_nets[net]
        axis = self.regions[index].axis
        result = set()
        for element in self.usable[net]:
            inside = self.region_of(element) == index or self.exit_region(element) == index
            if not inside:
                continue
            nodes = [node for node in element_ends(element) if node is not None]
            if any(self.side(index, node[1]) > 0 for node in nodes):
                continue
            image = self.mirror_element(element, axis)
            if image is None or image not in self.usable[image_net]:
                continue
            if image_net != net and image in self.conflicts[element]:
                continue
            result.add(element)
        return result

    def exit_entries(self, index, usable, sideways=False):
        """Entries of the wires that leave a region: upward, and across a side too where asked."""
        result = []
        for element in sorted(usable):
            if self.exit_region(element) == index and (sideways or element[0] == "v2"):
                node = next(node for node in element_ends(element) if self.node_inside(node, index))
                result.append((node, (element,), ("exit", element[1])))
        return result

    def axis_entries(self, index, usable):
        column = self.axis_columns[index]
        nodes = sorted({node for element in usable for node in element_ends(element)
                        if node is not None and node[1] == column and node[2] < frame.HALF})
        return [(node, (), ("axis", node[2])) for node in nodes]

    def outside_usable(self, net):
        """Elements outside every region; a net with no part in a region also keeps a track clear of each."""
        margin = 0 if net in self.region_nets else TRACK
        return {element for element in self.usable[net]
                if self.region_of(element) is None and self.exit_region(element) is None
                and not any(self.node_inside(node, index, margin) for node in element_ends(element)
                            if node is not None for index in range(len(self.regions)))}
