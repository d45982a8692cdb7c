"""A drawn cell: shapes by net and layer, written to GDS with klayout.db."""

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import frame

DBU = 0.001

# kit layer names used by the cells
DRAWN = ["Activ", "GatPoly", "Cont", "pSD", "NWell", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
METALS = ["Metal1", "Metal2", "Metal3"]


def box(left, bottom, right, top):
    return db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


@dataclass
class Drawn:
    name: str
    columns: int
    ports: list                                   # pin order of the schematic
    shapes: dict = field(default_factory=dict)    # (net or "", layer) -> db.Region
    directions: dict = field(default_factory=dict)

    @property
    def width(self):
        return round(self.columns * frame.SITE_WIDTH, 3)

    @property
    def height(self):
        return frame.HEIGHT

    def add(self, net, layer, shape):
        key = (net or "", layer)
        if key not in self.shapes:
            self.shapes[key] = db.Region()
        self.shapes[key].insert(shape)

    def region(self, layer, net=None):
        result = db.Region()
        for (owner, name), shapes in self.shapes.items():
            if name == layer and (net is None or owner == net):
                result += shapes
        return result.merged()

    def to_layout(self, kit):
        layout = db.Layout()
        layout.dbu = DBU
        cell = layout.create_cell(self.name)
        for layer in DRAWN:
            shapes = self.region(layer)
            if not shapes.is_empty():
                cell.shapes(layout.layer(*kit.layer(layer))).insert(shapes)
        cell.shapes(layout.layer(*kit.layer("prBoundary", "boundary"))).insert(box(0, 0, self.width, self.height))

        # port labels on the pin and text purposes of each metal
        for port in self.ports:
            for layer in METALS:
                shapes = self.region(layer, port)
                if shapes.is_empty():
                    continue
                pin = layout.layer(*kit.layer(layer, "pin"))
                text = layout.layer(*kit.layer(layer, "text"))
                cell.shapes(pin).insert(shapes)

                # every rail piece carries its own label, because the row joins them
                pieces = list(shapes.each()) if port in ("VDD", "VSS") else [None]
                for piece in pieces:
                    anchor = label_point(shapes if piece is None else db.Region(piece))
                    cell.shapes(text).insert(db.Text(port, db.Trans(anchor)))
                break
        return layout, cell

    def write_gds(self, kit, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        layout, _ = self.to_layout(kit)
        layout.write(str(path))


def label_point(region):
    """A point inside the largest polygon of a region."""
    largest = max(region.each(), key=lambda polygon: polygon.area())
    for trapezoid in db.Region(largest).decompose_trapezoids_to_region().each():
        return trapezoid.bbox().center()
    return largest.bbox().center()
