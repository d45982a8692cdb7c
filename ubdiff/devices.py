"""Devices, rails and wells of a placed cell, and the terminals the router must join."""

from dataclasses import dataclass, field

from . import frame
from .frame import column_nm, column_x, snap
from .layout import Drawn, box, centred


@dataclass
class Terminal:
    net: str
    entries: list                        # (x in nm, row index) on Metal1
    where: str = ""


@dataclass
class Frame:
    drawn: Drawn
    terminals: list = field(default_factory=list)


def row_indices(bottom, top):
    return [index for index, y in enumerate(frame.ROWS) if bottom - 1e-9 <= y <= top + 1e-9]


def draw(circuit, placed, columns, rules, sizes, directions=None):
    drawn = Drawn(circuit.name, columns, list(circuit.ports), directions=directions or {})
    width = drawn.width
    result = Frame(drawn)
    half_rail = frame.RAIL_WIDTH / 2

    # rails and wells
    drawn.add("VSS", "Metal1", box(0, -half_rail, width, half_rail))
    drawn.add("VSS", "Metal1", box(0, frame.HEIGHT - half_rail, width, frame.HEIGHT + half_rail))
    drawn.add("VDD", "Metal1", box(0, frame.VDD_Y - half_rail, width, frame.VDD_Y + half_rail))
    drawn.add("", "NWell", box(0, frame.NWELL[0], width, frame.NWELL[1]))
    plo = [item for item in placed.values() if item.device.strip == "plo"]
    if plo:
        margin = max(rules.psd_enclosure, rules.psd_gate)
        bottom = min(frame.active_span("plo", item.device.width)[0] for item in plo) - margin
        top = frame.PLO_EDGE + margin
        drawn.add("", "pSD", box(0, snap(bottom), width, snap(max(top, 2 * frame.VDD_Y - bottom))))
    if "BIAS" in circuit.ports:
        drawn.add("BIAS", "Metal3", box(0, frame.BIAS_Y - frame.BIAS_WIDTH / 2, width,
                                         frame.BIAS_Y + frame.BIAS_WIDTH / 2))

    # devices: active, gate and gate contact
    # Devices one column apart share a bare series node. The right one takes its gate contact one
    # row further from its active, so that the two contacts and pads keep their spacing.
    taken = {(item.device.strip, item.slot) for item in placed.values()}
    columns_used = {}
    for item in sorted(placed.values(), key=lambda item: (item.device.strip, item.slot)):
        device = item.device
        strip = frame.STRIPS[device.strip]
        bottom, top = frame.active_span(device.strip, device.width)
        left_x, gate_x, right_x = column_x(item.slot - 1), column_x(item.slot), column_x(item.slot + 1)
        drawn.add("", "Activ", box(left_x - sizes.active_end, bottom, right_x + sizes.active_end, top))

        gate_y = strip["gate"]
        if (device.strip, item.slot - 1) in taken:
            gate_y = frame.ROWS[frame.ROWS.index(gate_y) + (1 if strip["grow"] > 0 else -1)]
        half = rules.gate_length / 2
        if strip["grow"] > 0:
            drawn.add("", "GatPoly", box(gate_x - half, bottom - rules.poly_end, gate_x + half, gate_y))
        else:
            drawn.add("", "GatPoly", box(gate_x - half, gate_y, gate_x + half, top + rules.poly_end))
        drawn.add("", "GatPoly", centred(gate_x, gate_y, sizes.poly_pad, sizes.poly_pad))
        drawn.add("", "Cont", centred(gate_x, gate_y, rules.contact, rules.contact))
        drawn.add(device.gate, "Metal1", centred(gate_x, gate_y, *sizes.gate_pad1))
        gate_row = frame.ROWS.index(gate_y)
        result.terminals.append(Terminal(device.gate, [(column_nm(item.slot), gate_row)], f"{device.name} gate"))

        for column, net in ((item.slot - 1, item.left), (item.slot + 1, item.right)):
            if (device.strip, column) in taken:
                continue
            key = (device.strip, column)
            span = columns_used.get(key)
            if span and span[0] != net:
                raise ValueError(f"{circuit.name}: nets {span[0]} and {net} share diffusion column {column}")
            low, high = bottom, top
            if span:
                low, high = min(low, span[1]), max(high, span[2])
            columns_used[key] = (net, low, high, device.name)

    # source and drain columns
    for (strip_name, column), (net, bottom, top, owner) in sorted(columns_used.items()):
        strip = frame.STRIPS[strip_name]
        x = column_x(column)
        centres = frame.contacts(bottom, top, rules)
        for y in centres:
            drawn.add("", "Cont", centred(x, y, rules.contact, rules.contact))
        low = centres[0] - rules.contact / 2 - rules.metal1_end
        high = centres[-1] + rules.contact / 2 + rules.metal1_end
        rail_net, rail_y = strip["rail"]
        if net == rail_net:
            low, high = min(low, rail_y), max(high, rail_y)
            drawn.add(net, "Metal1", box(x - sizes.stub / 2, snap(low), x + sizes.stub / 2, snap(high)))
            continue

        # signal stubs reach inward to a routing row and to the least Metal1 area
        least = 0.45
        inward = 1 if strip["grow"] > 0 else -1
        rows = row_indices(low, high)
        if inward > 0:
            if not rows:
                high = min(y for y in frame.ROWS if y > high)
            high = max(high, low + least)
        else:
            if not rows:
                low = max(y for y in frame.ROWS if y < low)
            low = min(low, high - least)
        low, high = snap(low), snap(high)
        drawn.add(net, "Metal1", box(x - sizes.stub / 2, low, x + sizes.stub / 2, high))
        result.terminals.append(Terminal(net, [(column_nm(column), row) for row in row_indices(low, high)],
                                         f"{owner} {strip_name} column {column}"))
    return result
