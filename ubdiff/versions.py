"""Pinned solver and layout packages."""

from importlib import metadata

# Placement and routing results change between OR-Tools releases, so a build
# with any other version must stop instead of drawing a different layout.
# pyproject.toml pins the same versions, and tests/test_versions.py keeps
# the two equal.
PINS = {"ortools": "9.15.6755", "klayout": "0.30.12"}
NAMES = {"ortools": "OR-Tools", "klayout": "KLayout"}
REMEDY = "run make venv, or pip install -e . in the virtual environment"


class VersionError(Exception):
    pass


def absent(package):
    return f"{package} is not installed, but ubdiff needs {package} {PINS[package]}: {REMEDY}"


def installed(package):
    try:
        return metadata.version(package)
    except metadata.PackageNotFoundError:
        raise VersionError(absent(package)) from None


def check():
    for package, pinned in PINS.items():
        version = installed(package)
        if version != pinned:
            raise VersionError(f"{package} {version} is installed, but ubdiff is pinned to {pinned}: "
                               f"{REMEDY}")


def summary():
    """Installed versions as named in the first line of every generated view."""
    return ", ".join(f"{NAMES[package]} {installed(package)}" for package in PINS)
