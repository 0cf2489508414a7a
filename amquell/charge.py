import sys
import time

from amquell import AmquellError, config as configuration, kit, playback, ranges, search, states, table
from amquell.layout import Layout, dump, fetch, planned, run_id


def inverter(cfg, layout):
    return kit.load_cell(cfg, configuration.full_name("INVx1", layout.flavour))


def sweep(cfg, build, cell_name, corner_name, number):
    started = time.monotonic()
    layout, corner, entry, cell = planned(cfg, build, cell_name, corner_name, "sweeps", number)
    load = inverter(cfg, layout)
    spec = cfg.pulse(entry["pulse"])
    planned_sweep = search.planned_sweep(cell_name, entry)
    # a sweep that fails leaves a record that names its error, so that a summary can list it, and the job fails;
    # failed grid points are part of a finished sweep and are only named
    failed = layout.path(f"sweep_{number}.failed.json")
    failed.unlink(missing_ok=True)
    try:
        result = search.run_sweep(planned_sweep, cell, load, corner, kit.model_path(cfg, corner),
                                  kit.osdi_path(cfg), spec, cfg.fanouts, cfg.search, layout.runs / f"sweep_{number}",
                                  ranges.load_flavour(cfg, layout.flavour))
    except AmquellError as error:
        dump(failed, dict(entry, error=str(error), run=run_id(cfg), seconds=round(time.monotonic() - started, 1)))
        raise
    points = [search.point_record(p) for p in result.points]
    for point in points:
        if point["charge_fc"] in (table.FAILED, table.OUT_OF_RANGE):
            bound = "no lower bound" if point["lower_fc"] is None else f"lower bound {point['lower_fc']:.4g} fC"
            why = (point.get("error") if point["charge_fc"] == table.FAILED
                   else f"the struck net leaves the range from {point['exit_fc']:.4g} fC")
            print(f"amquell: {search.describe(planned_sweep)}, fanout {point['fanout']}, {spec.axis} "
                  f"{point['tau_ps']:g}: {point['charge_fc']}, {bound}: {why}", file=sys.stderr)
    dump(layout.path(f"sweep_{number}.json"),
         dict(entry, points=points, axis=spec.axis, transients=result.transients, run=run_id(cfg),
              seconds=round(time.monotonic() - started, 1)))


def grid_of(cfg, layout, passed):
    """The cell's critical-charge grid at a playback pass: the configuration's, then each refinement's."""
    if passed == 0:
        return playback.first_grid(cfg.fanouts, cfg.pulses)
    return fetch(layout.grid(passed))


def check_pass(cfg, passed):
    if not 0 <= passed <= cfg.playback.passes:
        raise AmquellError(f"playback pass {passed} is not one of 0 to {cfg.playback.passes}")


def play(cfg, build, cell_name, corner_name, number, passed):
    started = time.monotonic()
    check_pass(cfg, passed)
    layout, corner, entry, cell = planned(cfg, build, cell_name, corner_name, "sweeps", number)
    if entry["status"] != "searched":
        raise AmquellError(f"{cell_name}: sweep {number} is {entry['status']} and has no table to play back")
    spec = cfg.pulse(entry["pulse"])
    grid = grid_of(cfg, layout, passed)
    fanouts, taus = grid["fanouts"], grid["axes"][spec.name]
    if passed == 0:
        previous = fetch(layout.path(f"sweep_{number}.json"))
        before, spent, seconds = [], {"table": previous["transients"], "playback": 0}, previous["seconds"]
    else:
        previous = fetch(layout.playback(number, passed - 1))
        before, spent, seconds = previous["playback"], previous["spent"], previous["seconds"]

    planned_sweep = search.planned_sweep(cell_name, entry)
    where = search.describe(planned_sweep)
    fresh = playback.Fresh(planned_sweep, cell, inverter(cfg, layout), corner, kit.model_path(cfg, corner),
                           kit.osdi_path(cfg), playback.replace_axis(spec, taus), fanouts, cfg.search,
                           layout.runs / f"playback_{number}_{passed}", ranges.load_flavour(cfg, layout.flavour))
    points = playback.grow(fresh, previous["points"], fanouts, taus, spec, corner.vdd, cfg.search, where)
    grown = fresh.count
    entries = playback.play(fresh, points, fanouts, taus, spec, corner.vdd, cfg.search, cfg.playback, where, before)
    spent = {"table": spent["table"] + grown, "playback": spent["playback"] + fresh.count - grown}
    dump(layout.playback(number, passed),
         dict(entry, points=points, fanouts=fanouts, axis=taus, playback=entries, spent=spent, passed=passed,
              run=run_id(cfg), seconds=round(seconds + time.monotonic() - started, 1)))


def grid(cfg, build, cell_name, corner_name, passed):
    if passed < 1:
        raise AmquellError("grid 0 is the configuration's; refinement starts at pass 1")
    check_pass(cfg, passed)
    layout = Layout(build, cell_name, corner_name)
    plan = fetch(layout.path("states.json"))
    records = {number: fetch(layout.playback(number, passed - 1))
               for number, entry in enumerate(plan["sweeps"]) if entry["status"] == "searched"}
    misses = playback.misses_of(records)
    refined = playback.refine(grid_of(cfg, layout, passed - 1), misses)
    dump(layout.grid(passed), dict(refined, passed=passed, run=run_id(cfg),
                                   misses=[playback.miss_record(miss) for miss in misses]))


def point(cfg, build, cell_name, corner_name, number, fanout, tau):
    """One row of a built cell played back at a point chosen by hand, against the table of its last pass."""
    layout, corner, entry, cell = planned(cfg, build, cell_name, corner_name, "sweeps", number)
    record = fetch(layout.playback(number, cfg.playback.passes))
    spec = cfg.pulse(entry["pulse"])
    fanouts, taus = record["fanouts"], record["axis"]
    fanout = int(fanout) if fanout.is_integer() else fanout
    target = playback.chosen_target(fanout, tau, fanouts, taus)
    planned_sweep = search.planned_sweep(cell_name, entry)
    where = search.describe(planned_sweep)
    name = f"point_{number}_f{fanout}_t{tau:g}"
    fresh = playback.Fresh(planned_sweep, cell, inverter(cfg, layout), corner, kit.model_path(cfg, corner),
                           kit.osdi_path(cfg), playback.replace_axis(spec, taus), fanouts, cfg.search,
                           layout.runs / name, ranges.load_flavour(cfg, layout.flavour))
    found = playback.play_target(fresh, record["points"], fanouts, taus, spec, corner.vdd, cfg.search, target, where)
    kind = "bound" if found["bound"] else "value"
    table_value = "none" if found["table_fc"] is None else f"{found['table_fc']:.4g} fC"
    value = found["fresh_fc"] if isinstance(found["fresh_fc"], str) else f"{found['fresh_fc']:.4g} fC"
    figure = "-" if found["error"] is None else f"{found['error']:.3g}"
    print(f"{where}, fanout {fanout}, {spec.axis} {tau:g}, run {run_id(cfg)}")
    print(f"table {kind} {table_value}, fresh {value} (ceiling {found['ceiling_fc']:.4g} fC) "
          f"in {found['runs']} transients: error {figure}, {'agrees' if found['agrees'] else 'misses'}"
          + (f" ({found['note']})" if found.get("note") else ""))


def cell_rows(layout, plan, failures=False, passed=None):
    """One row per planned sweep, with the charges of every searched one; with failures, a failed sweep's error.

    A failed grid point keeps its charge as failed, and its lower bound and error go in the row's failed map; an
    out_of_range point's lower bound and exit charge go in the row's out_of_range map, which only a row with such a
    point holds. With passed, the charges and playback of that pass, else those of the sweep alone.
    """
    rows = []
    for n, entry in enumerate(plan["sweeps"]):
        row = {"state": states.label(entry["state"]), "node": entry["net"], "strike": entry["strike"],
               "device": entry["device"], "output": entry["output"], "pulse": entry["pulse"],
               "status": entry["status"], "area_um2": entry["area_um2"], "charges": {}}
        failed = layout.path(f"sweep_{n}.failed.json")
        if failures and entry["status"] == "searched" and failed.is_file():
            record = fetch(failed)
            rows.append(dict(row, status="failed", error=record["error"].splitlines()[0], run=record["run"]))
            continue
        if entry["status"] == "searched":
            done = fetch(layout.path(f"sweep_{n}.json") if passed is None else layout.playback(n, passed))
            row["charges"] = {search.point_key(p["tau_ps"], p["fanout"]): p["charge_fc"] for p in done["points"]}
            row["failed"] = {search.point_key(p["tau_ps"], p["fanout"]): {"lower_fc": p.get("lower_fc"),
                                                                          "error": p.get("error")}
                             for p in done["points"] if p["charge_fc"] == table.FAILED}
            outside = {search.point_key(p["tau_ps"], p["fanout"]): {"lower_fc": p.get("lower_fc"),
                                                                    "exit_fc": p.get("exit_fc")}
                       for p in done["points"] if p["charge_fc"] == table.OUT_OF_RANGE}
            if outside:
                row[table.OUT_OF_RANGE] = outside
            row["runs"] = [p["runs"] for p in done["points"]]
            row["transients"] = done["transients"] if passed is None else done["spent"]["table"]
            row["seconds"] = done.get("seconds")
            row["run"] = done["run"]
            if passed is not None:
                row["playback"] = done["playback"]
                row["playback_transients"] = done["spent"]["playback"]
        rows.append(row)
    return rows


def least_per_output(plan, rows):
    least = {}
    for output in plan["outputs"]:
        found = table.least_value(rows, output)
        least[output] = {"charge_fc": found.charge_fc, "reason": found.reason, "refused": found.refused,
                         "pulse": found.row["pulse"] if found.row else None,
                         "state": found.row["state"] if found.row else None,
                         "node": found.row["node"] if found.row else None,
                         "strike": found.row["strike"] if found.row else None, "point": found.point}
    return least
