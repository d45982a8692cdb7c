import tomllib

from ubdiff import cli, spec

DUAL_RAIL_BENCHES = ["spike", "mismatch", "vmin", "symmetry"]


def test_dual_rail_benches_cover_the_library():
    config = tomllib.loads((cli.ROOT / "signoff" / "ubdiff.toml").read_text())
    library = [name for name in config["library"]["cells"]
               if spec.load(cli.ROOT / "cells" / f"{name}.yaml").template == "lvdcsl"]
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert library
    for name in DUAL_RAIL_BENCHES:
        assert sorted(benches[name]["cell"]) == sorted(library), name
