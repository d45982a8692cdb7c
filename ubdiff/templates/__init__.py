"""Cell templates, looked up by the template name in a cell's spec."""

import importlib

# spec imports this package, and physical.py needs klayout, so each template is imported on first use
MODULES = {"lvdcsl": "lvdcsl", "static": "static", "tap": "physical", "fill": "physical"}

PASSED = "function and structure checks pass"


def get(cell):
    """The template module of a cell, with its check, circuit, cdl and layout."""
    if cell.template not in MODULES:
        from ..spec import SpecError
        raise SpecError(cell.path, cell.lines.get("template", 1),
                        f"unknown template {cell.template!r}; known: {', '.join(MODULES)}")
    return importlib.import_module(f"{__name__}.{MODULES[cell.template]}")
