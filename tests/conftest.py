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

