"""Row template of the dual-rail cells: rails, wells, strips, gate rows and routing grid."""

from dataclasses import dataclass

SITE_WIDTH = 0.48
HEIGHT = 7.56
RAIL_WIDTH = 0.44
VDD_Y = 3.78
BIAS_Y = 2.10
BIAS_WIDTH = 0.20
GRID = 0.005
NM = 1000

# strip edges on the rail side
NLO_EDGE = 0.38
PLO_EDGE = 3.40
PHI_EDGE = 4.16
NHI_EDGE = 7.18

# gate contact rows
NLO_GATE = 1.62
PLO_GATE = 2.10
PHI_GATE = 5.46
NHI_GATE = 5.94

# routing rows, bottom to top; Metal1 does not cross VDD between the halves
ROWS = [0.70, 1.16, 1.62, 2.10, 2.56, 3.04, 4.52, 5.00, 5.46, 5.94, 6.40, 6.86]
HALF = 6

NWELL = (1.87, 5.69)

STRIPS = {
    "nlo": {"kind": "n", "edge": NLO_EDGE, "grow": +1, "gate": NLO_GATE, "rail": ("VSS", 0.0)},
    "plo": {"kind": "p", "edge": PLO_EDGE, "grow": -1, "gate": PLO_GATE, "rail": ("VDD", VDD_Y)},
    "nhi": {"kind": "n", "edge": NHI_EDGE, "grow": -1, "gate": NHI_GATE, "rail": ("VSS", HEIGHT)},
    "phi": {"kind": "p", "edge": PHI_EDGE, "grow": +1, "gate": PHI_GATE, "rail": ("VDD", VDD_Y)},
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def column_x(column):
    return snap(SITE_WIDTH / 2 + SITE_WIDTH * column)


def column_nm(column):
    return round(column_x(column) * NM)


@dataclass
class Rules:
    """The rule values the template draws with, read from the kit."""

    contact: float
    contact_space: float
    contact_in_active: float
    contact_in_poly: float
    metal1_end: float
    gate_length: float
    poly_end: float
    poly_to_active: float
    active_space: float
    metal1_width: float
    metal1_space: float
    metal1_wide_space: float
    metal2_width: float
    metal2_space: float
    via: float
    via_space: float
    via_end: float
    via_side1: float
    via_side2: float
    psd_enclosure: float
    psd_gate: float
    metal1_area: float
    metal2_area: float
    nwell_enclosure: float
    nwell_space: float

    @classmethod
    def read(cls, kit):
        return cls(
            contact=kit.rule("Cnt_a"),
            contact_space=kit.rule("Cnt_b"),
            contact_in_active=kit.rule("Cnt_c"),
            contact_in_poly=kit.rule("Cnt_d"),
            metal1_end=kit.rule("M1_c1"),
            gate_length=kit.rule("Gat_a"),
            poly_end=kit.rule("Gat_c"),
            poly_to_active=kit.rule("Gat_d"),
            active_space=kit.rule("Act_b"),
            metal1_width=kit.rule("M1_a"),
            metal1_space=kit.rule("M1_b"),
            metal1_wide_space=kit.rule("M1_e"),
            metal2_width=kit.rule("Mn_a"),
            metal2_space=kit.rule("Mn_b"),
            via=kit.rule("V1_a"),
            via_space=kit.rule("V1_b"),
            via_end=kit.rule("V1_c1"),
            via_side1=kit.rule("V1_c"),
            via_side2=kit.rule("Vn_c"),
            psd_enclosure=kit.rule("pSD_c"),
            psd_gate=kit.rule("pSD_i"),
            metal1_area=kit.rule("M1_d"),
            metal2_area=kit.rule("Mn_d"),
            nwell_enclosure=kit.rule("NW_c"),
            nwell_space=kit.rule("NW_d"),
        )


@dataclass
class Sizes:
    """Shapes on the routing grid, derived from the rules."""

    wire1: float        # Metal1 wire width
    wire2: float        # Metal2 wire width
    stub: float         # Metal1 over a contact column
    pad1: tuple         # Metal1 under a via, (x, y)
    pad2: tuple         # Metal2 over a via
    gate_pad1: tuple    # Metal1 over a gate contact
    poly_pad: float     # GatPoly under a gate contact
    active_end: float   # active beyond a contact column centre
    via: float          # Via1 and Via2 cut

    @classmethod
    def make(cls, rules):
        via_long = snap(rules.via + 2 * rules.via_end)
        poly_pad = snap(rules.contact + 2 * rules.contact_in_poly)
        return cls(
            wire1=0.20,
            wire2=max(0.20, rules.metal2_width),
            stub=0.20,
            pad1=(snap(rules.via + 2 * rules.via_side1), via_long),
            pad2=(max(0.20, snap(rules.via + 2 * rules.via_side2)), via_long),
            gate_pad1=(0.36, snap(rules.contact + 2 * rules.metal1_end)),
            poly_pad=poly_pad,
            active_end=snap(rules.contact / 2 + rules.contact_in_active),
            via=rules.via,
        )


def active_span(strip, width):
    """(bottom, top) of a device's active in a strip."""
    info = STRIPS[strip]
    if info["grow"] > 0:
        return info["edge"], snap(info["edge"] + width)
    return snap(info["edge"] - width), info["edge"]


def contacts(bottom, top, rules):
    """Centres of the contacts in a column of active from bottom to top."""
    inner_bottom = bottom + rules.contact_in_active
    inner_top = top - rules.contact_in_active
    span = inner_top - inner_bottom
    pitch = rules.contact + rules.contact_space
    count = max(1, int((span - rules.contact + 1e-9) // pitch) + 1)
    used = rules.contact + (count - 1) * pitch
    first = inner_bottom + (span - used) / 2 + rules.contact / 2
    return [snap(first + index * pitch) for index in range(count)]


def check(rules, widths):
    """Stop when the frame does not hold a strip of the given widths."""
    problems = []
    for strip, width in widths.items():
        bottom, top = active_span(strip, width)
        if strip == "plo":
            if bottom - rules.nwell_enclosure < NWELL[0] - 1e-9:
                problems.append(f"{strip} width {width} um leaves the NWell enclosure under {rules.nwell_enclosure} um")
            if bottom - PLO_GATE - 0.15 < rules.poly_to_active - 1e-9:
                problems.append(f"{strip} width {width} um reaches the gate contact row")
        elif strip == "phi":
            if top + rules.nwell_enclosure > NWELL[1] + 1e-9:
                problems.append(f"{strip} width {width} um leaves the NWell enclosure under {rules.nwell_enclosure} um")
            if PHI_GATE - 0.15 - top < rules.poly_to_active - 1e-9:
                problems.append(f"{strip} width {width} um reaches the gate contact row")
        elif strip == "nlo":
            if NWELL[0] - top < rules.nwell_space - 1e-9:
                problems.append(f"{strip} width {width} um comes within {rules.nwell_space} um of the NWell")
            if NLO_GATE - 0.15 - top < rules.poly_to_active - 1e-9:
                problems.append(f"{strip} width {width} um reaches the gate contact row")
        else:
            if bottom - NWELL[1] < rules.nwell_space - 1e-9:
                problems.append(f"{strip} width {width} um comes within {rules.nwell_space} um of the NWell")
            if bottom - NHI_GATE - 0.15 < rules.poly_to_active - 1e-9:
                problems.append(f"{strip} width {width} um reaches the gate contact row")
    return problems
