import json
import re
import shutil
from pathlib import Path

import pytest

from amquell import AmquellError, cli, kit, mapping

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN = ROOT / "tests" / "cases" / "designs" / "adder8.v"
SEVEN = CASES / "seven_r.lib"

# LEF sizes of the kit, as amquell.kit.cell_area gives them
AREAS = {"INVx1_ASAP7_75t_R": 0.04374, "NAND2xp33_ASAP7_75t_R": 0.05832, "NOR2xp33_ASAP7_75t_R": 0.05832,
         "AOI22xp5_ASAP7_75t_R": 0.08748, "XOR2xp5_ASAP7_75t_R": 0.13122, "MAJIxp5_ASAP7_75t_R": 0.10206,
         "BUFx8_ASAP7_75t_R": 0.17496}
SUPERGATE = "Please make sure that the supergate library has equivalents of AND2 or NAND2"


def hand_count(netlist):
    return {cell: len(re.findall(rf"^\s*{cell}\s", netlist.read_text(), re.MULTILINE)) for cell in AREAS}


# libraries

def test_library_cells_and_areas():
    assert mapping.library_cells(SEVEN) == AREAS


def test_fixture_areas_are_the_lef_sizes(cfg):
    assert {cell: kit.cell_area(cfg, cell) for cell in AREAS} == AREAS


def test_library_without_area_fails(tmp_path):
    path = tmp_path / "no_area.lib"
    path.write_text(SEVEN.read_text().replace("area : 0.05832;", "", 1))
    with pytest.raises(AmquellError, match="cell NAND2xp33_ASAP7_75t_R has no single area"):
        mapping.library_cells(path)


def test_missing_library_fails(tmp_path):
    with pytest.raises(AmquellError, match="library .*none.lib does not exist"):
        mapping.map_design(DESIGN, "adder8", tmp_path / "none.lib", tmp_path / "run")


def test_without_cuts_one_cell_only(tmp_path):
    path = tmp_path / "left.lib"
    path.write_text(mapping.without(SEVEN.read_text(), SEVEN, "NOR2xp33_ASAP7_75t_R"))
    assert mapping.library_cells(path) == {cell: area for cell, area in AREAS.items() if cell != "NOR2xp33_ASAP7_75t_R"}
    assert "NOR2xp33" not in path.read_text()


def test_without_an_unknown_cell_fails():
    with pytest.raises(AmquellError, match="0 cells named NAND3xp33_ASAP7_75t_R, not one"):
        mapping.without(SEVEN.read_text(), SEVEN, "NAND3xp33_ASAP7_75t_R")


# stat area

LOG = """   Chip area for module '\\adder8': 3.484620
     of which used for sequential elements: 0.000000 (0.00%)
"""


def test_chip_area_is_read():
    assert mapping.chip_area(LOG, "adder8", "map.log") == 3.48462


@pytest.mark.parametrize("log, message", [
    ("", "0 'Chip area' lines for module adder8"),
    ("   Chip area for module '\\other': 1.0\n", "0 'Chip area' lines for module adder8"),
    (LOG + LOG, "2 'Chip area' lines for module adder8"),
    (LOG.replace("3.484620", "3.48.4620"), "garbled area line"),
    (LOG.replace("3.484620", "nan"), "garbled area line"),
    (LOG.replace("for module", "for"), "garbled area line"),
])
def test_missing_or_garbled_area_fails(log, message):
    with pytest.raises(AmquellError, match=message):
        mapping.chip_area(log, "adder8", "map.log")


# netlist check

def test_committed_netlist_holds_library_cells_only():
    counts = mapping.check_netlist(CASES / "adder8_seven_r.v", AREAS, "adder8", DESIGN, SEVEN)
    assert counts == {cell: count for cell, count in hand_count(CASES / "adder8_seven_r.v").items() if count}


@pytest.mark.parametrize("old, new, message", [
    ("  INVx1_ASAP7_75t_R _30_ (", "  INVx2_ASAP7_75t_R _30_ (",
     r"adder8.v \(adder8\) mapped on .*seven_r.lib: cell INVx2_ASAP7_75t_R of instance _30_ is not in the library"),
    ("  NAND2xp33_ASAP7_75t_R _63_ (", "  \\$_NAND_  _63_ (",
     r"adder8.v \(adder8\) mapped on .*seven_r.lib: internal cell \$_NAND_ is left"),
    ("  INVx1_ASAP7_75t_R _30_ (\n    .A(b[7]),\n    .Y(_00_)\n  );", "  assign _00_ = ~b[7];",
     r"adder8.v \(adder8\) mapped on .*seven_r.lib: .*'assign _00_ = ~b\[7\]': '~b\[7\]' is not a net"),
])
def test_netlist_with_a_cell_outside_the_library_fails(tmp_path, old, new, message):
    text = (CASES / "adder8_seven_r.v").read_text()
    assert old in text
    netlist = tmp_path / "adder8.v"
    netlist.write_text(text.replace(old, new))
    with pytest.raises(AmquellError, match=message):
        mapping.check_netlist(netlist, AREAS, "adder8", DESIGN, SEVEN)


def test_netlist_of_another_module_or_none_fails(tmp_path):
    with pytest.raises(AmquellError, match="no module adder4"):
        mapping.check_netlist(CASES / "adder8_seven_r.v", AREAS, "adder4", DESIGN, SEVEN)
    with pytest.raises(AmquellError, match="no netlist"):
        mapping.check_netlist(tmp_path / "adder8.v", AREAS, "adder8", DESIGN, SEVEN)
    garbled = tmp_path / "garbled.v"
    garbled.write_text((CASES / "adder8_seven_r.v").read_text().replace("  wire _00_;", "  _00_ wire;"))
    with pytest.raises(AmquellError, match="not understood: '_00_ wire'"):
        mapping.check_netlist(garbled, AREAS, "adder8", DESIGN, SEVEN)
    empty = tmp_path / "empty.v"
    empty.write_text("module adder8(a);\n  input a;\n  wire a;\nendmodule\n")
    with pytest.raises(AmquellError, match="holds no cell"):
        mapping.check_netlist(empty, AREAS, "adder8", DESIGN, SEVEN)


def test_plain_connections_and_constants_pass(tmp_path):
    path = tmp_path / "adder8.v"
    text = (CASES / "adder8_seven_r.v").read_text()
    path.write_text(text.replace("endmodule", "  assign { carry[8], carry[0] } = { cout, 1'h0 };\n"
                                              "  assign carry[7:1] = 7'h00;\nendmodule"))
    assert mapping.check_netlist(path, AREAS, "adder8", DESIGN, SEVEN)


# yosys

@pytest.mark.tools
def test_seven_kinds_map_adder8_on_library_cells(tmp_path):
    found = mapping.map_design(DESIGN, "adder8", SEVEN, tmp_path)
    counts = hand_count(found.netlist)
    assert found.counts == {cell: count for cell, count in counts.items() if count}
    assert found.area_um2 == pytest.approx(sum(AREAS[cell] * count for cell, count in counts.items()), abs=1e-6)
    assert "SAT proof finished - no model found: SUCCESS!" in (tmp_path / "equiv.log").read_text()


@pytest.mark.tools
def test_relative_paths_map(tmp_path, monkeypatch):
    shutil.copy(DESIGN, tmp_path / "adder8.v")
    shutil.copy(SEVEN, tmp_path / "seven_r.lib")
    monkeypatch.chdir(tmp_path)
    found = mapping.map_design(Path("adder8.v"), "adder8", Path("seven_r.lib"), Path("runs/seven_r"))
    assert found.netlist == Path("runs/seven_r/adder8.v") and found.netlist.is_file()


@pytest.mark.tools
def test_no_two_input_gate_fails_with_abc_message(tmp_path):
    library = CASES / "no_two_input.lib"
    with pytest.raises(AmquellError) as error:
        mapping.map_design(DESIGN, "adder8", library, tmp_path)
    assert SUPERGATE in str(error.value)
    assert f"{DESIGN} (adder8) does not map on {library}" in str(error.value)


@pytest.mark.tools
def test_area_past_the_tolerance_fails(tmp_path, monkeypatch):
    read = mapping.chip_area

    def off(by):
        return lambda log, top, source: read(log, top, source) + by

    monkeypatch.setattr(mapping, "chip_area", off(0.9e-6))
    assert mapping.map_design(DESIGN, "adder8", SEVEN, tmp_path / "inside")
    monkeypatch.setattr(mapping, "chip_area", off(-1.1e-6))
    with pytest.raises(AmquellError, match="stat gives .* um\\^2, the cells of .* um\\^2"):
        mapping.map_design(DESIGN, "adder8", SEVEN, tmp_path / "outside")


@pytest.mark.tools
def test_netlist_that_differs_from_the_design_fails(tmp_path):
    # ABC's supergate mapper wrote this netlist for seven_r.lib without INVx1, after warning that it found no inverter
    with pytest.raises(AmquellError, match=r"adder8_without_inverter.v is not equivalent to .*adder8.v \(adder8\) on "
                                           r".*seven_r.lib: .*proof did fail"):
        mapping.equivalent(DESIGN, "adder8", SEVEN, CASES / "adder8_without_inverter.v", tmp_path / "wrong")
    mapping.equivalent(DESIGN, "adder8", SEVEN, CASES / "adder8_seven_r.v", tmp_path / "right")


def test_equivalence_without_its_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "run_yosys", lambda *args: "SAT proof finished - model found: FAIL!\n")
    with pytest.raises(AmquellError, match="no 'SAT proof finished - no model found: SUCCESS!'"):
        mapping.equivalent(DESIGN, "adder8", SEVEN, CASES / "adder8_seven_r.v", tmp_path)


def test_stop_lines_are_quoted_once():
    log = ("ABC: + map\nABC: Error: Mapping has failed.\nABC: Error: Mapping has failed.\n"
           "ERROR: ABC script did not complete successfully\n")
    assert mapping.stopped(log, "") == "ABC: Error: Mapping has failed. | ERROR: ABC script did not complete successfully"
    assert mapping.stopped("one\ntwo\nthree\nfour\n", "") == "two | three | four"
    assert mapping.stopped("", "") == "no output"


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AmquellError, match="yosys is not on PATH"):
        mapping.map_design(DESIGN, "adder8", SEVEN, tmp_path / "run")


# removal

@pytest.mark.tools
def test_removal_gives_a_pass_and_misses(tmp_path):
    library = CASES / "removal.lib"
    findings = {f.item: f for f in mapping.removals(DESIGN, "adder8", library, "tt", tmp_path, set())}
    assert list(findings) == [f"tt without {cell}" for cell in
                              ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "BUFx8_ASAP7_75t_R")]
    kept = findings["tt without AOI22xp5_ASAP7_75t_R"]
    assert kept.passed and kept.figure > 0
    nand = findings["tt without NAND2xp33_ASAP7_75t_R"]
    assert not nand.passed and nand.figure is None and not nand.listed
    assert SUPERGATE in nand.note and "removal_without_NAND2xp33_ASAP7_75t_R.lib" in nand.note
    inverter = findings["tt without INVx1_ASAP7_75t_R"]
    assert inverter.passed and "NAND2xp33_ASAP7_75t_R with its inputs tied as the inverter" in inverter.note
    assert "NAND2xp33" not in (tmp_path / "without_NAND2xp33_ASAP7_75t_R"
                               / "removal_without_NAND2xp33_ASAP7_75t_R.lib").read_text()


@pytest.mark.tools
@pytest.mark.parametrize("cell", AREAS)
def test_seven_kinds_map_with_each_cell_left_out(tmp_path, cell):
    library = tmp_path / "left.lib"
    library.write_text(mapping.without(SEVEN.read_text(), SEVEN, cell))
    found = mapping.map_design(DESIGN, "adder8", library, tmp_path / "run")
    assert cell not in found.counts
    assert (found.stand_in is not None) == (cell == "INVx1_ASAP7_75t_R")


# the stand-in inverter

def test_no_stand_in_where_the_library_has_an_inverter():
    assert mapping.inverter_stand_in(SEVEN) is None


@pytest.mark.parametrize("nand, nor, chosen", [(0.05, 0.06, "NAND2xp33_ASAP7_75t_R"),
                                               (0.06, 0.05, "NOR2xp33_ASAP7_75t_R")])
def test_stand_in_is_the_least_two_input_inverting_cell(tmp_path, nand, nor, chosen):
    text = mapping.without(SEVEN.read_text(), SEVEN, "INVx1_ASAP7_75t_R")
    text = text.replace("cell (NAND2xp33_ASAP7_75t_R) {\n    area : 0.05832;",
                        f"cell (NAND2xp33_ASAP7_75t_R) {{\n    area : {nand};")
    text = text.replace("cell (NOR2xp33_ASAP7_75t_R) {\n    area : 0.05832;",
                        f"cell (NOR2xp33_ASAP7_75t_R) {{\n    area : {nor};")
    library = tmp_path / "areas.lib"
    library.write_text(text)
    assert mapping.inverter_stand_in(library).name == chosen


def test_no_stand_in_without_a_two_input_nand_or_nor(tmp_path):
    library = tmp_path / "none.lib"
    text = mapping.without(SEVEN.read_text(), SEVEN, "INVx1_ASAP7_75t_R")
    for cell in ("NAND2xp33_ASAP7_75t_R", "NOR2xp33_ASAP7_75t_R"):
        library.write_text(text)
        text = mapping.without(text, library, cell)
    library.write_text(text)
    assert mapping.inverter_stand_in(library) is None


@pytest.mark.tools
def test_stand_in_netlist_ties_the_inputs(tmp_path):
    library = tmp_path / "left.lib"
    library.write_text(mapping.without(SEVEN.read_text(), SEVEN, "INVx1_ASAP7_75t_R"))
    found = mapping.map_design(DESIGN, "adder8", library, tmp_path / "run")
    tied = re.findall(r"NAND2xp33_ASAP7_75t_R \S+ \(\s*\.A\(([^)]*)\),\s*\.B\(([^)]*)\)", found.netlist.read_text())
    assert any(first == second for first, second in tied)
    assert mapping.STAND_IN not in found.netlist.read_text()


def build_with(tmp_path, library):
    folder = tmp_path / "build" / "lib" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(library, folder / library.name)
    return tmp_path / "build"


@pytest.mark.tools
def test_run_reports_and_refuses_an_unlisted_miss(tmp_path, cfg, capsys):
    build = build_with(tmp_path, CASES / "removal.lib")
    with pytest.raises(AmquellError) as error:
        mapping.run(build, ["tt"], cfg.paths, "test", {"qa:mapping_removal/tt/AOI22xp5_ASAP7_75t_R"})
    assert "mapping_removal missed: tt without NAND2xp33_ASAP7_75t_R" in str(error.value)
    report = json.loads((build / "mapping" / "report.json").read_text())
    found = {f["item"]: f for f in report["findings"]}
    assert found["tt removal"]["rule"] == "mapping" and found["tt removal"]["passed"]
    assert found["tt without INVx1_ASAP7_75t_R"]["passed"]

    # a listed miss is reported and does not stop the run
    mapping.run(build, ["tt"], cfg.paths, "test", {"qa:mapping_removal/tt/NAND2xp33_ASAP7_75t_R"})
    report = json.loads((build / "mapping" / "report.json").read_text())
    assert {f["item"]: f for f in report["findings"]}["tt without NAND2xp33_ASAP7_75t_R"]["listed"]
    assert (build / "mapping" / "tt" / "removal" / "adder8.v").is_file()
    assert (build / "mapping" / "tt" / "removal" / "map.log").is_file()
    assert "5 mappings in" in capsys.readouterr().out


@pytest.mark.tools
def test_run_without_a_library_that_maps_writes_no_netlist(tmp_path, cfg):
    build = build_with(tmp_path, CASES / "no_two_input.lib")
    target = build / "mapping" / "tt" / "no_two_input"
    target.mkdir(parents=True)
    (target / "adder8.v").write_text("stale")
    with pytest.raises(AmquellError, match=f"mapping missed: tt no_two_input: .*{SUPERGATE}"):
        mapping.run(build, ["tt"], cfg.paths, "test", set())
    assert not (target / "adder8.v").exists()


def test_run_without_libraries_or_design_fails(tmp_path, cfg):
    with pytest.raises(AmquellError, match="no merged library in .*lib/tt"):
        mapping.run(tmp_path, ["tt"], cfg.paths, "test", set())
    with pytest.raises(AmquellError, match=r"no \[paths\]"):
        mapping.run(tmp_path, ["tt"], None, "test", set())


def test_map_command_names_a_missing_library(tmp_path, capsys):
    argv = ["--config", str(ROOT / "amquell.toml"), "--build", str(tmp_path), "map"]
    assert cli.main(argv) == 1
    assert "no merged library in" in capsys.readouterr().err
