"""Probe: negotiation on ubdiff_pg8_1 with a mirror region in each slice, with spare sites in each slice's tree.

Run from the repository root: python probes/region_pg8.py SPARE"""

import sys

from ubdiff import devices, draw, frame, kit, place, route, spec, symmetry, templates


def main(spare):
    rules = frame.Rules.read(kit.load())
    sizes = frame.Sizes.make(rules)
    cell = spec.load("cells/ubdiff_pg8_1.yaml")
    circuit = templates.get(cell).circuit(cell)
    solve = place.solve

    # wider trees widen the slices, and the stage stays centred in its slice
    def widened(part, limit=place.CONFLICT_LIMIT):
        placed, width = solve(part, limit)
        if part.name.endswith("tree"):
            placed = {name: place.Placed(item.device, item.slot + spare // 2, item.flipped)
                      for name, item in placed.items()}
            width += spare
        return placed, width

    place.solve = widened
    placed, columns = place.place(circuit)
    layout = devices.draw(circuit, placed, columns, rules, sizes, draw.directions(circuit))
    problem = route.Problem(circuit.name, route.TRACK * columns, layout.terminals, draw.fixed_shapes(layout.drawn),
                            circuit.ports, sizes, rules, mirror_regions=draw.mirror_regions(circuit, placed, columns),
                            region_nets=symmetry.region_nets(circuit))
    try:
        _, _, rounds = problem.negotiate()
        print(f"{columns} sites: clear after {rounds} rounds")
    except route.RoutingError as error:
        print(f"{columns} sites: {error}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 0)
