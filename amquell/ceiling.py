import dataclasses
import json
from pathlib import Path

from amquell import AmquellError, search
from amquell.states import label

# the study point: fanout 1 and each spec's shortest constant
FANOUTS = (1,)


def ceiling_transient(text, ceiling_fc):
    """The first transient of a search, which must be the run at the ceiling."""
    found = search.transients(text)
    if not found:
        raise AmquellError("the search ran no transient")
    first = found[0]
    if abs(first.charge_fc - ceiling_fc) > 1e-4 * ceiling_fc:
        raise AmquellError(f"the first transient ran {first.charge_fc:.6g} fC, not the ceiling {ceiling_fc:.6g} fC")
    return first, len(found)


def study_row(sweep, cell, load, corner, models, osdi, spec, limits, folder):
    spec = dataclasses.replace(spec, axis_values=spec.axis_values[:1])
    output, bad, ceilings = search.simulate(sweep, cell, load, corner, models, osdi, spec, FANOUTS, limits, folder)
    record = {"state": label(sweep.state), "net": sweep.net, "strike": sweep.strike, "output": sweep.output,
              "pulse": spec.name, spec.axis: spec.axis_values[0], "ceiling_fc": ceilings[0]}
    first, runs = ceiling_transient(output, ceilings[0])
    record.update(flipped=first.flipped, last_ps=first.last_ps, end_ps=first.end_ps, finished=first.finished,
                  transients=runs)
    try:
        point = search.parse(output, sweep, FANOUTS, list(spec.axis_values), ceilings).points[0]
        record["charge_fc"] = point.charge_fc
    except AmquellError as error:
        record["charge_fc"] = None
        record["error"] = str(error).splitlines()[0]
    if bad and "error" not in record:
        record["error"] = bad[0]
    return record


def summary(records):
    """Per cell: rows, ceiling transients that finished, and the rows whose ceiling did not."""
    lines = []
    cells = sorted({r["cell"] for r in records})
    if not cells:
        raise AmquellError("the ceiling study holds no row")
    for cell in cells:
        rows = [r for r in records if r["cell"] == cell]
        unfinished = [r for r in rows if not r["finished"]]
        flipped = sum(1 for r in rows if r["flipped"])
        failed = [r for r in rows if r.get("error")]
        lines.append(f"{cell} {rows[0]['corner']}: {len(rows)} rows, {len(rows) - len(unfinished)} ceiling transients "
                     f"finished ({flipped} flipped), {len(unfinished)} stopped early, {len(failed)} searches failed")
        for row in unfinished:
            lines.append(f"  stopped: {row['net']} at {row['state']}, {row['strike']}, output {row['output']}, "
                         f"{row['pulse']}, {row['ceiling_fc']:.4g} fC, at {row['last_ps']:.4g} of {row['end_ps']:.4g} ps")
        for row in failed:
            lines.append(f"  failed: {row['net']} at {row['state']}, {row['strike']}, output {row['output']}, "
                         f"{row['pulse']}: {row['error']}")
    return "\n".join(lines) + "\n"


def read(paths):
    records = []
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AmquellError(f"{path} is missing: run its ceiling target first")
        records += json.loads(path.read_text())["rows"]
    return records
