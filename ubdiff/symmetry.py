"""Mirror checks of the output stage: device positions after placement."""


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
        if first.slot + second.slot != columns - 1:
            problems.append(f"{circuit.name}: {name} at column {first.slot} is off the mirror position of "
                            f"{other} at column {second.slot} (cell {columns} columns)")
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
