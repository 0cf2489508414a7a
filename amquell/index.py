import json
import math
import re
from pathlib import Path

from amquell import AmquellError
from amquell.config import split_name

GENERATOR = "amquell index"
ARC_FILE = re.compile(r"arc_(\d+)\.json")
ARC_KEYS = ("input", "output", "sense", "when", "grid", "run")


def describe(cell, corner, arc):
    return f"{cell} {corner} arc {arc['input']} -> {arc['output']} ({arc['when'] or 'no side inputs'})"


def side_of(when):
    """The side-input levels of a when string as states.Arc writes it, in any order."""
    side = {}
    for word in when.split("&"):
        word = word.strip()
        if not word:
            continue
        name = word.lstrip("!")
        if not re.fullmatch(r"\w+", name) or name in side:
            raise AmquellError(f"'{when}' is not a when condition of the form A & !B")
        side[name] = 0 if word.startswith("!") else 1
    return side


def _fetch(path):
    if not path.is_file():
        raise AmquellError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AmquellError(f"{path}: not JSON ({error})") from None


# writer

def _arc_source(path):
    """Cell, corner and arc number of an arc file at cells/<flavour>/<corner>/<cell>/arc_<n>.json of a build."""
    path = Path(path)
    match = ARC_FILE.fullmatch(path.name)
    if not match or len(path.parts) < 5 or path.parts[-5] != "cells":
        raise AmquellError(f"{path} is not an arc file of a build (cells/<flavour>/<corner>/<cell>/arc_<n>.json)")
    cell, corner, flavour = path.parent.name, path.parent.parent.name, path.parent.parent.parent.name
    if split_name(cell)[1] != flavour:
        raise AmquellError(f"{path}: cell {cell} is not of flavour {flavour}")
    return cell, corner, int(match.group(1))


def collect(sources):
    """Every arc of the sources with its refined index, by cell and corner; each cell's planned arcs must all be there."""
    if not sources:
        raise AmquellError("no arc files to index")
    found = {}
    for source in map(Path, sources):
        cell, corner, number = _arc_source(source)
        found.setdefault((cell, corner, source.parent), {})[number] = _fetch(source)

    arcs = {}
    for (cell, corner, folder), numbered in sorted(found.items()):
        plan = _fetch(folder / "states.json")
        missing = [n for n in range(len(plan["arcs"])) if n not in numbered]
        extra = [n for n in numbered if n >= len(plan["arcs"])]
        if missing or extra:
            raise AmquellError(f"{cell} {corner}: the arc files do not match the {len(plan['arcs'])} arcs of "
                               f"{folder / 'states.json'} (missing {missing or 'none'}, extra {extra or 'none'})")
        for number in range(len(plan["arcs"])):
            record = numbered[number]
            planned = plan["arcs"][number]
            where = describe(cell, corner, planned)
            if any(record.get(key) != planned[key] for key in ("input", "output", "sense", "side")):
                raise AmquellError(f"{where}: arc_{number}.json is not the arc that states.json plans")
            refinement = record.get("refinement")
            if not isinstance(refinement, dict) or "passes" not in refinement:
                raise AmquellError(f"{where}: arc_{number}.json holds no refinement record")
            if refinement.get("given"):
                raise AmquellError(f"{where}: arc_{number}.json was characterised on an index file, not refined")
            arcs.setdefault(cell, {}).setdefault(corner, []).append(
                {"input": planned["input"], "output": planned["output"], "sense": planned["sense"],
                 "when": planned["when"], "index_1": record["index_1"], "index_2": record["index_2"],
                 "kit_index_1": record["kit_index_1"], "kit_index_2": record["kit_index_2"],
                 "misses_left": refinement["misses_left"], "run": record["run"]})
    return arcs


def build(arcs, builds):
    """The index data: distinct index pairs once each, and every arc naming its pair and run by number."""
    runs = sorted({arc["run"] for corners in arcs.values() for entries in corners.values() for arc in entries})
    count = sum(len(entries) for corners in arcs.values() for entries in corners.values())
    grids, cells = [], {}
    for cell, corners in sorted(arcs.items()):
        for corner, entries in sorted(corners.items()):
            listed = cells.setdefault(cell, {}).setdefault(corner, [])
            for arc in entries:
                grid = {"index_1": arc["index_1"], "index_2": arc["index_2"]}
                if grid not in grids:
                    grids.append(grid)
                listed.append({"input": arc["input"], "output": arc["output"], "sense": arc["sense"],
                               "when": arc["when"], "grid": grids.index(grid), "run": runs.index(arc["run"])})
    generator = (f"{GENERATOR}: the refined index of {count} arc files of {', '.join(builds)}, "
                 f"run {', '.join(runs)}; written by the command, not by hand")
    return {"generator": generator, "runs": runs, "grids": grids, "cells": cells}


def line(value):
    return json.dumps(value, separators=(", ", ": "))


def text(data):
    """JSON with one grid and one arc a line, so that the file stays a few KB and reads in a diff."""
    lines = ["{", f" \"generator\": {line(data['generator'])},", f" \"runs\": {line(data['runs'])},", " \"grids\": ["]
    lines += [f"  {line(grid)}," for grid in data["grids"]]
    lines[-1] = lines[-1].rstrip(",")
    lines += [" ],", " \"cells\": {"]
    cells = list(data["cells"].items())
    for c, (cell, corners) in enumerate(cells):
        lines.append(f"  {line(cell)}: {{")
        for k, (corner, entries) in enumerate(corners.items()):
            lines.append(f"   {line(corner)}: [")
            lines += [f"    {line(arc)}{',' if a < len(entries) - 1 else ''}" for a, arc in enumerate(entries)]
            lines.append(f"   ]{',' if k < len(corners) - 1 else ''}")
        lines.append(f"  }}{',' if c < len(cells) - 1 else ''}")
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def gained(arcs):
    """Per corner, the arcs whose refinement added index points, and those whose last pass left misses."""
    found = {}
    for cell, corners in sorted(arcs.items()):
        for corner, entries in corners.items():
            counts = found.setdefault(corner, {"arcs": 0, "gained": [], "misses_left": []})
            for arc in entries:
                counts["arcs"] += 1
                added = (len(arc["index_1"]) - len(arc["kit_index_1"]), len(arc["index_2"]) - len(arc["kit_index_2"]))
                if any(added):
                    counts["gained"].append((describe(cell, corner, arc), added))
                if arc["misses_left"]:
                    counts["misses_left"].append(describe(cell, corner, arc))
    return found


# reader

def _axis(values, where):
    if (not isinstance(values, list) or len(values) < 2
            or not all(isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) and v > 0
                       for v in values)
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise AmquellError(f"{where} is not a rising list of at least two positive numbers")
    return tuple(float(v) for v in values)


def read(path):
    """An index file, checked whole: a garbled part anywhere refuses the file."""
    path = Path(path)
    data = _fetch(path)
    if not isinstance(data, dict) or not str(data.get("generator", "")).startswith(GENERATOR):
        raise AmquellError(f"{path}: no generator field naming '{GENERATOR}'")
    runs, grids, cells = data.get("runs"), data.get("grids"), data.get("cells")
    if not isinstance(runs, list) or not runs or not all(isinstance(run, str) for run in runs):
        raise AmquellError(f"{path}: runs is not a list of run ids")
    if not isinstance(grids, list) or not all(isinstance(grid, dict) for grid in grids):
        raise AmquellError(f"{path}: grids is not a list of index pairs")
    axes = [tuple(_axis(grid.get(key), f"{path}: grid {n} {key}") for key in ("index_1", "index_2"))
            for n, grid in enumerate(grids)]
    if not isinstance(cells, dict):
        raise AmquellError(f"{path}: cells is not a table of cells")

    found = {}
    for cell, corners in cells.items():
        if not isinstance(corners, dict):
            raise AmquellError(f"{path}: {cell} is not a table of corners")
        for corner, entries in corners.items():
            if not isinstance(entries, list):
                raise AmquellError(f"{path}: {cell} {corner} is not a list of arcs")
            for number, arc in enumerate(entries):
                if not isinstance(arc, dict) or set(arc) != set(ARC_KEYS):
                    raise AmquellError(f"{path}: {cell} {corner} arc {number} does not hold exactly "
                                       f"{', '.join(ARC_KEYS)}")
                where = f"{path}: {describe(cell, corner, arc)}"
                if not all(isinstance(arc[key], str) for key in ("input", "output", "sense", "when")):
                    raise AmquellError(f"{where}: input, output, sense and when must be text")
                for key, size in (("grid", len(axes)), ("run", len(runs))):
                    if isinstance(arc[key], bool) or not isinstance(arc[key], int) or not 0 <= arc[key] < size:
                        raise AmquellError(f"{where}: {key} {arc[key]!r} is not one of 0 to {size - 1}")
                try:
                    side = side_of(arc["when"])
                except AmquellError as error:
                    raise AmquellError(f"{where}: {error}") from None
                key = (cell, corner, arc["input"], arc["output"], tuple(sorted(side.items())))
                if key in found:
                    raise AmquellError(f"{where}: listed twice")
                found[key] = (arc["sense"], *axes[arc["grid"]], runs[arc["run"]])
    return found


def arc_index(path, cell, corner, arc, kit_index_1, kit_index_2):
    """The index of one planned arc and the run that refined it; every kit point must be in it."""
    where = describe(cell, corner, arc)
    try:
        found = read(path)
    except AmquellError as error:
        raise AmquellError(f"{where}: {error}") from None
    key = (cell, corner, arc["input"], arc["output"], tuple(sorted(arc["side"].items())))
    if key not in found:
        raise AmquellError(f"{where}: {path} has no entry for this arc")
    sense, index_1, index_2, run = found[key]
    if sense != arc["sense"]:
        raise AmquellError(f"{where}: {path} gives the sense {sense}, the plan {arc['sense']}")
    for name, index, kit in (("index_1", index_1, kit_index_1), ("index_2", index_2, kit_index_2)):
        left_out = [point for point in map(float, kit) if point not in index]
        if left_out:
            raise AmquellError(f"{where}: {name} of {path} leaves out the kit points "
                               f"{', '.join(f'{p:g}' for p in left_out)}")
    return list(index_1), list(index_2), run


def write(target, sources):
    """The refined index of the arc files, written and read back, with the arcs that gained points."""
    arcs = collect(sources)
    builds = sorted({str(Path(source).parents[4]) for source in sources})
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text(build(arcs, builds)))
    read(target)
    for corner, counts in gained(arcs).items():
        print(f"{corner}: {len(counts['gained'])} of {counts['arcs']} arcs gained index points, "
              f"{len(counts['misses_left'])} left misses")
        for where, (slews, loads) in counts["gained"]:
            print(f"  {where}: {slews} slews, {loads} loads")
        for where in counts["misses_left"]:
            print(f"  {where}: misses left after the last pass")
    print(f"{target}: {target.stat().st_size} bytes")
