import dataclasses
import math
from dataclasses import dataclass
from numbers import Integral, Real

from amquell import AmquellError, search
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE, refine_axis

# a fresh value agrees with the table within the larger of these
RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND_FC = 0.1

# a playback constant this close to a grid constant, as a share of it, is on the grid
SAME_SHARE = 1e-6


@dataclass(frozen=True)
class Target:
    fanout: int
    tau_ps: float
    fanout_interval: int | None
    tau_interval: int


@dataclass(frozen=True)
class Expected:
    value_fc: float | None
    bound: bool
    failed: str | None = None


def tau_points(axis, fraction):
    return [a * (b / a) ** fraction for a, b in zip(axis, axis[1:])]


def fanout_points(fanouts, fraction):
    """The whole fanout nearest a + fraction * (b - a) inside each interval (a, b) that holds one, by interval."""
    found = {}
    for i, (a, b) in enumerate(zip(fanouts, fanouts[1:])):
        inside = range(a + 1, b)
        if inside:
            aim = a + fraction * (b - a)
            found[i] = min(inside, key=lambda f: (abs(f - aim), f))
    return found


def targets(fanouts, taus, settings):
    """The row's playback points: one in every cell of the grid, a pulse interval with a load interval.

    Cells are taken load interval by load interval, each through the pulse intervals in order, so the last point
    lies in the last interval of both axes.
    """
    if len(taus) < 2 or len(fanouts) < 2:
        raise AmquellError(f"playback needs two grid points on each axis, got fanouts {list(fanouts)} and "
                           f"constants {list(taus)}")
    constants = tau_points(taus, settings.tau_fraction)

    # where no load interval holds a whole fanout the load axis is exact, and the points take its last fanout
    loads = sorted(fanout_points(fanouts, settings.fanout_fraction).items()) or [(None, fanouts[-1])]
    chosen = [Target(fanout, constant, interval, ti) for interval, fanout in loads
              for ti, constant in enumerate(constants)]
    for target in chosen:
        check_target(target.fanout, target.tau_ps, fanouts, taus)
    return chosen


def check_target(fanout, tau_ps, fanouts, taus):
    """Refuses a point that the deck cannot load or that lies on the grid, where it would be compared with itself."""
    if isinstance(fanout, bool) or not isinstance(fanout, Integral):
        raise AmquellError(f"playback fanout {fanout!r} is not a whole number of INVx1 loads")
    if not fanouts[0] <= fanout <= fanouts[-1]:
        raise AmquellError(f"playback fanout {fanout} lies outside the grid {list(fanouts)}")
    exact_load = not fanout_points(fanouts, 0.5)
    if fanout in fanouts and not exact_load:
        raise AmquellError(f"playback fanout {fanout} is a grid fanout of {list(fanouts)}")
    if not (isinstance(tau_ps, Real) and taus[0] < tau_ps < taus[-1]):
        raise AmquellError(f"playback constant {tau_ps!r} ps lies outside the grid {list(taus)}")
    near = [t for t in taus if abs(tau_ps - t) <= SAME_SHARE * t]
    if near:
        raise AmquellError(f"playback constant {tau_ps:g} ps is the grid constant {near[0]:g} ps")


def _weights(index, value, name):
    """The grid positions that carry weight at value, with their weights in log space: one where it lies on the grid."""
    if any(b <= a for a, b in zip(index, index[1:])):
        raise AmquellError(f"{name} axis must rise strictly: {list(index)}")
    if not (isinstance(value, Real) and index[0] <= value <= index[-1]):
        raise AmquellError(f"{name} {value!r} lies outside the grid [{index[0]:g}, {index[-1]:g}]")
    for i, point in enumerate(index):
        if value == point:
            return [(i, 1.0)]
    i = max(k for k, point in enumerate(index) if point < value)
    share = math.log(value / index[i]) / math.log(index[i + 1] / index[i])
    return [(i, 1.0 - share), (i + 1, share)]


def _charge(value, where):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
        raise AmquellError(f"{where}: {value!r} is neither a positive charge nor '{NO_FLIP}', '{FAILED}' or "
                           f"'{OUT_OF_RANGE}'")
    return float(value)


def grid_value(point, where):
    """One grid point of the table: its charge, its ceiling where no_flip, its lower bound where failed or
    out_of_range.

    A failed point without a lower bound has no value and carries the first line of its error, and an out_of_range
    point without one a note of its exit.
    """
    charge = point["charge_fc"]
    if charge == NO_FLIP:
        return Expected(_charge(point["ceiling_fc"], f"{where}, ceiling"), True)
    if charge == OUT_OF_RANGE:
        exit_fc = _charge(point.get("exit_fc"), f"{where}, exit charge")
        if point.get("lower_fc") is None:
            return Expected(None, True, f"the struck net leaves the range from {exit_fc:.4g} fC, the floor included")
        return Expected(_charge(point["lower_fc"], f"{where}, lower bound"), True)
    if charge != FAILED:
        return Expected(_charge(charge, where), False)
    error = point.get("error")
    if not isinstance(error, str) or not error.strip():
        raise AmquellError(f"{where}: failed point carries no error: {error!r}")
    error = error.strip().splitlines()[0]
    if point.get("lower_fc") is None:
        return Expected(None, True, error)
    return Expected(_charge(point["lower_fc"], f"{where}, lower bound"), True)


def expected(points, fanouts, taus, fanout, tau_ps, where):
    """The table at a point off the grid: log Q interpolated bilinearly in log fanout and log tau.

    A no_flip corner enters at its ceiling and a failed or out_of_range one at its lower bound, and each makes the
    result a lower bound. A failed or out_of_range corner without a lower bound leaves no value.
    """
    by_point = {(p["fanout"], p["tau_ps"]): p for p in points}
    grid = {}
    for f in fanouts:
        for t in taus:
            point = by_point.get((f, t))
            if point is None:
                raise AmquellError(f"{where}: no grid value at fanout {f}, tau {t:g} ps")
            grid[(f, t)] = grid_value(point, f"{where}, fanout {f}, tau {t:g} ps")

    weights = [((fanouts[i], taus[j]), a * b)
               for i, a in _weights(fanouts, fanout, "fanout") for j, b in _weights(taus, tau_ps, "tau")]
    bound = any(grid[key].bound for key, _ in weights)
    missing = [f"grid point at fanout {f}, tau {t:g} ps failed with no lower bound: {grid[(f, t)].failed}"
               for (f, t), _ in weights if grid[(f, t)].value_fc is None]
    if missing:
        return Expected(None, bound, missing[0])
    value = math.exp(sum(weight * math.log(grid[key].value_fc) for key, weight in weights))
    return Expected(value, bound)


def tolerance(charge_fc):
    return max(RELATIVE_BOUND * charge_fc, ABSOLUTE_BOUND_FC)


def error(table, fresh_fc, fresh_ceiling_fc, where, fresh_lower_fc=None):
    """The playback figure, where at most 1 agrees: the distance to the table over the larger of 5 % and 0.1 fC.

    A no_flip, fresh or in the table, is a lower bound at its ceiling, so only a value below a bound counts. A failed
    or out_of_range fresh search meets a table bound at its own lower bound. None is no figure, a miss: a table
    without a value, or a failed or out_of_range fresh search against a table value or without a lower bound.
    """
    if table.value_fc is None:
        return None
    if fresh_fc in (FAILED, OUT_OF_RANGE):
        if not table.bound or fresh_lower_fc is None:
            return None
        lower = _charge(fresh_lower_fc, f"{where}, fresh lower bound")
        return max(0.0, table.value_fc - lower) / tolerance(lower)
    if fresh_fc == NO_FLIP:
        if table.bound:
            return 0.0
        ceiling = _charge(fresh_ceiling_fc, f"{where}, fresh ceiling")
        return max(0.0, ceiling - table.value_fc) / tolerance(ceiling)
    fresh = _charge(fresh_fc, f"{where}, fresh value")
    if table.bound:
        return max(0.0, table.value_fc - fresh) / tolerance(fresh)
    return abs(fresh - table.value_fc) / tolerance(fresh)


def worst(entries):
    """The entry of greatest error, a point without a figure above every figure, the first of equals."""
    if not entries:
        raise AmquellError("no playback point to judge")

    def rank(entry):
        figure = entry.get("error")
        if figure is None:
            failed = (entry.get("fresh_fc") in (FAILED, OUT_OF_RANGE)
                      or ("table_fc" in entry and entry["table_fc"] is None))
            if not failed:
                raise AmquellError(f"playback point {entry!r} holds neither an error nor a failed or out_of_range "
                               f"search or a table")
            return math.inf
        return figure

    ranks = [rank(entry) for entry in entries]
    return entries[ranks.index(max(ranks))]


def refined_fanout(low, high, playback):
    """A whole fanout inside (low, high) nearest its log midpoint, off the playback fanout where another exists."""
    inside = [f for f in range(low + 1, high) if f != playback]
    if not inside:
        return playback
    middle = math.sqrt(low * high)
    return min(inside, key=lambda f: (abs(math.log(f / middle)), f))


def refine(grid, misses):
    """The next grid: each missed point's pulse interval gains its log midpoint, and its load interval a fanout."""
    fanouts = list(grid["fanouts"])
    taus = {name: list(axis) for name, axis in grid["axes"].items()}
    tau_misses = {name: set() for name in taus}
    added_fanouts = set()
    for miss in misses:
        name, target = miss["pulse"], miss["target"]
        if name not in taus:
            raise AmquellError(f"playback miss of pulse '{name}', which the grid does not hold")
        tau_misses[name].add(target.tau_interval)
        if target.fanout_interval is not None:
            low, high = fanouts[target.fanout_interval], fanouts[target.fanout_interval + 1]
            added_fanouts.add(refined_fanout(low, high, target.fanout))
    axes = {name: list(refine_axis(axis, tau_misses[name])) for name, axis in taus.items()}
    return {"fanouts": sorted(set(fanouts) | added_fanouts), "axes": axes}


class Fresh:
    """One row's deck in ngspice, loaded at the first call, so that a row whose points all carry over loads nothing."""

    def __init__(self, sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder, record):
        self.arguments = (sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder, record)
        self.strikes = None

    def __call__(self, charge_fc, fanout, tau_ps):
        if self.strikes is None:
            self.strikes = search.Strikes(*self.arguments)
        return self.strikes(charge_fc, fanout, tau_ps)

    @property
    def count(self):
        return self.strikes.count if self.strikes else 0


def grow(run, points, fanouts, taus, spec, vdd, limits, where):
    """The row on a refined grid: the points it holds stay, the new ones are searched from their neighbours."""
    records = {(p["fanout"], p["tau_ps"]): p for p in points}
    known = {key: search.point_of(p) for key, p in records.items()}
    ceilings = [search.ceiling_at(spec, tau, limits) for tau in taus]
    found = search.search_grid(run, fanouts, taus, ceilings, vdd, limits, where, known)

    # a kept point keeps its record as it was, with every key the search wrote
    return [records.get((p.fanout, p.tau_ps)) or search.point_record(p) for p in found]


def play(run, points, fanouts, taus, spec, vdd, limits, settings, where, before=()):
    """Every playback point of the row: a fresh search, its table value and its error.

    A point of an earlier pass with the same table value is the same search, and is carried over.
    """
    earlier = {(e["fanout"], e["tau_ps"]): e for e in before}
    entries = []
    for target in targets(fanouts, taus, settings):
        old = earlier.get((target.fanout, target.tau_ps))
        if old:
            table = expected(points, fanouts, taus, target.fanout, target.tau_ps, where)
            if old["table_fc"] == table.value_fc and old["bound"] == table.bound:
                entries.append(dict(old, carried=True))
                continue
        entries.append(play_target(run, points, fanouts, taus, spec, vdd, limits, target, where))
    return entries


def play_target(run, points, fanouts, taus, spec, vdd, limits, target, where):
    """One fresh search at a playback point, judged against the table; run has a count of its transients."""
    here = f"{where}, playback at fanout {target.fanout}, tau {target.tau_ps:.4g} ps"
    table = expected(points, fanouts, taus, target.fanout, target.tau_ps, here)
    ceiling = search.ceiling_at(spec, target.tau_ps, limits)

    # a table without bounds starts the fresh search, as a flipping neighbour starts a grid point
    if table.bound:
        start = search.warm_start({}, [target.fanout], [target.tau_ps], 0, 0, vdd, limits)
    else:
        start = search.Start(table.value_fc, limits.warm_start, True)
    entry = {"fanout": target.fanout, "tau_ps": target.tau_ps, "fanout_interval": target.fanout_interval,
             "tau_interval": target.tau_interval, "table_fc": table.value_fc, "bound": table.bound,
             "ceiling_fc": ceiling, "carried": False}
    notes = [table.failed] if table.failed else []
    point = search.find(lambda charge: run(charge, target.fanout, target.tau_ps), target.fanout, target.tau_ps,
                        ceiling, start, limits, where)
    if point.charge_fc == FAILED:
        if not point.error or not point.error.strip():
            raise AmquellError(f"{here}: the fresh search failed without an error")
        notes.append(point.error.strip().splitlines()[0])
    if point.charge_fc == OUT_OF_RANGE:
        notes.append(f"the fresh search leaves the range from {point.exit_fc:.4g} fC")
    figure = error(table, point.charge_fc, ceiling, here, point.lower_fc)
    found = dict(entry, fresh_fc=point.charge_fc, lower_fc=point.lower_fc, runs=point.runs, error=figure,
                 agrees=figure is not None and figure <= 1.0)
    return dict(found, note="; ".join(notes)) if notes else found


def chosen_target(fanout, tau_ps, fanouts, taus):
    """A point given by hand, with the intervals that hold it."""
    check_target(fanout, tau_ps, fanouts, taus)
    inside = [i for i, (a, b) in enumerate(zip(fanouts, fanouts[1:])) if a < fanout < b]
    tau_interval = max(i for i, t in enumerate(taus) if t < tau_ps)
    return Target(fanout, tau_ps, inside[0] if inside else None, tau_interval)


def target_of(entry):
    return Target(entry["fanout"], entry["tau_ps"], entry["fanout_interval"], entry["tau_interval"])


def first_grid(fanouts, specs):
    return {"fanouts": list(fanouts), "axes": {spec.name: list(spec.axis_values) for spec in specs}}


def misses_of(records):
    """Every point that did not agree, from the pass files of a cell by sweep number."""
    misses = []
    for number, record in sorted(records.items()):
        for entry in record["playback"]:
            if not entry["agrees"]:
                misses.append({"pulse": record["pulse"], "target": target_of(entry), "sweep": number,
                               "error": entry["error"]})
    return misses


def miss_record(miss):
    return {"sweep": miss["sweep"], "pulse": miss["pulse"], "fanout": miss["target"].fanout,
            "tau_ps": miss["target"].tau_ps, "error": miss["error"]}


def replace_axis(spec, taus):
    return dataclasses.replace(spec, axis_values=tuple(taus))


def fresh_rows(rows):
    """The cell's rows with the fresh value of each playback point in place of the grid's charges."""
    fresh = []
    for row in rows:
        values = {search.point_key(e["tau_ps"], e["fanout"]): e["fresh_fc"] for e in row.get("playback", [])}
        fresh.append(dict(row, charges=values))
    return fresh


def miss_text(miss):
    figure = (miss.get("note") or "no figure") if miss["error"] is None else f"error {miss['error']:.3g}"
    return (f"{miss['node']} at {miss['state']}, {miss['strike']}, output {miss['output']}, {miss['pulse']}, "
            f"fanout {miss['fanout']}, tau {miss['tau_ps']:.4g} ps: {figure}")


def cell_record(cell, corner, rows, grid, passes):
    """The playback of a cell after its last pass: each row's worst point, and every point that still misses."""
    summary, misses = [], []
    for row in rows:
        if row["status"] != "searched":
            continue
        entries = row["playback"]
        found = worst(entries)
        missed = [e for e in entries if not e["agrees"]]
        summary.append({"state": row["state"], "node": row["node"], "strike": row["strike"], "output": row["output"],
                        "pulse": row["pulse"], "points": len(entries), "worst_error": found.get("error"),
                        "worst_fanout": found["fanout"], "worst_tau_ps": found["tau_ps"], "misses": len(missed),
                        "transients": row["playback_transients"]})
        for entry in missed:
            misses.append({"cell": cell, "corner": corner, "node": row["node"], "state": row["state"],
                           "strike": row["strike"], "output": row["output"], "pulse": row["pulse"],
                           "fanout": entry["fanout"], "tau_ps": entry["tau_ps"], "error": entry["error"],
                           "note": entry.get("note", "")})
    misses.sort(key=lambda m: -math.inf if m["error"] is None else -m["error"])
    return {"passes": passes, "grid": {"fanouts": grid["fanouts"], "axes": grid["axes"]}, "rows": summary,
            "misses": misses}
