import re
import tomllib
from importlib import metadata
from pathlib import Path

import pytest

from ubdiff import versions

PYPROJECT = Path(__file__).parents[1] / "pyproject.toml"


@pytest.fixture
def fake_versions(monkeypatch):
    """Installed versions as given, with None for a package that is missing."""
    def make(**found):
        def version(package):
            if found.get(package) is None:
                raise metadata.PackageNotFoundError(package)
            return found[package]
        monkeypatch.setattr(metadata, "version", version)
    return make


def pins(text):
    """Exact pins of the pyproject dependencies, refusing any other specifier."""
    result = {}
    for requirement in tomllib.loads(text)["project"]["dependencies"]:
        name = re.match(r"[A-Za-z0-9_.-]+", requirement).group(0).lower()
        if name not in versions.PINS:
            continue
        found = re.fullmatch(rf"{re.escape(name)}==([0-9][0-9.]*)", requirement.strip(), re.IGNORECASE)
        if not found or name in result:
            raise ValueError(f"{requirement!r} is not the one exact pin of {name}")
        result[name] = found.group(1)
    return result


def test_pyproject_pins_match():
    assert pins(PYPROJECT.read_text()) == versions.PINS


@pytest.mark.parametrize("dependencies", [
    '["ortools>=9.15.6755", "klayout==0.30.12"]',
    '["ortools==9.15.6755", "ortools==9.15.6755", "klayout==0.30.12"]',
    '["ortools==9.15.*", "klayout==0.30.12"]',
])
def test_loose_pin_is_refused(dependencies):
    with pytest.raises(ValueError, match="ortools"):
        pins(f"[project]\ndependencies = {dependencies}\n")


def test_missing_pin_differs():
    assert pins('[project]\ndependencies = ["klayout==0.30.12"]\n') != versions.PINS


def test_installed_versions_pass():
    versions.check()
    assert versions.summary() == "OR-Tools 9.15.6755, KLayout 0.30.12"


@pytest.mark.parametrize("ortools, klayout, message", [
    ("0.0.1", "0.30.12", "ortools 0.0.1 is installed, but ubdiff is pinned to 9.15.6755: run make venv"),
    ("9.15.6756", "0.30.12", "ortools 9.15.6756 is installed, but ubdiff is pinned to 9.15.6755"),
    ("9.15.6755", "0.30.11", "klayout 0.30.11 is installed, but ubdiff is pinned to 0.30.12"),
    ("9.15.6755", "unknown", "klayout unknown is installed, but ubdiff is pinned to 0.30.12"),
    (None, "0.30.12", "ortools is not installed, but ubdiff needs ortools 9.15.6755: run make venv"),
    ("9.15.6755", None, "klayout is not installed, but ubdiff needs klayout 0.30.12"),
])
def test_other_versions_are_refused(fake_versions, ortools, klayout, message):
    fake_versions(ortools=ortools, klayout=klayout)
    with pytest.raises(versions.VersionError) as caught:
        versions.check()
    assert str(caught.value).startswith(message)


def test_summary_names_installed_versions(fake_versions):
    fake_versions(ortools="9.10.4067", klayout="0.30.12")
    assert versions.summary() == "OR-Tools 9.10.4067, KLayout 0.30.12"
    fake_versions(ortools=None, klayout="0.30.12")
    with pytest.raises(versions.VersionError, match="ortools is not installed"):
        versions.summary()


@pytest.mark.parametrize("command", ["build", "cdl"])
def test_cli_stops_before_writing(fake_versions, tmp_path, monkeypatch, capsys, command):
    from ubdiff import cli

    fake_versions(ortools="9.14.6206", klayout="0.30.12")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main([command, "--all"]) == 1
    assert capsys.readouterr().err == ("ubdiff: ortools 9.14.6206 is installed, but ubdiff is pinned to 9.15.6755: "
                                       f"{versions.REMEDY}\n")
    assert not any(tmp_path.iterdir())
