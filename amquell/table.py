import math
from dataclasses import dataclass
from numbers import Integral, Real

import numpy as np

from amquell import AmquellError

NO_FLIP = "no_flip"
# a point whose transients stopped before any flip below the stop; never a number
FAILED = "failed"
# a point whose struck net leaves the cards' range before any flip inside it; never a number
OUT_OF_RANGE = "out_of_range"
STATUSES = ("searched", "no_path")


class Table2D:
    """Values on an index_1 x index_2 grid; index_1 runs down the rows."""

    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = _axis(index_2, "index_2")
        self.values = _numbers(values, "table values")

        shape = (len(self.index_1), len(self.index_2))
        if self.values.shape != shape:
            raise AmquellError(f"table values have shape {self.values.shape}, the indices need {shape}")
        if np.isnan(self.values).any():
            raise AmquellError("table values hold NaN")
        if not np.isfinite(self.values).all():
            raise AmquellError("table values hold an infinity")

    def lookup_linear(self, x, y):
        i, u = _locate(self.index_1, x, "index_1")
        j, v = _locate(self.index_2, y, "index_2")
        return _blend(self.values, i, j, u, v)

    def lookup_timer(self, x, y):
        """Bilinear in the interval that holds each query, carried on linearly past either end, as OpenSTA reads
        a table."""
        i, u = _reach(self.index_1, x, "index_1")
        j, v = _reach(self.index_2, y, "index_2")
        return _blend(self.values, i, j, u, v)

    def lookup_loglog(self, x, y):
        """Interpolate log(value) in log(x) and log(y); exact for k * x^p * y^q."""
        for name, array in (("index_1", self.index_1), ("index_2", self.index_2), ("values", self.values)):
            if (array <= 0).any():
                raise AmquellError(f"log-log lookup needs positive {name}, the least is {array.min():g}")

        # fractions in log space
        i, _ = _locate(self.index_1, x, "index_1")
        j, _ = _locate(self.index_2, y, "index_2")
        u = _fraction(np.log(self.index_1), i, math.log(x))
        v = _fraction(np.log(self.index_2), j, math.log(y))
        return math.exp(_blend(np.log(self.values), i, j, u, v))


def _numbers(data, name):
    try:
        return np.array(data, dtype=float)
    except (TypeError, ValueError):
        raise AmquellError(f"{name}: not a regular grid of numbers: {data!r}") from None


def _axis(index, name):
    array = _numbers(index, name)
    if array.ndim != 1:
        raise AmquellError(f"{name} must be a flat list of numbers, got shape {array.shape}")
    if len(array) < 2:
        raise AmquellError(f"{name} needs at least 2 points, got {len(array)}")
    if not np.isfinite(array).all():
        raise AmquellError(f"{name} holds NaN or an infinity: {array.tolist()}")
    if not (np.diff(array) > 0).all():
        raise AmquellError(f"{name} must rise strictly: {array.tolist()}")
    return array


def _locate(index, q, name):
    first, last = index[0], index[-1]
    if not (isinstance(q, Real) and math.isfinite(q)) or not first <= q <= last:
        raise AmquellError(f"{name} query {q!r} is outside the table range [{first:g}, {last:g}]")

    # a query on the last point falls in the last interval, not past it
    i = min(int(np.searchsorted(index, q, side="right")) - 1, len(index) - 2)
    return i, _fraction(index, i, q)


def _reach(index, q, name):
    if not (isinstance(q, Real) and math.isfinite(q)):
        raise AmquellError(f"{name} query {q!r} is not a number")
    i = min(max(int(np.searchsorted(index, q, side="right")) - 1, 0), len(index) - 2)
    return i, _fraction(index, i, q)


def _fraction(index, i, q):
    return (q - index[i]) / (index[i + 1] - index[i])


def _blend(values, i, j, u, v):
    low = values[i, j] * (1 - v) + values[i, j + 1] * v
    high = values[i + 1, j] * (1 - v) + values[i + 1, j + 1] * v
    return float(low * (1 - u) + high * u)


@dataclass(frozen=True)
class Least:
    output: str
    charge_fc: float | None
    row: object = None
    point: object = None
    reason: str | None = None
    refused: bool = False


def least_value(rows, output):
    """Least critical charge of one output pin over the searched rows and their grid points.

    A failed or out_of_range point of the pin refuses the value unless its lower bound lies at or above the least flip.
    """
    best = None
    failures = []
    seen = searched = 0

    for row in rows:
        if _field(row, "output") != output:
            continue
        seen += 1

        status = _field(row, "status")
        if status not in STATUSES:
            raise AmquellError(f"output {output}: row status {status!r} is not one of {', '.join(STATUSES)}")
        if status == "no_path":
            continue
        searched += 1

        for point, charge in _field(row, "charges").items():
            if charge == NO_FLIP:
                continue
            if charge == FAILED:
                failures.append((row, point, *failure(row, point), "failed"))
                continue
            if charge == OUT_OF_RANGE:
                failures.append((row, point, *outside(row, point), OUT_OF_RANGE))
                continue
            charge = _charge(charge, output, point)
            if best is None or charge < best.charge_fc:
                best = Least(output, charge, row, point)

    # the failed or out_of_range point of least bound, no bound lowest
    if failures:
        row, point, lower, error, kind = min(failures, key=lambda found: -math.inf if found[2] is None else found[2])
        if best is None or lower is None or lower < best.charge_fc:
            if lower is None:
                why = "no lower bound"
            elif best is None:
                why = f"lower bound {lower:.4g} fC and no flip elsewhere"
            else:
                why = f"lower bound {lower:.4g} fC below the least flip {best.charge_fc:.4g} fC at {best.point}"
            return Least(output, None, row, point, f"{kind} point {point}{_named(row)}: {why} ({error})", True)

    if best is not None:
        return best

    # no value, say why
    if not seen:
        return Least(output, None, reason="no row for this output")
    if not searched:
        return Least(output, None, reason="no path to this output in any row")
    return Least(output, None, reason="no flipping row")


def failure(row, point):
    """The lower bound (None where nothing below the stop finished) and the error of a failed grid point."""
    entry = (_optional(row, "failed") or {}).get(point)
    if not isinstance(entry, dict):
        raise AmquellError(f"failed point {point}{_named(row)} carries no lower bound and error")
    error = entry.get("error")
    if not isinstance(error, str) or not error.strip():
        raise AmquellError(f"failed point {point}{_named(row)} carries no error: {error!r}")
    lower = entry.get("lower_fc")
    if lower is not None:
        lower = _charge(lower, _optional(row, "output"), f"{point}, lower bound of a failed point")
    return lower, error.strip().splitlines()[0]


def outside(row, point):
    """The lower bound (None where every charge down to the floor left the range) and a note of an out_of_range
    grid point."""
    entry = (_optional(row, OUT_OF_RANGE) or {}).get(point)
    if not isinstance(entry, dict) or "lower_fc" not in entry:
        raise AmquellError(f"{OUT_OF_RANGE} point {point}{_named(row)} carries no lower bound and exit charge")
    exit_fc = _charge(entry.get("exit_fc"), _optional(row, "output"), f"{point}, exit charge of an out_of_range point")
    lower = entry["lower_fc"]
    if lower is not None:
        lower = _charge(lower, _optional(row, "output"), f"{point}, lower bound of an out_of_range point")
    return lower, f"the struck net leaves the cards' range from {exit_fc:.4g} fC"


def failed_points(rows):
    """Every failed grid point of the searched rows, with its row, lower bound and error."""
    found = []
    for row in rows:
        if row["status"] != "searched":
            continue
        for point, charge in row["charges"].items():
            if charge == FAILED:
                lower, error = failure(row, point)
                found.append({**{key: row[key] for key in ("state", "node", "strike", "output", "pulse")},
                              "point": point, "lower_fc": lower, "error": error})
    return found


def refusals(least, where):
    """Output pin and reason of each least value refused for a failed point."""
    if not isinstance(least, dict):
        raise AmquellError(f"{where}: the cell result holds no least values")
    return {output: found["reason"] for output, found in least.items() if found.get("refused")}


def _field(row, key):
    try:
        return row[key] if isinstance(row, dict) else getattr(row, key)
    except (KeyError, AttributeError):
        raise AmquellError(f"result row has no '{key}': {row!r}") from None


def _optional(row, key):
    return row.get(key) if isinstance(row, dict) else getattr(row, key, None)


def _named(row):
    parts = [f"{key} {value}" for key in ("node", "state", "strike", "pulse")
             if (value := _optional(row, key)) is not None]
    return f" ({', '.join(parts)})" if parts else ""


def _charge(charge, output, point):
    # bool is an int to python, and True would read as 1 fC
    if isinstance(charge, bool) or not isinstance(charge, Real):
        raise AmquellError(f"output {output} at {point}: charge {charge!r} is neither a number nor "
                           f"'{NO_FLIP}', '{FAILED}' or '{OUT_OF_RANGE}'")
    charge = float(charge)
    if not math.isfinite(charge) or charge <= 0:
        raise AmquellError(f"output {output} at {point}: charge {charge!r} fC is not a positive finite value")
    return charge


def refine_axis(index, misses):
    """Add a midpoint to each missed interval i, between index[i] and index[i + 1]."""
    points = [float(p) for p in index]
    if any(b <= a for a, b in zip(points, points[1:])):
        raise AmquellError(f"axis to refine must rise strictly: {points}")

    misses = set(misses)
    for i in misses:
        if isinstance(i, bool) or not isinstance(i, Integral) or not 0 <= i < len(points) - 1:
            raise AmquellError(f"interval {i!r} is not in an axis of {len(points)} points")

    # midpoints
    added = []
    for i in sorted(misses):
        a, b = points[i], points[i + 1]
        added.append(math.sqrt(a * b) if a > 0 and b > 0 else (a + b) / 2)

    return tuple(sorted(points + added))
