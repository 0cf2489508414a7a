import json
import os
import shutil
from pathlib import Path

import pytest

from amquell import cli
from conftest import ROOT, standalone, two_passes

CASE = ROOT / "tests" / "cases" / "cell_inv1_r_tt"
CELL = "INVx1_ASAP7_75t_R"

# the build files of the case, with the run id and the machine's folders replaced: as the commands of commit 2489449
# wrote them, since the relative SER with its CSV and Liberty attribute, and since the supply sweep of the datasheet
# (the case's supply.json is the INVx1 R tt record of run 2026-12-20.dcf71de.382c99dfc8), and since every recipe of
# the plan runs through the job recorder; regenerate with
# tests/cases/cell_inv1_r_tt/expected/regenerate.py when an output changes on purpose
OUTPUTS = {"plan.txt": None, "summary.txt": None,
           f"{CELL}.json": f"cells/R/tt/{CELL}.json", f"{CELL}.lib": f"cells/R/tt/{CELL}.lib",
           f"{CELL}.qcrit.csv": f"cells/R/tt/{CELL}.qcrit.csv",
           f"{CELL}.playback.csv": f"cells/R/tt/{CELL}.playback.csv", f"{CELL}.ser.csv": f"cells/R/tt/{CELL}.ser.csv",
           f"{CELL}.supply.csv": f"cells/R/tt/{CELL}.supply.csv",
           "merged.lib": "lib/tt/amquell_asap7sc7p5t_R_tt.lib", "qcrit.csv": "qcrit.csv", "ser.csv": "ser.csv"}


def built(tmp_path, capsys):
    """The case's sweeps, playback passes, arc and pins, assembled by the cell, merge and summary commands."""
    config = tmp_path / "amquell.toml"
    config.write_text(two_passes(standalone((ROOT / "amquell.toml").read_text()))
                      + f'\n[profile.case]\ncells = ["{CELL}"]\ncorners = ["tt"]\npulses = ["dexp", "physerd"]\n')
    build = tmp_path / "build"
    work = build / "cells" / "R" / "tt" / CELL
    work.mkdir(parents=True)
    for source in CASE.glob("*.json"):
        shutil.copy(source, work)
    base = ["--config", str(config), "--profile", "case", "--build", str(build)]
    folder = build / "cells" / "R" / "tt"

    printed = {}
    for name, argv in (("plan.txt", ["plan"]), (None, ["cell", CELL, "tt"]),
                       (None, ["merge-lib", str(build / OUTPUTS["merged.lib"]), str(folder / f"{CELL}.lib")]),
                       (None, ["merge-csv", str(build / "qcrit.csv"), str(folder / f"{CELL}.qcrit.csv")]),
                       (None, ["merge-ser", str(build / "ser.csv"), str(folder / f"{CELL}.ser.csv")]),
                       ("summary.txt", ["summary"])):
        assert cli.main(base + argv) == 0, capsys.readouterr().err
        text = capsys.readouterr().out
        if name:
            printed[name] = text

    run = json.loads((folder / f"{CELL}.json").read_text())["run"]
    replaced = [(run, "RUN"), (str(build), "BUILD")] + [(os.environ[v], f"${v}") for v in ("FLOW_HOME", "PDK_ROOT")]

    def normal(text):
        for old, new in replaced:
            text = text.replace(old, new)
        return text
    return {name: normal(printed[name] if place is None else (build / place).read_text())
            for name, place in OUTPUTS.items()}


@pytest.mark.tools
def test_cell_outputs_are_those_of_the_case(tmp_path, capsys):
    found = built(tmp_path, capsys)
    for name, text in found.items():
        assert text == (CASE / "expected" / name).read_text(), name


def test_a_missing_sweep_is_named(tmp_path, capsys):
    config = tmp_path / "amquell.toml"
    config.write_text(two_passes(standalone((ROOT / "amquell.toml").read_text()))
                      + f'\n[profile.case]\ncells = ["{CELL}"]\ncorners = ["tt"]\npulses = ["dexp", "physerd"]\n')
    work = tmp_path / "build" / "cells" / "R" / "tt" / CELL
    work.mkdir(parents=True)
    for source in CASE.glob("*.json"):
        if source.name != "playback_2_2.json":
            shutil.copy(source, work)
    argv = ["--config", str(config), "--profile", "case", "--build", str(tmp_path / "build"), "cell", CELL, "tt"]
    assert cli.main(argv) == 1
    assert "playback_2_2.json is missing" in capsys.readouterr().err
