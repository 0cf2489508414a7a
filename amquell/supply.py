import csv
import dataclasses
import io
import math
import sys
import time

from amquell import AmquellError, charge, csvout, kit, ranges, search, states
from amquell.layout import Layout, dump, fetch, run_id
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE

COLUMNS = ("output", "state", "node", "strike", "pulse", "vdd", "tau_ps", "charge_fc")
SHARED = ("cell", "flavour", "corner", "models", "temp", "extrapolated", "fanout", "axes", "run")
ROW_TEXT = ("output", "state", "node", "strike", "pulse", "axis")


def least_entries(plan, least, pulses, where):
    """The planned sweep of each output's least node with every pulse spec, and the reason of each output without."""
    chosen, refused = {}, {}
    for output, found in least.items():
        if found["charge_fc"] is None:
            refused[output] = found["reason"]
            continue
        node = (found["state"], found["node"], found["strike"])
        chosen[output] = {}
        for spec in pulses:
            entries = [entry for entry in plan["sweeps"]
                       if entry["status"] == "searched" and entry["output"] == output and entry["pulse"] == spec.name
                       and (states.label(entry["state"]), entry["net"], entry["strike"]) == node]
            if len(entries) != 1:
                raise AmquellError(f"{where}: {len(entries)} searched sweeps of net {node[1]} at {node[0]} "
                                   f"({node[2]}) watched at {output} with pulse {spec.name}, not one")
            chosen[output][spec.name] = entries[0]
    return chosen, refused


def point_of(vdd, point):
    record = search.point_record(point)
    del record["fanout"]
    return dict(record, vdd=vdd)


def run(cfg, build, cell_name, corner_name):
    """The least node of every output swept at each datasheet supply, with every pulse spec at one fanout."""
    started = time.monotonic()
    if not cfg.has_supply(cell_name, corner_name):
        at = f"the [datasheet] corner {cfg.datasheet.corner}" if cfg.datasheet else "a [datasheet] corner (none is set)"
        raise AmquellError(f"{cell_name} {corner_name}: a supply sweep is made only for a cell with critical charge "
                           f"at {at}")
    layout = Layout(build, cell_name, corner_name)
    written, failed = layout.path("supply.json"), layout.path("supply.failed.json")
    written.unlink(missing_ok=True)
    failed.unlink(missing_ok=True)

    plan = fetch(layout.path("states.json"))
    rows = charge.cell_rows(layout, plan, passed=cfg.playback.passes)
    chosen, refused = least_entries(plan, charge.least_per_output(plan, rows), cfg.pulses,
                                    layout.path("states.json"))
    corner, settings = cfg.corner(corner_name), cfg.datasheet
    netlist, load = kit.load_cell(cfg, cell_name), charge.inverter(cfg, layout)
    models, osdi = kit.model_path(cfg, corner), kit.osdi_path(cfg)
    record = ranges.load_flavour(cfg, layout.flavour)

    # a sweep that fails is kept as failed points with its error, and the job fails once every sweep has run
    found, errors, transients = [], [], 0
    for output, entries in chosen.items():
        for spec in cfg.pulses:
            entry = entries[spec.name]
            sweep = search.planned_sweep(cell_name, entry)
            points = []
            for vdd in settings.supplies_v:
                where = f"{search.describe(sweep)}, fanout {settings.fanout}, {vdd:g} V"
                try:
                    result = search.run_sweep(sweep, netlist, load, dataclasses.replace(corner, vdd=vdd), models,
                                              osdi, spec, [settings.fanout], cfg.search,
                                              layout.runs / "supply" / f"{output}_{spec.name}_{vdd:g}V", record)
                except AmquellError as error:
                    errors.append(f"{where}: {error}")
                    points += [{"vdd": vdd, "tau_ps": tau, "charge_fc": FAILED, "lower_fc": None, "runs": None,
                                "error": str(error)} for tau in spec.axis_values]
                    continue
                transients += result.transients
                for point in result.points:
                    if point.charge_fc == FAILED:
                        print(f"amquell: {where}, {spec.axis} {point.tau_ps:g}: failed: {point.error}",
                              file=sys.stderr)
                points += [point_of(vdd, point) for point in result.points]
            found.append({"output": output, "state": states.label(entry["state"]), "node": entry["net"],
                          "strike": entry["strike"], "pulse": spec.name, "axis": spec.axis, "points": points})

    record = {"cell": cell_name, "run": run_id(cfg), "corner": corner_name, "models": corner.models,
              "temp": corner.temp, "fanout": settings.fanout, "supplies_v": list(settings.supplies_v), "rows": found,
              "refused": refused, "transients": transients, "seconds": round(time.monotonic() - started, 1)}
    if errors:
        dump(failed, dict(record, errors=errors))
        raise AmquellError(f"{cell_name} {corner_name}: {len(errors)} supply sweeps failed, so {written} is not "
                           f"written ({failed} holds the rest):\n" + "\n".join(errors))
    dump(written, record)
    print(f"{cell_name} {corner_name}: {len(found)} rows at {len(settings.supplies_v)} supplies each, "
          f"{transients} transients in {record['seconds']:g} s")


# the record as the datasheet and the cell command read it

def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _positive(value):
    return _number(value) and value > 0


def _check_point(point, supplies, where):
    if not isinstance(point, dict):
        raise AmquellError(f"{where}: a point is not a table")
    missing = [key for key in ("vdd", "tau_ps", "charge_fc", "lower_fc", "runs") if key not in point]
    if missing:
        raise AmquellError(f"{where}: a point has no {', '.join(missing)}")
    if point["vdd"] not in supplies:
        raise AmquellError(f"{where}: supply {point['vdd']!r} is not one of supplies_v")
    if not _positive(point["tau_ps"]):
        raise AmquellError(f"{where}: tau_ps {point['tau_ps']!r} is not a positive time")
    where = f"{where} at {point['vdd']:g} V, tau {point['tau_ps']:g} ps"
    value = point["charge_fc"]
    if value not in (NO_FLIP, FAILED, OUT_OF_RANGE) and not _positive(value):
        raise AmquellError(f"{where}: charge {value!r} is neither a positive charge nor '{NO_FLIP}', '{FAILED}' or "
                           f"'{OUT_OF_RANGE}'")
    if point["lower_fc"] is not None and not _positive(point["lower_fc"]):
        raise AmquellError(f"{where}: lower bound {point['lower_fc']!r} is not a positive charge")
    runs = point["runs"]
    if runs is not None and (isinstance(runs, bool) or not isinstance(runs, int) or runs < 0):
        raise AmquellError(f"{where}: runs {runs!r} is not a count")
    if value == FAILED and not point.get("error"):
        raise AmquellError(f"{where}: a failed point carries no error")
    if value == OUT_OF_RANGE and not _positive(point.get("exit_fc")):
        raise AmquellError(f"{where}: an out_of_range point carries no exit charge")


def check_grid(points, supplies, constants, where):
    """Exactly one point at each supply and pulse constant, and none elsewhere."""
    counts = {}
    for point in points:
        key = (point["vdd"], point["tau_ps"])
        counts[key] = counts.get(key, 0) + 1
    for (vdd, tau), count in counts.items():
        if vdd not in supplies:
            raise AmquellError(f"{where}: a point at {vdd:g} V, which is not one of supplies_v")
        if tau not in constants:
            raise AmquellError(f"{where}: a point at {vdd:g} V and {tau:g} ps, which is not one of the constants "
                               f"{', '.join(f'{c:g}' for c in constants)} ps")
        if count > 1:
            raise AmquellError(f"{where}: {count} points at {vdd:g} V and {tau:g} ps")
    missed = [f"{vdd:g} V and {tau:g} ps" for vdd in supplies for tau in constants if (vdd, tau) not in counts]
    if missed:
        raise AmquellError(f"{where}: no point at {'; '.join(missed)}")


def check(record, path, constants):
    """Every field of a supply record, so that a garbled one is refused with the file named.

    Each row must hold exactly one point at every supply of supplies_v and every constant of its pulse spec
    (constants, by spec name).
    """
    if not isinstance(record, dict):
        raise AmquellError(f"{path}: the supply record is not a table")
    missing = [key for key in ("run", "corner", "temp", "fanout", "supplies_v", "rows", "refused") if key not in record]
    if missing:
        raise AmquellError(f"{path}: the supply record has no {', '.join(missing)}")
    for key in ("run", "corner"):
        if not isinstance(record[key], str) or not record[key]:
            raise AmquellError(f"{path}: {key} {record[key]!r} is not a name")
    if not _number(record["temp"]):
        raise AmquellError(f"{path}: temp {record['temp']!r} is not a temperature")
    if isinstance(record["fanout"], bool) or not isinstance(record["fanout"], int) or record["fanout"] < 1:
        raise AmquellError(f"{path}: fanout {record['fanout']!r} is not a whole number from 1")
    supplies = record["supplies_v"]
    if (not isinstance(supplies, list) or not supplies or not all(_positive(v) for v in supplies)
            or any(high <= low for low, high in zip(supplies, supplies[1:]))):
        raise AmquellError(f"{path}: supplies_v {supplies!r} are not positive supplies rising strictly")
    refused = record["refused"]
    if not isinstance(refused, dict) or not all(isinstance(v, str) and v for v in refused.values()):
        raise AmquellError(f"{path}: refused must give each output without a sweep its reason")
    if not isinstance(record["rows"], list):
        raise AmquellError(f"{path}: rows is not a list")

    for number, row in enumerate(record["rows"]):
        where = f"{path} row {number}"
        if not isinstance(row, dict):
            raise AmquellError(f"{where}: not a table")
        for key in ROW_TEXT:
            if not isinstance(row.get(key), str) or not row[key]:
                raise AmquellError(f"{where}: {key} {row.get(key)!r} is not a name")
        if row["output"] in refused:
            raise AmquellError(f"{where}: output {row['output']} is both swept and refused")
        if row["pulse"] not in constants:
            raise AmquellError(f"{where}: pulse {row['pulse']} is not a spec of the configuration")
        if not isinstance(row.get("points"), list):
            raise AmquellError(f"{where}: points is not a list")
        for point in row["points"]:
            _check_point(point, supplies, where)
        check_grid(row["points"], supplies, tuple(constants[row["pulse"]]), f"{where} ({row['pulse']})")
    return record


def read(path, constants):
    return check(fetch(path), path, constants)


def agreed(path, cfg, corner_name, least):
    """The cell's supply record, made with the configuration's datasheet settings on the cell's least nodes."""
    record = read(path, {spec.name: spec.axis_values for spec in cfg.pulses})
    settings = cfg.datasheet
    made = (record["corner"], record["temp"], record["fanout"], tuple(record["supplies_v"]))
    if made != (corner_name, cfg.corner(corner_name).temp, settings.fanout, settings.supplies_v):
        raise AmquellError(f"{path} was made at {made[0]} and {made[1]:g} C, fanout {made[2]}, supplies "
                           f"{list(made[3])}, not with the [datasheet] settings: run its supply job again")
    pulses = sorted(spec.name for spec in cfg.pulses)
    for output, found in least.items():
        if found["charge_fc"] is None:
            if output not in record["refused"]:
                raise AmquellError(f"{path}: output {output} has no least value but is not refused")
            continue
        node = (found["state"], found["node"], found["strike"])
        rows = [row for row in record["rows"] if row["output"] == output]
        if any((row["state"], row["node"], row["strike"]) != node for row in rows):
            raise AmquellError(f"{path}: output {output} was swept on another node than its least value "
                               f"({node[1]} at {node[0]}, {node[2]}): run its supply job again")
        if sorted(row["pulse"] for row in rows) != pulses:
            swept = ", ".join(row["pulse"] for row in rows) or "no"
            raise AmquellError(f"{path}: output {output} has sweeps of {swept} pulse, not one of each of "
                               f"{', '.join(pulses)}")
    return record


# the datasheet rows as a per-cell CSV

def shared_fields(cell, flavour, corner, record):
    axes = {row["pulse"]: row["axis"] for row in record["rows"]}
    return {"cell": cell, "flavour": flavour, "corner": corner.name, "models": corner.models,
            "temp": f"{corner.temp:g}", "extrapolated": "yes" if corner.extrapolated else "no",
            "fanout": str(record["fanout"]), "axes": ",".join(f"{k}:{v}" for k, v in axes.items()) or "none",
            "run": record["run"]}


def table_text(shared, record):
    buffer = io.StringIO()
    buffer.write(csvout.comment_line(shared, SHARED))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in record["rows"]:
        for point in row["points"]:
            value = point["charge_fc"]
            writer.writerow([row[key] for key in COLUMNS[:5]]
                            + [f"{point['vdd']:g}", f"{point['tau_ps']:g}",
                               value if isinstance(value, str) else f"{value:.4g}"])
    return buffer.getvalue()


def write_table(path, shared, record):
    return csvout.write_limited(path, table_text(shared, record), f"{shared['cell']}: supply CSV")


def read_table(path):
    """The shared fields and rows of a supply CSV, each supply, constant and charge checked."""
    if not path.is_file():
        raise AmquellError(f"supply CSV {path} does not exist")
    lines = path.read_text().splitlines()
    shared = csvout.read_comment(lines[0] if lines else "", path, SHARED)
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames is None or tuple(reader.fieldnames) != COLUMNS:
        raise AmquellError(f"{path}: columns are not {', '.join(COLUMNS)}")
    rows = []
    for row in reader:
        where = f"{path} line {reader.line_num + 1}"
        if None in row or None in row.values():
            raise AmquellError(f"{where}: {len(COLUMNS)} columns expected")
        for key in ("vdd", "tau_ps"):
            try:
                value = float(row[key])
            except ValueError:
                raise AmquellError(f"{where}: {key} '{row[key]}' is not a number") from None
            if not (math.isfinite(value) and value > 0):
                raise AmquellError(f"{where}: {key} '{row[key]}' is not positive")
            row[key] = value
        row["charge_fc"] = csvout.charge(row["charge_fc"], f"{where}, charge_fc")
        rows.append(row)
    return shared, rows
