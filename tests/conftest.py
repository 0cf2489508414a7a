import json
import re
from pathlib import Path

import pytest

from amquell import config, kit, netlist

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def cfg():
    return config.load(ROOT / "amquell.toml")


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
        path.write_text(re.sub(rf"^{key} = .*$", line, (ROOT / "amquell.toml").read_text(), count=1, flags=re.M))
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
