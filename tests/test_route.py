import random

import pytest

from ubdiff import devices, frame, kit, route


@pytest.fixture(scope="module")
def grid():
    rules = frame.Rules.read(kit.load())
    return rules, frame.Sizes.make(rules)


def problem(grid, terminals, fixed=(), ports=(), columns=8, mirror=None):
    rules, sizes = grid
    return route.Problem("case", route.TRACK * columns, terminals, list(fixed), list(ports), sizes, rules, mirror)


def terminal(net, *entries):
    """A terminal given on the track columns."""
    return devices.Terminal(net, [(frame.column_nm(column), row) for column, row in entries])


# negotiation and the drawn answer

def test_two_points_join(grid, pdk_root):
    routed = problem(grid, [terminal("N", (1, 2)), terminal("N", (5, 2))]).solve()
    assert routed.status == "OPTIMAL"
    assert routed.wires["N"] == [("h1", column, 2) for column in range(1, 5)]
    assert routed.stats["rounds"] == 1


def test_pin_is_a_metal2_run(grid, pdk_root):
    routed = problem(grid, [terminal("A", (3, 2))], ports=["A", "VDD", "VSS"]).solve()
    column, first = routed.pins["A"]
    assert column == 3 and first <= 2 < first + route.PIN_ROWS
    assert set(route.pin_run(column, first)) <= set(routed.wires["A"])
    assert ("via1", 3, 2) in routed.wires["A"]


def test_bias_reaches_metal3_over_a_metal2_wire(grid, pdk_root):
    routed = problem(grid, [terminal("BIAS", (2, 0))]).solve()
    wires = routed.wires["BIAS"]
    vias = [element for element in wires if element[0] == "via2"]
    assert len(vias) == 1 and vias[0][2] == route.BIAS_ROW
    assert any(element[0] in ("h2", "v2") and (2, *vias[0][1:]) in route.element_ends(element)
               for element in wires)


def test_crossing_nets_share_no_element(grid, pdk_root):
    terminals = [terminal("N1", (0, 3)), terminal("N1", (6, 3)), terminal("N2", (3, 0)), terminal("N2", (3, 5))]
    case = problem(grid, terminals)
    routed = case.solve()
    first, second = set(routed.wires["N1"]), set(routed.wires["N2"])
    assert not any(set(case.conflicts[element]) & second for element in first)


def test_wall_of_another_net_fails(grid, pdk_root):
    # a Metal1 and Metal2 wall across the whole grid between the two points
    wall = [("X", layer, (2.5, 0.0, 2.7, 7.56)) for layer in ("Metal1", "Metal2")]
    terminals = [terminal("N", (1, 2)), terminal("N", (7, 2))]
    with pytest.raises(route.RoutingError, match="case: net N cannot reach its part terminal"):
        problem(grid, terminals, wall).solve()


def test_negotiation_that_cannot_clear_names_the_nets(grid, pdk_root):
    # Metal2 of another net over the whole cell leaves only Metal1, where the two nets must cross
    blanket = [("X", "Metal2", (0.0, 0.0, 2.4, 7.56))]
    terminals = [terminal("N1", (0, 3)), terminal("N1", (4, 3)), terminal("N2", (2, 0)), terminal("N2", (2, 5))]
    with pytest.raises(route.RoutingError, match=r"negotiation ended its 6 rounds with nets still in conflict: "
                                                 r"N1, N2"):
        problem(grid, terminals, blanket, columns=5).solve(rounds=6)


def test_broken_net_is_caught(grid, pdk_root):
    case = problem(grid, [terminal("N", (1, 2)), terminal("N", (5, 2))])
    routed = case.solve()
    routed.wires["N"].remove(("h1", 3, 2))
    with pytest.raises(route.RoutingError, match="net N is not connected"):
        case.check_connected(routed)


def test_bare_via_is_caught(grid, pdk_root):
    case = problem(grid, [terminal("N", (1, 2)), terminal("N", (1, 8))])
    routed = case.solve()
    vias = [element for element in routed.wires["N"] if element[0] == "via1"]
    assert vias
    routed.wires["N"] = [element for element in routed.wires["N"] if element[0] == "via1"]
    with pytest.raises(route.RoutingError, match="net N has a via at .* with no wire"):
        case.check_connected(routed)


def test_mirror_pair_is_routed_as_images(grid, pdk_root):
    columns = 9
    terminals = [terminal("L", (1, 1)), terminal("L", (3, 4)), terminal("R", (7, 1)), terminal("R", (5, 4))]
    routed = problem(grid, terminals, columns=columns, mirror={"L": "R", "R": "L"}).solve()
    assert routed.wires["L"]
    case = problem(grid, [], columns=columns)
    axis = route.TRACK * columns
    assert sorted(case.mirror_element(element, axis) for element in routed.wires["L"]) == routed.wires["R"]


def test_mirror_pair_that_is_not_an_image_fails(grid, pdk_root):
    terminals = [terminal("L", (1, 1)), terminal("L", (3, 4)), terminal("R", (7, 1)), terminal("R", (4, 4))]
    with pytest.raises(route.RoutingError, match="nets L and R are not mirror images"):
        problem(grid, terminals, columns=9, mirror={"L": "R", "R": "L"}).solve()


def test_mirror_element(grid, pdk_root):
    # 21 track columns; an axis is twice its x in nm, so the cell's centre is its width
    case = problem(grid, [], columns=21)
    assert case.mirror_element(("h1", 2, 4), 21 * route.TRACK) == ("h1", 17, 4)
    assert case.mirror_element(("via1", 2, 4), 21 * route.TRACK) == ("via1", 18, 4)
    assert case.mirror_element(("v2", 10, 0), 21 * route.TRACK) == ("v2", 10, 0)
    assert case.mirror_element(("via1", 12, 4), 31 * route.TRACK) == ("via1", 18, 4)


def test_columns_hold_terminals_tracks_and_their_images(grid, pdk_root):
    # a terminal off the tracks gets its own column, and its image about the cell's centre another
    rules, sizes = grid
    case = route.Problem("case", 4 * route.TRACK, [devices.Terminal("N", [(500, 2)]), devices.Terminal("N", [(1200, 2)])],
                         [], [], sizes, rules)
    assert case.xs == [240, 500, 720, 1200, 1420, 1680]
    assert case.tracks == {0, 2, 3, 5}
    assert case.mirror_element(("via1", 1, 2), 4 * route.TRACK) == ("via1", 4, 2)
    assert case.mirror_element(("h1", 0, 2), 4 * route.TRACK) == ("h1", 4, 2)


def test_image_off_the_grid_is_none(grid, pdk_root):
    case = problem(grid, [], columns=6)
    # an axis a quarter track off the centre maps no column onto another
    assert case.mirror_element(("via1", 1, 0), 6 * route.TRACK + 120) is None
    assert case.mirror_element(("h2", 4, 0), 6 * route.TRACK + 120) is None


def test_horizontal_cost_follows_length(grid, pdk_root):
    rules, sizes = grid
    case = route.Problem("case", 4 * route.TRACK, [devices.Terminal("N", [(500, 2)])], [], [], sizes, rules)
    # 240 to 500 nm is 260 nm, 10 * 260 / 480 rounded; a track pitch costs 10
    assert case.costs[("h1", 0, 2)] == 5
    assert case.costs[("h1", 2, 2)] == 10
    assert case.costs[("v1", 0, 2)] == case.costs[("v1", 0, 6)] == 10
    assert case.costs[("via1", 0, 2)] == 20


def test_via_pads_follow_rules(grid, pdk_root):
    rules, sizes = grid
    shapes = {layer: rect for layer, *rect in problem(grid, []).element_shapes(("via1", 0, 0))}
    left, bottom, right, top = shapes["Via1"]
    assert round(right - left, 3) == rules.via
    left, bottom, right, top = shapes["Metal1"]
    assert round(top - bottom, 3) == round(rules.via + 2 * rules.via_end, 3)


# selection

def selection_case(grid):
    """Twelve nets with a dear, disjoint candidate each and eight cheap ones drawn at random."""
    case = problem(grid, [], columns=20)
    points = [("via1", column, row) for column in range(20) for row in range(0, len(frame.ROWS), 2)]
    draw = random.Random(0)
    pool = list(points)
    draw.shuffle(pool)
    case.nets = [f"N{index}" for index in range(12)]
    candidates = {}
    for index, net in enumerate(case.nets):
        items = [route.Candidate(frozenset(pool[10 * index:10 * (index + 1)]))]
        items += [route.Candidate(frozenset(draw.sample(points, 2 + count % 4))) for count in range(8)]
        candidates[net] = items
    return case, candidates, {net: 0 for net in case.nets}


def test_selection_proves_the_least_cost(grid, pdk_root):
    case, candidates, hint = selection_case(grid)
    chosen, stats = case.select(candidates, hint, limit=10)
    assert stats["status"] == "OPTIMAL" and stats["conflicts"] <= 10
    assert stats["objective"] < sum(case.cost(candidates[net][0]) for net in case.nets)
    used = [element for candidate in chosen.values() for element in candidate.elements]
    assert len(used) == len(set(used))


@pytest.mark.parametrize("limit", [0, 1])
def test_selection_stopped_at_its_count_fails(grid, pdk_root, limit):
    case, candidates, hint = selection_case(grid)
    with pytest.raises(route.RoutingError, match=f"case: selection ended FEASIBLE, not OPTIMAL, at its count of "
                                                 f"{limit} conflicts, which is a timeout"):
        case.select(candidates, hint, limit=limit)


# mirror regions

def region_case(grid, terminals, fixed=(), ports=(), columns=9, nets=None):
    """A region over the lower half of a cell of nine tracks, about its centre track."""
    rules, sizes = grid
    width = route.TRACK * columns
    region = route.Region(width, frame.column_nm(1), frame.column_nm(columns - 2))
    return route.Problem("case", width, terminals, list(fixed), list(ports), sizes, rules,
                         mirror_regions=[region], region_nets=nets or {"L": "R", "R": "L", "CLK": "CLK"})


def test_pair_in_a_region_is_routed_as_images(grid, pdk_root):
    terminals = [terminal("L", (1, 1)), terminal("L", (3, 4)), terminal("R", (7, 1)), terminal("R", (5, 4))]
    case = region_case(grid, terminals)
    routed = case.solve()
    assert routed.wires["L"]
    assert sorted(case.mirror_element(element, case.regions[0].axis) for element in routed.wires["L"]) \
        == routed.wires["R"]


def test_self_symmetric_port_leaves_its_region(grid, pdk_root):
    terminals = [terminal("CLK", (2, 1)), terminal("CLK", (6, 1))]
    case = region_case(grid, terminals, ports=["CLK"])
    routed = case.solve()
    inside = [element for element in routed.wires["CLK"] if case.region_of(element) == 0
              or case.exit_region(element) == 0]
    assert inside and sorted(inside) == sorted(case.mirror_element(element, case.regions[0].axis)
                                               for element in inside)
    column, first = routed.pins["CLK"]
    assert all(case.region_of(element) is None for element in route.pin_run(column, first))


def test_region_without_room_for_a_clock_names_it(grid, pdk_root):
    # VSS plates over both metals above the clock's terminals leave it no way out of the region
    plates = [("VSS", layer, (0.0, 1.4, 4.32, 3.6)) for layer in ("Metal1", "Metal2")]
    terminals = [terminal("CLK", (2, 1)), terminal("CLK", (6, 1))]
    with pytest.raises(route.RoutingError, match="net CLK"):
        region_case(grid, terminals, fixed=plates, ports=["CLK"]).solve()


def test_net_without_an_image_in_a_region_fails(grid, pdk_root):
    terminals = [terminal("A", (2, 1)), terminal("A", (2, 8))]
    with pytest.raises(route.RoutingError, match="net A has a terminal in the mirror region"):
        region_case(grid, terminals).solve()


def test_pair_that_is_not_an_image_in_a_region_fails(grid, pdk_root):
    terminals = [terminal("L", (1, 1)), terminal("R", (6, 1))]
    with pytest.raises(route.RoutingError, match="nets R and L are not mirror images in the mirror region"):
        region_case(grid, terminals).solve()


def test_other_nets_keep_a_track_clear_of_a_region(grid, pdk_root):
    # the region covers tracks 3 to 7 of eleven; N runs from track 0 to track 10 in the lower half
    rules, sizes = grid
    width = route.TRACK * 11
    region = route.Region(width, frame.column_nm(3), frame.column_nm(7))
    case = route.Problem("case", width, [terminal("N", (0, 1)), terminal("N", (10, 1))], [], [], sizes, rules,
                         mirror_regions=[region], region_nets={"CLK": "CLK"})
    routed = case.solve()
    for element in routed.wires["N"]:
        for node in route.element_ends(element):
            if node is not None and node[2] < frame.HALF:
                assert not 2 <= node[1] <= 8, element
