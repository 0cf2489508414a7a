import argparse
import dataclasses
import datetime
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from amquell import (AmquellError, ceiling, config as configuration, csvout, edge, index, kit, liberty, mapping,
                     netlist, paths, playback, qa, report, search, states, table, timing)

# contacted diffusion length: the least gate spacing GATE.S.2, 34 nm, which is the 54 nm gate pitch GATE.S.1 less
# the 20 nm gate width GATE.W.1 (ASAP7 PDK Design Rule Manual, Table 3.4.1)
DIFFUSION_UM = 0.034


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


def dump(path, data):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(path.suffix + ".partial")
    temporary.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def fetch(path):
    if not path.is_file():
        raise AmquellError(f"{path} is missing: run its make target first")
    return json.loads(path.read_text())


def fin_pitch_um(models_file):
    match = re.search(r"fpitch\s*=\s*([0-9.eE+-]+)", Path(models_file).read_text())
    if not match:
        raise AmquellError(f"{models_file}: no fpitch in the model card")
    return float(match.group(1)) * 1e6


def load_cell(cfg, cell):
    _, flavour = configuration.split_name(cell)
    return netlist.read(kit.netlist_path(cfg, flavour), cell)


def command_plan(cfg, args):
    lines = []
    if any(cfg.has_charge(cell, corner) for corner in cfg.corners for cell in cfg.cells):
        lines.append(f"QCRIT = {Path(args.build) / 'qcrit.csv'}")
    for corner in cfg.corners:
        for cell in cfg.cells:
            layout = Layout(args.build, cell, corner)
            lines += [f"CELL_MAKEFILES += {layout.makefile}",
                      f"CELL_LIBS_{layout.flavour}_{corner} += {layout.folder / (cell + '.lib')}",
                      f"{layout.makefile}: $(CONFIG) decks/op.sp",
                      f"\t$(SUBMIT) $(AMQUELL) states {cell} {corner}",
                      f"-include {layout.makefile}"]
            if not cfg.has_charge(cell, corner):
                continue
            lines.append(f"CELL_CSVS += {layout.folder / (cell + '.qcrit.csv')}")
            study = ceiling_file(args.build, cell, corner)
            lines += [f"CEILING_FILES += {study}",
                      f"{study}: $(CONFIG) decks/strike.sp",
                      f"\t$(SUBMIT) $(AMQUELL) ceiling {cell} {corner}"]
        for flavour in sorted({configuration.split_name(c)[1] for c in cfg.cells}):
            merged = Path(args.build) / "lib" / corner / f"{liberty.library_name(flavour, corner)}.lib"
            lines += [f"LIBS += {merged}",
                      f"{merged}: $(CELL_LIBS_{flavour}_{corner})",
                      f"\t$(AMQUELL) merge-lib {merged} $^"]
    print("\n".join(lines))


def command_states(cfg, args):
    layout = Layout(args.build, args.cell, args.corner)
    corner = cfg.corner(args.corner)
    cell = load_cell(cfg, args.cell)
    models = kit.model_path(cfg, corner)
    found = states.analyse(cell, corner, models, layout.runs / "op", kit.osdi_path(cfg),
                           fin_pitch_um(models), DIFFUSION_UM)
    charge = cfg.has_charge(args.cell, args.corner)
    sweeps = []
    for strike in found.strikes if charge else []:
        vector = found.vectors.index(strike.state)
        for output in cell.outputs:
            entry = {"state": strike.state, "net": strike.net, "strike": strike.kind, "device": strike.device,
                     "node": strike.node, "area_um2": strike.area_um2, "output": output,
                     "output_level": found.levels[vector][output],
                     "status": "searched" if output in strike.outputs else "no_path"}
            for spec in cfg.pulses:
                sweeps.append(dict(entry, pulse=spec.name))
    arcs = [{"input": a.input, "output": a.output, "sense": a.sense, "side": a.side, "when": a.when,
             "sdf_cond": a.sdf_cond} for a in found.arcs]
    data = {"cell": args.cell, "inputs": cell.inputs, "outputs": cell.outputs, "functions": found.functions,
            "vectors": found.vectors, "voltages": found.voltages, "levels": found.levels,
            "cones": {k: sorted(v) for k, v in found.cones.items()}, "arcs": arcs, "charge": charge, "sweeps": sweeps}
    dump(layout.path("states.json"), data)

    searched = [n for n, s in enumerate(sweeps) if s["status"] == "searched"]
    last = cfg.playback.passes
    parts = [layout.playback(n, last) for n in searched]
    parts += [layout.path(f"arc_{n}.json") for n in range(len(arcs))] + [layout.path("pins.json")]
    rules = []
    for n in searched:
        rules += [f"{layout.path(f'sweep_{n}.json')}: {layout.makefile} decks/strike.sp",
                  f"\t$(SUBMIT) $(AMQUELL) sweep {args.cell} {args.corner} {n}"]

    # playback and refinement: pass p plays back every row on grid p, and grid p + 1 answers its misses
    for passed in range(last + 1 if charge else 0):
        for n in searched:
            before = (layout.path(f"sweep_{n}.json") if passed == 0
                      else f"{layout.playback(n, passed - 1)} {layout.grid(passed)}")
            rules += [f"{layout.playback(n, passed)}: {before} decks/strike.sp",
                      f"\t$(SUBMIT) $(AMQUELL) playback {args.cell} {args.corner} {n} {passed}"]
        if passed:
            rules += [f"{layout.grid(passed)}: {' '.join(str(layout.playback(n, passed - 1)) for n in searched)}",
                      f"\t$(AMQUELL) grid {args.cell} {args.corner} {passed}"]
    given = f" {cfg.timing_index}" if cfg.timing_index else ""
    if cfg.timing.edge == "recorded":
        given += f" {cfg.edges_path(args.corner)}"
    for n in range(len(arcs)):
        rules += [f"ARC_FILES += {layout.path(f'arc_{n}.json')}",
                  f"{layout.path(f'arc_{n}.json')}: {layout.makefile} decks/arc.sp{given}",
                  f"\t$(SUBMIT) $(AMQUELL) arc {args.cell} {args.corner} {n}"]
    rules += [f"{layout.path('pins.json')}: {layout.makefile} decks/cap.sp",
              f"\t$(SUBMIT) $(AMQUELL) pins {args.cell} {args.corner}"]
    suffixes = ("json", "lib", "qcrit.csv", "playback.csv") if charge else ("json", "lib")
    outputs = [layout.folder / f"{args.cell}.{suffix}" for suffix in suffixes]
    rules += [f"{' '.join(map(str, outputs))} &: {' '.join(map(str, parts))}",
              f"\t$(AMQUELL) cell {args.cell} {args.corner}"]
    layout.makefile.write_text("\n".join(rules) + "\n")


def sweep_of(cell, entry):
    return search.Sweep(cell, entry["state"], entry["net"], entry["strike"], entry["device"], entry["node"],
                        entry["output"], entry["output_level"], entry["pulse"])


def planned(cfg, args, kind):
    layout = Layout(args.build, args.cell, args.corner)
    plan = fetch(layout.path("states.json"))
    if not 0 <= args.number < len(plan[kind]):
        raise AmquellError(f"{args.cell}: no {kind[:-1]} {args.number}")
    return layout, cfg.corner(args.corner), plan[kind][args.number], load_cell(cfg, args.cell)


def command_sweep(cfg, args):
    started = time.monotonic()
    layout, corner, entry, cell = planned(cfg, args, "sweeps")
    load = load_cell(cfg, configuration.full_name("INVx1", layout.flavour))
    spec = cfg.pulse(entry["pulse"])
    sweep = sweep_of(args.cell, entry)
    # a sweep that fails leaves a record that names its error, so that a summary can list it, and the job fails;
    # failed grid points are part of a finished sweep and are only named
    failed = layout.path(f"sweep_{args.number}.failed.json")
    failed.unlink(missing_ok=True)
    try:
        result = search.run_sweep(sweep, cell, load, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg), spec,
                                  cfg.fanouts, cfg.search, layout.runs / f"sweep_{args.number}")
    except AmquellError as error:
        dump(failed, dict(entry, error=str(error), run=run_id(cfg), seconds=round(time.monotonic() - started, 1)))
        raise
    points = [search.point_record(p) for p in result.points]
    for point in points:
        if point["charge_fc"] == table.FAILED:
            bound = "no lower bound" if point["lower_fc"] is None else f"lower bound {point['lower_fc']:.4g} fC"
            print(f"amquell: {search.describe(sweep)}, fanout {point['fanout']}, {spec.axis} {point['tau_ps']:g}: "
                  f"failed, {bound}: {point.get('error')}", file=sys.stderr)
    dump(layout.path(f"sweep_{args.number}.json"),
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


def command_playback(cfg, args):
    started = time.monotonic()
    check_pass(cfg, args.passed)
    layout, corner, entry, cell = planned(cfg, args, "sweeps")
    if entry["status"] != "searched":
        raise AmquellError(f"{args.cell}: sweep {args.number} is {entry['status']} and has no table to play back")
    spec = cfg.pulse(entry["pulse"])
    grid = grid_of(cfg, layout, args.passed)
    fanouts, taus = grid["fanouts"], grid["axes"][spec.name]
    if args.passed == 0:
        previous = fetch(layout.path(f"sweep_{args.number}.json"))
        before, spent, seconds = [], {"table": previous["transients"], "playback": 0}, previous["seconds"]
    else:
        previous = fetch(layout.playback(args.number, args.passed - 1))
        before, spent, seconds = previous["playback"], previous["spent"], previous["seconds"]

    sweep = sweep_of(args.cell, entry)
    where = search.describe(sweep)
    load = load_cell(cfg, configuration.full_name("INVx1", layout.flavour))
    fresh = playback.Fresh(sweep, cell, load, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                           playback.replace_axis(spec, taus), fanouts, cfg.search,
                           layout.runs / f"playback_{args.number}_{args.passed}")
    points = playback.grow(fresh, previous["points"], fanouts, taus, spec, corner.vdd, cfg.search, where)
    grown = fresh.count
    entries = playback.play(fresh, points, fanouts, taus, spec, corner.vdd, cfg.search, cfg.playback, where, before)
    spent = {"table": spent["table"] + grown, "playback": spent["playback"] + fresh.count - grown}
    dump(layout.playback(args.number, args.passed),
         dict(entry, points=points, fanouts=fanouts, axis=taus, playback=entries, spent=spent, passed=args.passed,
              run=run_id(cfg), seconds=round(seconds + time.monotonic() - started, 1)))


def command_grid(cfg, args):
    if args.passed < 1:
        raise AmquellError("grid 0 is the configuration's; refinement starts at pass 1")
    check_pass(cfg, args.passed)
    layout = Layout(args.build, args.cell, args.corner)
    plan = fetch(layout.path("states.json"))
    records = {number: fetch(layout.playback(number, args.passed - 1))
               for number, entry in enumerate(plan["sweeps"]) if entry["status"] == "searched"}
    misses = playback.misses_of(records)
    refined = playback.refine(grid_of(cfg, layout, args.passed - 1), misses)
    dump(layout.grid(args.passed), dict(refined, passed=args.passed, run=run_id(cfg),
                                        misses=[playback.miss_record(miss) for miss in misses]))


def command_point(cfg, args):
    """One row of a built cell played back at a point chosen by hand, against the table of its last pass."""
    layout, corner, entry, cell = planned(cfg, args, "sweeps")
    record = fetch(layout.playback(args.number, cfg.playback.passes))
    spec = cfg.pulse(entry["pulse"])
    fanouts, taus = record["fanouts"], record["axis"]
    fanout = int(args.fanout) if args.fanout.is_integer() else args.fanout
    target = playback.chosen_target(fanout, args.tau, fanouts, taus)
    sweep = sweep_of(args.cell, entry)
    where = search.describe(sweep)
    load = load_cell(cfg, configuration.full_name("INVx1", layout.flavour))
    name = f"point_{args.number}_f{fanout}_t{args.tau:g}"
    fresh = playback.Fresh(sweep, cell, load, corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                           playback.replace_axis(spec, taus), fanouts, cfg.search, layout.runs / name)
    found = playback.play_target(fresh, record["points"], fanouts, taus, spec, corner.vdd, cfg.search, target, where)
    kind = "bound" if found["bound"] else "value"
    table_value = "none" if found["table_fc"] is None else f"{found['table_fc']:.4g} fC"
    value = found["fresh_fc"] if isinstance(found["fresh_fc"], str) else f"{found['fresh_fc']:.4g} fC"
    figure = "-" if found["error"] is None else f"{found['error']:.3g}"
    print(f"{where}, fanout {fanout}, {spec.axis} {args.tau:g}, run {run_id(cfg)}")
    print(f"table {kind} {table_value}, fresh {value} (ceiling {found['ceiling_fc']:.4g} fC) "
          f"in {found['runs']} transients: error {figure}, {'agrees' if found['agrees'] else 'misses'}"
          + (f" ({found['note']})" if found.get("note") else ""))


def _thresholds(cfg, cell, corner):
    return kit.shipped_header(cfg, cell, corner)


def command_arc(cfg, args):
    started = time.monotonic()
    layout, corner, entry, cell = planned(cfg, args, "arcs")
    arc = states.Arc(entry["input"], entry["output"], entry["sense"], entry["side"])
    shipped = kit.shipped_index(cfg, args.cell, args.corner)
    try:
        kit_tables = shipped[entry["output"]][entry["input"]]
    except KeyError:
        raise AmquellError(f"{args.cell}: the shipped library has no arc {entry['input']} to {entry['output']}") from None
    index_1, index_2 = kit_tables["cell_rise"]
    folder, thresholds = layout.runs / f"arc_{args.number}", _thresholds(cfg, args.cell, args.corner)
    waves = edge.waveforms(cfg, args.cell, corner)
    if cfg.timing_index:
        given_1, given_2, refined_by = index.arc_index(cfg.timing_index, args.cell, args.corner, entry, index_1, index_2)
        tables, record = timing.given_grid(cell, arc, corner, cfg, folder, given_1, given_2, index_1, index_2,
                                           thresholds, waves)
        record["given"] = {"file": str(cfg.timing_index), "run": refined_by}
    else:
        tables, record = timing.refine_grid(cell, arc, corner, cfg, folder, index_1, index_2, thresholds, cfg.timing,
                                            waves)
    dump(layout.path(f"arc_{args.number}.json"),
         dict(entry, **tables, kit_index_1=list(index_1), kit_index_2=list(index_2), refinement=record,
              edge=driven_by(waves), run=run_id(cfg), seconds=round(time.monotonic() - started, 1)))


def driven_by(waves):
    return {direction: wave.liberty() for direction, wave in waves.items()}


def command_edges(cfg, args):
    driver, identifier = load_cell(cfg, edge.PREDRIVER), run_id(cfg)
    for name in args.corners or list(cfg.corners):
        corner = cfg.corner(name)
        thresholds = _thresholds(cfg, edge.PREDRIVER, name)
        found = edge.record(driver, corner, cfg, Path(args.build) / "runs" / "edges" / name, thresholds)
        edge.write(cfg.edges_path(name), found, corner, identifier, thresholds)
        print(f"{cfg.edges_path(name)}: 10 to 90 % rise {found.ten_ninety('rise', thresholds):.4g} ps, "
              f"fall {found.ten_ninety('fall', thresholds):.4g} ps")


def measure_pin(cfg, cell, corner, arcs, pin, folder):
    """Input capacitance with the side inputs of the pin's first arc, the output loaded at the middle of its index."""
    index = kit.shipped_index(cfg, cell.cell, corner.name)
    arc = next((a for a in arcs if a["input"] == pin), None)
    side = arc["side"] if arc else {other: 0 for other in cell.inputs if other != pin}
    output = arc["output"] if arc else cell.outputs[0]
    loads = index[output][pin]["cell_rise"][1] if arc else next(iter(index[output].values()))["cell_rise"][1]
    load = loads[len(loads) // 2]
    return dict(timing.pin_capacitance(cell, pin, corner, cfg, folder, load, side), load_ff=load, side=side)


def command_pins(cfg, args):
    layout = Layout(args.build, args.cell, args.corner)
    corner = cfg.corner(args.corner)
    plan = fetch(layout.path("states.json"))
    cell = load_cell(cfg, args.cell)
    pins = {pin: measure_pin(cfg, cell, corner, plan["arcs"], pin, layout.runs / f"pin_{pin}") for pin in cell.inputs}
    dump(layout.path("pins.json"), {"pins": pins, "run": run_id(cfg)})


def cell_rows(layout, plan, failures=False, passed=None):
    """One row per planned sweep, with the charges of every searched one; with failures, a failed sweep's error.

    A failed grid point keeps its charge as failed, and its lower bound and error go in the row's failed map. With
    passed, the charges and playback of that pass, else those of the sweep alone.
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
                         "node": found.row["node"] if found.row else None, "point": found.point}
    return least


def command_summary(cfg, args):
    """The critical-charge summary of every cell and corner of the profile, from the sweeps alone."""
    cells = []
    for corner in cfg.corners:
        for cell in cfg.cells:
            if not cfg.has_charge(cell, corner):
                continue
            layout = Layout(args.build, cell, corner)
            plan = fetch(layout.path("states.json"))
            rows = cell_rows(layout, plan, failures=True)
            finished = [row for row in rows if row["status"] != "failed"]
            runs = sorted({row["run"] for row in rows if "run" in row})
            shared = csvout.shared_fields(cell, layout.flavour, cfg.corner(corner), runs[-1] if runs else "none")
            cells.append({"cell": cell, "corner": corner, "rows": rows, "least": least_per_output(plan, finished),
                          "runs": runs, "csv_bytes": len(csvout.cell_csv(shared, rows).encode())})
    print(report.summary(cells))


def command_cell(cfg, args):
    layout = Layout(args.build, args.cell, args.corner)
    corner = cfg.corner(args.corner)
    plan = fetch(layout.path("states.json"))
    charge = cfg.has_charge(args.cell, args.corner)
    if charge and plan.get("charge") is False:
        raise AmquellError(f"{args.cell} {args.corner}: {layout.path('states.json')} was planned outside the charge "
                           f"scope and holds no sweep; run the states command again")
    rows = cell_rows(layout, plan, passed=cfg.playback.passes) if charge else []
    least = least_per_output(plan, rows) if charge else {}

    arcs = [fetch(layout.path(f"arc_{n}.json")) for n in range(len(plan["arcs"]))]
    waves = driven_by(edge.waveforms(cfg, args.cell, corner))
    for n, found in enumerate(arcs):
        if found.get("edge") != waves:
            made = ", ".join(wave["name"] for wave in found["edge"].values()) if found.get("edge") else "no edge"
            raise AmquellError(f"{layout.path(f'arc_{n}.json')} was made with {made}, not the configuration's "
                               f"{cfg.timing.edge} input edge: run its arc again")
    pins = fetch(layout.path("pins.json"))["pins"]
    header = _thresholds(cfg, args.cell, args.corner)
    identifier = run_id(cfg)
    corner_record = {"name": corner.name, "models": corner.models, "vdd": corner.vdd, "temp": corner.temp,
                     "extrapolated": corner.extrapolated}
    result = {"cell": args.cell, "flavour": layout.flavour, "corner": corner_record, "run": identifier,
              "area_um2": kit.cell_area(cfg, args.cell), "inputs": plan["inputs"], "outputs": plan["outputs"],
              "functions": plan["functions"], "pins": pins, "arcs": arcs, "charge": charge, "rows": rows, "least": least,
              "playback": None, "header_source": str(header["source"]),
              "waveforms": waves}
    if charge:
        result["playback"] = playback.cell_record(args.cell, args.corner, rows,
                                                  grid_of(cfg, layout, cfg.playback.passes), cfg.playback.passes)

    liberty.write_cell(layout.folder / f"{args.cell}.lib", result, header,
                       liberty.notes(corner, identifier) + [edge.note(cfg, corner.name)])
    tables = [layout.folder / f"{args.cell}.qcrit.csv", layout.folder / f"{args.cell}.playback.csv"]
    if charge:
        shared = csvout.shared_fields(args.cell, layout.flavour, corner, identifier)
        csvout.write_cell(tables[0], shared, rows)
        csvout.write_cell(tables[1], shared, playback.fresh_rows(rows))
    else:
        # outside the charge scope the cell has no CSV, so that no file of an earlier scope stands for it
        for path in tables:
            path.unlink(missing_ok=True)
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


def merged(args, merge):
    """The merge of the cells that passed playback and hold every least value.

    With none, no file is written and an earlier one is removed, so that it does not stand for this merge.
    """
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    kept = passed_playback(args.sources, target)
    if not kept:
        target.unlink(missing_ok=True)
        print(f"amquell: every cell of {target} is left out, so it is not written", file=sys.stderr)
        return
    target.write_text(merge(target, kept))


def command_merge_lib(cfg, args):
    merged(args, lambda target, kept: liberty.merge(target.stem, kept))


def command_merge_csv(cfg, args):
    merged(args, lambda target, kept: csvout.merge(kept))


def named_findings(cfg, build, cell_name, corner_name):
    """Flip present on every spec and the fanout slope on the shortest pulse, at the cell's named node."""
    kind, flavour = configuration.split_name(cell_name)
    corner = cfg.corner(corner_name)
    item = f"{cell_name} {corner_name}"
    named = cfg.named.get(kind)
    shortest = qa.shortest_pulse(cfg.pulses)

    def refused(note):
        return [qa.Finding("flip present", item, None, "every point flips", False, note),
                qa.Finding("fanout slope", item, None, "named node", False, note)]

    if named is None:
        return refused(f"{cfg.path} names no node for {kind}")
    layout = Layout(build, cell_name, corner_name)
    try:
        plan = fetch(layout.path("states.json"))
        state = states.parse_label(named.state, plan["inputs"])
        numbers = {spec.name: qa.named_sweep(plan, state, named.net, named.strike, spec.name) for spec in cfg.pulses}
        results = {name: fetch(layout.path(f"sweep_{number}.json")) for name, number in numbers.items()}
    except AmquellError as error:
        return refused(str(error))

    item = f"{cell_name} {corner_name} {named.net} {states.label(state)} {named.strike}"
    findings = []
    for spec in cfg.pulses:
        charges = {search.point_key(p["tau_ps"], p["fanout"]): p["charge_fc"] for p in results[spec.name]["points"]}
        findings.append(qa.judge_flip_present(f"{item} {spec.name}", charges))

    value = shortest.axis_values[0]
    points = {p["fanout"]: p for p in results[shortest.name]["points"] if p["tau_ps"] == value}
    slope_item = f"{item} {shortest.name} {shortest.axis} {value:g}"
    inverter_name = configuration.full_name("INVx1", flavour)
    missing = None
    try:
        capacitance = fetch(Layout(build, inverter_name, corner_name).path("pins.json"))["pins"]["A"]["capacitance"]
    except (AmquellError, KeyError) as error:
        capacitance, missing = None, f"no input capacitance of INVx1: {error}"

    # the rule bisects the table's brackets in transients of its own
    def start():
        return qa.slope_strikes(sweep_of(cell_name, plan["sweeps"][numbers[shortest.name]]), load_cell(cfg, cell_name),
                                load_cell(cfg, inverter_name), corner, kit.model_path(cfg, corner), kit.osdi_path(cfg),
                                shortest, cfg.search, Path(build) / "runs" / "qa" / "slope" / cell_name / corner_name)

    slope = qa.measured_fanout_slope(slope_item, points, capacitance, corner.vdd, start)
    return findings + [dataclasses.replace(slope, note=missing) if missing else slope]


PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"


def playback_findings(cfg, build, cell_name, corner_name, pending):
    """Each searched row's worst playback error, and each least value refused for a failed point.

    A cell with either must be out of its merged library and listed.
    """
    layout = Layout(build, cell_name, corner_name)
    merged = Path(build) / "lib" / corner_name / f"{liberty.library_name(layout.flavour, corner_name)}.lib"
    try:
        result = fetch(layout.result)
        refused = table.refusals(result.get("least"), str(layout.result))
    except AmquellError as error:
        return [qa.Finding("playback", f"{cell_name} {corner_name}", None, "at most 1", False, str(error))]

    # a library that every cell left is not written, which only a cell that is left out may find
    if not merged.is_file() and not result["playback"]["misses"] and not refused:
        return [qa.Finding("playback", f"{cell_name} {corner_name}", None, "at most 1", False,
                           f"{merged} is missing")]
    text = merged.read_text() if merged.is_file() else ""
    written = re.search(rf"^\s*cell \({re.escape(cell_name)}\)", text, re.MULTILINE) is not None
    listed = f"liberty:{cell_name}/{corner_name}/present" in pending
    return (qa.judge_playback(cell_name, corner_name, result["rows"], written, listed)
            + qa.judge_refused(cell_name, corner_name, refused, written, listed))


def command_qa(cfg, args):
    findings = []
    for spec in cfg.pulses:
        findings += qa.pulse_charge(spec, Path(args.build) / "runs" / "qa" / f"charge_{spec.name}")
    pending = qa.pending_rows(PENDING)
    # playback is an accuracy gate, which the pending list never holds
    if any(key.startswith("qa:playback") for key in pending):
        findings.append(qa.Finding("playback", "signoff/pending", None, "no row", False,
                                   "the pending list holds a playback row"))
    outside = []
    for corner in cfg.corners:
        for cell in cfg.cells:
            if not cfg.has_charge(cell, corner):
                outside.append(f"{cell} {corner}")
                continue
            findings += named_findings(cfg, args.build, cell, corner)
            findings += playback_findings(cfg, args.build, cell, corner, pending)
    qa.write_report(Path(args.build) / "qa", findings, run_id(cfg))
    print((Path(args.build) / "qa" / "summary.txt").read_text(), end="")
    if outside:
        print(f"not judged by the named-node and playback rules, outside the charge scope of the profile: "
              f"{', '.join(outside)}")
    qa.refuse_misses(findings)


# the node rerun: the shortest constant of every spec at fanouts 1 and 2
NODE_FANOUTS = (1, 2)

# enough 1 % steps to climb from the 0.01 fC floor past the 200 fC charge ceiling
LINEAR_STEPS = 1000


class Analysed:
    """A cell, its INVx1 load and its states at one corner, for runs outside the make plan."""

    def __init__(self, cfg, cell_name, corner_name, folder):
        self.cell_name = cell_name
        self.corner = cfg.corner(corner_name)
        self.cell = load_cell(cfg, cell_name)
        self.load = load_cell(cfg, configuration.full_name("INVx1", configuration.split_name(cell_name)[1]))
        self.models = kit.model_path(cfg, self.corner)
        self.osdi = kit.osdi_path(cfg)
        self.found = states.analyse(self.cell, self.corner, self.models, Path(folder) / "op", self.osdi,
                                    fin_pitch_um(self.models), DIFFUSION_UM)

    def sweep(self, strike, output, pulse_name):
        level = self.found.levels[self.found.vectors.index(strike.state)][output]
        return search.Sweep(self.cell_name, strike.state, strike.net, strike.kind, strike.device, strike.node, output,
                            level, pulse_name)

    def run(self, sweep, spec, fanouts, limits, folder):
        return search.run_sweep(sweep, self.cell, self.load, self.corner, self.models, self.osdi, spec, fanouts, limits,
                                folder)


def struck_node(cfg, args, purpose):
    """The cell analysed in a run folder of its own, and the strike that the arguments name."""
    flavour = configuration.split_name(args.cell)[1]
    state = states.parse_label(args.state, load_cell(cfg, args.cell).inputs)
    name = "_".join([args.net, "".join(f"{k}{v}" for k, v in state.items()), args.strike])
    folder = Path(args.build) / "runs" / purpose / flavour / args.corner / args.cell / name
    analysed = Analysed(cfg, args.cell, args.corner, folder)
    strike = next((s for s in analysed.found.strikes
                   if s.state == state and s.net == args.net and s.kind == args.strike), None)
    if strike is None:
        raise AmquellError(f"{args.cell}: net {args.net} takes no {args.strike} strike at {args.state}")
    if not strike.outputs:
        raise AmquellError(f"{args.cell}: net {args.net} reaches no output")
    return analysed, strike, state, folder


def command_node(cfg, args):
    analysed, strike, state, folder = struck_node(cfg, args, "node")
    corner = analysed.corner

    item = f"{args.cell} {args.corner} {args.net} {states.label(state)} {args.strike}"
    shortest = qa.shortest_pulse(cfg.pulses)
    findings = []
    for spec in cfg.pulses:
        spec = dataclasses.replace(spec, axis_values=spec.axis_values[:1])
        for output in strike.outputs:
            sweep = analysed.sweep(strike, output, spec.name)
            result = analysed.run(sweep, spec, NODE_FANOUTS, cfg.search, folder / f"sweep_{output}_{spec.name}")
            for point in result.points:
                charge = f"{point.charge_fc:.4g} fC" if point.flips else point.charge_fc
                print(f"{search.describe(sweep)}: fanout {point.fanout}, {spec.axis} {point.tau_ps:g}: {charge}")
            if output != args.net:
                continue

            # the named-node rules judge a strike on the output net itself
            findings.append(qa.judge_flip_present(f"{item} {spec.name}", result.charges()))
            if spec.name == shortest.name:
                points = {p.fanout: search.point_record(p) for p in result.points}
                # INVx1 has no side input, so its pin is measured as the pins command measures it without an arc list
                capacitance = measure_pin(cfg, analysed.load, corner, [], "A", folder / "inverter_pin")["capacitance"]

                def start():
                    return qa.slope_strikes(sweep, analysed.cell, analysed.load, corner, analysed.models,
                                            analysed.osdi, spec, cfg.search, folder / f"slope_{output}")

                findings.append(qa.measured_fanout_slope(f"{item} {spec.name} {spec.axis} {spec.axis_values[0]:g}",
                                                         points, capacitance, corner.vdd, start))

    for spec in cfg.pulses:
        findings += qa.pulse_charge(spec, folder / f"charge_{spec.name}")
    for finding in findings:
        print(finding.line())
    qa.refuse_misses(findings)


def numbers(text, kind=float):
    try:
        values = [kind(v) for v in text.split(",")]
    except ValueError:
        raise AmquellError(f"'{text}' is not a comma-separated list of numbers") from None
    if not values or any(v <= 0 for v in values):
        raise AmquellError(f"'{text}' must hold positive numbers")
    return values


def fixed_strikes(cfg, args, purpose):
    analysed, strike, state, folder = struck_node(cfg, args, purpose)
    output = args.output or (args.net if args.net in strike.outputs else strike.outputs[0])
    if output not in strike.outputs:
        raise AmquellError(f"{args.cell}: net {args.net} does not reach output {output}")
    spec = cfg.pulse(args.pulse) if args.pulse else qa.shortest_pulse(cfg.pulses)
    taus = numbers(args.taus) if args.taus else list(spec.axis_values)
    spec = dataclasses.replace(spec, axis_values=tuple(taus))
    fanouts = numbers(args.fanouts, int) if args.fanouts else list(cfg.fanouts)
    sweep = analysed.sweep(strike, output, spec.name)
    strikes = search.Strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi, spec,
                             fanouts, cfg.search, folder / f"{output}_{spec.name}")
    return strikes, sweep, spec, fanouts


def command_charges(cfg, args):
    strikes, sweep, spec, fanouts = fixed_strikes(cfg, args, "charges")
    charges = numbers(args.charges)
    print(f"{search.describe(sweep)}, run {run_id(cfg)}: F flips, . does not")
    for fanout in fanouts:
        for tau, ceiling in zip(spec.axis_values, strikes.ceilings):
            marks = []
            for charge in charges:
                if charge > ceiling * 1.0001:
                    continue
                transient = search.checked(strikes(charge, fanout, tau),
                                           f"{search.describe(sweep)}, fanout {fanout}, {spec.axis} {tau:g}")
                marks.append(f"{charge:g}{'F' if transient.flipped else '.'}")
            print(f"fanout {fanout} {spec.axis} {tau:g} (ceiling {ceiling:.4g} fC): {' '.join(marks)}")


def command_linear(cfg, args):
    """The search against a scan up from the floor in steps of the resolution, at one grid point."""
    strikes, sweep, spec, fanouts = fixed_strikes(cfg, args, "linear")
    if len(fanouts) != 1 or len(spec.axis_values) != 1:
        raise AmquellError("the linear comparison takes one fanout and one pulse constant")
    fanout, tau, ceiling = fanouts[0], spec.axis_values[0], strikes.ceilings[0]
    point = search.search_grid(strikes, fanouts, list(spec.axis_values), strikes.ceilings, strikes.vdd,
                               cfg.search, search.describe(sweep))[0]
    searched = strikes.count
    if not point.flips:
        raise AmquellError(f"the search gave {point.charge_fc} at fanout {fanout}, {spec.axis} {tau:g}: "
                           f"{search.describe(sweep)}" + (f"\n{point.error}" if point.error else ""))
    charge, linear = search.linear(lambda q: strikes(q, fanout, tau), ceiling, cfg.search, LINEAR_STEPS,
                                   search.describe(sweep))
    print(f"{search.describe(sweep)}, fanout {fanout}, {spec.axis} {tau:g}, run {run_id(cfg)}")
    print(f"search: {point.charge_fc:.5g} fC in {searched} transients")
    print(f"linear scan from {cfg.search.floor_fc:g} fC in steps of {cfg.search.resolution:g}: {charge:.5g} fC "
          f"in {linear} transients")
    print(f"ratio of transients: {linear / searched:.1f}")
    # both brackets hold the threshold of a node that flips monotonically, so they must overlap
    if max(point.lower_fc, charge / cfg.search.resolution) >= min(point.charge_fc, charge):
        raise AmquellError(f"the search ({point.lower_fc} to {point.charge_fc} fC) and the linear scan "
                           f"({charge / cfg.search.resolution:.5g} to {charge:.5g} fC) disagree")


def ceiling_file(build, cell, corner):
    return Path(build) / "ceiling" / corner / f"{cell}.json"


def command_ceiling(cfg, args):
    flavour = configuration.split_name(args.cell)[1]
    folder = Path(args.build) / "runs" / "ceiling" / flavour / args.corner / args.cell
    analysed = Analysed(cfg, args.cell, args.corner, folder)
    rows = []
    for strike in analysed.found.strikes:
        for output in strike.outputs:
            for spec in cfg.pulses:
                name = f"{len(rows)}_{strike.net}_{output}_{spec.name}"
                record = ceiling.study_row(analysed.sweep(strike, output, spec.name), analysed.cell, analysed.load,
                                           analysed.corner, analysed.models, analysed.osdi, spec, cfg.search,
                                           folder / name)
                rows.append(dict(record, cell=args.cell, corner=args.corner))
    dump(ceiling_file(args.build, args.cell, args.corner),
         {"cell": args.cell, "corner": args.corner, "current_ceiling_ma": cfg.search.current_ceiling_ma,
          "charge_ceiling_fc": cfg.search.charge_ceiling_fc, "rows": rows, "run": run_id(cfg)})


def command_ceiling_report(cfg, args):
    text = ceiling.summary(ceiling.read(args.sources))
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"amquell ceiling study, run {run_id(cfg)}, current ceiling {cfg.search.current_ceiling_ma:g} mA, "
                      f"charge ceiling {cfg.search.charge_ceiling_fc:g} fC\n" + text)
    print(target.read_text(), end="")


def command_index(cfg, args):
    arcs = index.collect(args.sources)
    builds = sorted({str(Path(source).parents[4]) for source in args.sources})
    target = Path(args.target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(index.text(index.build(arcs, builds)))
    index.read(target)
    for corner, counts in index.gained(arcs).items():
        print(f"{corner}: {len(counts['gained'])} of {counts['arcs']} arcs gained index points, "
              f"{len(counts['misses_left'])} left misses")
        for where, (slews, loads) in counts["gained"]:
            print(f"  {where}: {slews} slews, {loads} loads")
        for where in counts["misses_left"]:
            print(f"  {where}: misses left after the last pass")
    print(f"{target}: {target.stat().st_size} bytes")


# the two points at which the kit's files show the input edge most
STUDY_POINTS = (("NAND2xp33_ASAP7_75t_R", "A-Y", "cell_fall", "6 0"), ("INVx1_ASAP7_75t_R", "A-Y", "cell_fall", "6 0"))


def command_edge_study(cfg, args):
    folders = {}
    for given in args.edge:
        name, _, folder = given.partition("=")
        if not name or not folder:
            raise AmquellError(f"--edge takes NAME=FOLDER, not '{given}'")
        folders[name] = Path(folder)

    def axes(corner, cell, arc):
        pins = re.fullmatch(r"(\w+)-(\w+)(@.*)?", arc)
        if not pins:
            raise AmquellError(f"{cell}: arc '{arc}' is not INPUT-OUTPUT")
        return kit.shipped_index(cfg, cell, corner)[pins.group(2)][pins.group(1)]["cell_rise"]

    named = {corner: [point for point in STUDY_POINTS if point[0] in cfg.cells] for corner in cfg.corners}
    print(report.edge_study(folders, list(cfg.corners), axes, named))


def command_map(cfg, args):
    mapping.run(args.build, list(cfg.corners), cfg.paths, run_id(cfg), qa.pending_rows(PENDING))


def command_paths(cfg, args):
    paths.run(cfg, args.build, run_id(cfg))
    print((Path(args.build) / "paths" / "summary.txt").read_text(), end="")


def command_report(cfg, args):
    print(report.build(args.build, args.signoff))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="amquell")
    parser.add_argument("--config", default="amquell.toml")
    parser.add_argument("--profile")
    parser.add_argument("--build", default="build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("plan")
    for name in ("states", "pins", "cell", "ceiling"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
    for name in ("sweep", "arc"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
        sub.add_argument("number", type=int)
    sub = commands.add_parser("playback")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("number", type=int)
    sub.add_argument("passed", type=int, metavar="pass")
    sub = commands.add_parser("grid")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("passed", type=int, metavar="pass")
    sub = commands.add_parser("point")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("number", type=int)
    sub.add_argument("--fanout", type=float, required=True, help="a whole number of INVx1 loads")
    sub.add_argument("--tau", type=float, required=True, help="pulse axis constant in ps")
    commands.add_parser("qa")
    commands.add_parser("map")
    commands.add_parser("paths")
    commands.add_parser("summary")
    sub = commands.add_parser("node")
    sub.add_argument("cell")
    sub.add_argument("corner")
    sub.add_argument("--net", required=True)
    sub.add_argument("--state", required=True, help="every input, as 'A=0 B=1'")
    sub.add_argument("--strike", required=True, choices=("nmos_drain", "pmos_drain"))
    for name in ("charges", "linear"):
        sub = commands.add_parser(name)
        sub.add_argument("cell")
        sub.add_argument("corner")
        sub.add_argument("--net", required=True)
        sub.add_argument("--state", required=True, help="every input, as 'A=0 B=1'")
        sub.add_argument("--strike", required=True, choices=("nmos_drain", "pmos_drain"))
        sub.add_argument("--output", help="the watched output; default the struck net or its first output")
        sub.add_argument("--pulse", help="pulse spec; default the one whose slowest constant is least")
        sub.add_argument("--fanouts", help="comma-separated; default the configuration's")
        sub.add_argument("--taus", help="comma-separated axis values in ps; default the spec's")
        if name == "charges":
            sub.add_argument("--charges", required=True, help="comma-separated charges in fC")
    sub = commands.add_parser("edges")
    sub.add_argument("corners", nargs="*", help="default every corner of the configuration")
    sub = commands.add_parser("report")
    sub.add_argument("--signoff", help="report.json of a signoff run")
    sub = commands.add_parser("edge-study")
    sub.add_argument("--edge", action="append", required=True, help="NAME=FOLDER, the models folder of a signoff run")
    for name in ("merge-lib", "merge-csv", "ceiling-report", "index"):
        sub = commands.add_parser(name)
        sub.add_argument("target")
        sub.add_argument("sources", nargs="+")
    args = parser.parse_args(argv)
    try:
        cfg = configuration.load(args.config, args.profile)
        if args.command not in ("plan", "merge-lib", "merge-csv", "ceiling-report", "index", "report", "qa", "map",
                                "paths", "summary", "edges", "edge-study"):
            if args.cell not in cfg.cells:
                raise AmquellError(f"cell {args.cell} is not in the configuration")
            cfg.corner(args.corner)
        handler = globals()["command_" + args.command.replace("-", "_")]
        handler(cfg, args)
    except AmquellError as error:
        print(f"amquell: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
