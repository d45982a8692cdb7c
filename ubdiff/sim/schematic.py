"""Schematic netlists for simulation, with the junction areas that the template draws."""

from collections import defaultdict

from ..netlist import number

# diffusion length on each side of a gate, um
SHARED = 0.415       # half of a contacted node shared by two gates
BARE = 0.175         # half of an uncontacted series node
END = 0.565          # a contacted node at the end of a chain

PORT_NETS = {"VDD", "VSS"}


def terminal_counts(circuit):
    counts = defaultdict(int)
    for device in circuit.devices:
        counts[device.drain] += 1
        counts[device.source] += 1
    return counts


def bare_nets(circuit):
    """Series nodes of a tree that join exactly two devices and nothing else."""
    counts = terminal_counts(circuit)
    gates = {device.gate for device in circuit.devices}
    tree = defaultdict(int)
    for device in circuit.devices:
        if device.role == "tree":
            tree[device.drain] += 1
            tree[device.source] += 1
    return {net for net, count in counts.items()
            if count == 2 and tree[net] == 2 and net not in gates and net not in circuit.ports
            and net not in PORT_NETS}


def junction(net, width, counts, bare):
    if net in bare:
        length, perimeter = BARE, 2 * BARE + width
    elif counts[net] > 1:
        length, perimeter = SHARED, 2 * SHARED + width
    else:
        length, perimeter = END, 2 * (END + width)
    return length * width, perimeter


def subckt(circuit, bare_series=True):
    """The cell as an ngspice subcircuit with AD, AS, PD and PS on every device."""
    counts = terminal_counts(circuit)
    bare = bare_nets(circuit) if bare_series else set()
    lines = [f".subckt {circuit.name} {' '.join(circuit.ports)}"]
    for device in circuit.devices:
        drain_area, drain_perimeter = junction(device.drain, device.width, counts, bare)
        source_area, source_perimeter = junction(device.source, device.width, counts, bare)
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={number(device.width)}u l=0.13u ng=1 ad={drain_area:.4g}p pd={drain_perimeter:.4g}u "
                     f"as={source_area:.4g}p ps={source_perimeter:.4g}u")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
