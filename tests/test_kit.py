from dataclasses import replace
from pathlib import Path

import pytest

from amquell import AmquellError, config, kit
from amquell.config import Corner

SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)


@pytest.fixture(scope="module")
def setup():
    return config.load(Path(__file__).resolve().parent.parent / "amquell.toml")


# table axes

@pytest.mark.parametrize("cell, first, last", [
    ("NAND2xp33_ASAP7_75t_R", 0.36, 23.04),
    ("BUFx8_ASAP7_75t_R", 5.76, 368.64),
    ("INVx1_ASAP7_75t_R", 0.72, 46.08),
])
def test_index_axes(setup, cell, first, last):
    index = kit.shipped_index(setup, cell, "tt")
    tables = list(index["Y"].values())
    assert all(set(table) == set(kit.TABLES) for table in tables)
    for slews, loads in (axes for table in tables for axes in table.values()):
        assert slews == SLEWS
        assert (loads[0], loads[-1]) == (first, last)


def test_nand_arcs(setup):
    assert set(kit.shipped_index(setup, "NAND2xp33_ASAP7_75t_R", "tt")["Y"]) == {"A", "B"}


# area and header

def test_inverter_area(setup):
    assert kit.cell_area(setup, "INVx1_ASAP7_75t_R") == pytest.approx(0.162 * 0.27)


def test_invbuf_header(setup):
    header = kit.shipped_header(setup, "INVx1_ASAP7_75t_R", "tt")
    assert "INVBUF_RVT_TT" in header["source"].name
    assert header["time_unit"] == "1ps"
    assert header["capacitive_load_unit"] == (1, "ff")
    assert header["input_threshold_pct_rise"] == header["output_threshold_pct_fall"] == 50
    assert (header["slew_lower_threshold_pct_rise"], header["slew_upper_threshold_pct_fall"]) == (10, 90)


def test_symlinked_simple_ff(setup):
    header = kit.shipped_header(setup, "NAND2xp33_ASAP7_75t_R", "ff")
    assert "SIMPLE_RVT_FF" in header["source"].name
    assert not header["source"].is_symlink()
    assert kit.shipped_index(setup, "NAND2xp33_ASAP7_75t_R", "ff")["Y"]["A"]["cell_rise"][1][-1] == 23.04


def test_corner_named_by_model(setup):
    hot = Corner("hot", "7nm_TT.pm", 0.70, 150.0)
    assert kit.corner_code(hot) == "TT"
    warm = replace(setup, corners={**setup.corners, "hot": hot})
    assert kit.shipped_header(warm, "INVx1_ASAP7_75t_R", "hot")["source"] == \
        kit.shipped_header(setup, "INVx1_ASAP7_75t_R", "tt")["source"]


# refusals

def test_missing_netlist(setup, tmp_path):
    broken = replace(setup, kit={**setup.kit, "netlist": str(tmp_path / "gone_{flavour}.sp")})
    with pytest.raises(AmquellError, match="gone_R.sp"):
        kit.netlist_path(broken, "R")


def test_other_kit(setup):
    with pytest.raises(AmquellError, match="'nokit' is not available"):
        kit.kit_name_check("nokit")
    with pytest.raises(AmquellError, match="nokit"):
        kit.osdi_path(replace(setup, kit={**setup.kit, "name": "nokit"}))


def test_unknown_cell(setup):
    with pytest.raises(AmquellError, match="NOCELLx1_ASAP7_75t_R"):
        kit.shipped_header(setup, "NOCELLx1_ASAP7_75t_R", "tt")


def test_two_libraries_one_corner(setup, tmp_path):
    for name in ("asap7sc7p5t_INVBUF_RVT_TT_nldm_1.lib", "asap7sc7p5t_INVBUF_RVT_TT_nldm_2.lib"):
        (tmp_path / name).write_text("library (x) {\n}\n")
    doubled = replace(setup, kit={**setup.kit, "liberty": str(tmp_path)})
    with pytest.raises(AmquellError, match="nldm_1.lib.*nldm_2.lib"):
        kit.shipped_header(doubled, "INVx1_ASAP7_75t_R", "tt")
