import pytest

from ubdiff import kit


@pytest.fixture
def sg13g2(pdk_root, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(pdk_root))
    return kit.load()


def test_real_kit(sg13g2):
    assert sg13g2.name == "ihp-sg13g2"
    assert sg13g2.rule("M1_b") == 0.18
    assert sg13g2.layer("Metal1", "drawing") == (8, 0)
    assert sg13g2.layer("Activ") == (1, 0)
    assert sg13g2.pitch("Metal2") == (0.48, 0.0, "vertical")
    assert sg13g2.pitch("Metal1")[2] == "horizontal"
    assert sg13g2.models_dir.is_dir()


def test_unknown_kit(pdk_root):
    with pytest.raises(kit.KitError, match="nokit.*not supported"):
        kit.load("nokit", pdk_root)


def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="ihp-sg13g2 not found"):
        kit.load()


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.load()


def test_missing_rule_table(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(kit.KitError, match="rule table .*sg13g2_tech_default.json not found"):
        kit.load(pdk_root=tmp_path)


def test_missing_rule_and_layer(sg13g2):
    with pytest.raises(kit.KitError, match="rule M1_zz missing from .*sg13g2_tech_default.json"):
        sg13g2.rule("M1_zz")
    with pytest.raises(kit.KitError, match="Metal9.drawing"):
        sg13g2.layer("Metal9")
    with pytest.raises(kit.KitError, match="Via1"):
        sg13g2.pitch("Via1")
