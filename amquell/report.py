import json
import math
import re
import statistics
from pathlib import Path

from amquell import AmquellError, kit, table

CORNERS = ((0, 0), (0, -1), (-1, 0), (-1, -1))


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def save_png(figure, target, software, dpi, limit):
    """The figure as a PNG of less than limit bytes, its size returned; a larger file is removed and refused."""
    from matplotlib import pyplot

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, format="png", dpi=dpi, metadata={"Software": software})
    pyplot.close(figure)
    size = target.stat().st_size
    if size >= limit:
        target.unlink()
        raise AmquellError(f"{target} would be {size} bytes, over the {limit}-byte limit")
    return size


def _charge(value):
    return f"{value:.3f}" if isinstance(value, float) else str(value)


def critical_charge(result):
    rows, runs = [], []
    taus = sorted({float(k.split("_")[1][1:]) for row in result["rows"] for k in row["charges"]})
    fanouts = sorted({int(k.split("_")[2][1:]) for row in result["rows"] for k in row["charges"]})
    picks = [(taus[i], fanouts[j]) for i, j in CORNERS]
    for row in result["rows"]:
        if row["status"] != "searched":
            rows.append([row["state"], row["node"], row["strike"], row["device"], row["output"], row["pulse"]]
                        + ["no_path"] * len(picks) + ["-"])
            continue
        runs += row["runs"]
        values = [_charge(row["charges"][f"q_t{tau:g}_f{fanout}"]) for tau, fanout in picks]
        rows.append([row["state"], row["node"], row["strike"], row["device"], row["output"], row["pulse"]] + values
                    + [f"{statistics.median(row['runs']):g}"])
    header = ["state", "node", "strike", "device", "output", "pulse"] + [f"τ {t:g} ps, FO {f}" for t, f in picks]
    header.append("transients per point (median)")
    no_flip = sum(1 for row in result["rows"] for v in row["charges"].values() if v == "no_flip")
    failed = sum(1 for row in result["rows"] for v in row["charges"].values() if v == table.FAILED)
    outside = sum(1 for row in result["rows"] for v in row["charges"].values() if v == table.OUT_OF_RANGE)
    summary = (f"{len([r for r in result['rows'] if r['status'] == 'searched'])} searched rows, "
               f"{sum(r.get('transients', 0) for r in result['rows'])} transients, "
               f"median {statistics.median(runs):g} transients per point, {no_flip} ``no_flip`` points, "
               f"{failed} ``failed`` points" + (f", {outside} ``out_of_range`` points." if outside else "."))
    return rst_table(header, rows) + [summary, ""]


def failed_points(rows, cell=None):
    """One line per failed grid point, with its lower bound and error."""
    lines = []
    for found in table.failed_points(rows):
        bound = "none" if found["lower_fc"] is None else f"{found['lower_fc']:.3f}"
        lines.append(([cell] if cell else []) + [found["state"], found["node"], found["strike"], found["output"],
                                                 found["pulse"], found["point"], bound, found["error"]])
    return lines


FAILED_HEADER = ["state", "node", "strike", "output", "pulse", "grid point", "lower bound fC", "error"]


def least(result):
    rows = []
    for output, found in result["least"].items():
        if found["charge_fc"] is None:
            rows.append([output, "refused" if found.get("refused") else "none", found["reason"], "", "", ""])
        else:
            rows.append([output, f"{found['charge_fc']:.3f}", found["state"], found["node"], found["pulse"],
                         found["point"]])
    return rst_table(["output", "least fC", "state", "node", "pulse", "grid point"], rows)


def playback(result):
    record = result["playback"]
    rows = []
    for row in record["rows"]:
        figure = "failed" if row["worst_error"] is None else f"{row['worst_error']:.3f}"
        rows.append([row["state"], row["node"], row["strike"], row["output"], row["pulse"], row["points"], figure,
                     f"FO {row['worst_fanout']}, τ {row['worst_tau_ps']:.4g} ps", row["misses"], row["transients"]])
    header = ["state", "node", "strike", "output", "pulse", "points", "worst error", "at", "misses", "transients"]
    grid = record["grid"]
    axes = "; ".join(f"{name} {', '.join(f'{t:.4g}' for t in axis)} ps" for name, axis in grid["axes"].items())
    lines = rst_table(header, rows)
    lines += [f"Grid after {record['passes']} refinement passes at most: fanouts "
              f"{', '.join(str(f) for f in grid['fanouts'])}; {axes}. {len(record['misses'])} points still miss.", ""]
    return lines


def timing(result):
    rows = []
    for arc in result["arcs"]:
        record = arc["refinement"]
        grid = f"{len(arc['index_1'])} × {len(arc['index_2'])}"
        if not record["passes"]:
            given = record.get("given") or {}
            rows.append([f"{arc['input']} to {arc['output']}", arc["when"] or "-", grid,
                         f"not checked, index of run ``{given.get('run', '?')}``", "-", "-"])
            continue
        last = record["passes"][-1]
        rows.append([f"{arc['input']} to {arc['output']}", arc["when"] or "-", grid,
                     f"{last['worst_pct']['pct']:.2f} % ({last['worst_pct']['ps']:.2f} ps)",
                     f"{last['worst_ps']['ps']:.2f} ps", "yes" if record["misses_left"] else "no"])
    pins = ", ".join(f"{pin} {values['capacitance']:.4f} fF" for pin, values in result["pins"].items())
    header = ["arc", "when", "grid", "worst interpolation error", "worst in ps", "misses left"]
    return rst_table(header, rows) + [f"Pin capacitance: {pins}.", ""]


def signoff(report_path):
    report = json.loads(Path(report_path).read_text())
    lines = [f"Verdict: ``{report['verdict']}``.", ""]
    for name, value in sorted(report.get("figures", {}).items()):
        lines.append(f"- ``{name}``: {value:.3g}")
    errors = []
    for item in report["checks"]["arcs"]["items"]:
        if "table_ps" in item:
            simulated = item["ngspice_ps"][0] if isinstance(item["ngspice_ps"], list) else item["ngspice_ps"]
            errors.append((abs(item["table_ps"] - simulated) / simulated * 100, abs(item["table_ps"] - simulated),
                           item["name"]))
    if errors:
        worst = max(errors)
        lines.append(f"- arcs: {len(errors)} delay and slew items, worst {worst[0]:.2f} % "
                     f"({worst[1]:.2f} ps) at ``{worst[2]}``")
    return lines + [""]


def quality(build_folder):
    path = Path(build_folder) / "qa" / "report.json"
    if not path.is_file():
        return ["QA was not run on this build.", ""]
    found = json.loads(path.read_text())
    rows = [[f["rule"], f["item"], "-" if f["figure"] is None else f"{f['figure']:.6f}", f["bound"],
             "finding" if not f.get("judged", True) else "pass" if f["passed"] else "miss"] for f in found["findings"]]
    return [f"Run ``{found['run']}``.", ""] + rst_table(["rule", "item", "figure", "bound", "verdict"], rows)


def _strike_range(rows, strike):
    values = [v for r in rows if r["strike"] == strike and r["status"] == "searched"
              for v in r["charges"].values() if v not in ("no_flip", table.FAILED, table.OUT_OF_RANGE)]
    return (f"{min(values):.3f}", f"{max(values):.3f}") if values else ("-", "-")


def _playback_figures(rows):
    """The worst playback figure over a cell's rows and the transients that playback spent, or '-' before assembly."""
    if rows is None:
        return ["-", "-"]
    errors = [row["worst_error"] for row in rows if row["worst_error"] is not None]
    return [f"{max(errors):.3g}" if errors else "none", sum(row["transients"] for row in rows)]


def summary(cells):
    """Per cell and corner: nodes, searches, no_flip points, charge range per strike and search cost."""
    if not cells:
        raise AmquellError("no cell to summarise")
    lines, rows, pins, failed, stopped = [], [], [], [], []
    for cell in cells:
        failed += [[cell["cell"].split("_ASAP7")[0], r["state"], r["node"], r["strike"], r["output"], r["pulse"],
                    r["error"]] for r in cell["rows"] if r["status"] == "failed"]
        stops = failed_points(cell["rows"], cell["cell"].split("_ASAP7")[0])
        stopped += stops
        searched = [r for r in cell["rows"] if r["status"] == "searched"]
        nodes = {(r["state"], r["node"], r["strike"]) for r in cell["rows"]}
        no_flip = sum(1 for r in searched for v in r["charges"].values() if v == "no_flip")
        outside = sum(1 for r in searched for v in r["charges"].values() if v == table.OUT_OF_RANGE)
        runs = [n for r in searched for n in r["runs"]]
        seconds = sum(r["seconds"] for r in searched if r.get("seconds") is not None)
        kind = cell["cell"].split("_ASAP7")[0]
        no_path = sum(1 for r in cell["rows"] if r["status"] == "no_path")
        broken = sum(1 for r in cell["rows"] if r["status"] == "failed")
        rows.append([kind, cell["corner"], len(nodes), len(searched), no_path, broken, no_flip, len(stops), outside,
                     *_strike_range(searched, "nmos_drain"), *_strike_range(searched, "pmos_drain"),
                     sum(r["transients"] for r in searched), f"{statistics.median(runs):g}" if runs else "-",
                     f"{seconds / 60:.0f}", f"{cell['csv_bytes'] / 1024:.1f}", *_playback_figures(cell.get("playback"))])
        for output, found in cell["least"].items():
            if found["charge_fc"] is None:
                pins.append([kind, output, "refused" if found.get("refused") else "none", found["reason"], "", "", ""])
            else:
                pins.append([kind, output, f"{found['charge_fc']:.3f}", found["state"], found["node"], found["pulse"],
                             found["point"]])
    header = ["cell", "corner", "sensitive nodes", "searched rows", "no_path rows", "failed rows", "no_flip points",
              "failed points", "out_of_range points",
              "least nmos_drain fC", "greatest nmos_drain fC", "least pmos_drain fC", "greatest pmos_drain fC",
              "transients", "median per point", "job minutes", "CSV KB", "playback worst", "playback transients"]
    made = sorted({run for cell in cells for run in cell.get("runs", [])})
    lines += [f"Runs {', '.join(f'``{run}``' for run in made)}.", ""] if made else []
    lines += rst_table(header, rows)
    if failed:
        lines += ["Rows whose sweep failed.", ""]
        lines += rst_table(["cell", "state", "node", "strike", "output", "pulse", "error"], failed)
    if stopped:
        lines += ["Grid points whose transients stopped with no flip below the stop.", ""]
        lines += rst_table(["cell"] + FAILED_HEADER, stopped)
    lines += ["Least critical charge per output pin, over the rows that finished.", ""]
    lines += rst_table(["cell", "output", "least fC", "state", "node", "pulse", "grid point"], pins)
    return "\n".join(lines)


def build(build_folder, report_path=None):
    results = sorted(Path(build_folder).glob("cells/*/*/*.json"))
    if not results:
        raise AmquellError(f"{build_folder}: no cell results")
    lines = []
    for path in results:
        result = json.loads(path.read_text())
        title = f"{result['cell']} at {result['corner']['name']}"
        lines += [title, "-" * len(title), "", f"Run ``{result['run']}``.", ""]
        if result.get("charge", True):
            lines += ["Critical charge in fC at the corners of the grid.", ""] + critical_charge(result)
            stopped = failed_points(result["rows"])
            if stopped:
                lines += ["Grid points whose transients stopped with no flip below the stop.", ""]
                lines += rst_table(FAILED_HEADER, stopped)
            lines += ["Least critical charge per output pin.", ""] + least(result)
            lines += ["Playback off the grid, the error over the larger of 5 % and 0.1 fC.", ""] + playback(result)
        else:
            lines += ["Critical charge is outside the charge scope of the profile and was not run.", ""]
        given = [arc["refinement"]["given"]["file"] for arc in result["arcs"] if arc["refinement"].get("given")]
        title = (f"Timing arcs on the index of ``{given[0]}``, without check points." if given
                 else "Timing arcs after refinement.")
        lines += [title, ""] + timing(result)
    lines += ["QA rules", "--------", ""] + quality(build_folder)
    if report_path:
        lines += ["Sign-off", "--------", ""] + signoff(report_path)
    return "\n".join(lines)


# the input-edge study, from the reference tables of signoff runs

REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_errors(folder, corner):
    """Error against the kit in percent at every point of one corner's reference table, keyed by point."""
    path = Path(folder) / f"reference.{corner}.csv"
    if not path.is_file():
        raise AmquellError(f"{path} is missing: run signoff on the library first")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != REFERENCE_COLUMNS:
        raise AmquellError(f"{path}: columns must be {','.join(REFERENCE_COLUMNS)}")
    errors = {}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            own, kit_value = float(fields[5]), float(fields[6])
        except (IndexError, ValueError):
            own = kit_value = None
        if len(fields) != len(REFERENCE_COLUMNS) or own is None or kit_value == 0 or fields[3] not in TABLE_KINDS:
            raise AmquellError(f"{path} line {number}: '{line}' is not a reference row")
        key = (fields[0], fields[1], fields[3], fields[4])
        if key in errors:
            raise AmquellError(f"{path} line {number}: {' '.join(key)} appears twice")
        errors[key] = {"own_ps": own, "kit_ps": kit_value, "pct": 100 * (own - kit_value) / kit_value}
    if not errors:
        raise AmquellError(f"{path}: no reference rows")
    return errors


def percentile(values, share):
    """Nearest rank: the least value with at least share of the values at or below it."""
    ordered = sorted(values)
    return ordered[max(0, math.ceil(share * len(ordered)) - 1)]


def spread(values):
    magnitudes = [abs(value) for value in values]
    return statistics.median(magnitudes), percentile(magnitudes, 0.9), max(magnitudes)


def _point(key, slews, loads):
    cell, arc, kind, index = key
    i, j = (int(n) for n in index.split())
    return f"{cell.split('_ASAP7')[0]} {arc} {kind}, {slews[i]:g} ps, {loads[j]:g} fF"


def edge_study(folders, corners, axes, named=None, worst=10):
    """Kit error of each edge per corner and table kind, and its worst points beside the other edges.

    folders maps an edge to the models folder of its signoff run, axes(corner, cell, arc) gives the kit's slews and
    loads of an arc, and named maps a corner to (cell, arc, table, index) points that must be shown too.
    """
    edges, named = list(folders), named or {}
    lines = []
    for corner in corners:
        found = {name: kit_errors(folder, corner) for name, folder in folders.items()}
        keys = set(found[edges[0]])
        for name in edges[1:]:
            if set(found[name]) != keys:
                raise AmquellError(f"corner {corner}: the reference points of {edges[0]} and {name} differ "
                                   f"({len(keys ^ set(found[name]))} points in one only)")
        header = ["table"] + [f"{name} {figure}" for name in edges for figure in ("median", "p90", "worst")]
        rows = []
        for kind in TABLE_KINDS + ("all",):
            chosen = [key for key in keys if kind == "all" or key[2] == kind]
            if not chosen:
                rows.append([kind] + ["no points"] * (3 * len(edges)))
                continue
            rows.append([kind] + [f"{value:.2f} %" for name in edges
                                  for value in spread([found[name][key]["pct"] for key in chosen])])
        lines += [f"Corner {corner}, {len(keys)} points:", ""] + rst_table(header, rows)

        def labelled(key):
            return _point(key, *axes(corner, key[0], key[1]))

        ranked = sorted(keys, key=lambda key: (-max(abs(found[name][key]["pct"]) for name in edges), key))
        shown = ranked[:worst] + [key for key in named.get(corner, []) if key in keys and key not in ranked[:worst]]
        missing = [key for key in named.get(corner, []) if key not in keys]
        if missing:
            raise AmquellError(f"corner {corner}: no reference point {', '.join(' '.join(k) for k in missing)}")
        header = ["point", "kit ps"] + [f"{name} ps (error)" for name in edges]
        rows = [[labelled(key), f"{found[edges[0]][key]['kit_ps']:.4g}"]
                + [f"{found[name][key]['own_ps']:.4g} ({found[name][key]['pct']:+.1f} %)" for name in edges]
                for key in shown]
        lines += [f"Worst points at {corner}, by the larger error of the edges:", ""] + rst_table(header, rows)
    return "\n".join(lines)


# the two points at which the kit's files show the input edge most
STUDY_POINTS = (("NAND2xp33_ASAP7_75t_R", "A-Y", "cell_fall", "6 0"), ("INVx1_ASAP7_75t_R", "A-Y", "cell_fall", "6 0"))


def edge_study_of(cfg, folders):
    """The edge study of the configuration's corners, with the study points of its cells."""
    def axes(corner, cell, arc):
        pins = re.fullmatch(r"(\w+)-(\w+)(@.*)?", arc)
        if not pins:
            raise AmquellError(f"{cell}: arc '{arc}' is not INPUT-OUTPUT")
        return kit.shipped_index(cfg, cell, corner)[pins.group(2)][pins.group(1)]["cell_rise"]

    named = {corner: [point for point in STUDY_POINTS if point[0] in cfg.cells] for corner in cfg.corners}
    return edge_study(folders, list(cfg.corners), axes, named)


# critical charge across corners

# more supply and faster devices give more restoring current, so more charge: ss below tt below ff
CORNER_ORDER = ("ss", "tt", "ff")


def across_corners(results, corners=CORNER_ORDER):
    """Per cell and output, the least critical charge and the relative SER at each corner, and every order other than
    ss below tt below ff as a finding that names the node and point.

    results maps (cell, corner) to the cell JSON; a missing one is written as not built.
    """
    rows, findings = [], []
    cells = list(dict.fromkeys(cell for cell, _ in results))
    for cell in cells:
        outputs = next(result["outputs"] for (name, _), result in results.items() if name == cell)
        for output in outputs:
            charges, row = {}, [cell.split("_ASAP7")[0], output]
            for corner in corners:
                result = results.get((cell, corner))
                least = (result or {}).get("least", {}).get(output)
                if not least or least.get("charge_fc") is None:
                    why = "not built" if result is None else ("refused" if least and least.get("refused") else "none")
                    row += [why, "-"]
                    continue
                charges[corner] = least
                figures = (result.get("ser") or {}).get("figures", {})
                rates = ", ".join(f"{spec} {entry['total']:.4g}" for spec, entry in figures.items())
                row += [f"{least['charge_fc']:.4g}", rates or "-"]
            present = [corner for corner in corners if corner in charges]
            ordered = all(charges[low]["charge_fc"] < charges[high]["charge_fc"]
                          for low, high in zip(present, present[1:]))
            row.append(" < ".join(present) if ordered else "not " + " < ".join(present))
            rows.append(row)
            if not ordered:
                where = "; ".join(f"{corner} {charges[corner]['charge_fc']:.4g} fC at {charges[corner]['state']} node "
                                  f"{charges[corner]['node']} {charges[corner]['pulse']} {charges[corner]['point']}"
                                  for corner in present)
                findings.append(f"{cell} {output}: the least charge is not in the order {' < '.join(present)}: {where}")
    header = ["cell", "output"] + [f"{corner} {part}" for corner in corners for part in ("least fC", "relative SER")]
    lines = rst_table(header + ["order"], rows)
    lines += ["Findings: " + (" ".join(findings) if findings else "none; every output is in the order "
                              + " < ".join(corners) + "."), ""]
    return "\n".join(lines), findings
