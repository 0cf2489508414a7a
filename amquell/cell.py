import sys
from pathlib import Path

from amquell import AmquellError, csvout, edge, kit, liberty, playback, report, ser, supply, table
from amquell.arcs import driven_by
from amquell.charge import cell_rows, grid_of, least_per_output
from amquell.layout import Layout, dump, fetch, run_id


def summary(cfg, build):
    """The critical-charge summary of every cell and corner of the profile, from the sweeps alone."""
    cells = []
    for corner in cfg.corners:
        for cell in cfg.cells:
            if not cfg.has_charge(cell, corner):
                continue
            layout = Layout(build, cell, corner)
            plan = fetch(layout.path("states.json"))
            rows = cell_rows(layout, plan, failures=True)
            finished = [row for row in rows if row["status"] != "failed"]
            runs = sorted({row["run"] for row in rows if "run" in row})
            shared = csvout.shared_fields(cell, layout.flavour, cfg.corner(corner), runs[-1] if runs else "none")
            # the playback of an assembled cell; a cell whose passes have not all run has none yet
            played = fetch(layout.result).get("playback") if layout.result.is_file() else None
            cells.append({"cell": cell, "corner": corner, "rows": rows, "least": least_per_output(plan, finished),
                          "runs": runs, "csv_bytes": len(csvout.cell_csv(shared, rows).encode()),
                          "playback": played["rows"] if played else None})
    return report.summary(cells)


def assemble(cfg, build, cell_name, corner_name):
    """The cell's record, Liberty cell and tables from its planned jobs."""
    layout = Layout(build, cell_name, corner_name)
    corner = cfg.corner(corner_name)
    plan = fetch(layout.path("states.json"))
    charge = cfg.has_charge(cell_name, corner_name)
    if charge and plan.get("charge") is False:
        raise AmquellError(f"{cell_name} {corner_name}: {layout.path('states.json')} was planned outside the charge "
                           f"scope and holds no sweep; run the states command again")
    rows = cell_rows(layout, plan, passed=cfg.playback.passes) if charge else []
    least = least_per_output(plan, rows) if charge else {}
    supplied = cfg.has_supply(cell_name, corner_name)
    sweeps = supply.agreed(layout.path("supply.json"), cfg, corner_name, least) if supplied else None

    arcs = [fetch(layout.path(f"arc_{n}.json")) for n in range(len(plan["arcs"]))]
    waves = driven_by(edge.waveforms(cfg, cell_name, corner))
    for n, found in enumerate(arcs):
        if found.get("edge") != waves:
            made = ", ".join(wave["name"] for wave in found["edge"].values()) if found.get("edge") else "no edge"
            raise AmquellError(f"{layout.path(f'arc_{n}.json')} was made with {made}, not the configuration's "
                               f"{cfg.timing.edge} input edge: run its arc again")
    pins = fetch(layout.path("pins.json"))["pins"]
    header = kit.shipped_header(cfg, cell_name, corner_name)
    identifier = run_id(cfg)
    corner_record = {"name": corner.name, "models": corner.models, "vdd": corner.vdd, "temp": corner.temp,
                     "extrapolated": corner.extrapolated}
    result = {"cell": cell_name, "flavour": layout.flavour, "corner": corner_record, "run": identifier,
              "area_um2": kit.cell_area(cfg, cell_name), "inputs": plan["inputs"], "outputs": plan["outputs"],
              "functions": plan["functions"], "pins": pins, "arcs": arcs, "charge": charge, "rows": rows, "least": least,
              "playback": None, "header_source": str(header["source"]),
              "waveforms": waves, "supply": sweeps}
    if charge:
        result["playback"] = playback.cell_record(cell_name, corner_name, rows,
                                                  grid_of(cfg, layout, cfg.playback.passes), cfg.playback.passes)
        rates = ser.cell_ser(cell_name, rows, len(plan["vectors"]), cfg.ser, cfg.search.floor_fc)
        result["ser"] = ser.liberty_figure(rates)

    liberty.write_cell(layout.output("lib"), result, header,
                       liberty.notes(corner, identifier) + [edge.note(cfg, corner.name)])
    tables = [layout.output("qcrit.csv"), layout.output("playback.csv"), layout.output("ser.csv")]
    if charge:
        shared = csvout.shared_fields(cell_name, layout.flavour, corner, identifier)
        csvout.write_cell(tables[0], shared, rows)
        csvout.write_cell(tables[1], shared, playback.fresh_rows(rows))
        ser.write_cell(tables[2], shared, rates)
    else:
        # outside the charge scope the cell has no CSV, so that no file of an earlier scope stands for it
        for path in tables:
            path.unlink(missing_ok=True)
    if supplied:
        supply.write_table(layout.output("supply.csv"), supply.shared_fields(cell_name, layout.flavour, corner, sweeps),
                           sweeps)
    else:
        # outside the datasheet corner or the charge scope an earlier supply sweep must not stand for the cell
        layout.output("supply.csv").unlink(missing_ok=True)
        layout.path("supply.json").unlink(missing_ok=True)
    dump(layout.result, result)


def passed_playback(sources, target):
    """The cell files of cells without a playback miss or a refused least value; each one left out is named with why."""
    kept = []
    for source in map(Path, sources):
        cell = source.name.split(".")[0]
        result = fetch(source.parent / f"{cell}.json")
        misses = result["playback"]["misses"] if result.get("playback") else []
        refused = table.refusals(result.get("least"), f"{source.parent / cell}.json")
        left_out = f"amquell: {cell} {result['corner']['name']} is left out of {target}"
        if misses:
            print(f"{left_out}: {len(misses)} playback misses, worst {playback.miss_text(misses[0])}", file=sys.stderr)
        for output, reason in refused.items():
            print(f"{left_out}: no least value of {output}, {reason}", file=sys.stderr)
        if not misses and not refused:
            kept.append(source)
    return kept


def merged(target, sources, merge):
    """The merge of the cells that passed playback and hold every least value.

    With none, no file is written and an earlier one is removed, so that it does not stand for this merge.
    """
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    kept = passed_playback(sources, target)
    if not kept:
        target.unlink(missing_ok=True)
        print(f"amquell: every cell of {target} is left out, so it is not written", file=sys.stderr)
        return
    target.write_text(merge(target, kept))


def merge_libraries(target, sources):
    merged(target, sources, lambda path, kept: liberty.merge(path.stem, kept))


def merge_tables(target, sources):
    merged(target, sources, lambda path, kept: csvout.merge(kept))


def merge_rates(target, sources):
    merged(target, sources, lambda path, kept: ser.merge(kept))


def corners_table(cfg, build):
    """The least critical charge and relative SER of every output at each corner of the build, in RST."""
    results = {}
    for cell in cfg.cells:
        for corner in cfg.corners:
            layout = Layout(build, cell, corner)
            if cfg.has_charge(cell, corner) and layout.result.is_file():
                results[(cell, corner)] = fetch(layout.result)
    if not results:
        raise AmquellError(f"{build}: no cell with critical charge is built")
    text, _ = report.across_corners(results, tuple(corner for corner in report.CORNER_ORDER if corner in cfg.corners))
    return text
