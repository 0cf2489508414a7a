import json
import re
import shutil
from pathlib import Path

import pytest

from amquell import config, kit, netlist, tools

ROOT = Path(__file__).resolve().parent.parent

# units and thresholds of a shipped ASAP7 header, for cell files written in tests
HEADER = {"capacitive_load_unit": (1, "ff"), "current_unit": "1mA", "leakage_power_unit": "1pW",
          "pulling_resistance_unit": "1kohm", "time_unit": "1ps", "voltage_unit": "1V",
          "input_threshold_pct_fall": 50, "input_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
          "output_threshold_pct_rise": 50, "slew_derate_from_library": 1, "slew_lower_threshold_pct_fall": 10,
          "slew_lower_threshold_pct_rise": 10, "slew_upper_threshold_pct_fall": 90,
          "slew_upper_threshold_pct_rise": 90}


def run_sta(path, tmp_path):
    """OpenSTA reading one library, with its exit code and everything it printed."""
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs amquell-read-ok\nexit\n")
    done = tools.run([shutil.which("sta") or "sta", "-no_init", "-no_splash", "-exit", script], "OpenSTA", tmp_path,
                     tools.STA_BOUND_S)
    return done.returncode, done.stdout + done.stderr


def run_yosys_read(path, folder):
    """Yosys reading one library, with its exit code and everything it printed."""
    done = tools.run([shutil.which("yosys") or "yosys", "-q", "-p", f"read_liberty -lib {path}"], "Yosys", folder,
                     tools.YOSYS_BOUND_S)
    return done.returncode, done.stdout + done.stderr


def two_passes(text):
    """Configuration text with two playback passes, as the committed cell cases were built."""
    assert text.count("\npasses = 1\n") == 1
    return text.replace("\npasses = 1\n", "\npasses = 2\n")


def standalone(text):
    """Configuration text that reads the committed edges, ranges and design from anywhere it is written."""
    return (text.replace('edges = "edges/', f'edges = "{ROOT}/edges/')
            .replace('design = "tests/', f'design = "{ROOT}/tests/')
            .replace('records = "ranges/', f'records = "{ROOT}/ranges/'))


@pytest.fixture(scope="session")
def cfg():
    return config.load(ROOT / "amquell.toml", "all_specs")


@pytest.fixture(scope="session")
def cells(cfg):
    loaded = {}

    def read(name):
        if name not in loaded:
            flavour = config.split_name(name)[1]
            loaded[name] = netlist.read(kit.netlist_path(cfg, flavour), name)
        return loaded[name]
    return read



@pytest.fixture
def config_with(tmp_path):
    """The default configuration with the first line of one key replaced, or left out where value is None."""
    def write(key, value):
        line = "" if value is None else f"{key} = {value}"
        path = tmp_path / f"{key}.toml"
        path.write_text(re.sub(rf"^{key} = .*$", line, standalone((ROOT / "amquell.toml").read_text()),
                                count=1, flags=re.M))
        return path
    return write


@pytest.fixture(scope="session")
def fax1_rows():
    """Every FAx1 R tt row of both pulse specs, searched rows holding what fill(number) gives."""
    plan = json.loads((ROOT / "tests" / "cases" / "fax1_r_tt_sweeps.json").read_text())

    def rows(fill):
        return [{"state": " ".join(f"{k}={v}" for k, v in sweep["state"].items()), "node": sweep["net"],
                 "strike": sweep["strike"], "device": sweep["device"], "output": sweep["output"],
                 "pulse": sweep["pulse"], "status": sweep["status"],
                 **fill(number, sweep["status"] == "searched")} for number, sweep in enumerate(plan["sweeps"])]
    return rows


@pytest.fixture
def fake_simulate(monkeypatch):
    """timing.simulate without ngspice: values linear in slew and load, and every call's points recorded."""
    from amquell import timing

    calls = []

    def simulate(netlist, arc, corner, config, folder, points, found):
        calls.append(list(points))
        return {(slew, load): {"cell_rise": 2 + 0.1 * slew + 3 * load, "cell_fall": 1 + 0.08 * slew + 2 * load,
                               "rise_transition": 3 + 0.2 * slew + 5 * load, "fall_transition": 2 + 0.15 * slew + 4 * load}
                for slew, load in points}
    monkeypatch.setattr(timing, "simulate", simulate)
    return calls


@pytest.fixture
def timing_only_nand(fake_simulate):
    """NAND2xp33 R built through the arc and cell commands on the fake simulator, with pins of placeholder values."""
    from amquell import arcs, cell as assembly, layout as layouts

    def build(cfg, folder, corner):
        cell = "NAND2xp33_ASAP7_75t_R"
        layout = layouts.Layout(folder, cell, corner)
        layout.work.mkdir(parents=True)
        shutil.copy(ROOT / "tests" / "cases" / "nand2xp33_r_states.json", layout.path("states.json"))
        pins = {pin: {"capacitance": 0.5, "rise_capacitance": 0.49, "fall_capacitance": 0.51} for pin in "AB"}
        layout.path("pins.json").write_text(json.dumps({"pins": pins, "run": "test"}))
        for number in range(2):
            arcs.arc(cfg, folder, cell, corner, number)
        assembly.assemble(cfg, folder, cell, corner)
        return layout
    return build
