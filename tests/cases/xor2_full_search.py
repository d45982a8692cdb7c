"""Writes xor2_full_search_typ.json, the full constraint search on the XOR2's schematic at typ.

Run from the repository's root: PDK_ROOT=/opt/pdk build/venv/bin/python tests/cases/xor2_full_search.py
"""

import json
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests"))

from test_characterise_crosscheck import xor2_setup  # noqa: E402
from ubdiff import versions  # noqa: E402
from ubdiff.characterise import cell as characterisation  # noqa: E402


def main():
    with tempfile.TemporaryDirectory() as folder:
        target, setup = xor2_setup(Path(folder))
        runner = characterisation.Runner(target, setup, Path(folder) / "runs")
        found = characterisation.full_search(runner)
    record = {"generated_by": f"tests/cases/xor2_full_search.py ({versions.summary()})",
              "runs": runner.count, "constraints": found}
    out = Path(__file__).with_name("xor2_full_search_typ.json")
    out.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{runner.count} runs, wrote {out}")


if __name__ == "__main__":
    main()
