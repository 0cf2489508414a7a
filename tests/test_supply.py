import json
import os
import re
import shutil
from types import SimpleNamespace

import pytest

from amquell import AmquellError, cli, config, kit, qa, ranges, search, supply
from amquell.layout import Layout
from amquell.plan import cell_plan
from conftest import ROOT, standalone, two_passes

CASE = ROOT / "tests" / "cases" / "cell_inv1_r_tt"
INVERTER = "INVx1_ASAP7_75t_R"
ADDER = "FAx1_ASAP7_75t_R"
SUPPLIES = [0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80]
STOPPED = "transient stopped at 9.1 ps before its window end 155 ps: FAx1_ASAP7_75t_R, charge 11.51 fC"


def configuration(tmp_path, replace=(), extra=""):
    """The default configuration with both pulse specs, standalone, with whole lines replaced by key and a profile or
    table added."""
    text = two_passes(standalone((ROOT / "amquell.toml").read_text())).replace('pulses = ["dexp"]',
                                                                            'pulses = ["dexp", "physerd"]', 1)
    for key, value in replace:
        text = re.sub(rf"^{key} = .*$", "" if value is None else f"{key} = {value}", text, count=1, flags=re.M)
    path = tmp_path / "amquell.toml"
    path.write_text(text + extra)
    return path


def constants(path, profile=None):
    """The pulse constants of each spec of a configuration, as a supply record is read against them."""
    return {spec.name: spec.axis_values for spec in config.load(path, profile).pulses}


# the [datasheet] table

def test_datasheet_settings_of_the_configuration(cfg):
    assert cfg.datasheet == config.DatasheetSettings("tt", tuple(SUPPLIES), 4)
    assert cfg.has_supply(INVERTER, "tt") and not cfg.has_supply(INVERTER, "ff")


@pytest.mark.parametrize("key, value, message", [
    ("corner", '"hot"', r"\[datasheet\] corner 'hot' is not in \[corners\]"),
    ("corner", None, r"\[datasheet\]: missing key 'corner'"),
    ("supplies_v", "[0.0, 0.55]", r"\[datasheet\] supplies_v must be a positive finite number, not 0"),
    ("supplies_v", "[-0.5, 0.55]", r"\[datasheet\] supplies_v must be a positive finite number, not -0.5"),
    ("supplies_v", "[0.5, nan]", r"\[datasheet\] supplies_v must be a positive"),
    ("supplies_v", '["0.5"]', r"\[datasheet\] supplies_v: '0.5' is not a number"),
    ("supplies_v", "[0.50, 0.50]", r"\[datasheet\] supplies_v must rise strictly: 0.5, 0.5"),
    ("supplies_v", "[0.55, 0.50]", r"\[datasheet\] supplies_v must rise strictly: 0.55, 0.5"),
    ("supplies_v", "[]", r"\[datasheet\] supplies_v must be a list of supplies"),
    ("supplies_v", "0.7", r"\[datasheet\] supplies_v must be a list of supplies"),
    ("fanout", "0", r"\[datasheet\] fanout must be a whole number from 1, not 0"),
    ("fanout", "-4", r"\[datasheet\] fanout must be a whole number from 1, not -4"),
    ("fanout", "2.5", r"\[datasheet\] fanout must be a whole number from 1, not 2.5"),
    ("fanout", "4.0", r"\[datasheet\] fanout must be a whole number from 1, not 4.0"),
    ("fanout", "true", r"\[datasheet\] fanout must be a whole number from 1, not True"),
    ("fanout", '"4"', r"\[datasheet\] fanout must be a whole number from 1, not '4'"),
    ("fanout", None, r"\[datasheet\]: missing key 'fanout'"),
    ("fanout", "4\nvdd_v = 0.7", r"\[datasheet\]: unknown keys vdd_v"),
])
def test_bad_datasheet_is_refused_by_name(tmp_path, key, value, message):
    with pytest.raises(AmquellError, match=message):
        config.load(configuration(tmp_path, [(key, value)]))


def test_datasheet_just_inside_each_limit(tmp_path):
    found = config.load(configuration(tmp_path, [("supplies_v", "[0.001, 0.0010001]"), ("fanout", "1")])).datasheet
    assert found.supplies_v == (0.001, 0.0010001) and found.fanout == 1


def test_datasheet_corner_outside_the_profile_has_no_sweep(tmp_path):
    path = configuration(tmp_path, extra=f'\n[profile.hot]\ncells = ["{INVERTER}"]\ncorners = ["ff", "ss"]\n')
    cfg = config.load(path, "hot")
    assert cfg.datasheet.corner == "tt" and not cfg.has_supply(INVERTER, "ff") and not cfg.has_supply(INVERTER, "tt")


def test_sweep_only_where_the_cell_has_charge():
    cfg = config.load(ROOT / "amquell.toml", "sample")
    swept = {(cell, corner) for cell in cfg.cells for corner in cfg.corners if cfg.has_supply(cell, corner)}
    assert swept == {(INVERTER, "tt"), ("NAND2xp33_ASAP7_75t_R", "tt")}


def test_without_a_datasheet_table_no_cell_has_a_sweep(tmp_path):
    text = standalone((ROOT / "amquell.toml").read_text())
    start = text.index("[datasheet]")
    path = tmp_path / "none.toml"
    path.write_text(text[:start] + text[text.index("\n[", start + 1):])
    cfg = config.load(path)
    assert cfg.datasheet is None and not cfg.has_supply(INVERTER, "tt")


@pytest.mark.parametrize("argv", [["--profile", "sample", "supply", "NOR2xp33_ASAP7_75t_R", "tt"],
                                  ["--profile", "sample", "supply", INVERTER, "ff"]])
def test_supply_job_outside_its_scope_is_refused(argv, tmp_path, capsys):
    assert cli.main(["--config", str(ROOT / "amquell.toml"), "--build", str(tmp_path)] + argv) == 1
    assert "supply sweep is made only for a cell with critical charge at the [datasheet] corner tt" \
        in capsys.readouterr().err


# the job, its search replaced

def entry(state, net, strike, output, pulse):
    return {"state": state, "net": net, "strike": strike, "device": "M0", "node": f"{net}_d", "area_um2": 0.002,
            "output": output, "output_level": 1, "pulse": pulse, "status": "searched"}


HIGH = {"A": 1, "B": 0, "CI": 0}
LOW = {"A": 0, "B": 0, "CI": 0}


@pytest.fixture
def adder(tmp_path, monkeypatch, cells):
    """A built FAx1 R tt: CON struck at two nodes of the given least charges and SN with a failed point."""
    monkeypatch.setattr(kit, "load_cell", lambda cfg, cell: cells(cell))
    monkeypatch.setattr(kit, "model_path", lambda cfg, corner: "models")
    monkeypatch.setattr(kit, "osdi_path", lambda cfg: "osdi")
    layout = Layout(tmp_path / "build", ADDER, "tt")
    layout.work.mkdir(parents=True)

    def build(nmos_fc, pmos_fc):
        sweeps, charges = [], []
        for pulse in ("dexp", "physerd"):
            sweeps += [entry(HIGH, "CON", "nmos_drain", "CON", pulse), entry(LOW, "CON", "pmos_drain", "CON", pulse),
                       entry(HIGH, "SN", "nmos_drain", "SN", pulse)]
            charges += [nmos_fc, pmos_fc, "failed"]
        layout.path("states.json").write_text(json.dumps({"cell": ADDER, "outputs": ["CON", "SN"], "sweeps": sweeps}))
        for number, charge in enumerate(charges):
            point = {"fanout": 1, "tau_ps": 5.0, "charge_fc": charge, "lower_fc": None, "ceiling_fc": 11.5, "runs": 9}
            if charge == "failed":
                point["error"] = STOPPED
            layout.playback(number, 2).write_text(json.dumps(
                {"points": [point], "spent": {"table": 9, "playback": 0}, "playback": [], "run": "test",
                 "seconds": 1.0}))
        return ["--config", str(configuration(tmp_path)), "--build", str(tmp_path / "build"), "supply", ADDER, "tt"]
    return layout, build


def searched(monkeypatch, fails=None):
    """run_sweep replaced: a charge of twice the supply at each constant, or an error at the supply fails gives."""
    calls = []

    def run_sweep(sweep, netlist, load, corner, models, osdi, spec, fanouts, limits, folder, record):
        calls.append(SimpleNamespace(sweep=sweep, vdd=corner.vdd, temp=corner.temp, models=corner.models,
                                     pulse=spec.name, fanouts=fanouts, folder=folder,
                                     span=search.struck_range(record, netlist, load, sweep.net, corner)))
        if fails and fails(spec.name, corner.vdd):
            raise AmquellError(f"search hit its bisections limit of 12: {search.describe(sweep)}")
        points = [search.Point(fanouts[0], tau, 2 * corner.vdd * (tau / 5) ** 0.5, 1.99 * corner.vdd, 50.0, 7)
                  for tau in spec.axis_values]
        return SimpleNamespace(points=points, transients=7 * len(points))
    monkeypatch.setattr(search, "run_sweep", run_sweep)
    return calls


@pytest.mark.parametrize("nmos_fc, pmos_fc, chosen", [(1.2, 1.5, (HIGH, "nmos_drain", "A=1 B=0 CI=0")),
                                                      (1.5, 1.2, (LOW, "pmos_drain", "A=0 B=0 CI=0"))])
def test_least_node_of_each_output_is_swept(adder, monkeypatch, capsys, tmp_path, nmos_fc, pmos_fc, chosen):
    layout, build = adder
    calls = searched(monkeypatch)
    assert cli.main(build(nmos_fc, pmos_fc)) == 0, capsys.readouterr().err
    state, strike, label = chosen

    # every pulse spec at every supply, on the least node of CON alone, at the corner's models and temperature
    assert [(c.pulse, c.vdd) for c in calls] == [(p, v) for p in ("dexp", "physerd") for v in SUPPLIES]
    assert all((c.sweep.state, c.sweep.strike, c.sweep.net, c.sweep.output) == (state, strike, "CON", "CON")
               for c in calls)
    assert {(c.temp, c.models, tuple(c.fanouts)) for c in calls} == {(25.0, "7nm_TT.pm", (4,))}
    assert len({c.folder for c in calls}) == len(calls)
    assert all(layout.runs / "supply" in c.folder.parents for c in calls)

    record = supply.read(layout.path("supply.json"), constants(configuration(tmp_path)))
    assert [(r["output"], r["state"], r["node"], r["strike"], r["pulse"]) for r in record["rows"]] \
        == [("CON", label, "CON", strike, "dexp"), ("CON", label, "CON", strike, "physerd")]
    assert list(record["refused"]) == ["SN"] and STOPPED in record["refused"]["SN"]
    assert record["transients"] == 7 * (6 + 6) * len(SUPPLIES)


def test_each_supply_is_judged_against_the_range_at_that_supply(adder, monkeypatch, capsys):
    # CON holds NMOS and PMOS diffusions and gates, so its low side is the NMOS diffusion limit at each supply
    layout, build = adder
    calls = searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0, capsys.readouterr().err
    record = ranges.load(ROOT / "ranges" / "R.json")
    spans = {c.vdd: c.span for c in calls if c.pulse == "dexp"}
    assert sorted(spans) == sorted(SUPPLIES)
    for vdd, (low, high) in spans.items():
        assert low == record.limit("nmos_rvt", "nmos_diffusion", "7nm_TT.pm", 25.0, vdd)
        assert high == min(record.limit("nmos_rvt", "nmos_gate", "7nm_TT.pm", 25.0, vdd),
                           record.limit("pmos_rvt", "pmos_diffusion", "7nm_TT.pm", 25.0, vdd))
    assert spans[0.5][0] < spans[0.7][0] < spans[0.8][0]


def test_failed_sweep_is_recorded_and_fails_the_job(adder, monkeypatch, capsys):
    layout, build = adder
    argv = build(1.2, 1.5)
    layout.path("supply.json").write_text("{}")
    searched(monkeypatch, fails=lambda pulse, vdd: pulse == "dexp" and vdd == 0.55)
    assert cli.main(argv) == 1
    assert "1 supply sweeps failed" in capsys.readouterr().err
    assert not layout.path("supply.json").exists()

    record = json.loads(layout.path("supply.failed.json").read_text())
    dexp = record["rows"][0]
    broken = [p for p in dexp["points"] if p["vdd"] == 0.55]
    assert len(broken) == 6 and len(dexp["points"]) == 6 * len(SUPPLIES)
    assert all(p["charge_fc"] == "failed" and p["lower_fc"] is None and p["runs"] is None
               and "bisections limit of 12" in p["error"] for p in broken)
    assert all(isinstance(p["charge_fc"], float) for row in record["rows"] for p in row["points"] if p["vdd"] != 0.55)
    assert len(record["errors"]) == 1 and "0.55 V" in record["errors"][0]


def test_record_and_table_read_back(adder, monkeypatch, tmp_path):
    layout, build = adder
    searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0
    path = layout.path("supply.json")
    record = json.loads(path.read_text())
    record["rows"][1]["points"][0].update(charge_fc="no_flip", lower_fc=None)
    record["rows"][1]["points"][1].update(charge_fc="failed", lower_fc=3.1, error=STOPPED)
    record["rows"][1]["points"][2].update(charge_fc="out_of_range", lower_fc=2.4, exit_fc=2.43,
                                          confirmation="none found")
    path.write_text(json.dumps(record))

    cfg = config.load(configuration(tmp_path))
    least = {"CON": {"charge_fc": 1.2, "state": "A=1 B=0 CI=0", "node": "CON", "strike": "nmos_drain"},
             "SN": {"charge_fc": None}}
    found = supply.agreed(path, cfg, "tt", least)
    assert found == record and found["fanout"] == 4 and found["supplies_v"] == SUPPLIES

    table = tmp_path / f"{ADDER}.supply.csv"
    shared = supply.shared_fields(ADDER, "R", cfg.corner("tt"), found)
    assert supply.write_table(table, shared, found) < 50 * 1024
    fields, rows = supply.read_table(table)
    assert fields == shared and fields["axes"] == "dexp:tau_fall_ps,physerd:tau1_ps" and fields["fanout"] == "4"
    assert len(rows) == 2 * 6 * len(SUPPLIES)
    written = [(row["pulse"], row["vdd"], row["tau_ps"], row["charge_fc"]) for row in rows]
    assert written[0] == ("dexp", 0.5, 5.0, 1.0) and written[1] == ("dexp", 0.5, 10.0, 1.414)
    assert ("physerd", 0.5, 5.0, "no_flip") in written and ("physerd", 0.5, 10.0, "failed") in written
    assert ("physerd", 0.5, 20.0, "out_of_range") in written
    assert table.read_text().splitlines()[1] == "output,state,node,strike,pulse,vdd,tau_ps,charge_fc"


def garbled(record, change):
    change(record)
    return record


def point_of(record):
    return record["rows"][0]["points"][0]


def gap(row, vdd, tau):
    return next(point for point in row["points"] if (point["vdd"], point["tau_ps"]) == (vdd, tau))


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("rows"), "has no rows"),
    (lambda r: r.update(fanout=0), "fanout 0 is not a whole number from 1"),
    (lambda r: r.update(supplies_v=[0.55, 0.5]), "are not positive supplies rising strictly"),
    (lambda r: r.update(refused={"SN": ""}), "refused must give each output"),
    (lambda r: r.update(refused={"CON": "no flipping row"}), "output CON is both swept and refused"),
    (lambda r: r["rows"][0].pop("strike"), "row 0: strike None is not a name"),
    (lambda r: point_of(r).update(charge_fc="1.2"), "charge '1.2' is neither a positive charge"),
    (lambda r: point_of(r).update(charge_fc=True), "charge True is neither a positive charge"),
    (lambda r: point_of(r).update(charge_fc=-1.0), "charge -1.0 is neither a positive charge"),
    (lambda r: point_of(r).update(charge_fc=float("nan")), "charge nan is neither a positive charge"),
    (lambda r: point_of(r).update(charge_fc="failed"), "a failed point carries no error"),
    (lambda r: point_of(r).update(charge_fc="out_of_range"), "an out_of_range point carries no exit charge"),
    (lambda r: point_of(r).update(charge_fc="out_of_range", exit_fc="2.4"), "an out_of_range point carries no exit"),
    (lambda r: point_of(r).update(vdd=0.9), "supply 0.9 is not one of supplies_v"),
    (lambda r: point_of(r).pop("runs"), "a point has no runs"),
    (lambda r: point_of(r).update(runs=-1), "runs -1 is not a count"),
    (lambda r: r["rows"][0].update(points=[p for p in r["rows"][0]["points"] if p["vdd"] != 0.6]),
     "row 0 (dexp): no point at 0.6 V and 5 ps; 0.6 V and 10 ps; 0.6 V and 20 ps"),
    (lambda r: r["rows"][0]["points"].remove(gap(r["rows"][0], 0.6, 10.0)), "row 0 (dexp): no point at 0.6 V and 10 ps"),
    (lambda r: r["rows"][1]["points"].remove(gap(r["rows"][1], 0.8, 200.0)),
     "row 1 (physerd): no point at 0.8 V and 200 ps"),
    (lambda r: r["rows"][1].update(points=[p for p in r["rows"][1]["points"] if p["tau_ps"] != 20.0]),
     "row 1 (physerd): no point at 0.5 V and 20 ps; 0.55 V and 20 ps"),
    (lambda r: r["rows"][0]["points"].append(dict(gap(r["rows"][0], 0.65, 50.0))),
     "row 0 (dexp): 2 points at 0.65 V and 50 ps"),
    (lambda r: r["rows"][1]["points"].append(dict(gap(r["rows"][1], 0.5, 5.0), tau_ps=7.0)),
     "row 1 (physerd): a point at 0.5 V and 7 ps, which is not one of the constants 5, 10, 20, 50, 100, 200 ps"),
    (lambda r: r["rows"][1].update(pulse="square"), "row 1: pulse square is not a spec of the configuration"),
])
def test_garbled_record_is_refused_by_name(adder, monkeypatch, tmp_path, change, message):
    layout, build = adder
    searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0
    path = layout.path("supply.json")
    path.write_text(json.dumps(garbled(json.loads(path.read_text()), change)))
    with pytest.raises(AmquellError, match=re.escape(message)) as refused:
        supply.read(path, constants(configuration(tmp_path)))
    assert str(path) in str(refused.value)


def test_unreadable_record_is_refused_by_name(tmp_path):
    path = tmp_path / "supply.json"
    path.write_text('{"run": "x", ')
    with pytest.raises(AmquellError, match=re.escape(f"{path}: not a JSON record")):
        supply.read(path, {})
    with pytest.raises(AmquellError, match=re.escape(f"{tmp_path / 'none.json'} is missing")):
        supply.read(tmp_path / "none.json", {})


@pytest.mark.parametrize("least, message", [
    ({"CON": {"charge_fc": 1.5, "state": "A=0 B=0 CI=0", "node": "CON", "strike": "pmos_drain"},
      "SN": {"charge_fc": None}}, "output CON was swept on another node than its least value"),
    ({"CON": {"charge_fc": 1.2, "state": "A=1 B=0 CI=0", "node": "CON", "strike": "nmos_drain"},
      "SN": {"charge_fc": 0.9, "state": "A=1 B=0 CI=0", "node": "SN", "strike": "nmos_drain"}},
     "output SN has sweeps of no pulse"),
    ({"CON": {"charge_fc": None}, "SN": {"charge_fc": None}}, "output CON has no least value but is not refused"),
])
def test_record_of_other_nodes_is_refused(adder, monkeypatch, tmp_path, least, message):
    layout, build = adder
    searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0
    with pytest.raises(AmquellError, match=message):
        supply.agreed(layout.path("supply.json"), config.load(configuration(tmp_path)), "tt", least)


@pytest.mark.parametrize("replace", [[("supplies_v", "[0.5, 0.6, 0.7, 0.8]")], [("fanout", "8")], [("temp", "26")]])
def test_record_of_other_settings_is_refused(adder, monkeypatch, tmp_path, replace):
    layout, build = adder
    searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0
    cfg = config.load(configuration(tmp_path, replace))
    with pytest.raises(AmquellError, match="not with the \\[datasheet\\] settings: run its supply job again"):
        supply.agreed(layout.path("supply.json"), cfg, "tt", {})


@pytest.mark.parametrize("axis, message", [
    ("[5, 10, 20, 50, 100]", "row 0 (dexp): a point at 0.5 V and 200 ps, which is not one of the constants"),
    ("[5, 10, 20, 50, 100, 200, 300]", "row 0 (dexp): no point at 0.5 V and 300 ps; 0.55 V and 300 ps"),
])
def test_record_of_other_constants_is_refused(adder, monkeypatch, tmp_path, axis, message):
    layout, build = adder
    searched(monkeypatch)
    assert cli.main(build(1.2, 1.5)) == 0
    cfg = config.load(configuration(tmp_path, [("tau_fall_ps", axis)]))
    least = {"CON": {"charge_fc": 1.2, "state": "A=1 B=0 CI=0", "node": "CON", "strike": "nmos_drain"},
             "SN": {"charge_fc": None}}
    with pytest.raises(AmquellError, match=re.escape(message)):
        supply.agreed(layout.path("supply.json"), cfg, "tt", least)


@pytest.mark.parametrize("line, message", [
    ("CON,A=1,CON,nmos_drain,dexp,0.5,5,1.0x", "'1.0x' is neither a charge"),
    ("CON,A=1,CON,nmos_drain,dexp,0.5,5,-1", "'-1' is not a positive finite charge"),
    ("CON,A=1,CON,nmos_drain,dexp,0,5,1.0", "vdd '0' is not positive"),
    ("CON,A=1,CON,nmos_drain,dexp,low,5,1.0", "vdd 'low' is not a number"),
    ("CON,A=1,CON,nmos_drain,dexp,0.5,5", "8 columns expected"),
])
def test_garbled_table_is_refused_by_name(tmp_path, line, message):
    path = tmp_path / f"{ADDER}.supply.csv"
    shared = ("# cell=FAx1_ASAP7_75t_R flavour=R corner=tt models=7nm_TT.pm temp=25 extrapolated=no fanout=4 "
              "axes=dexp:tau_fall_ps run=test")
    path.write_text(f"{shared}\n{','.join(supply.COLUMNS)}\n{line}\n")
    with pytest.raises(AmquellError, match=re.escape(message)) as refused:
        supply.read_table(path)
    assert f"{path} line 3" in str(refused.value)
    path.write_text(f"{','.join(supply.COLUMNS)}\n")
    with pytest.raises(AmquellError, match="first line is not the shared-field comment"):
        supply.read_table(path)


# the cell command

def case_build(tmp_path, config_text, leave_out=(), profile='pulses = ["dexp", "physerd"]\n'):
    """The INVx1 R tt case in a build of its own, without the files left out; the case has both pulse specs unless
    the profile's own lines choose."""
    config_path = tmp_path / "amquell.toml"
    config_path.write_text(two_passes(config_text) + f'\n[profile.case]\ncells = ["{INVERTER}"]\ncorners = ["tt"]\n{profile}')
    layout = Layout(tmp_path / "build", INVERTER, "tt")
    layout.work.mkdir(parents=True)
    for source in CASE.glob("*.json"):
        if source.name not in leave_out:
            shutil.copy(source, layout.work)
    return ["--config", str(config_path), "--profile", "case", "--build", str(tmp_path / "build")], layout


def test_cell_without_its_supply_record_is_named(tmp_path, capsys):
    base, layout = case_build(tmp_path, standalone((ROOT / "amquell.toml").read_text()), ["supply.json"])
    assert cli.main(base + ["cell", INVERTER, "tt"]) == 1
    assert f"{layout.path('supply.json')} is missing" in capsys.readouterr().err
    assert not layout.result.exists() and not layout.output("lib").exists()


def test_cell_outside_the_datasheet_corner_removes_old_supply_files(tmp_path, capsys):
    text = standalone((ROOT / "amquell.toml").read_text()).replace('corner = "tt"', 'corner = "ff"')
    base, layout = case_build(tmp_path, text)
    layout.output("supply.csv").write_text("old\n")
    assert cli.main(base + ["cell", INVERTER, "tt"]) == 0, capsys.readouterr().err
    assert not layout.output("supply.csv").exists() and not layout.path("supply.json").exists()
    result = json.loads(layout.result.read_text())
    assert result["supply"] is None

    # the Liberty cell is that of the case, whose cell has a supply sweep
    written = layout.output("lib").read_text().replace(result["run"], "RUN")
    for variable in ("FLOW_HOME", "PDK_ROOT"):
        written = written.replace(os.environ[variable], f"${variable}")
    assert written == (CASE / "expected" / f"{INVERTER}.lib").read_text()


@pytest.mark.parametrize("gone, named", [((0.6, 10.0), "no point at 0.6 V and 10 ps"),
                                         ((0.8, 200.0), "no point at 0.8 V and 200 ps")])
def test_supply_trend_names_a_missing_point(tmp_path, capsys, gone, named):
    base, layout = case_build(tmp_path, standalone((ROOT / "amquell.toml").read_text()))
    assert cli.main(base + ["cell", INVERTER, "tt"]) == 0, capsys.readouterr().err
    cfg = config.load(tmp_path / "amquell.toml", "case")
    supplied = [f for f in qa.trend_findings(cfg, tmp_path / "build", INVERTER, "tt") if f.rule == "supply trend"]
    assert supplied and all(f.passed is None for f in supplied)

    result = json.loads(layout.result.read_text())
    result["supply"]["rows"][0]["points"].remove(gap(result["supply"]["rows"][0], *gone))
    layout.result.write_text(json.dumps(result))
    (finding,) = [f for f in qa.trend_findings(cfg, tmp_path / "build", INVERTER, "tt") if f.rule == "supply trend"]
    assert finding.passed is False and finding.judged
    assert finding.note == f"{layout.result} supply row 0 (dexp): {named}"


def test_cell_copies_the_record_and_writes_the_table(tmp_path, capsys):
    base, layout = case_build(tmp_path, standalone((ROOT / "amquell.toml").read_text()))
    assert cli.main(base + ["cell", INVERTER, "tt"]) == 0, capsys.readouterr().err
    record = json.loads((CASE / "supply.json").read_text())
    assert json.loads(layout.result.read_text())["supply"] == record
    shared, rows = supply.read_table(layout.output("supply.csv"))
    assert shared["run"] == record["run"] and shared["fanout"] == "4"
    assert len(rows) == sum(len(row["points"]) for row in record["rows"])


# the make rules

@pytest.mark.ngspice
def test_plan_of_the_supply_sweep(tmp_path):
    cfg = config.load(configuration(tmp_path))
    for corner in ("tt", "ff"):
        cell_plan(cfg, tmp_path / "build", INVERTER, corner)
    layout = Layout(tmp_path / "build", INVERTER, "tt")
    rules = layout.makefile.read_text().splitlines()
    record = layout.path("supply.json")
    made = rules.index(f"\t$(SUBMIT) $(AMQUELL) job -- supply {INVERTER} tt")
    finals = " ".join(str(layout.playback(n, 2)) for n in range(4))
    assert rules[made - 1] == f"{record}: {finals} decks/strike.sp"
    outputs, _, parts = next(line for line in rules if " &: " in line).partition(" &: ")
    assert str(layout.output("supply.csv")) in outputs.split() and str(record) in parts.split()

    other = Layout(tmp_path / "build", INVERTER, "ff")
    rules = other.makefile.read_text()
    assert " supply " not in rules and str(other.path("supply.json")) not in rules and "supply.csv" not in rules


# the sweep against fixed charges, with ngspice

@pytest.mark.ngspice
def test_sweep_agrees_with_fixed_charges_and_rises_with_supply(tmp_path, capsys):
    text = standalone((ROOT / "amquell.toml").read_text())
    text = re.sub(r"^supplies_v = .*$", "supplies_v = [0.50, 0.70, 0.80]", text, count=1, flags=re.M)
    text = re.sub(r"^tau_fall_ps = .*$", "tau_fall_ps = [5]", text, count=1, flags=re.M)
    base, layout = case_build(tmp_path, text, ["supply.json"], 'pulses = ["dexp"]\n')
    assert cli.main(base + ["supply", INVERTER, "tt"]) == 0, capsys.readouterr().err
    capsys.readouterr()
    record = supply.read(layout.path("supply.json"), constants(tmp_path / "amquell.toml", "case"))
    (row,) = record["rows"]
    assert (row["output"], row["state"], row["node"], row["strike"], row["pulse"]) \
        == ("Y", "A=0", "Y", "nmos_drain", "dexp")
    charges = {point["vdd"]: point["charge_fc"] for point in row["points"]}

    # the pair just below and at the sweep's value, struck by the charges command at the corner's own 0.70 V
    value = charges[0.7]
    argv = base + ["charges", INVERTER, "tt", "--net", "Y", "--state", "A=0", "--strike", "nmos_drain", "--output",
                   "Y", "--pulse", "dexp", "--fanouts", "4", "--taus", "5", "--charges", f"{value / 1.01!r},{value!r}"]
    assert cli.main(argv) == 0, capsys.readouterr().err
    line = capsys.readouterr().out.strip().splitlines()[-1]
    with capsys.disabled():
        print(f"\nINVx1 R tt Y A=0 nmos_drain dexp tau 5 ps fanout 4: "
              + ", ".join(f"{vdd:g} V {charge:.4g} fC" for vdd, charge in charges.items()) + f"\ncharges: {line}")
    assert line.startswith("fanout 4 tau_fall_ps 5 ")
    assert [mark[-1] for mark in line.rpartition(": ")[2].split()] == [".", "F"]
    assert charges[0.5] < charges[0.7] < charges[0.8]
