import json
import math
import re
import statistics
from pathlib import Path

from amquell import AmquellError, report

PARTS = {"delay": ("cell_rise", "cell_fall"), "slew": ("rise_transition", "fall_transition")}
IMAGE_LIMIT = 50 * 1024

# no delay or slew of signoff's reference table is printed to more than six significant figures
PRINTED_FIGURES = 6

# float arithmetic only: the same values summed in another order
ARITHMETIC = 1e-9

# the reference item of signoff: "2.5365 % (at most 25), the median of 5488 entries; CELL is furthest, at 2.79%"
REFERENCE_TEXT = re.compile(r"the median of (\d+) entries; (\S+) is furthest, at ([0-9.]+)%")


def reach(value):
    """Half a unit in the last printed figure of a value of the reference table."""
    if value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - PRINTED_FIGURES + 1)


def magnitude_range(entry):
    """The least and greatest error magnitude in % of a point whose own and kit values each lie within their reach."""
    own, kit = entry["own_ps"], entry["kit_ps"]
    ends = [100 * (mine - theirs) / theirs for mine in (own - reach(own), own + reach(own))
            for theirs in (kit - reach(kit), kit + reach(kit))]
    low, high = min(ends), max(ends)
    if low >= 0:
        return low, high
    if high <= 0:
        return -high, -low
    return 0.0, max(-low, high)


def median_range(entries):
    """The least and greatest median that the printed figures allow: each order statistic, and so the mean of the
    two middle values of an even count, lies between that of the least magnitudes and that of the greatest."""
    ranges = [magnitude_range(entry) for entry in entries]
    return statistics.median(low for low, _ in ranges), statistics.median(high for _, high in ranges)


def corner_figures(errors):
    """Median, 90th percentile and worst of the error magnitudes, over all tables and by part, and where the worst lies."""
    if not errors:
        raise AmquellError("no reference points")
    figures = {"points": len(errors)}
    for part, kinds in (("all", report.TABLE_KINDS),) + tuple(PARTS.items()):
        chosen = {key: value["pct"] for key, value in errors.items() if key[2] in kinds}
        if not chosen:
            raise AmquellError(f"no {part} points among the reference points")
        median, p90, worst = report.spread(chosen.values())
        # the worst point: largest magnitude, then the first key in order, so a tie is named the same every run
        where = min((key for key, value in chosen.items() if abs(value) == worst))
        figures[part] = {"points": len(chosen), "median": median, "p90": p90, "worst": worst,
                         "worst_signed": chosen[where], "worst_at": where}
    figures["median_range"] = median_range(errors.values())
    per_cell = {}
    for key, value in errors.items():
        per_cell.setdefault(key[0], []).append(value)
    medians = {cell: statistics.median(abs(value["pct"]) for value in values) for cell, values in per_cell.items()}
    figures["furthest"] = max(sorted(medians), key=lambda cell: medians[cell])
    figures["furthest_median"] = medians[figures["furthest"]]
    figures["furthest_range"] = median_range(per_cell[figures["furthest"]])
    return figures


def signoff_reference(report_path, corner):
    """The median, entry count and furthest cell that signoff printed for a corner of its reference check."""
    path = Path(report_path)
    if not path.is_file():
        raise AmquellError(f"{path} is missing: run signoff first")
    try:
        checks = json.loads(path.read_text())["checks"]["reference"]
        median = checks["figures"][f"kit_median_error_{corner}_plain_pct"]["value"]
        (text,) = [item["text"] for item in checks["items"] if item["name"] == f"{corner}/plain"]
    except (ValueError, KeyError, TypeError):
        raise AmquellError(f"{path}: no reference figure and item of corner {corner}") from None
    found = REFERENCE_TEXT.search(text)
    if not found:
        raise AmquellError(f"{path}: reference item of {corner} is not read: '{text}'")
    return {"median": float(median), "points": int(found.group(1)), "furthest": found.group(2),
            "furthest_median": float(found.group(3)), "printed": found.group(3)}


def against_signoff(figures, given, corner):
    """The corner's figures against signoff's: the medians within what the printed figures of the reference table
    allow, the furthest median also to the digits that signoff printed it with, and the counts and cell exactly."""
    misses = []
    low, high = figures["median_range"]
    slack = ARITHMETIC * max(1.0, abs(given["median"]))
    if not low - slack <= given["median"] <= high + slack:
        misses.append(f"median {figures['all']['median']:.6g} % against signoff's {given['median']:.6g} %, outside "
                      f"{low:.6g} to {high:.6g} % that the table's printed figures allow")
    if figures["points"] != given["points"]:
        misses.append(f"{figures['points']} points against signoff's {given['points']}")
    decimals = len(given["printed"].partition(".")[2])
    half = 0.5 * 10 ** -decimals
    low, high = figures["furthest_range"]
    if (figures["furthest"] != given["furthest"]
            or not low - half - slack <= given["furthest_median"] <= high + half + slack):
        misses.append(f"furthest cell {figures['furthest']} at {figures['furthest_median']:.{decimals}f} % against "
                      f"signoff's {given['furthest']} at {given['printed']} %")
    if misses:
        raise AmquellError(f"corner {corner}: " + "; ".join(misses))


def label(key):
    cell, arc, kind, index = key
    return f"{cell.split('_ASAP7')[0]} {arc} {kind} at index {index}"


def table_text(flavour, run, found):
    rows = []
    for corner, figures in found.items():
        for part in ("all", "delay", "slew"):
            entry = figures[part]
            rows.append([corner, part, str(entry["points"]), f"{entry['median']:.2f} %", f"{entry['p90']:.2f} %",
                         f"{entry['worst_signed']:+.2f} %", label(entry["worst_at"])])
    header = ["corner", "tables", "points", "median", "90th percentile", "worst", "worst at"]
    lines = [f"Kit error of flavour {flavour} from signoff's reference tables ({run}): the median, 90th percentile "
             f"and worst of the magnitude of (own - kit) / kit over every point; the worst is given with its sign.", ""]
    return "\n".join(lines + report.rst_table(header, rows)) + "\n"


def draw(flavour, errors_by_corner, target, limit=IMAGE_LIMIT):
    """Signed error histograms of delay and slew, the corners of the flavour overlaid, as a small PNG."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    values = [value["pct"] for errors in errors_by_corner.values() for value in errors.values()]
    low, high = min(values + [-1.0]), max(values + [1.0])
    bins = [low + (high - low) * step / 60 for step in range(61)]
    for axis, (part, kinds) in zip(axes, PARTS.items()):
        for corner, errors in errors_by_corner.items():
            axis.hist([value["pct"] for key, value in errors.items() if key[2] in kinds], bins=bins,
                      histtype="step", label=corner, linewidth=1.2)
        axis.set_title(f"{part} ({' and '.join(kinds)})", fontsize=9)
        axis.set_xlabel("error against the kit's table (%)", fontsize=8)
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("table points", fontsize=8)
    axes[1].legend(fontsize=8, title=f"flavour {flavour}", title_fontsize=8)
    figure.tight_layout()
    return report.save_png(figure, target, "amquell histogram (amquell/histogram.py)", 90, limit)


def run(signoff_folder, flavour, corners, target_folder):
    """Histogram and table of one flavour's kit error from a signoff run, each corner checked against signoff's own."""
    folder = Path(signoff_folder)
    report_path = folder / "report.json"
    errors_by_corner = {corner: report.kit_errors(folder / "models", corner) for corner in corners}
    found = {}
    for corner, errors in errors_by_corner.items():
        found[corner] = corner_figures(errors)
        against_signoff(found[corner], signoff_reference(report_path, corner), corner)
    target = Path(target_folder)
    size = draw(flavour, errors_by_corner, target / f"histogram_{flavour}.png")
    text = table_text(flavour, f"signoff configuration {folder.name}", found)
    (target / f"histogram_{flavour}.rst").write_text(text)
    print(text, end="")
    print(f"{target / f'histogram_{flavour}.png'}: {size} bytes")
