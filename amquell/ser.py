import csv
import io
import math
import re
from dataclasses import dataclass

from amquell import AmquellError, csvout
from amquell.config import STRIKES, SerSettings
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE

SIZE_LIMIT = csvout.SIZE_LIMIT
UNIT = "relative (um2 x relative flux)"
SETTINGS = ("qs_nmos_drain_fc", "qs_pmos_drain_fc", "relative_flux", "example")
COLUMNS = ("pulse", "tau_ps", "fanout", "nmos_drain", "pmos_drain", "total", "bound", "bounded_nodes")
POINT_KEY = re.compile(r"q_t(?P<tau>[0-9.e+-]+)_f(?P<fanout>[0-9]+)")


@dataclass(frozen=True)
class Point:
    pulse: str
    tau_ps: float
    fanout: int
    nmos_drain: float
    pmos_drain: float
    total: float
    bound: float
    bounded_nodes: int


@dataclass(frozen=True)
class CellSer:
    cell: str
    settings: SerSettings
    states: int
    floor_fc: float
    points: tuple

    def pulses(self):
        return list(dict.fromkeys(point.pulse for point in self.points))


def unit_line(example):
    return f"# {UNIT}" + (", example Qs and flux values" if example else "") + "\n"


def parse_point(key, where):
    match = POINT_KEY.fullmatch(key)
    if not match:
        raise AmquellError(f"{where}: '{key}' is not a grid point key (q_t<tau>_f<fanout>)")
    try:
        tau = float(match["tau"])
    except ValueError:
        raise AmquellError(f"{where}: '{key}' is not a grid point key (q_t<tau>_f<fanout>)") from None
    return tau, int(match["fanout"])


def _field(row, key, where):
    if key not in row:
        raise AmquellError(f"{where}: row has no '{key}'")
    return row[key]


def _charge(value, where):
    if value in (NO_FLIP, FAILED, OUT_OF_RANGE):
        return value
    # bool is an int to python, and True would read as 1 fC
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AmquellError(f"{where}: charge {value!r} is neither a number nor '{NO_FLIP}', '{FAILED}' or "
                           f"'{OUT_OF_RANGE}'")
    if not (math.isfinite(value) and value > 0):
        raise AmquellError(f"{where}: charge {value!r} fC is not a positive finite value")
    return float(value)


def _nodes(cell, rows):
    """Searched rows grouped by pulse and node (state, net, strike), each point holding its charges over the outputs."""
    nodes, states = {}, set()
    for number, row in enumerate(rows):
        where = f"{cell} row {number}"
        state = _field(row, "state", where)
        states.add(state)
        status = _field(row, "status", where)
        if status == "no_path":
            continue
        if status != "searched":
            raise AmquellError(f"{where}: status {status!r} is neither searched nor no_path")
        strike = _field(row, "strike", where)
        if strike not in STRIKES:
            raise AmquellError(f"{where}: strike {strike!r} is not one of {', '.join(STRIKES)}")
        node, pulse, output = _field(row, "node", where), _field(row, "pulse", where), _field(row, "output", where)
        where = f"{cell} {strike} on {node} at {state}, output {output}, pulse {pulse}"
        area = _field(row, "area_um2", where)
        if isinstance(area, bool) or not isinstance(area, (int, float)) or not (math.isfinite(area) and area > 0):
            raise AmquellError(f"{where}: drain area {area!r} um2 is not a positive finite value")
        charges = _field(row, "charges", where)
        if not isinstance(charges, dict) or not charges:
            raise AmquellError(f"{where}: no charges")

        entry = nodes.setdefault((pulse, state, node, strike), {"area": float(area), "outputs": [], "points": {}})
        if entry["area"] != area:
            raise AmquellError(f"{where}: drain area {area:g} um2 differs from the {entry['area']:g} um2 of its "
                               f"other output")
        if output in entry["outputs"]:
            raise AmquellError(f"{where}: the node has two rows for this output")
        entry["outputs"].append(output)
        for key, value in charges.items():
            parse_point(key, where)
            entry["points"].setdefault(key, []).append(_charge(value, f"{where}, {key}"))
    return nodes, states


def cell_ser(cell, rows, states, settings, floor_fc):
    """Relative SER at every grid point: N = F * sum over states and nodes of w * A * exp(-Qcrit / Qs), w = 1 / states.

    A node with two outputs counts once at the lesser of its charges. A no_flip, failed or out_of_range point stays
    out of the sum and enters the bound at the search floor, with every other node as in the sum.
    """
    if isinstance(states, bool) or not isinstance(states, int) or states < 1:
        raise AmquellError(f"{cell}: the number of input states must be a whole count from 1, not {states!r}")
    if isinstance(floor_fc, bool) or not isinstance(floor_fc, (int, float)) or not floor_fc > 0:
        raise AmquellError(f"{cell}: the search floor {floor_fc!r} fC is not positive")
    nodes, seen = _nodes(cell, rows)
    if len(seen) > states:
        raise AmquellError(f"{cell}: the rows hold {len(seen)} input states, more than the {states} given")

    # every node of a pulse must hold every point of the pulse at each of its outputs
    grids = {}
    for (pulse, *_), entry in nodes.items():
        grids.setdefault(pulse, {}).update(dict.fromkeys(entry["points"]))
    for (pulse, state, node, strike), entry in nodes.items():
        for key in grids[pulse]:
            if len(entry["points"].get(key, [])) != len(entry["outputs"]):
                raise AmquellError(f"{cell} {strike} on {node} at {state}, pulse {pulse}: point {key} is missing "
                                   f"at some of its outputs ({', '.join(entry['outputs'])})")

    points = []
    for pulse, keys in grids.items():
        for key in sorted(keys, key=lambda key: parse_point(key, cell)):
            parts, bound, bounded = dict.fromkeys(STRIKES, 0.0), 0.0, 0
            for (node_pulse, _, _, strike), entry in nodes.items():
                if node_pulse != pulse:
                    continue
                weight, qs = entry["area"] / states, settings.qs_fc[strike]
                charges = [value for value in entry["points"][key] if isinstance(value, float)]
                term = weight * math.exp(-min(charges) / qs) if charges else 0.0
                parts[strike] += term
                if len(charges) < len(entry["points"][key]):
                    bound += weight * math.exp(-floor_fc / qs)
                    bounded += 1
                else:
                    bound += term
            flux = settings.relative_flux
            tau, fanout = parse_point(key, cell)
            points.append(Point(pulse, tau, fanout, flux * parts["nmos_drain"], flux * parts["pmos_drain"],
                                flux * sum(parts.values()), flux * bound, bounded))
    return CellSer(cell, settings, states, float(floor_fc), tuple(points))


def liberty_figure(found):
    """What the Liberty cell carries: per pulse spec, the total at fanout 1 and the spec's shortest constant."""
    figures = {}
    for pulse in found.pulses():
        at_one = [point for point in found.points if point.pulse == pulse and point.fanout == 1]
        if not at_one:
            raise AmquellError(f"{found.cell}: pulse {pulse} has no point at fanout 1")
        point = min(at_one, key=lambda point: point.tau_ps)
        figures[pulse] = {"tau_ps": point.tau_ps, "fanout": 1, "total": point.total, "bound": point.bound,
                          "bounded_nodes": point.bounded_nodes}
    return {"unit": UNIT, "example": found.settings.example, "qs_fc": dict(found.settings.qs_fc),
            "relative_flux": found.settings.relative_flux, "figures": figures}


# per-cell CSV

def number(value):
    return f"{value:.4g}"


def setting_fields(settings):
    return {"qs_nmos_drain_fc": f"{settings.qs_fc['nmos_drain']:g}",
            "qs_pmos_drain_fc": f"{settings.qs_fc['pmos_drain']:g}",
            "relative_flux": f"{settings.relative_flux:g}", "example": "yes" if settings.example else "no"}


def point_row(point):
    return [point.pulse, f"{point.tau_ps:g}", str(point.fanout), number(point.nmos_drain), number(point.pmos_drain),
            number(point.total), number(point.bound), str(point.bounded_nodes)]


def cell_csv(shared, found):
    if shared.get("cell") != found.cell:
        raise AmquellError(f"SER CSV of {found.cell}: the shared fields name cell {shared.get('cell')!r}")
    buffer = io.StringIO()
    buffer.write(csvout.comment_line({**shared, **setting_fields(found.settings)}, csvout.SHARED + SETTINGS))
    buffer.write(unit_line(found.settings.example))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(COLUMNS)
    for point in found.points:
        writer.writerow(point_row(point))
    return buffer.getvalue()


def write_cell(path, shared, found):
    return csvout.write_limited(path, cell_csv(shared, found), f"{found.cell}: SER CSV")


def _value(text, kind, where):
    try:
        value = kind(text)
    except ValueError:
        raise AmquellError(f"{where}: '{text}' is not a {'whole number' if kind is int else 'number'}") from None
    if not math.isfinite(value) or value < 0:
        raise AmquellError(f"{where}: '{text}' is not a finite value from 0")
    return value


def read_cell(path):
    """Shared fields and settings of a per-cell SER CSV, and its points with numbers as written."""
    if not path.is_file():
        raise AmquellError(f"SER CSV {path} does not exist")
    lines = path.read_text().splitlines()
    fields = csvout.read_comment(lines[0] if lines else "", path, csvout.SHARED + SETTINGS)
    if fields["example"] not in ("yes", "no"):
        raise AmquellError(f"{path}: example is {fields['example']!r}, not yes or no")
    for key in SETTINGS[:3]:
        _value(fields[key], float, f"{path}: {key}")
    expected = unit_line(fields["example"] == "yes").rstrip("\n")
    if len(lines) < 2 or lines[1] != expected:
        raise AmquellError(f"{path}: second line is not the unit line '{expected}'")

    reader = csv.reader(lines[2:])
    header = next(reader, None)
    if header != list(COLUMNS):
        missing = [column for column in COLUMNS if column not in (header or [])]
        raise AmquellError(f"{path}: columns are not {', '.join(COLUMNS)}"
                           + (f" (missing: {', '.join(missing)})" if missing else ""))
    points = []
    for line, values in enumerate(reader, start=4):
        where = f"{path} line {line}"
        if len(values) != len(COLUMNS):
            raise AmquellError(f"{where}: {len(COLUMNS)} columns expected, not {len(values)}")
        found = dict(zip(COLUMNS, values))
        if not found["pulse"]:
            raise AmquellError(f"{where}: no pulse")
        numbers = {column: _value(found[column], int if column in ("fanout", "bounded_nodes") else float,
                                  f"{where}, {column}") for column in COLUMNS[1:]}
        points.append(Point(found["pulse"], **numbers))
    if not points:
        raise AmquellError(f"{path}: no points")
    return fields, points


def merge(sources):
    """One table of several cells' SER files; every row carries its cell, conditions and settings."""
    if not sources:
        raise AmquellError("no SER CSV files to merge")
    tables = [(source, *read_cell(source)) for source in sources]
    first, first_fields, _ = tables[0]
    for source, fields, _ in tables[1:]:
        differing = [key for key in SETTINGS if fields[key] != first_fields[key]]
        if differing:
            raise AmquellError(f"SER merge: {', '.join(differing)} differ between {first} and {source}, so their "
                               f"figures do not compare")
    buffer = io.StringIO()
    buffer.write(unit_line(first_fields["example"] == "yes"))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(csvout.SHARED + SETTINGS + COLUMNS)
    for _, fields, points in tables:
        for point in points:
            writer.writerow([fields[key] for key in csvout.SHARED + SETTINGS] + point_row(point))
    return buffer.getvalue()
