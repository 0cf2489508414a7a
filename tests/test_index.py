import json
import shutil
from pathlib import Path

import pytest

from amquell import AmquellError, arcs, cli, config, index, kit
from amquell.plan import cell_plan
from amquell.layout import Layout
from conftest import standalone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CELL = "NAND2xp33_ASAP7_75t_R"
SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
RUN = "2026-12-20.nogit.0000000000"


def plan():
    return json.loads((CASES / "nand2xp33_r_states.json").read_text())


def arc_record(arc, index_1, index_2, given=None, misses_left=False):
    refinement = {"passes": [{"pass": 1}], "misses_left": misses_left, "added_index_1": [], "added_index_2": []}
    if given:
        refinement = {"passes": [], "misses_left": None, "given": given}
    return dict(arc, index_1=index_1, index_2=index_2, kit_index_1=SLEWS, kit_index_2=LOADS, refinement=refinement,
                run=RUN)


def build(folder, corners=("tt",), skip=(), given=None):
    """A build of NAND2xp33 R whose arc A -> Y gained a slew at 240 ps, and its arc files."""
    sources = []
    for corner in corners:
        cell = folder / "cells" / "R" / corner / CELL
        cell.mkdir(parents=True)
        shutil.copy(CASES / "nand2xp33_r_states.json", cell / "states.json")
        for number, arc in enumerate(plan()["arcs"]):
            if number in skip:
                continue
            slews = SLEWS + [240.0] if arc["input"] == "A" else SLEWS
            path = cell / f"arc_{number}.json"
            path.write_text(json.dumps(arc_record(arc, sorted(slews), LOADS, given)))
            sources.append(str(path))
    return sources


def write(tmp_path, sources):
    target = tmp_path / "index" / "nand.json"
    assert cli.main(["--config", str(ROOT / "amquell.toml"), "index", str(target)] + sources) == 0
    return target


def planned(number):
    return plan()["arcs"][number]


# writer and reader

def test_index_reads_back(tmp_path, capsys):
    target = write(tmp_path, build(tmp_path / "build", ("tt", "ff")))
    said = capsys.readouterr().out
    assert "tt: 1 of 2 arcs gained index points" in said and "NAND2xp33_ASAP7_75t_R tt arc A -> Y (B): 1 slews" in said

    data = json.loads(target.read_text())
    assert data["generator"].startswith("amquell index: the refined index of 4 arc files of ")
    assert RUN in data["generator"] and data["runs"] == [RUN]
    assert target.read_text().splitlines()[1].startswith(' "generator"')
    assert target.stat().st_size < 4096

    for corner in ("tt", "ff"):
        slews, loads, run = index.arc_index(target, CELL, corner, planned(0), SLEWS, LOADS)
        assert slews == sorted(SLEWS + [240.0]) and loads == LOADS and run == RUN
        assert index.arc_index(target, CELL, corner, planned(1), SLEWS, LOADS)[0] == SLEWS


def test_when_in_any_order():
    assert index.side_of("A2 & !B2 & B1") == index.side_of("B1 & A2 & !B2") == {"A2": 1, "B1": 1, "B2": 0}
    assert index.side_of("") == {}
    with pytest.raises(AmquellError, match="not a when condition"):
        index.side_of("A | B")


def test_missing_entry_names_the_arc(tmp_path):
    target = write(tmp_path, build(tmp_path / "build"))
    with pytest.raises(AmquellError, match=r"NAND2xp33_ASAP7_75t_R ss arc A -> Y \(B\): .* has no entry"):
        index.arc_index(target, CELL, "ss", planned(0), SLEWS, LOADS)
    other = dict(planned(1), side={"A": 0}, when="!A")
    with pytest.raises(AmquellError, match=r"NAND2xp33_ASAP7_75t_R tt arc B -> Y \(!A\): .* has no entry"):
        index.arc_index(target, CELL, "tt", other, SLEWS, LOADS)


def test_missing_kit_point_names_the_arc(tmp_path):
    target = write(tmp_path, build(tmp_path / "build"))
    with pytest.raises(AmquellError, match=r"tt arc A -> Y \(B\): index_2 of .* leaves out the kit points 46.08"):
        index.arc_index(target, CELL, "tt", planned(0), SLEWS, LOADS + [46.08])
    with pytest.raises(AmquellError, match=r"tt arc B -> Y \(A\): index_1 of .* leaves out the kit points 240"):
        index.arc_index(target, CELL, "tt", planned(1), sorted(SLEWS + [240.0]), LOADS)


def garble_truncated(text):
    return text[:len(text) // 2]


def garble_grid_number(text):
    return text.replace('"grid": 1', '"grid": 7')


def garble_falling_axis(text):
    return text.replace("[5.0, 10.0", "[10.0, 5.0", 1)


def garble_generator(text):
    return text.replace('"generator": "amquell index', '"generator": "by hand')


def garble_extra_key(text):
    return text.replace('"run": 0}', '"run": 0, "note": 1}', 1)


@pytest.mark.parametrize("garble, message", [
    (garble_truncated, "not JSON"),
    (garble_grid_number, "grid 7 is not one of 0 to 1"),
    (garble_falling_axis, "grid 0 index_1 is not a rising list"),
    (garble_generator, "no generator field"),
    (garble_extra_key, "does not hold exactly"),
])
def test_garbled_file_names_the_arc(tmp_path, garble, message):
    target = write(tmp_path, build(tmp_path / "build"))
    target.write_text(garble(target.read_text()))
    with pytest.raises(AmquellError, match=rf"^NAND2xp33_ASAP7_75t_R tt arc A -> Y \(B\): .*{message}"):
        index.arc_index(target, CELL, "tt", planned(0), SLEWS, LOADS)


def test_missing_file_names_the_arc(tmp_path):
    with pytest.raises(AmquellError, match=r"tt arc A -> Y \(B\): .*gone.json is missing"):
        index.arc_index(tmp_path / "gone.json", CELL, "tt", planned(0), SLEWS, LOADS)


def test_writer_refuses_a_missing_arc_file(tmp_path):
    with pytest.raises(AmquellError, match=r"tt: the arc files do not match the 2 arcs .*missing \[1\]"):
        index.collect(build(tmp_path / "build", skip=(1,)))


def test_writer_refuses_arcs_made_on_an_index(tmp_path):
    sources = build(tmp_path / "build", given={"file": "index/nand.json", "run": RUN})
    with pytest.raises(AmquellError, match="characterised on an index file, not refined"):
        index.collect(sources)


def test_writer_refuses_a_file_outside_a_build(tmp_path):
    path = tmp_path / "arc_0.json"
    path.write_text("{}")
    with pytest.raises(AmquellError, match="not an arc file of a build"):
        index.collect([str(path)])


# the index committed from the developer run

def test_committed_index_holds_every_sample_arc():
    cfg = config.load(ROOT / "amquell.toml", "sample")
    found = index.read(cfg.timing_index)
    data = json.loads(cfg.timing_index.read_text())
    assert data["generator"].startswith("amquell index") and data["runs"]
    assert cfg.timing_index.stat().st_size < 16 * 1024
    for corner in cfg.corners:
        for cell in cfg.cells:
            entries = data["cells"][cell][corner]
            shipped = kit.shipped_index(cfg, cell, corner)
            for entry in entries:
                arc = dict(entry, side=index.side_of(entry["when"]))
                slews, loads = shipped[entry["output"]][entry["input"]]["cell_rise"]
                index.arc_index(cfg.timing_index, cell, corner, arc, slews, loads)
    assert len(found) == sum(len(corners[c]) for corners in data["cells"].values() for c in corners)


# the arc command on a given index

def given_config(tmp_path, target):
    text = standalone((ROOT / "amquell.toml").read_text())
    text += f'\n[profile.given]\ncells = ["{CELL}"]\ncorners = ["tt"]\ntiming_index = "{target}"\n'
    path = tmp_path / "given.toml"
    path.write_text(text)
    return path


def test_arc_on_a_given_index_runs_its_points_only(tmp_path, fake_simulate):
    target = write(tmp_path, build(tmp_path / "made"))
    path = given_config(tmp_path, target)
    cfg = config.load(path, "given")
    assert cfg.timing_index == target
    folder = tmp_path / "build" / "cells" / "R" / "tt" / CELL
    folder.mkdir(parents=True)
    shutil.copy(CASES / "nand2xp33_r_states.json", folder / "states.json")
    arcs.arc(cfg, tmp_path / "build", CELL, "tt", 0)

    record = json.loads((folder / "arc_0.json").read_text())
    assert len(fake_simulate) == 1 and len(fake_simulate[0]) == 8 * 7
    assert set(fake_simulate[0]) == {(s, l) for s in sorted(SLEWS + [240.0]) for l in LOADS}
    assert record["index_1"] == sorted(SLEWS + [240.0]) and record["kit_index_1"] == SLEWS
    assert record["refinement"]["given"] == {"file": str(target), "run": RUN}
    assert record["refinement"]["passes"] == [] and record["refinement"]["simulated"] == 56
    assert record["refinement"]["added_index_1"] == [240.0]


def test_arc_without_an_entry_fails_naming_it(tmp_path, capsys, fake_simulate):
    target = write(tmp_path, build(tmp_path / "made", skip=()))
    data = json.loads(target.read_text())
    del data["cells"][CELL]["tt"][1]
    target.write_text(json.dumps(data))
    folder = tmp_path / "build" / "cells" / "R" / "tt" / CELL
    folder.mkdir(parents=True)
    shutil.copy(CASES / "nand2xp33_r_states.json", folder / "states.json")
    argv = ["--config", str(given_config(tmp_path, target)), "--profile", "given", "--build", str(tmp_path / "build"),
            "arc", CELL, "tt", "1"]
    assert cli.main(argv) == 1
    assert "NAND2xp33_ASAP7_75t_R tt arc B -> Y (A): " in capsys.readouterr().err
    assert fake_simulate == [] and not (folder / "arc_1.json").exists()


def test_profile_index_must_exist(tmp_path):
    with pytest.raises(AmquellError, match="timing_index: .*gone.json does not exist"):
        config.load(given_config(tmp_path, tmp_path / "gone.json"), "given")


def test_index_enters_the_run_id(tmp_path):
    target = write(tmp_path, build(tmp_path / "made"))
    path = given_config(tmp_path, target)
    before = config.load(path, "given").digest
    target.write_text(target.read_text().replace("320.0", "330.0"))
    assert config.load(path, "given").digest != before


@pytest.mark.ngspice
def test_arc_rules_depend_on_the_index(tmp_path):
    target = write(tmp_path, build(tmp_path / "made"))
    cfg = config.load(given_config(tmp_path, target), "given")
    cell_plan(cfg, tmp_path / "build", CELL, "tt")
    rules = Layout(tmp_path / "build", CELL, "tt").makefile.read_text()
    arc = tmp_path / "build" / "cells" / "R" / "tt" / CELL / "arc_1.json"
    assert f"ARC_FILES += {arc}\n" in rules
    assert f"{arc}: {Layout(tmp_path / 'build', CELL, 'tt').makefile} decks/arc.sp {target}\n" in rules
