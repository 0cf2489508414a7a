import datetime
import json
import subprocess
from pathlib import Path

from amquell import AmquellError, config as configuration, kit
from amquell.liberty import library_name


def run_id(cfg):
    root = Path(__file__).resolve().parent.parent
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit, dirty = "nogit", ""
    today = datetime.date.today().isoformat()
    return f"{today}.{commit}{'+' if dirty else ''}.{cfg.digest}"


class Layout:
    def __init__(self, build, cell, corner):
        self.flavour = configuration.split_name(cell)[1]
        self.cell, self.corner = cell, corner
        self.folder = Path(build) / "cells" / self.flavour / corner
        self.work = self.folder / cell
        self.runs = Path(build) / "runs" / self.flavour / corner / cell

    def path(self, name):
        return self.work / name

    def playback(self, number, passed):
        return self.path(f"playback_{number}_{passed}.json")

    def grid(self, passed):
        return self.path(f"grid_{passed}.json")

    @property
    def makefile(self):
        return self.folder / f"{self.cell}.mk"

    @property
    def result(self):
        return self.folder / f"{self.cell}.json"

    def output(self, suffix):
        return self.folder / f"{self.cell}.{suffix}"


def merged_library(build, flavour, corner):
    return Path(build) / "lib" / corner / f"{library_name(flavour, corner)}.lib"


def dump(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".partial")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def fetch(path):
    if not path.is_file():
        raise AmquellError(f"{path} is missing: run its make target first")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise AmquellError(f"{path}: not a JSON record ({error})") from None


def planned(cfg, build, cell_name, corner_name, kind, number):
    """One planned sweep or arc of a cell, with its layout, corner and netlist."""
    layout = Layout(build, cell_name, corner_name)
    plan = fetch(layout.path("states.json"))
    if not 0 <= number < len(plan[kind]):
        raise AmquellError(f"{cell_name}: no {kind[:-1]} {number}")
    return layout, cfg.corner(corner_name), plan[kind][number], kit.load_cell(cfg, cell_name)
