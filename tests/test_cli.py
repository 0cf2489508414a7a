import dataclasses
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from amquell import AmquellError, charge, cli, config, kit, qa, search
from amquell.layout import Layout

ROOT_CONFIG = str(Path(__file__).resolve().parent.parent / "amquell.toml")


@pytest.mark.parametrize("argv, message", [
    (["--config", "none.toml", "plan"], "none.toml does not exist"),
    (["--config", ROOT_CONFIG, "states", "NOCELL_ASAP7_75t_R", "tt"], "not in the configuration"),
    (["--config", ROOT_CONFIG, "states", "INVx1_ASAP7_75t_R", "hot"], "corner 'hot' is not in"),
    (["--config", ROOT_CONFIG, "--profile", "nokit", "plan"], "no [profile.nokit]"),
])
def test_bad_input_is_named(argv, message, capsys):
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


def test_sweep_before_states_is_named(capsys, tmp_path):
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "sweep", "INVx1_ASAP7_75t_R", "tt", "0"]
    assert cli.main(argv) == 1
    assert "states.json is missing" in capsys.readouterr().err


def test_plan_lists_every_cell_and_corner(capsys):
    assert cli.main(["--config", ROOT_CONFIG, "--profile", "sample", "plan"]) == 0
    text = capsys.readouterr().out
    assert "INVx1_ASAP7_75t_R.mk" in text and "NAND2xp33_ASAP7_75t_R.mk" in text
    assert "build/lib/tt/amquell_asap7sc7p5t_R_tt.lib" in text


@pytest.mark.parametrize("extra, message", [
    (["--state", "B=1"], "'B=1' is not one input of A"),
    (["--state", "A=2"], "'A=2' is not one input of A"),
    (["--state", ""], "leaves out A"),
])
def test_node_bad_input_is_named(extra, message, capsys, tmp_path):
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "node", "INVx1_ASAP7_75t_R", "tt", "--net", "Y",
            "--strike", "nmos_drain"] + extra
    assert cli.main(argv) == 1
    assert message in capsys.readouterr().err


@pytest.mark.ngspice
def test_node_without_that_strike_is_named(capsys, tmp_path):
    # at A=1 the inverter's output is low, so it takes a pmos_drain strike, never an nmos_drain one
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), "node", "INVx1_ASAP7_75t_R", "tt", "--net", "Y",
            "--state", "A=1", "--strike", "nmos_drain"]
    assert cli.main(argv) == 1
    assert "net Y takes no nmos_drain strike at A=1" in capsys.readouterr().err


def fixed(tmp_path, command, *extra):
    argv = ["--config", ROOT_CONFIG, "--build", str(tmp_path), command, "INVx1_ASAP7_75t_R", "tt", "--net", "Y",
            "--state", "A=0", "--strike", "nmos_drain", "--taus", "5"]
    return argv + ([] if "--fanouts" in extra else ["--fanouts", "1"]) + list(extra)


@pytest.mark.ngspice
def test_fixed_charges_either_side_of_the_table(capsys, tmp_path):
    # the table gives 1.047 fC at fanout 1 and tau_f 5 ps; 20 fC lies above the 11.5 fC ceiling and is not run
    assert cli.main(fixed(tmp_path, "charges", "--charges", "0.9,1.1,20")) == 0
    assert "fanout 1 tau_fall_ps 5 (ceiling 11.51 fC): 0.9. 1.1F\n" in capsys.readouterr().out


@pytest.mark.ngspice
@pytest.mark.parametrize("command, extra, message", [
    ("charges", ["--charges", "1,x"], "'1,x' is not a comma-separated list"),
    ("charges", ["--charges", "0,1"], "must hold positive numbers"),
    ("linear", ["--fanouts", "1,2"], "takes one fanout and one pulse constant"),
    ("charges", ["--charges", "1", "--output", "A"], "does not reach output A"),
])
def test_fixed_charges_bad_input(command, extra, message, capsys, tmp_path):
    assert cli.main(fixed(tmp_path, command, *extra)) == 1
    assert message in capsys.readouterr().err


def named_build(tmp_path, charges, capacitance=0.6151):
    """A build folder with the named node of INVx1 R tt: states, both sweeps and the pins file."""
    folder = tmp_path / "cells" / "R" / "tt" / "INVx1_ASAP7_75t_R"
    folder.mkdir(parents=True)
    sweeps = []
    for pulse in ("dexp", "physerd"):
        sweeps.append({"state": {"A": 0}, "net": "Y", "strike": "nmos_drain", "device": "NM0", "node": "N_M0_d",
                       "output": "Y", "output_level": 1, "pulse": pulse, "status": "searched"})
    (folder / "states.json").write_text(json.dumps({"cell": "INVx1_ASAP7_75t_R", "inputs": ["A"], "sweeps": sweeps}))
    for number, pulse in enumerate(("dexp", "physerd")):
        points = [{"fanout": fanout, "tau_ps": 5.0, "charge_fc": charge, "runs": 8,
                   "lower_fc": charge / 1.01 if isinstance(charge, float) else None}
                  for fanout, charge in charges[pulse].items()]
        (folder / f"sweep_{number}.json").write_text(json.dumps({"points": points, "transients": 16, "run": "r0"}))
    if capacitance is not None:
        (folder / "pins.json").write_text(json.dumps({"pins": {"A": {"capacitance": capacitance}}}))
    return tmp_path


GOOD = {"dexp": {1: 1.047, 2: 1.271}, "physerd": {1: 2.006, 2: 2.354}}


class Loads(list):
    """The slope rule's transients on a node that flips from a charge per fanout; the arguments of each load."""

    def __init__(self, thresholds):
        super().__init__()
        self.thresholds = thresholds

    def __call__(self, sweep, cell, inverter, corner, models, osdi, spec, limits, folder, record):
        self.append({"sweep": sweep, "cell": cell.cell, "load": inverter.cell, "spec": spec.name, "folder": folder,
                     "flavour": record.flavour})

        def run(charge, fanout):
            flipped = charge >= self.thresholds[fanout]
            return search.Transient(charge, flipped, 9.0 if flipped else 105.0, 105.0)
        return run


@pytest.fixture
def strikes(monkeypatch):
    loads = Loads(dict(GOOD["dexp"]))
    monkeypatch.setattr(qa, "slope_strikes", loads)
    return loads


def findings_of(build):
    cfg = config.load(ROOT_CONFIG, "sample")
    return {(f.rule, f.item.split()[-1] if f.rule == "flip present" else "slope"): f
            for f in qa.named_findings(cfg, str(build), "INVx1_ASAP7_75t_R", "tt")}


def test_named_rules_on_the_sample_figures(tmp_path, strikes):
    # run 41367de: 1.047 and 1.271 fC at tau_f 5 ps against 0.6151 fF * 0.35 V = 0.2153 fC
    found = findings_of(named_build(tmp_path, GOOD))
    assert all(f.passed for f in found.values())
    slope = found[("fanout slope", "slope")]
    assert slope.figure == pytest.approx(0.224 / 0.2153, rel=1e-3)
    assert "dexp tau_fall_ps 5" in slope.item and "table 1.047 and 1.271 fC" in slope.note
    # the named sweep at the shortest pulse, in a run folder of the rule's own
    assert len(strikes) == 1 and strikes[0]["spec"] == "dexp" and strikes[0]["load"] == "INVx1_ASAP7_75t_R"
    assert strikes[0]["sweep"].net == "Y" and strikes[0]["sweep"].state == {"A": 0}
    assert strikes[0]["folder"] == tmp_path / "runs" / "qa" / "slope" / "INVx1_ASAP7_75t_R" / "tt"


def test_named_rules_catch_no_flip_and_flat_slope(tmp_path, strikes):
    strikes.thresholds[2] = 1.047
    found = findings_of(named_build(tmp_path, {"dexp": {1: 1.047, 2: 1.047}, "physerd": {1: "no_flip", 2: 2.3}}))
    assert not found[("flip present", "physerd")].passed and found[("flip present", "physerd")].figure == 1
    assert found[("flip present", "dexp")].passed
    assert not found[("fanout slope", "slope")].passed and found[("fanout slope", "slope")].figure == 0


def test_named_rules_without_capacitance_fail(tmp_path, strikes):
    found = findings_of(named_build(tmp_path, GOOD, capacitance=None))
    assert not found[("fanout slope", "slope")].passed
    assert "no input capacitance of INVx1" in found[("fanout slope", "slope")].note
    assert not strikes


def test_named_rules_without_a_build_fail(tmp_path):
    cfg = config.load(ROOT_CONFIG, "sample")
    found = qa.named_findings(cfg, str(tmp_path), "NAND2xp33_ASAP7_75t_R", "tt")
    assert [f.passed for f in found] == [False, False]
    assert "states.json is missing" in found[0].note


def test_named_rules_without_a_named_node_fail(tmp_path):
    cfg = dataclasses.replace(config.load(ROOT_CONFIG, "sample"), named={})
    found = qa.named_findings(cfg, str(named_build(tmp_path, GOOD)), "INVx1_ASAP7_75t_R", "tt")
    assert [f.passed for f in found] == [False, False] and "names no node for INVx1" in found[0].note


def test_failed_sweep_is_listed_only_when_asked(tmp_path):
    build = named_build(tmp_path, GOOD)
    layout = Layout(build, "INVx1_ASAP7_75t_R", "tt")
    plan = json.loads(layout.path("states.json").read_text())
    for sweep in plan["sweeps"]:
        sweep.update(device="NM0", area_um2=0.0018)
    layout.path("sweep_1.json").unlink()
    layout.path("sweep_1.failed.json").write_text(json.dumps({"error": "transient aborted at 9.1 ps\nmore", "run": "r1"}))
    rows = charge.cell_rows(layout, plan, failures=True)
    assert [r["status"] for r in rows] == ["searched", "failed"] and rows[1]["error"] == "transient aborted at 9.1 ps"
    with pytest.raises(AmquellError, match="sweep_1.json is missing"):
        charge.cell_rows(layout, plan)


# failed grid points

STOPPED = "transient stopped at 9.1 ps before its window end 155 ps: INVx1_ASAP7_75t_R, charge 11.51 fC"
FAILED_POINT = {"fanout": 2, "tau_ps": 5.0, "charge_fc": "failed", "lower_fc": 3.2, "ceiling_fc": 11.51, "runs": 17,
                "bisections": 0, "error": STOPPED, "confirmation": {"runs": 2}}


def inverter_rows(tmp_path, point):
    """The plan and rows of the named INVx1 build with point in place of the second grid point of sweep 1."""
    build = named_build(tmp_path, GOOD)
    layout = Layout(build, "INVx1_ASAP7_75t_R", "tt")
    plan = json.loads(layout.path("states.json").read_text())
    plan["outputs"] = ["Y"]
    for sweep in plan["sweeps"]:
        sweep.update(device="NM0", area_um2=0.0018)
    record = json.loads(layout.path("sweep_1.json").read_text())
    record["points"][1] = dict(point)
    layout.path("sweep_1.json").write_text(json.dumps(record))
    return plan, charge.cell_rows(layout, plan)


def test_failed_point_keeps_its_mark_bound_and_error(tmp_path):
    plan, rows = inverter_rows(tmp_path, FAILED_POINT)
    assert rows[1]["charges"] == {"q_t5_f1": 2.006, "q_t5_f2": "failed"}
    assert rows[1]["failed"] == {"q_t5_f2": {"lower_fc": 3.2, "error": STOPPED}} and rows[0]["failed"] == {}

    # the bound lies above the least flip of Y, 1.047 fC, so the value stands; without the bound it is refused
    least = charge.least_per_output(plan, rows)["Y"]
    assert (least["charge_fc"], least["refused"], least["point"]) == (1.047, False, "q_t5_f1")
    rows[1]["failed"]["q_t5_f2"]["lower_fc"] = None
    least = charge.least_per_output(plan, rows)["Y"]
    assert (least["charge_fc"], least["refused"], least["pulse"], least["point"]) == (None, True, "physerd", "q_t5_f2")
    assert STOPPED in least["reason"]


OUTSIDE_POINT = {"fanout": 2, "tau_ps": 5.0, "charge_fc": "out_of_range", "lower_fc": 2.4, "ceiling_fc": 11.51,
                 "runs": 28, "bisections": 0, "confirmation": "none found", "exit_fc": 2.43}


def test_out_of_range_point_keeps_its_mark_bound_and_exit(tmp_path):
    plan, rows = inverter_rows(tmp_path, OUTSIDE_POINT)
    assert rows[1]["charges"] == {"q_t5_f1": 2.006, "q_t5_f2": "out_of_range"}
    assert rows[1]["out_of_range"] == {"q_t5_f2": {"lower_fc": 2.4, "exit_fc": 2.43}} and "out_of_range" not in rows[0]

    # the bound lies above the least flip of Y, 1.047 fC, so the value stands; under it the value is refused
    least = charge.least_per_output(plan, rows)["Y"]
    assert (least["charge_fc"], least["refused"], least["point"]) == (1.047, False, "q_t5_f1")
    rows[1]["out_of_range"]["q_t5_f2"]["lower_fc"] = 1.0
    least = charge.least_per_output(plan, rows)["Y"]
    assert (least["charge_fc"], least["refused"], least["point"]) == (None, True, "q_t5_f2")
    assert "out_of_range point q_t5_f2" in least["reason"] and "from 2.43 fC" in least["reason"]


@pytest.fixture
def sweep_build(tmp_path, monkeypatch):
    """A build of INVx1 R tt with one planned sweep, whose search is replaced by what the test gives."""
    folder = tmp_path / "cells" / "R" / "tt" / "INVx1_ASAP7_75t_R"
    folder.mkdir(parents=True)
    entry = {"state": {"A": 0}, "net": "Y", "strike": "nmos_drain", "device": "NM0", "node": "N_M0_d", "output": "Y",
             "output_level": 1, "pulse": "dexp", "status": "searched"}
    (folder / "states.json").write_text(json.dumps({"cell": "INVx1_ASAP7_75t_R", "sweeps": [entry]}))
    monkeypatch.setattr(kit, "load_cell", lambda cfg, cell: None)
    monkeypatch.setattr(kit, "model_path", lambda cfg, corner: "models")
    monkeypatch.setattr(kit, "osdi_path", lambda cfg: "osdi")
    # records stand in for the points of the search, as its point records hold them
    monkeypatch.setattr(search, "point_record", lambda point: point)

    def searched(outcome):
        def run_sweep(*arguments):
            if isinstance(outcome, Exception):
                raise outcome
            return SimpleNamespace(points=outcome, transients=sum(p["runs"] for p in outcome))
        monkeypatch.setattr(search, "run_sweep", run_sweep)
        return ["--config", ROOT_CONFIG, "--build", str(tmp_path), "sweep", "INVx1_ASAP7_75t_R", "tt", "0"], folder
    return searched


def test_sweep_with_a_failed_point_finishes(sweep_build, capsys):
    flipped = dict(FAILED_POINT, fanout=1, charge_fc=1.047, lower_fc=1.04, runs=6)
    del flipped["error"]
    argv, folder = sweep_build([flipped, FAILED_POINT])
    assert cli.main(argv) == 0
    record = json.loads((folder / "sweep_0.json").read_text())
    assert [p["charge_fc"] for p in record["points"]] == [1.047, "failed"] and record["transients"] == 23
    assert record["points"][1]["error"] == STOPPED and not (folder / "sweep_0.failed.json").exists()
    assert f"fanout 2, tau_fall_ps 5: failed, lower bound 3.2 fC: {STOPPED}" in capsys.readouterr().err


def test_sweep_with_an_out_of_range_point_names_it(sweep_build, capsys):
    argv, folder = sweep_build([OUTSIDE_POINT])
    assert cli.main(argv) == 0
    assert json.loads((folder / "sweep_0.json").read_text())["points"][0]["exit_fc"] == 2.43
    assert ("fanout 2, tau_fall_ps 5: out_of_range, lower bound 2.4 fC: the struck net leaves the range from 2.43 fC"
            in capsys.readouterr().err)


def test_sweep_without_its_range_record_fails_by_name(sweep_build, config_with, capsys, tmp_path):
    argv, folder = sweep_build([OUTSIDE_POINT])
    argv[1] = str(config_with("records", '"nokit/{flavour}.json"'))
    assert cli.main(argv) == 1
    assert f"range record {tmp_path / 'nokit' / 'R.json'} does not exist" in capsys.readouterr().err
    assert "does not exist" in json.loads((folder / "sweep_0.failed.json").read_text())["error"]


def test_sweep_that_hits_a_limit_fails_with_its_record(sweep_build, capsys):
    argv, folder = sweep_build(AmquellError("search hit its bisections limit of 12: INVx1_ASAP7_75t_R"))
    assert cli.main(argv) == 1
    assert "bisections limit of 12" in json.loads((folder / "sweep_0.failed.json").read_text())["error"]
    assert "bisections limit of 12" in capsys.readouterr().err
