import json
import os
import re
import shutil
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from amquell import AmquellError, cli, kit, mapping, paths, tools

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN = ROOT / "tests" / "cases" / "designs" / "adder8.v"
SEVEN = CASES / "seven_r.lib"

# LEF sizes of the kit, as amquell.kit.cell_area gives them
AREAS = {"INVx1_ASAP7_75t_R": 0.04374, "NAND2xp33_ASAP7_75t_R": 0.05832, "NOR2xp33_ASAP7_75t_R": 0.05832,
         "AOI22xp5_ASAP7_75t_R": 0.08748, "XOR2xp5_ASAP7_75t_R": 0.13122, "MAJIxp5_ASAP7_75t_R": 0.10206,
         "BUFx8_ASAP7_75t_R": 0.17496}
SUPERGATE = "Please make sure that the supergate library has equivalents of AND2 or NAND2"
RECORD = json.loads((CASES / "abc_pass.json").read_text())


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


def test_missing_abc_fails(tmp_path, monkeypatch, stand_in):
    stand_in(["yosys"], 0)
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(AmquellError, match="yosys-abc is not on PATH"):
        mapping.map_design(DESIGN, "adder8", SEVEN, tmp_path / "run")


# the flow against the record of Yosys's own abc pass

def recorded(run):
    return f"{run['library']} without {run['left_out']}" if run["left_out"] else run["library"]


def test_record_holds_every_library_and_removal():
    expected = [(name, cell) for name in ("seven_r.lib", "removal.lib", "no_two_input.lib")
                for cell in (None, *mapping.library_cells(CASES / name))]
    assert [(run["library"], run["left_out"]) for run in RECORD["runs"]] == expected
    assert "record_abc_pass.py" in RECORD["generated_by"]


@pytest.mark.tools
@pytest.mark.parametrize("run", RECORD["runs"], ids=recorded)
def test_maps_as_the_abc_pass_did(tmp_path, run):
    source = CASES / run["library"]
    library = tmp_path / source.name
    text = source.read_text()
    library.write_text(mapping.without(text, source, run["left_out"]) if run["left_out"] else text)
    if "error" in run:
        with pytest.raises(AmquellError) as error:
            mapping.map_design(DESIGN, "adder8", library, tmp_path / "run")
        abc_lines = [line for line in run["error"].split(" | ") if line.startswith("ABC: ")]
        assert abc_lines and all(line in str(error.value) for line in abc_lines)
        return
    found = mapping.map_design(DESIGN, "adder8", library, tmp_path / "run")
    assert found.counts == run["counts"]
    assert found.area_um2 == pytest.approx(run["area_um2"], abs=1e-6)
    assert found.stand_in == run["stand_in"]


@pytest.mark.tools
@pytest.mark.parametrize("term", [None, "dumb", "xterm"])
def test_maps_into_a_long_folder_whatever_the_terminal(tmp_path, monkeypatch, term):
    # Yosys's abc pass through ABC's prompt stalled here with TERM unset or dumb
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    folder = tmp_path / ("f" * max(1, 121 - len(str(tmp_path)))) / "m"
    assert len(str(folder)) >= 120
    found = mapping.map_design(DESIGN, "adder8", SEVEN, folder)
    run = RECORD["runs"][0]
    assert (run["library"], run["left_out"]) == ("seven_r.lib", None)
    assert found.counts == run["counts"] and found.area_um2 == pytest.approx(run["area_um2"], abs=1e-6)

    # each ABC run reads its script file in batch mode, and no ABC prompt appears in the log
    log = (folder / "map.log").read_text()
    assert log.count('ABC: ======== ABC command line "source ') == 2
    assert "abc 01>" not in log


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


# bounds on the tools

@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    """The stand-in tool first on PATH under each name given, with a child that sleeps the given seconds."""
    folder = tmp_path / "bin"
    folder.mkdir()
    found = SimpleNamespace(calls=tmp_path / "calls", child=tmp_path / "child")

    def install(names, seconds):
        for name in names:
            shutil.copy(CASES / "stand_in_tool.sh", folder / name)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
        monkeypatch.setenv("AMQUELL_STAND_IN_S", str(seconds))
        monkeypatch.setenv("AMQUELL_STAND_IN_CALLS", str(found.calls))
        monkeypatch.setenv("AMQUELL_STAND_IN_CHILD", str(found.child))
        return found
    return install


def gone(pid):
    """Whether the process has ended, waiting up to 5 s for it; a zombie has ended."""
    for _ in range(50):
        try:
            if Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0] in "ZX":
                return True
        except FileNotFoundError:
            return True
        time.sleep(0.1)
    return False


def test_tool_inside_its_bound_passes_its_output(tmp_path, stand_in):
    stand_in(["yosys"], 0.5)
    done = tools.run(["yosys", "-q", "one two"], "yosys", tmp_path, 5)
    assert done.returncode == 0 and done.stdout == "stand-in -q one two\n" and done.stderr == ""


def test_tool_past_its_bound_is_stopped_with_its_children(tmp_path, stand_in):
    found = stand_in(["yosys"], 30)
    started = time.monotonic()
    with pytest.raises(tools.Hung) as error:
        tools.run(["yosys", "-s", "map.ys"], "yosys", tmp_path, 0.5)
    assert time.monotonic() - started < 10
    assert re.fullmatch(r"yosys was stopped after [0-9]+\.[0-9] s, past its bound of 0\.5 s: yosys -s map\.ys "
                        rf"\(in {re.escape(str(tmp_path))}\)", str(error.value))
    assert gone(int(found.calls.read_text())) and gone(int(found.child.read_text()))


def test_hung_yosys_fails_the_mapping_job_without_a_retry(tmp_path, monkeypatch, stand_in):
    found = stand_in(["yosys"], 30)
    monkeypatch.setattr(tools, "YOSYS_BOUND_S", 0.5)
    library = tmp_path / "build" / "lib" / "tt" / "seven_r.lib"
    library.parent.mkdir(parents=True)
    shutil.copy(SEVEN, library)
    with pytest.raises(tools.Hung, match=r"^yosys was stopped after .* past its bound of 0\.5 s: .*yosys -q -l "
                                         r".*map\.log -s map\.ys \(in .*runs/mapping/tt/seven_r\)$"):
        mapping.run(tmp_path / "build", ["tt"], SimpleNamespace(design=DESIGN, top="adder8"), "test", set())
    assert len(found.calls.read_text().split()) == 1
    assert gone(int(found.child.read_text()))
    assert not (tmp_path / "build" / "mapping" / "report.json").exists()


def test_hung_yosys_in_the_miter_is_not_a_difference(tmp_path, monkeypatch, stand_in):
    stand_in(["yosys"], 30)
    monkeypatch.setattr(tools, "YOSYS_BOUND_S", 0.5)
    with pytest.raises(tools.Hung, match=r"^yosys was stopped .* -s equiv\.ys \(in .*/miter\)$"):
        mapping.equivalent(DESIGN, "adder8", SEVEN, CASES / "adder8_seven_r.v", tmp_path / "miter")


def test_hung_opensta_fails_by_name(tmp_path, monkeypatch, stand_in):
    found = stand_in(["sta"], 30)
    monkeypatch.setattr(tools, "STA_BOUND_S", 0.5)
    settings = SimpleNamespace(input_transition_ps=20.0, output_load_ff=2.88)
    with pytest.raises(tools.Hung, match=r"^OpenSTA was stopped after .* past its bound of 0\.5 s: .*/sta -no_init "
                                         r"-no_splash -exit paths\.tcl \(in .*/sta\)$"):
        paths.run_sta(SEVEN, CASES / "adder8_seven_r.v", "adder8", settings, 9, tmp_path / "sta")
    assert gone(int(found.calls.read_text())) and gone(int(found.child.read_text()))
