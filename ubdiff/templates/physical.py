"""Tap and fill cells on the row template."""

import math
from dataclasses import dataclass

from .. import frame, netlist
from ..layout import Drawn, box, centred
from ..spec import MAX_SITES, SpecError
from .lvdcsl import Circuit

PORTS = ["VDD", "VSS"]
RAILS = [("VSS", 0.0), ("VDD", frame.VDD_Y), ("VSS", frame.HEIGHT)]


@dataclass
class TieRules:
    contact: float
    contact_space: float
    contact_in_active: float
    contact_in_psd: float
    metal1_end: float
    active_width: float
    active_space: float
    active_area: float
    psd_width: float
    psd_enclosure: float
    psd_space: float
    nwell_width: float
    nwell_tie_enclosure: float
    nwell_to_tie: float

    @classmethod
    def read(cls, kit):
        return cls(
            contact=kit.rule("Cnt_a"),
            contact_space=kit.rule("Cnt_b"),
            contact_in_active=kit.rule("Cnt_c"),
            contact_in_psd=kit.rule("Cnt_g2"),
            metal1_end=kit.rule("M1_c1"),
            active_width=kit.rule("Act_a"),
            active_space=kit.rule("Act_b"),
            active_area=kit.rule("Act_d"),
            psd_width=kit.rule("pSD_a"),
            psd_enclosure=kit.rule("pSD_c1"),
            psd_space=kit.rule("pSD_b"),
            nwell_width=kit.rule("NW_a"),
            nwell_tie_enclosure=kit.rule("NW_e"),
            nwell_to_tie=kit.rule("NW_f"),
        )


def up(value):
    return round(math.ceil(value / frame.GRID - 1e-6) * frame.GRID, 3)


def build(kit, spec):
    rules = TieRules.read(kit)
    drawn = Drawn(spec.name, spec.width, list(PORTS), directions={"VDD": "INOUT", "VSS": "INOUT"})
    width = drawn.width

    # rails
    for net, y in RAILS:
        drawn.add(net, "Metal1", box(0, y - frame.RAIL_WIDTH / 2, width, y + frame.RAIL_WIDTH / 2))

    # NWell
    # A one-site cell alone is narrower than NW_a, so its NWell reaches past both sides.
    # In a row the overhang lands on the neighbours' NWell, which spans the same rows.
    overhang = up(max(0.0, rules.nwell_width - width) / 2)
    drawn.add("", "NWell", box(-overhang, frame.NWELL[0], width + overhang, frame.NWELL[1]))

    if spec.template == "tap":
        problems = frame_problems(rules)
        if problems:
            raise SpecError(spec.path, spec.lines.get("template", 1),
                            f"the row template does not hold a tap: {'; '.join(problems)}")
        problems = tie_problems(rules, spec.width)
        if problems:
            raise SpecError(spec.path, spec.lines.get("width", 1),
                            f"a tap of {spec.width} sites breaks the kit's rules ({'; '.join(problems)}); "
                            f"it needs {minimum_sites(rules)} sites")
        ties(drawn, rules)
    return drawn


def check(spec):
    return "physical cell, no logic to check"


def circuit(spec):
    return None


def cdl(spec):
    return netlist.cdl(Circuit(spec.name, list(PORTS)), f"cells/{spec.path.name}")


def layout(kit, spec):
    return build(kit, spec)


# tie geometry

def tie_height(rules):
    return up(max(rules.active_width, rules.contact + 2 * rules.contact_in_active))


def tie_spans(rules, sites):
    """(left, right) of the substrate tie and of the NWell tie."""
    width = round(sites * frame.SITE_WIDTH, 3)

    # Substrate ties keep half the active space from the side, so two taps abut.
    # The NWell tie must stay NW_e inside the NWell, which ends at the side when the cell stands alone.
    substrate = (up(rules.active_space / 2), round(width - up(rules.active_space / 2), 3))
    nwell = (up(rules.nwell_tie_enclosure), round(width - up(rules.nwell_tie_enclosure), 3))
    return substrate, nwell


def contact_columns(sites):
    """Contacts sit on the inner site boundaries, so they land on each other in any row shift or flip."""
    return [round(index * frame.SITE_WIDTH, 3) for index in range(1, sites)]


def tie_problems(rules, sites):
    problems = []
    height = tie_height(rules)
    half = rules.contact / 2
    columns = contact_columns(sites)
    if not columns:
        problems.append("no inner site boundary for a contact")
    for name, (left, right) in zip(("substrate tie", "NWell tie"), tie_spans(rules, sites)):
        length = right - left
        if length < rules.active_width - 1e-9:
            problems.append(f"{name} is {length:.3f} um long, under Act_a")
        elif length * height < rules.active_area - 1e-9:
            problems.append(f"{name} has {length * height:.3f} um2, under Act_d")
        if columns and (columns[0] - half - left < rules.contact_in_active - 1e-9
                        or right - columns[-1] - half < rules.contact_in_active - 1e-9):
            problems.append(f"{name} encloses its end contacts by less than Cnt_c")
    return problems


def minimum_sites(rules):
    for sites in range(1, MAX_SITES + 1):
        if not tie_problems(rules, sites):
            return sites
    return f"more than {MAX_SITES}"


def psd_height(rules):
    return tie_height(rules) + 2 * rules.psd_enclosure


def frame_problems(rules):
    """Clearances that the tie needs from the frame's strips and well, whatever the width."""
    problems = []
    half = tie_height(rules) / 2
    tie_top = up(rules.psd_space / 2) + rules.psd_enclosure + 2 * half
    if psd_height(rules) < rules.psd_width - 1e-9:
        problems.append("substrate tie pSD is narrower than pSD_a")
    if psd_height(rules) / 2 - rules.contact / 2 < rules.contact_in_psd - 1e-9:
        problems.append("substrate tie pSD encloses its contacts by less than Cnt_g2")
    if frame.NWELL[0] - tie_top < rules.nwell_to_tie - 1e-9:
        problems.append("substrate tie comes within NW_f of the NWell")
    if frame.VDD_Y - half - frame.PLO_EDGE < rules.active_space - 1e-9:
        problems.append("NWell tie comes within Act_b of the P strip")
    if frame.NWELL[1] - frame.VDD_Y - half < rules.nwell_tie_enclosure - 1e-9:
        problems.append("NWell tie comes within NW_e of the NWell edge")
    if frame.SITE_WIDTH - rules.contact < rules.contact_space - 1e-9:
        problems.append("contacts one site apart break Cnt_b")
    if frame.RAIL_WIDTH / 2 - rules.contact / 2 < rules.metal1_end - 1e-9:
        problems.append("the rails enclose the tie contacts by less than M1_c1")
    return problems


def ties(drawn, rules):
    height = tie_height(rules)
    columns = contact_columns(drawn.columns)
    substrate, nwell = tie_spans(rules, drawn.columns)

    # Substrate ties and their pSD stay inside the cell, half the pSD space from its top and bottom
    # edges, so a tap in the next row keeps pSD_b and Act_b and no cell there meets our pSD.
    for y, inward in ((0.0, 1), (frame.HEIGHT, -1)):
        psd_edge = y + inward * up(rules.psd_space / 2)
        outer = psd_edge + inward * rules.psd_enclosure
        inner = outer + inward * height
        middle = (outer + inner) / 2
        psd_far = inner + inward * rules.psd_enclosure
        drawn.add("VSS", "Activ", box(substrate[0], min(outer, inner), substrate[1], max(outer, inner)))
        drawn.add("", "pSD", box(0, min(psd_edge, psd_far), drawn.width, max(psd_edge, psd_far)))
        reach = middle + inward * (rules.contact / 2 + rules.metal1_end)
        for x in columns:
            drawn.add("VSS", "Cont", centred(x, middle, rules.contact, rules.contact))
            drawn.add("VSS", "Metal1", box(x - rules.contact / 2, min(y, reach), x + rules.contact / 2, max(y, reach)))

    # NWell tie under VDD, no pSD
    drawn.add("VDD", "Activ", box(nwell[0], frame.VDD_Y - height / 2, nwell[1], frame.VDD_Y + height / 2))
    for x in columns:
        drawn.add("VDD", "Cont", centred(x, frame.VDD_Y, rules.contact, rules.contact))
