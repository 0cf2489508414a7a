import json

import pytest

from amquell import AmquellError, config
from conftest import ROOT, standalone

PROFILE = """
[profile.chosen]
cells = ["INVx1_ASAP7_75t_R"]
corners = {corners}
pulses = {pulses}
"""


def profiled(tmp_path, corners='["ff"]', pulses='["dexp"]'):
    path = tmp_path / "profiled.toml"
    path.write_text(standalone((ROOT / "amquell.toml").read_text()) + PROFILE.format(corners=corners, pulses=pulses))
    return config.load(path, "chosen")


def test_profile_chooses_corners_and_pulses(tmp_path):
    cfg = profiled(tmp_path)
    assert list(cfg.corners) == ["ff"] and [p.name for p in cfg.pulses] == ["dexp"]
    assert [p.name for p in profiled(tmp_path, pulses='["physerd", "dexp"]').pulses] == ["dexp", "physerd"]


@pytest.mark.parametrize("corners, pulses, said", [
    ('["nocorner"]', '["dexp"]', "corners not in \\[corners\\]: nocorner"),
    ('["ff"]', '["square"]', "pulses must name specs of \\[\\[pulse\\]\\], not square"),
    ('["ff"]', '[]', "pulses must be a list of names"),
    ('["ff"]', '"dexp"', "pulses must be a list of names"),
])
def test_profile_refuses_unknown_corners_and_pulses(tmp_path, corners, pulses, said):
    with pytest.raises(AmquellError, match=said):
        profiled(tmp_path, corners, pulses)


PATHS = """
[paths]
design = "{design}"
top = "{top}"
input_transition_ps = {transition}
output_load_ff = {load}
"""


def with_paths(tmp_path, design=f"{ROOT}/tests/cases/designs/adder8.v", top="adder8", transition="20.0", load="2.88"):
    text = standalone((ROOT / "amquell.toml").read_text())
    text = text[:text.index("[paths]")] + text[text.index("# example values only"):]
    path = tmp_path / "paths.toml"
    path.write_text(text + PATHS.format(design=design, top=top, transition=transition, load=load))
    return config.load(path)


def test_paths_are_read():
    settings = config.load(ROOT / "amquell.toml").paths
    assert settings.design == ROOT / "tests/cases/designs/adder8.v"
    assert (settings.top, settings.input_transition_ps, settings.output_load_ff) == ("adder8", 20.0, 2.88)


def test_paths_take_a_transition_just_past_zero(tmp_path):
    assert with_paths(tmp_path, transition="1e-9").paths.input_transition_ps == 1e-9


@pytest.mark.parametrize("field, said", [
    ({"transition": "0.0"}, "input_transition_ps must be positive"),
    ({"load": "-1e-9"}, "output_load_ff must be positive"),
    ({"load": '"2.88"'}, "is not a number"),
    ({"design": "nowhere/adder8.v"}, "does not exist"),
    ({"top": "8bit"}, "is not a module name"),
])
def test_paths_refuse_bad_settings(tmp_path, field, said):
    with pytest.raises(AmquellError, match=said):
        with_paths(tmp_path, **field)


# the default configuration characterises with one spec

def test_default_configuration_chooses_dexp_alone():
    cfg = config.load(ROOT / "amquell.toml")
    assert [spec.name for spec in cfg.pulses] == ["dexp"]
    assert cfg.pulse("physerd").form == "three_term"
    assert [spec.name for spec in config.load(ROOT / "amquell.toml", "sample").pulses] == ["dexp", "physerd"]


@pytest.mark.parametrize("table, said", [
    ('pulses = ["square"]', "pulses must name specs of \\[\\[pulse\\]\\], not square"),
    ("pulses = []", "pulses must be a list of names"),
    ('pulses = ["dexp"]\nfanouts = [1]', "\\[default\\] takes pulses alone"),
])
def test_garbled_default_is_refused(tmp_path, table, said):
    path = tmp_path / "default.toml"
    path.write_text(standalone((ROOT / "amquell.toml").read_text()).replace('pulses = ["dexp"]', table, 1))
    with pytest.raises(AmquellError, match=said):
        config.load(path)


@pytest.mark.ngspice
def test_make_plans_dexp_alone_by_default(tmp_path):
    from amquell.plan import cell_plan

    cfg = config.load(ROOT / "amquell.toml")
    cell_plan(cfg, tmp_path, "NAND2xp33_ASAP7_75t_R", "tt")
    plan = json.loads((tmp_path / "cells" / "R" / "tt" / "NAND2xp33_ASAP7_75t_R" / "states.json").read_text())
    assert plan["sweeps"] and {sweep["pulse"] for sweep in plan["sweeps"]} == {"dexp"}
