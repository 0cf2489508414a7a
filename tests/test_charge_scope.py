import dataclasses
import json
from pathlib import Path

import pytest

from amquell import AmquellError, cli, config, qa
from amquell.plan import cell_plan
from amquell.layout import Layout
from conftest import standalone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp33_ASAP7_75t_R"


def scoped(tmp_path, charge, extra=""):
    text = standalone((ROOT / "amquell.toml").read_text())
    text += (f'\n[profile.scoped]\ncells = ["{INVERTER}", "{NAND}"]\ncorners = ["tt", "ff"]\n'
             + (f"charge = {charge}\n" if charge is not None else "") + extra)
    path = tmp_path / "scoped.toml"
    path.write_text(text)
    return path


# the profile key

def test_charge_scope_of_a_profile(tmp_path):
    cfg = config.load(scoped(tmp_path, f'{{ cells = ["{INVERTER}"], corners = ["tt"] }}'), "scoped")
    assert cfg.has_charge(INVERTER, "tt")
    assert not cfg.has_charge(INVERTER, "ff") and not cfg.has_charge(NAND, "tt") and not cfg.has_charge(NAND, "ff")


def test_without_a_charge_key_every_cell_is_charged(tmp_path):
    cfg = config.load(scoped(tmp_path, None), "scoped")
    assert all(cfg.has_charge(cell, corner) for cell in (INVERTER, NAND) for corner in ("tt", "ff"))
    half = config.load(scoped(tmp_path, '{ corners = ["ff"] }'), "scoped")
    assert half.has_charge(NAND, "ff") and not half.has_charge(NAND, "tt")


@pytest.mark.parametrize("charge, extra, message", [
    ('{ cells = ["XOR2xp5_ASAP7_75t_R"] }', "", "charge: cells not in the profile: XOR2xp5_ASAP7_75t_R"),
    ('{ cells = ["NOCELLx1_ASAP7_75t_R"] }', "", "charge: cells not in the profile: NOCELLx1_ASAP7_75t_R"),
    ('{ corners = ["ss"] }', "", "charge: corners not in the profile: ss"),
    ('{ corners = ["hot"] }', "", "charge: corners not in the profile: hot"),
    ('{ cell = ["INVx1_ASAP7_75t_R"] }', "", "charge: unknown keys cell"),
    ('["INVx1_ASAP7_75t_R"]', "", "charge: give cells, corners or both"),
    ('{ cells = "INVx1_ASAP7_75t_R" }', "", "charge cells must be a list of names"),
    (None, 'charges = { cells = ["INVx1_ASAP7_75t_R"] }\n', "profile scoped: unknown keys charges"),
    (None, 'timing_index = 3\n', "timing_index must be the path of an index file"),
])
def test_bad_charge_scope_is_named(tmp_path, charge, extra, message):
    with pytest.raises(AmquellError, match=message):
        config.load(scoped(tmp_path, charge, extra), "scoped")


def test_profile_corner_must_be_known(tmp_path):
    path = tmp_path / "hot.toml"
    path.write_text(standalone((ROOT / "amquell.toml").read_text()) + '\n[profile.hot]\ncorners = ["hot"]\n')
    with pytest.raises(AmquellError, match=r"corners not in \[corners\]: hot"):
        config.load(path, "hot")


# the plan

def plan_of(path, capsys):
    assert cli.main(["--config", str(path), "--profile", "scoped", "plan"]) == 0
    return capsys.readouterr().out


def test_plan_leaves_a_cell_outside_out_of_the_csv(tmp_path, capsys):
    text = plan_of(scoped(tmp_path, f'{{ cells = ["{INVERTER}"], corners = ["tt"] }}'), capsys)
    assert "QCRIT = build/qcrit.csv" in text
    assert f"CELL_CSVS += build/cells/R/tt/{INVERTER}.qcrit.csv" in text
    assert f"CELL_LIBS_R_ff += build/cells/R/ff/{NAND}.lib" in text
    assert ".qcrit.csv" not in text.replace(f"build/cells/R/tt/{INVERTER}.qcrit.csv", "")
    assert text.count("ceiling ") == 1 and f"ceiling {INVERTER} tt" in text


def test_plan_of_a_timing_only_profile_has_no_csv(tmp_path, capsys):
    text = plan_of(scoped(tmp_path, "{ cells = [] }"), capsys)
    assert "QCRIT" not in text and "CELL_CSVS" not in text and "CEILING_FILES" not in text
    assert f"build/cells/R/ff/{NAND}.mk" in text


@pytest.mark.ngspice
def test_states_outside_plan_no_sweep(tmp_path):
    cfg = config.load(scoped(tmp_path, f'{{ cells = ["{NAND}"] }}'), "scoped")
    for cell in (INVERTER, NAND):
        cell_plan(cfg, tmp_path / "build", cell, "tt")
    inverter = Layout(tmp_path / "build", INVERTER, "tt")
    plan = json.loads(inverter.path("states.json").read_text())
    rules = inverter.makefile.read_text()
    assert plan["sweeps"] == [] and plan["charge"] is False and len(plan["arcs"]) == 1
    assert " sweep " not in rules and " playback " not in rules and " grid " not in rules
    assert "qcrit.csv" not in rules and f"{INVERTER}.lib &:" in rules

    nand = Layout(tmp_path / "build", NAND, "tt")
    plan = json.loads(nand.path("states.json").read_text())
    assert plan["charge"] is True and any(sweep["status"] == "searched" for sweep in plan["sweeps"])
    assert " sweep " in nand.makefile.read_text() and "qcrit.csv" in nand.makefile.read_text()


# the cell outside: no critical-charge attribute and no CSV

def test_cell_outside_has_no_critical_charge(cfg, tmp_path, timing_only_nand):
    outside = dataclasses.replace(cfg, charge_cells=(INVERTER,))
    layout = timing_only_nand(outside, tmp_path, "tt")
    text = (layout.folder / f"{NAND}.lib").read_text()
    assert "critical_charge_min :" not in text and "critical_charge_pulse :" not in text
    assert "define (critical_charge_min, pin, float);" in text
    assert not (layout.folder / f"{NAND}.qcrit.csv").exists() and not (layout.folder / f"{NAND}.playback.csv").exists()
    result = json.loads(layout.result.read_text())
    assert result["charge"] is False and result["rows"] == [] and result["playback"] is None

    merged = tmp_path / "lib" / "amquell_asap7sc7p5t_R_tt.lib"
    assert cli.main(["--config", str(ROOT / "amquell.toml"), "merge-lib", str(merged),
                     str(layout.folder / f"{NAND}.lib")]) == 0
    assert f"cell ({NAND})" in merged.read_text()


def test_cell_inside_on_a_plan_without_sweeps_fails(cfg, tmp_path, timing_only_nand):
    with pytest.raises(AmquellError, match="was planned outside the charge scope and holds no sweep"):
        timing_only_nand(cfg, tmp_path, "tt")
    assert not (tmp_path / "cells" / "R" / "tt" / f"{NAND}.lib").exists()


# QA judges the cells inside and only those

def test_qa_judges_inside_only(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(qa, "pulse_charge", lambda spec, folder: [])
    cfg = config.load(scoped(tmp_path, f'{{ cells = ["{INVERTER}"], corners = ["tt"] }}'), "scoped")
    with pytest.raises(AmquellError, match="flip present missed"):
        qa.run(cfg, tmp_path / "build")
    report = json.loads((tmp_path / "build" / "qa" / "report.json").read_text())
    items = {(f["rule"], f["item"]) for f in report["findings"] if f["rule"] not in ("file size", "temperature")}
    assert items == {("flip present", f"{INVERTER} tt"), ("fanout slope", f"{INVERTER} tt"),
                     ("playback", f"{INVERTER} tt"), ("least value", f"{INVERTER} tt"), ("fanout trend", f"{INVERTER} tt")}
    assert not any(f["passed"] for f in report["findings"])

    # the file rules read every cell, inside or outside, and the build holds no file
    files = {(f["rule"], f["item"]) for f in report["findings"] if f["rule"] in ("file size", "temperature")}
    outside = {(rule, f"{cell} {corner} lib") for rule in ("file size", "temperature")
               for cell, corner in ((NAND, "tt"), (INVERTER, "ff"), (NAND, "ff"))}
    inside = {(rule, f"{INVERTER} tt {suffix}") for rule in ("file size", "temperature")
              for suffix in qa.CHARGE_FILES + ("supply.csv",)}
    assert files == outside | inside
    said = capsys.readouterr().out
    assert f"outside the charge scope of the profile: {NAND} tt, {INVERTER} ff, {NAND} ff" in said


def test_sample_charges_two_cells_at_tt():
    cfg = config.load(ROOT / "amquell.toml", "sample")
    assert len(cfg.cells) == 7 and list(cfg.corners) == ["tt", "ff", "ss"]
    charged = {(cell, corner) for cell in cfg.cells for corner in cfg.corners if cfg.has_charge(cell, corner)}
    assert charged == {(INVERTER, "tt"), (NAND, "tt")}
    assert cfg.timing_index == ROOT / "index" / "seven_r.json"
