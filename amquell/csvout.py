import csv
import io
import math

from amquell import AmquellError
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE

SIZE_LIMIT = 50 * 1024
ROW_COLUMNS = ("state", "node", "strike", "device", "output", "pulse", "status")
SHARED = ("cell", "flavour", "corner", "vdd", "temp", "extrapolated", "run")


def shared_fields(cell, flavour, corner, run):
    return {"cell": cell, "flavour": flavour, "corner": corner.name, "vdd": f"{corner.vdd:g}",
            "temp": f"{corner.temp:g}", "extrapolated": "yes" if corner.extrapolated else "no", "run": run}


def comment_line(fields, keys=SHARED):
    """The first line of a per-cell CSV: each field as key=value, so no value may hold a space."""
    for key in keys:
        if key not in fields:
            raise AmquellError(f"shared field {key} is missing")
        if len(str(fields[key]).split()) != 1:
            raise AmquellError(f"shared field {key}: {fields[key]!r} cannot be written as one key=value word")
    return "# " + " ".join(f"{key}={fields[key]}" for key in keys) + "\n"


def read_comment(line, source, keys=SHARED):
    if not line.startswith("# "):
        raise AmquellError(f"{source}: first line is not the shared-field comment")
    fields = {}
    for word in line[2:].split():
        key, equals, value = word.partition("=")
        if not equals:
            raise AmquellError(f"{source}: garbled shared field '{word}'")
        fields[key] = value
    missing = [key for key in keys if key not in fields]
    if missing:
        raise AmquellError(f"{source}: shared fields missing: {', '.join(missing)}")
    return fields


def point_columns(rows):
    columns = []
    for row in rows:
        for key in row["charges"]:
            if key not in columns:
                columns.append(key)
    return columns


def cell_csv(shared, rows):
    missing = [key for key in SHARED if key not in shared]
    if missing:
        raise AmquellError(f"critical-charge CSV: shared fields missing: {', '.join(missing)}")
    points = point_columns(rows)
    buffer = io.StringIO()
    buffer.write(comment_line(shared))
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(ROW_COLUMNS + tuple(points))
    for row in rows:
        values = []
        for key in points:
            value = row["charges"].get(key, "") if row["status"] == "searched" else ""
            values.append(f"{value:.4g}" if isinstance(value, float) else value)
        writer.writerow([row[key] for key in ROW_COLUMNS] + values)
    return buffer.getvalue()


def write_limited(path, text, what):
    """A per-cell file, refused whole at or over the 50 KB limit."""
    size = len(text.encode())
    if size >= SIZE_LIMIT:
        raise AmquellError(f"{what} would be {size} bytes, over the 50 KB limit")
    path.write_text(text)
    return size


def write_cell(path, shared, rows):
    return write_limited(path, cell_csv(shared, rows), f"{shared['cell']}: critical-charge CSV")


def read_cell(path):
    if not path.is_file():
        raise AmquellError(f"critical-charge CSV {path} does not exist")
    lines = path.read_text().splitlines()
    shared = read_comment(lines[0] if lines else "", path)
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames is None or list(reader.fieldnames[:len(ROW_COLUMNS)]) != list(ROW_COLUMNS):
        raise AmquellError(f"{path}: columns are not {', '.join(ROW_COLUMNS)}, ...")
    points = reader.fieldnames[len(ROW_COLUMNS):]

    # every charge cell is checked, and kept as the text it was written as
    rows = []
    for row in reader:
        # the reader counts from the column line, one below the shared-field comment
        where = f"{path} line {reader.line_num + 1}"
        if None in row or None in row.values():
            raise AmquellError(f"{where}: {len(reader.fieldnames)} columns expected")
        for point in points:
            if row[point]:
                charge(row[point], f"{where}, {point}")
        rows.append(row)
    return shared, points, rows


def charge(text, where):
    """A charge cell read back: a number of fC, or no_flip, failed or out_of_range as they are, never a number."""
    if text in (NO_FLIP, FAILED, OUT_OF_RANGE):
        return text
    try:
        value = float(text)
    except ValueError:
        raise AmquellError(f"{where}: '{text}' is neither a charge nor '{NO_FLIP}', '{FAILED}' or "
                           f"'{OUT_OF_RANGE}'") from None
    if not math.isfinite(value) or value <= 0:
        raise AmquellError(f"{where}: '{text}' is not a positive finite charge")
    return value


def merge(sources):
    """Every row carries its cell, flavour, corner and conditions; grid columns are joined by name."""
    if not sources:
        raise AmquellError("no critical-charge CSV files to merge")
    tables, points = [], []
    for source in sources:
        shared, columns, rows = read_cell(source)
        tables.append((shared, rows))
        points += [c for c in columns if c not in points]
    buffer = io.StringIO()
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(SHARED + ROW_COLUMNS + tuple(points))
    for shared, rows in tables:
        for row in rows:
            writer.writerow([shared[k] for k in SHARED] + [row[k] for k in ROW_COLUMNS]
                            + [row.get(p, "") for p in points])
    return buffer.getvalue()
