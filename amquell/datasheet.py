import io
import logging
import math
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError, config as configuration, csvout, ser, supply
from amquell.layout import Layout, fetch
from amquell.search import point_key
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE

PAGE_LIMIT = 50 * 1024
MARKS = (NO_FLIP, FAILED, OUT_OF_RANGE)
STRIKE_NAMES = {"nmos_drain": "NMOS drain", "pmos_drain": "PMOS drain"}
THESIS = "Analysis of Soft Error Rates for future technologies"
CORNER_HEADER = ["corner", "VDD (V)", "temp (C)", "minimum Qcrit (fC)", "maximum Qcrit (fC)", "average Qcrit (fC)",
                 "points", "no_flip", "failed", "note"]


@dataclass
class Curve:
    colour: str
    style: str
    points: list


@dataclass
class Panel:
    title: str
    xlabel: str
    curves: list = field(default_factory=list)
    note: str = ""


@dataclass
class Page:
    cell: str
    title: str
    lines: list
    pulse_heading: str
    pulse: list
    supply_heading: str
    supply: list
    fanout_heading: str
    fanout: list
    legends: dict
    strikes: list
    rates: list
    rates_caption: str
    corners: list
    notes: list


# the cell JSON

class Fields(dict):
    """A table of a cell JSON whose missing key is refused with the file and the key's place in it."""

    def __init__(self, items, source, place):
        super().__init__(items)
        self.source, self.place = source, place

    def __missing__(self, key):
        raise AmquellError(f"{self.source}: no key {self.place}.{key}" if self.place else
                           f"{self.source}: no key {key}")


def _fields(value, source, place=""):
    if isinstance(value, dict):
        return Fields({key: _fields(item, source, f"{place}.{key}" if place else key) for key, item in value.items()},
                      source, place)
    if isinstance(value, list):
        return [_fields(item, source, f"{place}[{number}]") for number, item in enumerate(value)]
    return value


def cell_record(path):
    """The cell JSON, each of its tables naming the file and place of a key that it lacks."""
    record = fetch(path)
    if not isinstance(record, dict):
        raise AmquellError(f"{path}: not a JSON table")
    return _fields(record, path)


# charges and series

def charge_of(value, where):
    """A charge as the cell JSON holds it: a positive number of fC, or no_flip, failed or out_of_range as they are."""
    if value in MARKS:
        return value
    # bool is an int to python, and True would read as 1 fC
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise AmquellError(f"{where}: charge {value!r} is neither a positive number of fC nor '{NO_FLIP}', '{FAILED}' "
                           f"or '{OUT_OF_RANGE}'")
    return float(value)


def is_number(value):
    return isinstance(value, float)


def _text(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, str) or not value:
        raise AmquellError(f"{where}: no {key}")
    return value


def _positive(record, key, where):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value > 0):
        raise AmquellError(f"{where}: {key} {value!r} is not a positive number")
    return float(value)


def grid_series(rows, where):
    """Every searched row at every pulse constant, with its charges over the fanouts."""
    series = []
    for number, row in enumerate(rows):
        place = f"{where} row {number}"
        if row["status"] != "searched":
            continue
        charges = row["charges"]
        if not isinstance(charges, dict) or not charges:
            raise AmquellError(f"{place}: a searched row without charges")
        found = {}
        for key, value in charges.items():
            tau, fanout = ser.parse_point(key, place)
            found.setdefault(tau, []).append((fanout, charge_of(value, f"{place}, {key}")))
        for tau, points in sorted(found.items()):
            series.append({**{key: _text(row, key, place) for key in ("output", "state", "node", "strike", "pulse")},
                           "tau_ps": tau, "points": sorted(points, key=lambda point: point[0])})
    return series


def supply_series(record, where):
    """The supply record's points per row and pulse constant, over the supplies; and its refused outputs.

    Every row holds one point at each supply of the record and each constant that the record holds for its spec, so
    that no interval spans a missing point.
    """
    if not isinstance(record, dict) or not isinstance(record.get("rows"), list):
        raise AmquellError(f"{where}: the supply record holds no rows")
    refused = record.get("refused")
    if not isinstance(refused, dict):
        raise AmquellError(f"{where}: the supply record's refused outputs are not a table")
    supplies = record.get("supplies_v")
    if not isinstance(supplies, list) or not supplies:
        raise AmquellError(f"{where}: the supply record has no supplies_v")
    series, constants = [], {}
    for number, row in enumerate(record["rows"]):
        place = f"{where} supply row {number}"
        names = {key: _text(row, key, place) for key in ("output", "state", "node", "strike", "pulse", "axis")}
        if not isinstance(row.get("points"), list) or not row["points"]:
            raise AmquellError(f"{place}: no points")
        found = {}
        for point in row["points"]:
            vdd, tau = _positive(point, "vdd", place), _positive(point, "tau_ps", place)
            found.setdefault(tau, []).append((vdd, charge_of(point.get("charge_fc"), f"{place}, {vdd:g} V")))
        constants.setdefault(names["pulse"], set()).update(found)
        for tau, points in sorted(found.items()):
            series.append({**names, "tau_ps": tau, "points": sorted(points, key=lambda point: point[0])})
    for number, row in enumerate(record["rows"]):
        supply.check_grid(row["points"], supplies, sorted(constants[row["pulse"]]),
                          f"{where} supply row {number} ({row['pulse']})")
    return series, {str(output): str(reason) for output, reason in refused.items()}


def least_rows(result):
    """Each output's least row (state, node and strike of its least value), or why it has none."""
    found = {}
    for output in result["outputs"]:
        least = result["least"][output]
        if least["charge_fc"] is None:
            found[output] = least["reason"] or "no least value"
            continue
        for row in result["rows"]:
            if (row["status"] == "searched" and row["output"] == output and row["state"] == least["state"]
                    and row["node"] == least["node"] and row["pulse"] == least["pulse"]
                    and row["charges"].get(least["point"]) == least["charge_fc"]):
                found[output] = {"state": row["state"], "node": row["node"], "strike": row["strike"],
                                 "charge_fc": least["charge_fc"], "pulse": row["pulse"], "point": least["point"]}
                break
        else:
            raise AmquellError(f"{result['cell']}: no row holds the least value of {output}, "
                               f"{least['charge_fc']:.4g} fC at {least['point']}")
    return found


# what the configuration and the build hold

def datasheet_corner(cfg):
    """The [datasheet] corner, and a note where the configuration has none and the first charged corner serves."""
    if cfg.datasheet is not None:
        return cfg.datasheet.corner, ""
    charged = [name for name in cfg.corners if cfg.charge_corners is None or name in cfg.charge_corners]
    if not charged:
        return None, f"{cfg.path.name} has no [datasheet] table and the profile has no corner with critical charge."
    return charged[0], (f"{cfg.path.name} has no [datasheet] table, so the pulse and supply plots are drawn at "
                        f"{charged[0]}, the first corner with critical charge.")


def configured_corners(cfg):
    """Every corner of [corners], also those that the profile leaves out."""
    return list(cfg.raw.get("corners", {})) or list(cfg.corners)


def corner_state(cfg, build, cell, corner):
    """The cell's JSON at the corner, or None with why it has no critical charge there."""
    if corner not in cfg.corners:
        return None, "not in the profile"
    if not cfg.has_charge(cell, corner):
        return None, "outside the charge scope of the profile"
    layout = Layout(build, cell, corner)
    if not layout.result.is_file():
        return None, f"not in the build ({layout.result.name} is missing)"
    result = cell_record(layout.result)
    if not result["charge"]:
        return None, f"not in the build ({layout.result.name} was assembled without critical charge)"
    return result, ""


def _stat(value):
    return f"{value:.4g}"


def row_grids(result):
    """The grid point keys of each pulse spec at the cell's last playback pass: the spec's constants times the
    fanouts."""
    grid = result["playback"]["grid"]
    return {spec: {point_key(tau, fanout) for tau in axis for fanout in grid["fanouts"]}
            for spec, axis in grid["axes"].items()}


def corner_table(cfg, build, cell):
    """The rows of the corner table, as the texts drawn in the columns of CORNER_HEADER.

    Minimum, maximum and average are taken over every searched row and grid point of the cell's critical-charge CSV,
    as the CSV prints them; a corner without a number says why in its note.
    """
    rows = []
    for corner in configured_corners(cfg):
        # a corner that the profile leaves out was checked on loading, so its raw entry is sound
        entry = cfg.raw["corners"].get(corner, {})
        settings = cfg.corners.get(corner) or configuration.Corner(corner, entry["models"], entry["vdd"], entry["temp"])
        head = [corner, f"{settings.vdd:g}", f"{settings.temp:g}"]
        reason = None
        if corner not in cfg.corners:
            reason = "not in the profile"
        elif not cfg.has_charge(cell, corner):
            reason = "outside the charge scope"
        layout = Layout(build, cell, corner)
        path = layout.output("qcrit.csv")
        if reason is None and not (path.is_file() and layout.result.is_file()):
            reason = "not in the build"
        if reason is not None:
            rows.append(head + ["no value"] * 3 + ["-", "-", "-", reason])
            continue

        # each spec has its own constants, and a refined spec adds columns that the other spec's rows leave empty
        result = cell_record(layout.result)
        shared, points, table = csvout.read_cell(path)
        if shared["run"] != result["run"]:
            raise AmquellError(f"{path} is of run {shared['run']} and {layout.result} of run {result['run']}: "
                               f"assemble the cell again")
        grids = row_grids(result)
        values, counts = [], dict.fromkeys(MARKS, 0)
        for row in table:
            if row["status"] != "searched":
                continue
            where = f"{path}: searched row {row['state']} {row['node']} {row['strike']} {row['pulse']}"
            if row["pulse"] not in grids:
                raise AmquellError(f"{where}: {layout.result} holds no grid of pulse {row['pulse']}")
            grid = grids[row["pulse"]]
            absent = sorted(grid - set(points))
            if absent:
                raise AmquellError(f"{where} has no column {', '.join(absent)} of its grid")
            for point in points:
                text = row[point]
                if point not in grid:
                    if text:
                        raise AmquellError(f"{where} has a value at {point}, off its grid in {layout.result.name}")
                    continue
                if not text:
                    raise AmquellError(f"{where} has no value at {point}")
                if text in counts:
                    counts[text] += 1
                else:
                    values.append(float(text))
        notes = []
        if values:
            numbers = [_stat(min(values)), _stat(max(values)), _stat(sum(values) / len(values))]
        else:
            numbers = [" and ".join(mark for mark in MARKS if counts[mark]) or "no value"] * 3
            notes.append("no numeric charge")
        if counts[OUT_OF_RANGE]:
            notes.append(f"{counts[OUT_OF_RANGE]} {OUT_OF_RANGE}")
        rows.append(head + numbers + [str(len(values)), str(counts[NO_FLIP]), str(counts[FAILED]), ", ".join(notes)])
    return rows


# the plots' data

def _label(found):
    return f"{found['state']}, node {found['node']}, {STRIKE_NAMES.get(found['strike'], found['strike'])}"


def pulse_panels(cfg, result, where):
    panels = []
    if result is None:
        return panels
    series = grid_series(result["rows"], where)
    for output, least in least_rows(result).items():
        if isinstance(least, str):
            panels.append(Panel(f"{output}: no least row", "pulse constant (ps)", note=f"{output}: {least}"))
            continue
        panel = Panel(f"{output}, least row: {_label(least)}", "pulse constant (ps)")
        for found in series:
            if (found["output"], found["state"], found["node"], found["strike"]) != \
                    (output, least["state"], least["node"], least["strike"]):
                continue
            for fanout, value in found["points"]:
                curve = next((c for c in panel.curves if c.colour == str(fanout) and c.style == found["pulse"]), None)
                if curve is None:
                    curve = Curve(str(fanout), found["pulse"], [])
                    panel.curves.append(curve)
                curve.points.append((found["tau_ps"], value))
        for curve in panel.curves:
            curve.points.sort(key=lambda point: point[0])
        panels.append(panel)
    return panels


def supply_panels(result, corner, where):
    if result is None:
        return []
    record = result["supply"]
    if record is None:
        return [Panel("no supply sweep", "VDD (V)", note=f"The cell JSON at {corner} has no supply record.")]
    series, refused = supply_series(record, where)
    panels = []
    for output in result["outputs"]:
        if output in refused:
            panels.append(Panel(f"{output}: no supply sweep", "VDD (V)", note=f"{output}: {refused[output]}"))
            continue
        chosen = [found for found in series if found["output"] == output]
        if not chosen:
            panels.append(Panel(f"{output}: no supply sweep", "VDD (V)", note=f"{output}: no row in the supply record"))
            continue
        panel = Panel(f"{output}, least row: {_label(chosen[0])}", "VDD (V)")
        for found in chosen:
            panel.curves.append(Curve(f"{found['tau_ps']:g} ps", found["pulse"], found["points"]))
        panels.append(panel)
    return panels


def fanout_panels(cfg, results, sources, outputs):
    """Per output, per built corner and spec, the least charge over every searched row at the spec's shortest
    constant."""
    panels = []
    shortest = {spec.name: spec.axis_values[0] for spec in cfg.pulses}
    for output in outputs:
        panel = Panel(f"{output}, least of every searched row", "fanout (INVx1 loads)")
        for corner, result in results.items():
            for spec, tau in shortest.items():
                found = {}
                for entry in grid_series(result["rows"], sources[corner]):
                    if entry["output"] != output or entry["pulse"] != spec or entry["tau_ps"] != tau:
                        continue
                    for fanout, value in entry["points"]:
                        found.setdefault(fanout, []).append(value)
                points = []
                for fanout, values in sorted(found.items()):
                    numbers = [value for value in values if is_number(value)]
                    marks = [mark for mark in (FAILED, OUT_OF_RANGE, NO_FLIP) if mark in values]
                    points.append((fanout, min(numbers) if numbers else marks[0]))
                if points:
                    panel.curves.append(Curve(corner, spec, points))
        if not panel.curves:
            panel.note = f"{output}: no corner of the build holds critical charge"
        panels.append(panel)
    return panels


def strike_rows(result, where):
    """The least charge of each output and strike kind, with where it lies."""
    rows = []
    series = grid_series(result["rows"], where)
    for output in result["outputs"]:
        for strike, name in STRIKE_NAMES.items():
            best = None
            for found in series:
                if found["output"] != output or found["strike"] != strike:
                    continue
                for fanout, value in found["points"]:
                    if is_number(value) and (best is None or value < best[0]):
                        best = (value, found, fanout)
            if best is None:
                rows.append([output, name, "no flip", "-", "-", "-", "-"])
                continue
            value, found, fanout = best
            rows.append([output, name, f"{value:.4g}", found["state"], found["node"],
                         f"{found['pulse']} {found['tau_ps']:g} ps", str(fanout)])
    return rows


def rate_rows(cfg, build, result, corner):
    """Relative SER per strike kind and in total, at fanout 1 and each spec's shortest constant, and its caption."""
    figures = result["ser"]
    if not figures:
        return [], f"No relative SER: the cell JSON at {corner} holds no SER record."
    layout = Layout(build, result["cell"], corner)
    path = layout.output("ser.csv")
    caption = (f"Relative SER at {corner}, fanout 1 and the shortest constant of each spec, in {figures['unit']}, "
               f"Qs {figures['qs_fc']['nmos_drain']:g} and {figures['qs_fc']['pmos_drain']:g} fC")
    if figures["example"]:
        caption += ", example Qs and flux values"
    caption += "."
    specs = list(figures["figures"])
    parts = {}
    if path.is_file():
        _, points = ser.read_cell(path)
        for spec in specs:
            tau = figures["figures"][spec]["tau_ps"]
            parts[spec] = next((p for p in points if p.pulse == spec and p.fanout == 1 and p.tau_ps == tau), None)
    else:
        caption += f" The strike kinds are not shown: {path.name} is missing."
    header = ["", *[f"{spec} {figures['figures'][spec]['tau_ps']:g} ps" for spec in specs]]
    rows = [header]
    for strike, name in STRIKE_NAMES.items():
        rows.append([name] + [f"{getattr(parts[spec], strike):.3g}" if parts.get(spec) else "-" for spec in specs])
    totals = ["total"]
    for spec in specs:
        figure = figures["figures"][spec]
        text = f"{figure['total']:.3g}"
        if figure["bounded_nodes"]:
            text += f" (bound {figure['bound']:.3g})"
        totals.append(text)
    return rows + [totals], caption


def runs_of(results):
    """One line per set of runs, naming the corners that share it, so three corners of one run take one line."""
    corners = {}
    for corner, result in results.items():
        sweeps = sorted({row["run"] for row in result["rows"] if row.get("run")})
        line = f"cell files {result['run']}"
        if sweeps and sweeps != [result["run"]]:
            line += f", sweeps {', '.join(sweeps)}"
        if isinstance(result["supply"], dict):
            line += f", supply sweep {result['supply']['run']}"
        corners.setdefault(line, []).append(corner)
    return [f"{', '.join(names)}: {line}" for line, names in corners.items()]


def page_of(cfg, build, cell):
    """Everything that the cell's page shows, as data and text, before any drawing."""
    kind, flavour = configuration.split_name(cell)
    corner, corner_note = datasheet_corner(cfg)
    results, sources, notes = {}, {}, []
    for name in configured_corners(cfg):
        result, why = corner_state(cfg, build, cell, name)
        if result is not None:
            results[name] = result
            sources[name] = str(Layout(build, cell, name).result)
        elif why.startswith("not in the build"):
            notes.append(f"{name}: {why}.")
    if corner_note:
        notes.append(corner_note)

    chosen = results.get(corner) if corner else None
    if corner is not None and chosen is None:
        notes.append(f"No pulse, supply or strike figures: {corner} is {corner_state(cfg, build, cell, corner)[1]}.")
    if not results:
        notes.append(f"{cell} has no critical charge at any corner of the build.")
    outputs = next(iter(results.values()))["outputs"] if results else []
    strikes, rates, caption = [], [], ""
    if chosen is not None:
        strikes = strike_rows(chosen, sources[corner])
        rates, caption = rate_rows(cfg, build, chosen, corner)
        notes.append("The pulse and supply plots follow each output's least row: the state, node and strike of its "
                     "least critical charge, with every pulse spec. The fanout plot takes the least charge over every "
                     "searched row of the output at each fanout.")

    settings = cfg.corners.get(corner) if corner else None
    at = f"{corner} ({settings.vdd:g} V, {settings.temp:g} C)" if settings else (corner or "no corner")
    lines = [f"ASAP7 7.5-track {kind}, flavour {flavour} ({configuration.FLAVOURS[flavour]}). Pulse and supply plots "
             f"and strike kinds at {at}."]
    lines += [f"Runs at {line}" for line in runs_of(results)] or ["No cell file of the build holds critical charge."]
    axes = ", ".join(f"{spec.name} {spec.axis}" for spec in cfg.pulses)
    shortest = ", ".join(f"{spec.name} {spec.axis_values[0]:g} ps" for spec in cfg.pulses)
    record = chosen["supply"] if chosen else None
    fanout = f", fanout {record['fanout']}" if isinstance(record, dict) else ""
    legends = {"pulse": f"colour: fanout (INVx1 loads), line: pulse spec ({axes})",
               "supply": f"colour: pulse constant, line: pulse spec ({axes})",
               "fanout": f"colour: corner, line: pulse spec at its shortest constant ({shortest})"}
    return Page(cell, f"{cell} critical charge", lines,
                f"Critical charge against pulse constant at {corner}",
                pulse_panels(cfg, chosen, sources.get(corner)),
                f"Critical charge against supply at {corner}{fanout}",
                supply_panels(chosen, corner, sources.get(corner)),
                "Critical charge against fanout at the shortest constants",
                fanout_panels(cfg, results, sources, outputs) if results else [], legends,
                strikes, rates, caption, corner_table(cfg, build, cell), notes)


# drawing

COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b", "#17becf", "#7f7f7f")
STYLES = ("-", "--", ":", "-.")
MARKERS = {NO_FLIP: "^", FAILED: "X", OUT_OF_RANGE: "v"}

# page regions as fractions of A4 portrait: the left and right plot columns, and the two rows of plots
LEFT, RIGHT, MIDDLE = 0.08, 0.97, 0.55
PLOT_WIDTH = 0.39
ROWS = {"top": (0.91, 0.70, 0.175), "bottom": (0.595, 0.395, 0.165)}


def _spread(values):
    values = [value for value in values if value > 0]
    return max(values) / min(values) if values else 1.0


def _plain_log(axis):
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter

    axis.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def _plot(axes, panel, colours, styles, characters):
    from matplotlib.ticker import FixedLocator, NullLocator

    axes.set_title(panel.title, fontsize=7)
    axes.set_xlabel(panel.xlabel, fontsize=7, labelpad=2)
    axes.set_ylabel("critical charge (fC)", fontsize=7)
    axes.tick_params(labelsize=6)
    if not panel.curves:
        axes.text(0.5, 0.5, "\n".join(textwrap.wrap(panel.note or "no data", characters)), ha="center", va="center",
                  fontsize=7, transform=axes.transAxes)
        axes.set_xticks([])
        axes.set_yticks([])
        return set()
    xs = sorted({x for curve in panel.curves for x, _ in curve.points})
    ys = [value for curve in panel.curves for _, value in curve.points if is_number(value)]
    if _spread(xs) >= 10:
        axes.set_xscale("log")
        _plain_log(axes.xaxis)
    if ys and _spread(ys) >= 10:
        axes.set_yscale("log")
        _plain_log(axes.yaxis)
    marked = set()
    for curve in panel.curves:
        colour, style = colours[curve.colour], styles[curve.style]
        axes.plot([x for x, _ in curve.points], [value if is_number(value) else math.nan for _, value in curve.points],
                  color=colour, linestyle=style, linewidth=0.8, marker=".", markersize=2.5)
        for mark in MARKS:
            at = [x for x, value in curve.points if value == mark]
            if at:
                # a point without a charge is drawn on the top edge, since it has no value to stand at
                axes.plot(at, [0.96] * len(at), linestyle="none", marker=MARKERS[mark], markersize=4,
                          markerfacecolor="none", color=colour, transform=axes.get_xaxis_transform(), clip_on=False)
                marked.add(mark)
    if len(xs) <= 8:
        axes.xaxis.set_major_locator(FixedLocator(xs))
        axes.xaxis.set_minor_locator(NullLocator())
        axes.set_xticklabels([f"{x:g}" for x in xs])
    if not ys:
        axes.set_yticks([])
    axes.grid(True, linewidth=0.3, color="#cccccc")
    return marked


def _legend(figure, anchor, colours, styles, marked, title):
    """Colours on the first rows, then line styles with the point marks, at most five entries a row."""
    from matplotlib.lines import Line2D

    first = [(Line2D([], [], color=colour, linewidth=1), label) for label, colour in colours.items()]
    second = [(Line2D([], [], color="black", linestyle=style, linewidth=0.8), label) for label, style in styles.items()]
    second += [(Line2D([], [], color="black", linestyle="none", marker=MARKERS[mark], markerfacecolor="none"),
                f"{mark} (top edge)") for mark in MARKS if mark in marked]
    columns = min(max(len(first), len(second)), 5)
    blank = (Line2D([], [], linestyle="none"), "")
    rows = []
    for group in (first, second):
        for start in range(0, len(group), columns):
            chunk = group[start:start + columns]
            rows.append(chunk + [blank] * (columns - len(chunk)))
    # the legend fills column by column, so the rows are read out that way
    entries = [row[column] for column in range(columns) for row in rows]
    figure.legend([handle for handle, _ in entries], [label for _, label in entries], loc="upper center",
                  bbox_to_anchor=anchor, ncol=columns, fontsize=6, frameon=False, title=title, title_fontsize=6,
                  handlelength=2.2, columnspacing=1.2, borderaxespad=0)


def _group(figure, left, row, heading, panels, legend_title, empty):
    """A heading, one plot per output side by side, and their shared legend below."""
    top, bottom, height = ROWS[row]
    figure.text(left, top, heading, fontsize=8, weight="bold")
    if not panels:
        figure.text(left, bottom + height / 2, "\n".join(textwrap.wrap(empty, 60)), fontsize=7, va="center")
        return
    colours = {key: COLOURS[n % len(COLOURS)]
               for n, key in enumerate(dict.fromkeys(c.colour for p in panels for c in p.curves))}
    styles = {key: STYLES[n % len(STYLES)]
              for n, key in enumerate(dict.fromkeys(c.style for p in panels for c in p.curves))}
    gap = 0.06
    width = (PLOT_WIDTH - gap * (len(panels) - 1)) / len(panels)
    marked = set()
    # about 4 pt a character at 7 pt on an A4 page 595 pt wide
    characters = int(width * 595 / 4)
    for n, panel in enumerate(panels):
        axes = figure.add_axes((left + n * (width + gap), bottom, width, height))
        marked |= _plot(axes, panel, colours, styles, characters)
    if colours:
        _legend(figure, (left + PLOT_WIDTH / 2, bottom - 0.04), colours, styles, marked, legend_title)


# tables: columns sized from their text, in points of the A4 page
PAGE_POINTS = (8.27 * 72, 11.69 * 72)
TABLE_SIZES = (6.5, 6.0, 5.5, 5.0)
CELL_MARGIN = 2.0
ROW_HEIGHT = 0.016
LINE_SPACING = 1.25
CORNER_TOP = 0.285
STRIKE_HEADER = ["output", "strike", "least Qcrit (fC)", "state", "node", "pulse", "fanout"]


class Measure:
    """Text width in points, the greater of the PDF core font's and matplotlib's own raster font's.

    The page is written with the core fonts, whose widths come from their AFM files, and a raster of the page
    takes DejaVu Sans, which is wider in most letters and narrower in some, so a column must hold both.
    """

    def __init__(self):
        from matplotlib.backends.backend_agg import RendererAgg
        from matplotlib.backends.backend_pdf import PdfFile, RendererPdf

        # the raster font at a fine resolution, so that hinting at a coarse one does not widen every column
        self.raster = 288
        self.renderers = [(RendererPdf(PdfFile(io.BytesIO()), 72, *PAGE_POINTS[::-1]), 1.0),
                          (RendererAgg(*(round(side * self.raster / 72) for side in PAGE_POINTS), self.raster),
                           72 / self.raster)]

    def __call__(self, text, size, bold=False):
        from matplotlib.font_manager import FontProperties

        if not text:
            return 0.0
        font = FontProperties(size=size, weight="bold" if bold else "normal")
        return max(renderer.get_text_width_height_descent(line, font, ismath=False)[0] * scale
                   for renderer, scale in self.renderers for line in text.split("\n"))


def wrapped(text, width, measure):
    """Lines no wider than width, broken at spaces; a word wider than width alone is cut between letters."""
    lines = []
    for word in text.split():
        joined = f"{lines[-1]} {word}" if lines else word
        if lines and measure(joined) <= width:
            lines[-1] = joined
            continue
        while len(word) > 1 and measure(word) > width:
            cut = next((end for end in range(len(word) - 1, 0, -1) if measure(word[:end]) <= width), 1)
            lines.append(word[:cut])
            word = word[cut:]
        lines.append(word)
    return lines or [""]


def _shared(natural, least, total):
    """Column widths that fill total: each its natural width and the spare in proportion; where the natural widths do
    not fit, the widest columns are narrowed to one cap, never below the least, and where the least do not fit, the
    widest are narrowed below it."""
    if sum(natural) <= total:
        return [width * total / sum(natural) for width in natural]
    if sum(least) >= total:
        return _shared(least, [0.0] * len(least), total)
    low, high = 0.0, max(natural)
    for _ in range(60):
        cap = (low + high) / 2
        if sum(max(floor, min(width, cap)) for width, floor in zip(natural, least)) > total:
            high = cap
        else:
            low = cap
    return [max(floor, min(width, low)) for width, floor in zip(natural, least)]


@dataclass
class Fitted:
    size: float
    widths: list
    header: list
    rows: list

    def lines(self):
        return [max(text.count("\n") + 1 for text in row) for row in [self.header] + self.rows]


def fit_table(header, rows, total, measure):
    """Column widths in points and the text of every cell broken to its column.

    The largest size of TABLE_SIZES is taken at which every cell stands on one line, else the largest at which only
    headings are broken at spaces. At the least size the widest columns are narrowed further, and their cells broken.
    """
    columns = list(zip(header, *rows))
    for size in TABLE_SIZES:
        def width(text, bold, size=size):
            return measure(text, size, bold) + 2 * CELL_MARGIN
        body = [max([width(text, False) for text in column[1:]], default=0.0) for column in columns]
        heading = [width(column[0], True) for column in columns]
        word = [max(width(part, True) for part in column[0].split() or [""]) for column in columns]
        fits = [natural for natural in ([max(pair) for pair in zip(body, heading)],
                                        [max(pair) for pair in zip(body, word)]) if sum(natural) <= total]
        if fits:
            widths = _shared(fits[0], fits[0], total)
            break
    else:
        least = [max(width(part, n == 0) for n, text in enumerate(column) for part in text.split() or [""])
                 for column in columns]
        widths = _shared([max(pair) for pair in zip(body, word)], least, total)

    def broken(text, column, bold):
        room = widths[column] - 2 * CELL_MARGIN
        return "\n".join(wrapped(text, room, lambda line: measure(line, size, bold)))
    return Fitted(size, widths, [broken(text, n, True) for n, text in enumerate(header)],
                  [[broken(text, n, False) for n, text in enumerate(row)] for row in rows])


def _table(figure, measure, box, rows, header, caption="", width=70):
    left, top, right = box
    if caption:
        figure.text(left, top, "\n".join(textwrap.wrap(caption, width)), fontsize=6.5, va="top", linespacing=1.3)
        top -= 0.012 * (len(textwrap.wrap(caption, width)) + 0.6)
    if not rows:
        return top
    fitted = fit_table(header, rows, (right - left) * PAGE_POINTS[0], measure)
    heights = [ROW_HEIGHT + (count - 1) * fitted.size * LINE_SPACING / PAGE_POINTS[1] for count in fitted.lines()]
    height = sum(heights)
    axes = figure.add_axes((left, top - height, right - left, height))
    axes.axis("off")
    table = axes.table(cellText=fitted.rows, colLabels=fitted.header, bbox=(0, 0, 1, 1), cellLoc="center",
                       colWidths=[column / sum(fitted.widths) for column in fitted.widths])
    table.auto_set_font_size(False)
    table.set_fontsize(fitted.size)
    for (row, _), cell in table.get_celld().items():
        cell.set_height(heights[row] / height)
        cell.set_linewidth(0.3)
        cell.get_text().set_linespacing(LINE_SPACING)
        if row == 0:
            cell.set_text_props(weight="bold")
            cell.set_facecolor("#eeeeee")
    return top - height


def draw(page):
    """The page as a matplotlib figure on A4 portrait."""
    from matplotlib.figure import Figure

    figure = Figure(figsize=(8.27, 11.69))
    measure = Measure()
    figure.text(LEFT, 0.975, page.title, fontsize=13, weight="bold", va="top")
    figure.text(LEFT, 0.955, "\n".join(page.lines), fontsize=6.5, va="top", linespacing=1.4)

    _group(figure, LEFT, "top", page.pulse_heading, page.pulse, page.legends["pulse"],
           "No pulse plot: the datasheet corner holds no critical charge of this cell.")
    _group(figure, MIDDLE + 0.03, "top", page.supply_heading, page.supply, page.legends["supply"],
           "No supply plot: the datasheet corner holds no critical charge of this cell.")
    _group(figure, LEFT, "bottom", page.fanout_heading, page.fanout, page.legends["fanout"],
           "No fanout plot: no corner of the build holds critical charge of this cell.")

    right = MIDDLE + 0.03
    figure.text(right, ROWS["bottom"][0], "Strike kinds", fontsize=8, weight="bold")
    below = 0.58
    if not page.strikes:
        figure.text(right, 0.5, "No strike figures: the datasheet corner holds no critical charge of this cell.",
                    fontsize=7)
    else:
        below = _table(figure, measure, (right, below, RIGHT), page.strikes, STRIKE_HEADER,
                       "Least critical charge of each strike kind over every searched row and grid point.")
    below = min(below - 0.02, 0.485)
    if page.rates:
        below = _table(figure, measure, (right, below, RIGHT), page.rates[1:], page.rates[0], page.rates_caption)
    elif page.rates_caption:
        figure.text(right, below, "\n".join(textwrap.wrap(page.rates_caption, 70)), fontsize=6.5, va="top")
    if below < CORNER_TOP:
        raise AmquellError(f"the strike and SER tables of {page.cell} reach {below:.3f} of the page height, into the "
                           f"corner table at {CORNER_TOP}")

    figure.text(LEFT, 0.27, "Critical charge over corners", fontsize=8, weight="bold")
    _table(figure, measure, (LEFT, 0.257, RIGHT), page.corners, CORNER_HEADER,
           f"Over every searched row and grid point of the cell's critical-charge CSV, as it prints them. Laid "
           f"out as the 6T cell table of {THESIS}, section 8.1, with a row per corner.", 150)

    if page.notes:
        figure.text(LEFT, 0.13, "Notes", fontsize=8, weight="bold", va="top")
        lines = [line for note in page.notes for line in textwrap.wrap(note, 150)]
        figure.text(LEFT, 0.113, "\n".join(lines), fontsize=6.5, va="top", linespacing=1.5)
    return figure


# writing

# the generator is named in every file; no date, so a page of the same build is the same bytes
METADATA = {"CreationDate": None, "Creator": "amquell datasheet (amquell/datasheet.py)", "Producer": None}


def pdf_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="pdf", metadata=METADATA)
    return buffer.getvalue()


def write_page(path, data, what, limit=PAGE_LIMIT):
    """A page, refused whole at or over the limit; an older page of the cell is then removed."""
    path = Path(path)
    if len(data) >= limit:
        path.unlink(missing_ok=True)
        raise AmquellError(f"{what} would be {len(data)} bytes, over the {limit}-byte limit")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return len(data)


def styled():
    """matplotlib settings of every page: no display, and the PDF core fonts, which are not embedded."""
    import matplotlib

    matplotlib.use("Agg")
    return {"pdf.use14corefonts": True, "axes.unicode_minus": False, "font.family": "sans-serif",
            "pdf.compression": 9}


def run(cfg, build):
    """One page per cell of the profile in build/datasheet, and the book of them all."""
    import matplotlib
    from matplotlib.backends.backend_pdf import PdfPages

    folder = Path(build) / "datasheet"
    book = folder / "book.pdf"
    errors, pages = [], []
    # the core fonts carry weight medium, and matplotlib warns of every lookup of normal
    logging.getLogger("matplotlib.font_manager").setLevel(logging.ERROR)
    with matplotlib.rc_context(styled()):
        for cell in cfg.cells:
            target = folder / f"{cell}.pdf"
            try:
                figure = draw(page_of(cfg, build, cell))
                size = write_page(target, pdf_bytes(figure), f"{cell}: datasheet page")
            except AmquellError as error:
                target.unlink(missing_ok=True)
                errors.append(f"{cell}: {error}")
                continue
            pages.append(figure)
            print(f"{target}: {size} bytes")
        if errors:
            # a book without every page would stand for the whole profile
            book.unlink(missing_ok=True)
            raise AmquellError("datasheet pages not drawn, so no book is written:\n" + "\n".join(errors))
        with PdfPages(book, metadata=METADATA) as pdf:
            for figure in pages:
                pdf.savefig(figure)
    print(f"{book}: {len(pages)} pages, {book.stat().st_size} bytes")
