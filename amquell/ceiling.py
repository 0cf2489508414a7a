import dataclasses
import json
from pathlib import Path

from amquell import AmquellError, config as configuration, search
from amquell.layout import dump, run_id
from amquell.probe import Analysed
from amquell.states import label
from amquell.table import FAILED, OUT_OF_RANGE

# the study point: fanout 1 and each spec's shortest constant
FANOUTS = (1,)

# a row whose ceiling transient stops early is tried again at half the current ceiling, this many times at most
HALVINGS = 4


def study_point(strikes, tau_ps, vdd, limits, where):
    """The search of one row at fanout 1, whose first transient is the one at the ceiling."""
    tried = []

    def run(charge_fc, fanout, tau):
        tried.append(strikes(charge_fc, fanout, tau))
        return tried[-1]

    ceiling_fc = strikes.ceilings[0]
    record = {"current_ceiling_ma": limits.current_ceiling_ma, "ceiling_fc": ceiling_fc, "charge_fc": None}
    try:
        point = search.search_grid(run, FANOUTS, [tau_ps], strikes.ceilings, vdd, limits, where)[0]
        record["charge_fc"] = point.charge_fc
        if point.error:
            record.update(error=point.error.splitlines()[0], lower_fc=point.lower_fc)
        if point.charge_fc == OUT_OF_RANGE:
            record.update(lower_fc=point.lower_fc, exit_fc=point.exit_fc)
    except AmquellError as error:
        record["error"] = str(error).splitlines()[0]
    if not tried:
        raise AmquellError(f"the search of {where} ran no transient: {record.get('error')}")
    if abs(tried[0].charge_fc - ceiling_fc) > 1e-9 * ceiling_fc:
        raise AmquellError(f"the search of {where} did not start at its ceiling of {ceiling_fc:.4g} fC")
    first = tried[0]
    record.update(flipped=first.flipped, exited=first.exited, last_ps=first.last_ps, end_ps=first.end_ps,
                  finished=first.finished, transients=len(tried))
    return record


def study_row(sweep, cell, load, corner, models, osdi, spec, limits, folder, ranges_record):
    """The row at the configured current ceiling, then at half of it each time its ceiling transient stops early."""
    spec = dataclasses.replace(spec, axis_values=spec.axis_values[:1])
    record = {"state": label(sweep.state), "net": sweep.net, "strike": sweep.strike, "output": sweep.output,
              "pulse": spec.name, spec.axis: spec.axis_values[0], "tries": []}
    for step in range(HALVINGS + 1):
        tried = dataclasses.replace(limits, current_ceiling_ma=limits.current_ceiling_ma / 2 ** step)
        strikes = search.Strikes(sweep, cell, load, corner, models, osdi, spec, FANOUTS, tried, folder / f"try_{step}",
                                 ranges_record)
        record["tries"].append(study_point(strikes, spec.axis_values[0], corner.vdd, tried, search.describe(sweep)))
        if record["tries"][-1]["finished"]:
            break
    record.update(record["tries"][0])
    finished = [t["current_ceiling_ma"] for t in record["tries"] if t["finished"]]
    record["finished_ma"] = finished[0] if finished else None
    return record


def outcome(row):
    charge = row.get("charge_fc")
    if isinstance(charge, float):
        return f"{charge:.4g} fC"
    if charge in (FAILED, OUT_OF_RANGE):
        bound = row.get("lower_fc")
        return f"{charge}, bound {bound:.4g} fC" if bound is not None else f"{charge}, no bound"
    return str(charge)


def summary(records):
    """Per cell: rows, ceiling transients that finished, and the rows whose ceiling did not."""
    lines = []
    groups = sorted({(r["corner"], r["cell"]) for r in records})
    if not groups:
        raise AmquellError("the ceiling study holds no row")
    for corner, cell in groups:
        rows = [r for r in records if r["cell"] == cell and r["corner"] == corner]
        unfinished = [r for r in rows if not r["finished"]]
        flipped = sum(1 for r in rows if r["flipped"])
        failed = [r for r in rows if r["finished"] and r.get("error")]
        lines.append(f"{cell} {corner}: {len(rows)} rows, {len(rows) - len(unfinished)} ceiling transients "
                     f"finished ({flipped} flipped), {len(unfinished)} stopped early, {len(failed)} searches failed")
        for row in unfinished:
            settled = "none finished" if row["finished_ma"] is None else f"finished at {row['finished_ma']:g} mA"
            lines.append(f"  stopped: {row['net']} at {row['state']}, {row['strike']}, output {row['output']}, "
                         f"{row['pulse']}, {row['ceiling_fc']:.4g} fC, at {row['last_ps']:.4g} of {row['end_ps']:.4g} ps; "
                         f"{settled}; searched under the stop: {outcome(row)}")
        for row in failed:
            lines.append(f"  failed: {row['net']} at {row['state']}, {row['strike']}, output {row['output']}, "
                         f"{row['pulse']}: {row['error']}")
    settled = [r["finished_ma"] for r in records]
    if None in settled:
        lines.append(f"study: {settled.count(None)} rows finished at no current ceiling tried")
    else:
        lines.append(f"study: every ceiling transient finishes at a current ceiling of {min(settled):g} mA")
    return "\n".join(lines) + "\n"


def read(paths):
    records = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AmquellError(f"{path} is missing: run its ceiling target first")
        records += json.loads(path.read_text())["rows"]
    return records


def study_file(build, cell, corner):
    return Path(build) / "ceiling" / corner / f"{cell}.json"


def study(cfg, build, cell_name, corner_name):
    """The ceiling transient and the search under it of every row of the cell, at fanout 1 and the shortest constants."""
    flavour = configuration.split_name(cell_name)[1]
    folder = Path(build) / "runs" / "ceiling" / flavour / corner_name / cell_name
    analysed = Analysed(cfg, cell_name, corner_name, folder)
    rows = []
    for strike in analysed.found.strikes:
        for output in strike.outputs:
            for spec in cfg.pulses:
                name = f"{len(rows)}_{strike.net}_{output}_{spec.name}"
                record = study_row(analysed.sweep(strike, output, spec.name), analysed.cell, analysed.load,
                                   analysed.corner, analysed.models, analysed.osdi, spec, cfg.search, folder / name,
                                   analysed.ranges)
                rows.append(dict(record, cell=cell_name, corner=corner_name))
    dump(study_file(build, cell_name, corner_name),
         {"cell": cell_name, "corner": corner_name, "current_ceiling_ma": cfg.search.current_ceiling_ma,
          "charge_ceiling_fc": cfg.search.charge_ceiling_fc, "rows": rows, "run": run_id(cfg)})


def write_report(cfg, target, sources):
    text = summary(read(sources))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"amquell ceiling study, run {run_id(cfg)}, current ceiling {cfg.search.current_ceiling_ma:g} mA, "
                      f"charge ceiling {cfg.search.charge_ceiling_fc:g} fC\n" + text)
    print(target.read_text(), end="")
