from dataclasses import replace

import pytest

from ubdiff import spec, templates

NAMES = [*spec.TEMPLATES, *spec.PHYSICAL]


@pytest.fixture
def xor2(cases):
    return spec.load(cases / "spec_xor2.yaml")


@pytest.mark.parametrize("name", NAMES)
def test_every_template_has_the_interface(xor2, name):
    template = templates.get(replace(xor2, template=name))
    for function in ("check", "circuit", "cdl", "layout"):
        assert callable(getattr(template, function, None)), f"{name} lacks {function}"


def test_registry_matches_spec():
    assert sorted(templates.MODULES) == sorted(NAMES)


def test_unknown_template(xor2):
    with pytest.raises(spec.SpecError, match="unknown template 'notemplate'"):
        templates.get(replace(xor2, template="notemplate"))


def test_physical_cell_has_no_logic(cases):
    tap = spec.load(cases / "physical_tap.yaml")
    template = templates.get(tap)
    assert template.circuit(tap) is None
    assert template.check(tap) == "physical cell, no logic to check"
