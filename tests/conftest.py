import os
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "ihp-sg13g2").is_dir():
        pytest.fail(f"no ihp-sg13g2 kit under {root}: the layout tests cannot run without it")
    return root


@pytest.fixture
def spec_variant(tmp_path):
    """Copy of a case file with one text replacement, for error tests."""
    def make(case, old, new):
        text = (CASES / case).read_text()
        assert old in text, f"{old!r} not in {case}"
        path = tmp_path / case
        path.write_text(text.replace(old, new, 1))
        return path
    return make
