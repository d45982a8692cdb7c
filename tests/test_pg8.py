import re
import shutil
import subprocess
import tomllib

import pytest

from ubdiff import cli, draw, kit, lef, netlist, place, spec
from ubdiff.sim import dualrail
from ubdiff.templates import lvdcsl, physical

CELLS = cli.ROOT / "cells"
CASES = cli.ROOT / "tests" / "cases"


def circuit_of(path):
    cell = spec.load(path)
    return lvdcsl.circuit(cell)


@pytest.fixture(scope="module")
def pg8():
    return circuit_of(CELLS / "ubdiff_pg8_1.yaml")


@pytest.fixture(scope="module")
def placement(pg8):
    return place.place(pg8)


# slices

def test_generate_tree_alone_is_proved(pg8):
    tree = place.part(pg8, "GG tree", [device for device in pg8.devices
                                       if device.stage == "GG" and device.role == "tree"])
    placed, width = place.solve(tree)
    # one chain of 14 devices with three bare kill nodes: 2 * 13 - 3 slots, and the edges
    assert width == 2 * 13 - 3 + 2 * place.EDGE + 1


def test_slices_side_by_side(pg8, placement):
    placed, width = placement
    spans = {}
    for item in placed.values():
        low, high = spans.get(item.device.stage, (width, 0))
        spans[item.device.stage] = (min(low, item.slot), max(high, item.slot))
    assert set(spans) == {"GG", "PP"}
    assert spans["GG"][1] + place.APART <= spans["PP"][0]


def test_each_stage_mirrors_about_its_own_axis(pg8, placement):
    placed, width = placement
    assert set(pg8.axes) == {"GG", "PP"}
    assert pg8.axes["GG"] < pg8.axes["PP"]
    for name, other in pg8.mirror.items():
        first, second = placed[name], placed[other]
        assert first.slot + second.slot == pg8.axes[first.device.stage]
        assert first.flipped != second.flipped


def test_single_stage_axis_is_the_centre():
    circuit = circuit_of(CELLS / "ubdiff_xor2_1.yaml")
    placed, width = place.place(circuit)
    assert circuit.axes == {"Y": width - 1}


# bare series nodes

def test_kill_nodes_are_bare(pg8, placement):
    placed, _ = placement
    bare = place.bare_nets(pg8.devices, pg8.ports)
    assert sorted(bare) == ["gg_n3", "gg_n4", "gg_n5"]
    for net, (first, second) in bare.items():
        left, right = sorted((placed[first.name], placed[second.name]), key=lambda item: item.slot)
        assert right.slot - left.slot == place.BARE
        assert left.right == net and right.left == net


def test_shared_nodes_are_not_bare(pg8):
    bare = place.bare_nets(pg8.devices, pg8.ports)
    # chain nodes join three devices, and the stage's devices are never bare
    assert not set(bare) & {"gg_n0", "gg_n1", "gg_n2", "pp_n0", "pp_n1", "pp_n2"}
    assert all(device.role == "tree" for pair in bare.values() for device in pair)


def built(tmp_path, cell_path, pdk_root, monkeypatch):
    """Builds a cell and the tap into tmp_path with a signoff configuration for them."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH: this test cannot run without it")
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    found = kit.load()
    cell = spec.load(cell_path)
    circuit = lvdcsl.circuit(cell)
    drawn = draw.build(found, circuit)
    drawn.write_gds(found, tmp_path / f"{cell.name}.gds")
    (tmp_path / f"{cell.name}.cdl").write_text(netlist.cdl(circuit, cell_path.name))
    (tmp_path / f"{cell.name}.lef").write_text(lef.cell_lef(drawn))
    tap = spec.load(CELLS / "ubdiff_tap_1.yaml")
    tap_drawn = physical.build(found, tap)
    tap_drawn.write_gds(found, tmp_path / "ubdiff_tap_1.gds")
    (tmp_path / "ubdiff_tap_1.cdl").write_text(physical.cdl(tap))
    (tmp_path / "ubdiff_tap_1.lef").write_text(lef.cell_lef(tap_drawn))
    (tmp_path / "ubdiff_site.lef").write_text(lef.site_lef())
    (tmp_path / "check.toml").write_text(
        'kind = "cells"\nkit = "ihp-sg13g2"\nname = "probe"\n'
        '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
        '[[corner]]\nname = "slow"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\nres = "wcs"\ncap = "wcs"\n'
        f'[library]\ncells = ["{cell.name}", "ubdiff_tap_1"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
        f'schematic = "{tmp_path}/{{cell}}.cdl"\njoined = ["VSS"]\ntap = "ubdiff_tap_1"\n'
        f'lef = ["{tmp_path}/{{cell}}.lef", "{tmp_path}/ubdiff_site.lef"]\n')
    return cell, circuit, drawn


def signoff(tmp_path, *arguments):
    result = subprocess.run(["signoff", *arguments], cwd=tmp_path, capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def extracted(tmp_path, cell_path, pdk_root, monkeypatch):
    cell, circuit, drawn = built(tmp_path, cell_path, pdk_root, monkeypatch)
    status, output = signoff(tmp_path, "extract", "check.toml", cell.name)
    assert status == 0, output
    return circuit, drawn, (tmp_path / "build" / "extracted" / f"{cell.name}.spice").read_text()


def test_wide_devices_as_fingers_pass_drc_and_lvs(tmp_path, pdk_root, monkeypatch):
    cell, circuit, drawn = built(tmp_path, CASES / "xor2_wide.yaml", pdk_root, monkeypatch)
    fingers = {device.name: device.width for device in circuit.devices if device.name.startswith(("P3", "P4"))}
    assert fingers == {"P3f0": 0.6, "P3f1": 0.6, "P4f0": 0.6, "P4f1": 0.6}
    assert circuit.mirror["P3f0"] == "P4f0" and circuit.mirror["P3f1"] == "P4f1"
    status, output = signoff(tmp_path, "run", "check.toml", "--only", "drc,lvs")
    assert status == 0, output
    assert re.search(r"^PASS\s+drc", output, re.MULTILINE), output
    assert re.search(r"^PASS\s+lvs", output, re.MULTILINE), output


def junction(text, net, gates):
    """Diffusion area of a net at the terminals of the devices with the given gates, in um2."""
    scale = {"p": 1.0, "f": 1e-3}
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[2] not in gates:
            continue
        for terminal, key in ((words[1], "ad"), (words[3], "as")):
            if terminal == net:
                found = re.search(rf"\b{key}=([\d.]+)([pf])", line)
                total += float(found.group(1)) * scale[found.group(2)]
    return total


def test_bare_node_junction_is_under_half_a_shared_one(tmp_path, pdk_root, monkeypatch):
    circuit, drawn, text = extracted(tmp_path, CASES / "and2_bare.yaml", pdk_root, monkeypatch)
    bare = place.bare_nets(circuit.devices, circuit.ports)
    assert list(bare) == ["n0"]
    first, second = bare["n0"]
    assert abs(drawn.placed[first.name].slot - drawn.placed[second.name].slot) == place.BARE

    # the two false devices, of the same width, share a contacted column on xf
    bare_area = junction(text, "n0", {"A", "B"})
    shared_area = junction(text, "xf", {"A_N", "B_N"})
    assert 0 < bare_area < shared_area / 2


# swap fault

def test_pg_swap_is_caught_by_the_function_check(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(CELLS, tmp_path / "cells")
    result = subprocess.run(["patch", "-p1", "-i", str(cli.ROOT / "tests" / "faults" / "pg_swap.patch")],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    with pytest.raises(Exception, match="tree gives 0 but function gives 1 at P0=0 P1=0 P2=1 P3=1"):
        lvdcsl.check(spec.load(tmp_path / "cells" / "ubdiff_pg8_1.yaml"))


def test_signoff_vectors_follow_the_clock_order():
    config = tomllib.loads((cli.ROOT / "signoff" / "ubdiff.toml").read_text())
    given = {entry["name"]: entry["vectors"] for entry in config["cell"] if "vectors" in entry}
    assert "ubdiff_xor2_1" in given
    for name, steps in given.items():
        cell = spec.load(CELLS / f"{name}.yaml")
        assert steps == dualrail.clock_order(dualrail.target(cell, [])), name
        assert tomllib.loads(cli.vectors_entry(cell))["vectors"] == steps
