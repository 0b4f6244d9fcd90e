import pytest

from ogslice.tech import KitError, Technology, technology


def test_layers_by_name():
    tech = technology()
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("Substrate") == (40, 0)
    assert tech.layer("TEXT") == (63, 0)


def test_rules_by_either_name():
    tech = technology()
    assert tech.rule("M1.b") == pytest.approx(0.18)
    assert tech.rule("Cnt_a") == pytest.approx(0.16)


def test_missing_layer_names_it():
    with pytest.raises(KeyError, match="NoSuchLayer"):
        technology().layer("NoSuchLayer")


def test_missing_rule_names_it():
    with pytest.raises(KeyError, match="Zz.q"):
        technology().rule("Zz.q")


def test_rule_without_a_number_fails():
    with pytest.raises(KeyError, match="LBE.h"):
        technology().rule("LBE.h")


def test_missing_kit_names_it():
    with pytest.raises(KitError, match="nokit"):
        Technology("nokit")
