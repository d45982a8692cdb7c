import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from ubdiff import draw, kit, route, spec
from ubdiff.templates import lvdcsl

ROOT = Path(__file__).parents[1]


@pytest.fixture(scope="module")
def xor2():
    cell = spec.load(ROOT / "cells" / "ubdiff_xor2_1.yaml")
    circuit = lvdcsl.circuit(cell)
    return draw.build(kit.load(), circuit)


def test_sb_wires_are_images_of_sa(xor2):
    wires = xor2.routed.wires
    assert wires["sa"]
    axis = route.TRACK * xor2.columns
    assert sorted(xor2.grid.mirror_element(element, axis) for element in wires["sa"]) == wires["sb"]


def test_header_nodes_are_shared_diffusion(xor2):
    # H3/P3 and H4/P4 share their middle contact, so hy and hn need no wire, and their images hold trivially
    assert xor2.routed.wires["hy"] == [] and xor2.routed.wires["hn"] == []


def test_a_and_b_metal_are_images(xor2):
    flip = db.Trans(db.Trans.M90, round(xor2.width * 1000), 0)
    for layer in ("Metal1", "Metal2"):
        side_a = xor2.region(layer, "sa")
        assert not side_a.is_empty()
        assert (side_a.transformed(flip) ^ xor2.region(layer, "sb")).is_empty(), layer


def test_every_port_has_a_pin(xor2):
    ports = [port for port in xor2.ports if port not in ("VDD", "VSS", "BIAS")]
    assert sorted(xor2.routed.pins) == sorted(ports)
    assert xor2.routed.status == "OPTIMAL"


def build_copy(folder, seed):
    (folder / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "cells" / "ubdiff_xor2_1.yaml", folder / "cells")
    environment = dict(os.environ, PYTHONHASHSEED=str(seed))
    subprocess.run([sys.executable, "-m", "ubdiff.cli", "build", "ubdiff_xor2_1"], cwd=folder, env=environment,
                   check=True, capture_output=True, text=True)
    layout = db.Layout()
    layout.read(str(folder / "build" / "gds" / "ubdiff_xor2_1.gds"))
    return layout, (folder / "build" / "views" / "lef" / "ubdiff_xor2_1.lef").read_text()


def test_same_layout_under_two_hash_seeds(tmp_path):
    first, first_lef = build_copy(tmp_path / "one", 1)
    second, second_lef = build_copy(tmp_path / "two", 4242)
    assert first_lef == second_lef
    layers = sorted((info.layer, info.datatype) for info in first.layer_infos())
    assert layers == sorted((info.layer, info.datatype) for info in second.layer_infos())
    labels = 0
    for number, datatype in layers:
        shapes, texts = [], []
        for layout in (first, second):
            cell = layout.top_cell()
            shapes.append(db.Region(cell.begin_shapes_rec(layout.find_layer(number, datatype))))
            texts.append(sorted(str(text) for text in db.Texts(cell.begin_shapes_rec(
                layout.find_layer(number, datatype))).each()))
        assert (shapes[0] ^ shapes[1]).is_empty(), (number, datatype)
        assert texts[0] == texts[1], (number, datatype)
        labels += len(texts[0])
    assert labels >= len(first_lef.split("PIN ")) - 1
