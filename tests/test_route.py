import pytest

from ubdiff import devices, frame, kit, route


@pytest.fixture(scope="module")
def grid():
    rules = frame.Rules.read(kit.load())
    return rules, frame.Sizes.make(rules)


def problem(grid, terminals, fixed=(), ports=(), columns=8):
    rules, sizes = grid
    return route.Problem("case", columns, terminals, list(fixed), list(ports), sizes, rules)


def test_two_points_join(grid, pdk_root):
    routed = problem(grid, [devices.Terminal("N", [(1, 2)]), devices.Terminal("N", [(5, 2)])]).solve()
    assert routed.status == "OPTIMAL"
    assert routed.wires["N"] == [("h1", column, 2) for column in range(1, 5)]


def test_pin_is_a_metal2_run(grid, pdk_root):
    routed = problem(grid, [devices.Terminal("A", [(3, 2)])], ports=["A", "VDD", "VSS"]).solve()
    column, first = routed.pins["A"]
    assert (column, first) == (3, frame.HALF)
    runs = [("v2", column, row) for row in range(first, first + route.PIN_ROWS - 1)]
    assert set(runs) <= set(routed.wires["A"])


def test_wall_of_another_net_fails(grid, pdk_root):
    # a Metal1 and Metal2 wall across the whole grid between the two points
    height = (0.0, 7.56)
    wall = [("X", layer, (2.5, height[0], 2.7, height[1])) for layer in ("Metal1", "Metal2")]
    terminals = [devices.Terminal("N", [(1, 2)]), devices.Terminal("N", [(7, 2)])]
    with pytest.raises(route.RoutingError, match="case: routing of N ended INFEASIBLE"):
        problem(grid, terminals, wall).solve()


def test_broken_net_is_caught(grid, pdk_root):
    case = problem(grid, [devices.Terminal("N", [(1, 2)]), devices.Terminal("N", [(5, 2)])])
    routed = case.solve()
    routed.wires["N"].remove(("h1", 3, 2))
    with pytest.raises(route.RoutingError, match="net N is not connected"):
        case.check_connected(routed)


def test_mirror_element():
    assert route.mirror_element(("h1", 2, 4), 21) == ("h1", 17, 4)
    assert route.mirror_element(("via1", 2, 4), 21) == ("via1", 18, 4)
    assert route.mirror_element(("v2", 10, 0), 21) == ("v2", 10, 0)


def test_via_pads_follow_rules(grid):
    rules, sizes = grid
    shapes = {layer: rect for layer, *rect in route.element_shapes(("via1", 0, 0), sizes)}
    left, bottom, right, top = shapes["Via1"]
    assert round(right - left, 3) == rules.via
    left, bottom, right, top = shapes["Metal1"]
    assert round(top - bottom, 3) == round(rules.via + 2 * rules.via_end, 3)


def test_node_limit_fails(grid, pdk_root):
    # six nets that must all cross each other, with no branch-and-bound node allowed
    columns = 9
    terminals = []
    for index in range(6):
        row = index // 4 * 6
        terminals.append(devices.Terminal(f"N{index}", [(2 * (index % 4) + index // 4, row)]))
        terminals.append(devices.Terminal(f"N{index}", [(columns - 1 - 2 * (index % 4) - index // 4, row + 3)]))
    case = problem(grid, terminals, columns=columns)
    case.shapes = {element: route.element_shapes(element, grid[1]) for element in route.all_elements(columns)}
    nets = [f"N{index}" for index in range(6)]
    with pytest.raises(route.RoutingError, match=r"case: routing of N0, .* ended (ABNORMAL|NOT_SOLVED|UNKNOWN)"):
        case.solve_group(nets, [], 0)
