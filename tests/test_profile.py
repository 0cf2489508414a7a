import pytest

from amquell import AmquellError, config

PROFILE = """
[profile.chosen]
cells = ["INVx1_ASAP7_75t_R"]
corners = {corners}
pulses = {pulses}
"""


def profiled(tmp_path, corners='["ff"]', pulses='["dexp"]'):
    path = tmp_path / "profiled.toml"
    path.write_text(open("amquell.toml").read() + PROFILE.format(corners=corners, pulses=pulses))
    return config.load(path, "chosen")


def test_profile_chooses_corners_and_pulses(tmp_path):
    cfg = profiled(tmp_path)
    assert list(cfg.corners) == ["ff"] and [p.name for p in cfg.pulses] == ["dexp"]
    assert [p.name for p in profiled(tmp_path, pulses='["physerd", "dexp"]').pulses] == ["dexp", "physerd"]


@pytest.mark.parametrize("corners, pulses, said", [
    ('["nocorner"]', '["dexp"]', "corners not in \\[corners\\]: nocorner"),
    ('["ff"]', '["square"]', "pulses must name specs of \\[\\[pulse\\]\\], not square"),
    ('["ff"]', '[]', "not none"),
])
def test_profile_refuses_unknown_corners_and_pulses(tmp_path, corners, pulses, said):
    with pytest.raises(AmquellError, match=said):
        profiled(tmp_path, corners, pulses)
