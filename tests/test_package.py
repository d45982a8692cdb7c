import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def source_packages(top):
    return sorted(".".join(folder.relative_to(top.parent).parts)
                  for folder in [top, *top.rglob("*")]
                  if folder.is_dir() and folder.name != "__pycache__" and any(folder.glob("*.py")))


def built_packages(folder):
    return sorted({".".join(path.parent.relative_to(folder).parts) for path in folder.rglob("*.py")})


# A plain install holds what setuptools' build_py copies, so run it on a copy of the sources.
# build_py stands in for a whole wheel build, which would need the wheel package too.
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    source = tmp_path_factory.mktemp("source")
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copy(ROOT / "README.md", source)
    shutil.copytree(ROOT / "ubdiff", source / "ubdiff", ignore=shutil.ignore_patterns("__pycache__"))
    output = tmp_path_factory.mktemp("lib")
    subprocess.run([sys.executable, "-c", "import setuptools; setuptools.setup()", "-q", "build_py",
                    "--build-lib", str(output)], cwd=source, check=True, capture_output=True)
    return output


def test_install_holds_every_subpackage(built):
    expected = source_packages(ROOT / "ubdiff")
    assert "ubdiff.characterise" in expected and "ubdiff.sim" in expected
    assert built_packages(built) == expected


def test_every_subpackage_has_an_init():
    for name in source_packages(ROOT / "ubdiff"):
        assert (ROOT / Path(*name.split(".")) / "__init__.py").is_file(), name


def test_a_missing_package_is_seen(tmp_path):
    top = tmp_path / "ubdiff"
    (top / "sim").mkdir(parents=True)
    (top / "__init__.py").write_text("")
    (top / "sim" / "ngspice.py").write_text("")
    (top / "sim" / "__pycache__").mkdir()
    assert source_packages(top) == ["ubdiff", "ubdiff.sim"]
    built = tmp_path / "lib" / "ubdiff"
    built.mkdir(parents=True)
    (built / "__init__.py").write_text("")
    assert built_packages(tmp_path / "lib") == ["ubdiff"]
