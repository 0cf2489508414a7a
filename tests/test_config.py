import pytest

from amquell import AmquellError, config
from conftest import ROOT, standalone


# corner supply

@pytest.mark.parametrize("vdd", ["0", "0.0", "-0.7", "nan", '"0.7"'])
def test_corner_without_a_positive_supply_is_refused(config_with, vdd):
    with pytest.raises(AmquellError, match=r"corner tt"):
        config.load(config_with("vdd", vdd))


def test_small_positive_supply_is_accepted(config_with):
    assert config.load(config_with("vdd", "0.001")).corner("tt").vdd == 0.001


# [ser]

def test_ser_settings_of_the_configuration(cfg):
    assert cfg.ser == config.SerSettings(True, {"nmos_drain": 1.0, "pmos_drain": 1.2}, 1.0)


@pytest.mark.parametrize("key, value, named", [
    ("qs_fc", "{ nmos_drain = 1.0, pmos_drain = -1.2 }", r"\[ser\] qs_fc\.pmos_drain"),
    ("qs_fc", "{ nmos_drain = 0.0, pmos_drain = 1.2 }", r"\[ser\] qs_fc\.nmos_drain"),
    ("qs_fc", "{ nmos_drain = nan, pmos_drain = 1.2 }", r"\[ser\] qs_fc\.nmos_drain"),
    ("qs_fc", "{ nmos_drain = 1.0, pmos_drain = inf }", r"\[ser\] qs_fc\.pmos_drain"),
    ("qs_fc", '{ nmos_drain = "1.0", pmos_drain = 1.2 }', r"\[ser\] qs_fc\.nmos_drain"),
    ("qs_fc", "{ nmos_drain = 1.0 }", r"qs_fc .*missing: pmos_drain"),
    ("qs_fc", "{ pmos_drain = 1.2 }", r"qs_fc .*missing: nmos_drain"),
    ("qs_fc", "{ nmos_drain = 1.0, pmos_drain = 1.2, pmos_source = 1.0 }", r"qs_fc .*unknown: pmos_source"),
    ("qs_fc", "1.0", r"\[ser\] qs_fc must be a table"),
    ("relative_flux", "0.0", r"\[ser\] relative_flux"),
    ("relative_flux", "-1.0", r"\[ser\] relative_flux"),
    ("relative_flux", '"high"', r"\[ser\] relative_flux"),
    ("example", '"yes"', r"\[ser\] example"),
    ("example", "1", r"\[ser\] example"),
    ("example", None, r"\[ser\]: missing key 'example'"),
    ("relative_flux", None, r"\[ser\]: missing key 'relative_flux'"),
])
def test_garbled_ser_is_refused_by_name(config_with, key, value, named):
    with pytest.raises(AmquellError, match=named):
        config.load(config_with(key, value))


def test_small_positive_qs_and_flux_are_accepted(config_with, tmp_path):
    assert config.load(config_with("qs_fc", "{ nmos_drain = 0.001, pmos_drain = 1.2 }")).ser.qs_fc["nmos_drain"] == 0.001
    assert config.load(config_with("relative_flux", "0.001")).ser.relative_flux == 0.001


def test_missing_ser_table_is_refused(tmp_path):
    text = standalone((ROOT / "amquell.toml").read_text())
    start = text.index("[ser]")
    end = text.index("\n[", start + 1)
    path = tmp_path / "no_ser.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(AmquellError, match=r"no_ser.toml: missing key 'ser'"):
        config.load(path)


def test_unknown_ser_key_is_refused(config_with):
    with pytest.raises(AmquellError, match=r"\[ser\]: unknown keys qs_nc"):
        config.load(config_with("relative_flux", "1.0\nqs_nc = 1.0"))


def test_case_configuration_carries_ser():
    assert config.load(ROOT / "tests" / "cases" / "coarse_grid.toml").ser.example is True
