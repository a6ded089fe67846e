import pytest

from aldlay import tech as kit
from aldlay.tech import KitError, read_devices, read_layers, read_rules, technology

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_layers_come_from_the_kit(tech):
    assert tech.layer("Activ") == (1, 0)
    assert tech.layer("GatPoly") == (5, 0)
    assert tech.layer("ThickGateOx") == (44, 0)
    assert tech.layer("Metal1", "pin") == (8, 2)
    assert tech.layer("Metal2", "text") == (10, 25)


def test_rules_come_from_the_kit(tech):
    assert tech.rule("Cnt_a") == pytest.approx(0.16)
    assert tech.nm("Gat_a3") == 450
    assert tech.nm("LU_b") == 20000
    assert tech.grid == 5


def test_grid_rounding(tech):
    assert tech.up(301) == 305 and tech.up(300) == 300
    assert tech.down(304) == 300 and tech.down(-301) == -305


def test_unknown_layer_and_rule_fail(tech):
    with pytest.raises(KitError, match="no Nothing.drawing"):
        tech.layer("Nothing")
    with pytest.raises(KitError, match="no value for Cnt_zz"):
        tech.rule("Cnt_zz")
    with pytest.raises(KitError, match="no value for LBE_h"):
        tech.rule("LBE_h")  # a text in the kit's table, not a number


def test_missing_kit_fails(monkeypatch):
    with pytest.raises(KitError, match="no kit nokit"):
        kit.kit_root(kit="nokit")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_kit_without_an_ngspice_setup_fails(tmp_path):
    assert kit.spiceinit().name == ".spiceinit"
    with pytest.raises(KitError, match="no kit nokit"):
        kit.spiceinit(kit="nokit")
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(KitError, match="no ngspice setup"):
        kit.spiceinit(pdk_root=tmp_path)


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(KitError, match="cannot read the rule table"):
        read_rules(CASES / "garbled_rules.json")
    with pytest.raises(KitError, match="has no grid"):
        read_rules(CASES / "no_grid_rules.json")
    with pytest.raises(KitError, match="cannot read the rule table"):
        read_rules(tmp_path / "absent.json")
    with pytest.raises(KitError, match="holds no layers"):
        read_layers(CASES / "empty.lyp")
    with pytest.raises(KitError, match="cannot read the layer map"):
        read_layers(tmp_path / "absent.lyp")
    for table in (CASES / "garbled_rules.json", CASES / "no_grid_rules.json", tmp_path / "absent.json"):
        with pytest.raises(KitError, match="cannot read the device table"):
            read_devices(table)


def test_technology_is_read_once():
    assert technology() is technology()


def test_device_range_comes_from_the_kit(tech):
    assert tech.device_range("sg13_hv_nmos", "maxW") == 10
    assert tech.device_range("sg13_hv_pmos", "maxW") == 10
    assert tech.device_range("sg13_hv_nmos", "minW") == 0.3
    assert tech.device_range("sg13_hv_pmos", "maxL") == 10
    with pytest.raises(KitError, match="no length for nokit_maxW"):
        tech.device_range("nokit", "maxW")
    with pytest.raises(KitError, match="no length for nmosHV_model"):
        tech.device_range("sg13_hv_nmos", "model")
