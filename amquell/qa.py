import json
import math
import re
from dataclasses import asdict, dataclass, replace
from pathlib import Path

from amquell import (AmquellError, config as configuration, csvout, datasheet, kit, liberty, playback, pulse, ranges,
                     search, spice, states, table)
from amquell.layout import Layout, fetch, merged_library, run_id

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

PULSE_CHARGE_BOUND = 0.005
FANOUT_SLOPE_BOUNDS = (0.7, 1.3)

# the slope rule bisects the table's bracket of each charge to its own resolution: the 1 % of the table moves the
# slope of BUFx8 by 0.64
SLOPE_FANOUTS = (1, 2)
SLOPE_RESOLUTION = 1.001
# a 1 % bracket takes 4 bisections; 8 narrow a bracket of up to 1.001**256 = 1.29
SLOPE_BISECTIONS = 8

# the probe charge; the source is linear in q, so any charge serves
PROBE_CHARGE_FC = 1.0

# samples per fastest constant in the charge run: the step at the onset costs half a step of charge
CHARGE_STEPS_PER_TAU = 200

NUMBER = r"[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?"
CHARGE_LINE = re.compile(rf"^amquell-charge value=({NUMBER}) delivered=({NUMBER}) tend=({NUMBER})$")


@dataclass
class Finding:
    """One item of a rule; a finding that is not judged neither passes nor misses, and its passed is None."""
    rule: str
    item: str
    figure: float | None
    bound: str
    passed: bool | None
    note: str = ""
    listed: bool = False
    judged: bool = True

    def line(self):
        figure = "-" if self.figure is None else f"{self.figure:.6g}"
        verdict = ("finding" if not self.judged else "pass" if self.passed else "listed MISS" if self.listed
                   else "MISS")
        return f"{self.rule:<14} {self.item:<40} {figure:>12}  {self.bound:<22} {verdict}  {self.note}".rstrip()


def charge_deck(spec, charge_fc):
    values = spec.axis_values
    return spice.render(
        "charge.sp", pulse_name=spec.name, form=spec.form, charge=f"{charge_fc:g}e-15",
        delay=f"{spec.delay_ps:g}e-12", shape=pulse.deck_params(spec.form, spec.at(values[0])),
        source=pulse.source(spec.form, "strike", "0"), values=" ".join(f"{v:g}e-12" for v in values),
        windows=" ".join(f"{spec.window_ps(v):.9g}e-12" for v in values),
        step=f"{spec.fastest_ps() / CHARGE_STEPS_PER_TAU:.6g}e-12", axis=pulse.FORMS[spec.form].params[spec.axis])


def judge_pulse_charge(spec, output, charge_fc, bound=PULSE_CHARGE_BOUND):
    """One finding per axis point: the integral of the source current over the window, divided by Q."""
    measured, garbled = {}, []
    for line in output.splitlines():
        text = line.strip()
        if not text.startswith("amquell-charge"):
            continue
        match = CHARGE_LINE.match(text)
        if not match:
            garbled.append(text)
            continue
        measured[float(match.group(1)) * 1e12] = float(match.group(2)) * 1e15

    findings = []
    for value in spec.axis_values:
        item = f"{spec.name} {spec.axis} {value:g}"
        # ngspice echoes six significant digits
        delivered = next((q for v, q in measured.items() if abs(v - value) <= 1e-5 * value), None)
        if delivered is None:
            note = f"garbled line '{garbled[0]}'" if garbled else "no measured integral"
            findings.append(Finding("pulse charge", item, None, f"within {bound:.1%} of Q", False, note))
            continue
        ratio = delivered / charge_fc
        findings.append(Finding("pulse charge", item, ratio, f"within {bound:.1%} of Q", abs(ratio - 1) <= bound,
                                f"{delivered:.6g} fC of {charge_fc:g} fC"))
    if "amquell-done" not in [line.strip() for line in output.splitlines()]:
        findings.append(Finding("pulse charge", spec.name, None, "run ends", False, "charge run ended early"))
    return findings


def pulse_charge(spec, folder, charge_fc=PROBE_CHARGE_FC):
    spice.prepare(folder, None, None)
    output, bad = spice.run(folder, charge_deck(spec, charge_fc), "charge.sp", check=False)
    findings = judge_pulse_charge(spec, output, charge_fc)
    if bad:
        findings.append(Finding("pulse charge", spec.name, None, "no ngspice error", False, bad[0]))
    return findings


def shortest_pulse(specs):
    """The spec whose first axis point has the least slowest constant, which leaves the restoring device least time."""
    if not specs:
        raise AmquellError("no pulse spec to choose the shortest pulse from")
    return min(specs, key=lambda spec: pulse.slowest_ps(spec.form, spec.at(spec.axis_values[0])))


def _is_charge(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and 0 < value < math.inf


def judge_fanout_slope(item, first_fc, second_fc, capacitance_ff, vdd, bounds=FANOUT_SLOPE_BOUNDS):
    """(Q(fanout 2) - Q(fanout 1)) / (C_in(INVx1) * VDD/2): each added inverter costs about its input charge."""
    low, high = bounds
    bound = f"{low:g} to {high:g}"
    if not _is_charge(capacitance_ff):
        return Finding("fanout slope", item, None, bound, False, f"no input capacitance of INVx1 ({capacitance_ff!r})")
    for name, charge in (("fanout 1", first_fc), ("fanout 2", second_fc)):
        if not _is_charge(charge):
            return Finding("fanout slope", item, None, bound, False, f"{name} gave {charge!r}, not a charge")
    hand = capacitance_ff * vdd / 2
    figure = (second_fc - first_fc) / hand
    return Finding("fanout slope", item, figure, bound, low <= figure <= high,
                   f"{first_fc:.4g} and {second_fc:.4g} fC, C_in*VDD/2 = {hand:.4g} fC")


def bracket(record, fanout):
    """The table's bracket of one point: lower_fc, which did not flip, and charge_fc, which did."""
    if not isinstance(record, dict):
        raise AmquellError(f"fanout {fanout} has no table point")
    lower, upper = record.get("lower_fc"), record.get("charge_fc")
    if not (_is_charge(lower) and _is_charge(upper) and lower < upper):
        raise AmquellError(f"fanout {fanout} has no table bracket: lower {lower!r}, charge {upper!r}")
    return lower, upper


def bisect(flips, lower_fc, upper_fc, where, resolution=SLOPE_RESOLUTION, bisections=SLOPE_BISECTIONS):
    """The least flipping charge of a bracket, within resolution above the greatest one that does not flip.

    Both ends are run first. An end that disagrees with the table is an error and is never searched around,
    because the table and the rule would then judge different thresholds.
    """
    if flips(lower_fc):
        raise AmquellError(f"{where}: the table's lower end {lower_fc:.6g} fC flips")
    if not flips(upper_fc):
        raise AmquellError(f"{where}: the table's charge {upper_fc:.6g} fC does not flip")
    low, high, count = lower_fc, upper_fc, 0
    while high / low > resolution:
        if count >= bisections:
            raise AmquellError(f"{where}: {bisections} bisections left {low:.6g} to {high:.6g} fC, "
                               f"wider than {resolution:g}")
        count += 1
        middle = math.sqrt(low * high)
        if flips(middle):
            high = middle
        else:
            low = middle
    return low, high


def slope_strikes(sweep, cell, load, corner, models, osdi, spec, limits, folder, record):
    """run(charge_fc, fanout) on the named sweep at the first constant of spec, loaded for fanouts 1 and 2."""
    first = replace(spec, axis_values=spec.axis_values[:1])
    strikes = search.Strikes(sweep, cell, load, corner, models, osdi, first, SLOPE_FANOUTS, limits, folder, record)
    return lambda charge, fanout: strikes(charge, fanout, first.axis_values[0])


def measured_fanout_slope(item, points, capacitance_ff, vdd, start):
    """The fanout slope on the rule's own charges, bisected from the table's brackets at fanouts 1 and 2.

    points maps each fanout to its sweep record; start() returns run(charge_fc, fanout), a Transient, and is
    called only once the inputs are whole.
    """
    low, high = FANOUT_SLOPE_BOUNDS
    bound = f"{low:g} to {high:g}"
    if not _is_charge(capacitance_ff):
        return Finding("fanout slope", item, None, bound, False, f"no input capacitance of INVx1 ({capacitance_ff!r})")
    spent = 0

    def flips(run, fanout):
        def trial(charge):
            nonlocal spent
            spent += 1
            return search.checked(run(charge, fanout), f"fanout {fanout}").flipped
        return trial

    try:
        brackets = {fanout: bracket(points.get(fanout), fanout) for fanout in SLOPE_FANOUTS}
        run = start()
        charges = {fanout: bisect(flips(run, fanout), lower, upper, f"fanout {fanout}")[1]
                   for fanout, (lower, upper) in brackets.items()}
    except AmquellError as error:
        return Finding("fanout slope", item, None, bound, False, f"{error} ({spent} transients)")

    finding = judge_fanout_slope(item, charges[1], charges[2], capacitance_ff, vdd)
    table_charges = " and ".join(f"{upper:.4g}" for _, upper in brackets.values())
    return replace(finding, note=f"{finding.note}; to {SLOPE_RESOLUTION:g} in {spent} transients, "
                                             f"table {table_charges} fC")


def judge_flip_present(item, charges):
    """Every grid point of the named node flips below its ceiling and inside the cards' range; the figure counts the
    points that did not."""
    if not charges:
        return Finding("flip present", item, None, "every point flips", False, "no grid point")
    marks = (table.NO_FLIP, table.OUT_OF_RANGE)
    missed = [point for point, charge in charges.items() if charge in marks]
    garbled = [point for point, charge in charges.items() if charge not in marks and not _is_charge(charge)]
    if garbled:
        return Finding("flip present", item, None, "every point flips", False,
                       f"{garbled[0]} holds {charges[garbled[0]]!r}, not a charge")
    notes = []
    for mark in marks:
        points = [point for point in missed if charges[point] == mark]
        if points:
            notes.append(f"{mark} at {', '.join(points[:3])}")
    note = "; ".join(notes) if missed else f"{len(charges)} points"
    return Finding("flip present", item, float(len(missed)), "every point flips", not missed, note)


def named_sweep(plan, state, net, strike, pulse_name):
    """Index of the plan's sweep of a named node: the strike on an output net, watched on that output."""
    for number, sweep in enumerate(plan["sweeps"]):
        if (sweep["state"] == state and sweep["net"] == net and sweep["strike"] == strike
                and sweep["output"] == net and sweep["pulse"] == pulse_name):
            if sweep["status"] != "searched":
                raise AmquellError(f"{plan['cell']}: the named node {net} is {sweep['status']} for its own output")
            return number
    raise AmquellError(f"{plan['cell']}: no {strike} strike on output net {net} at "
                       f"{' '.join(f'{k}={v}' for k, v in state.items())} with pulse {pulse_name}")


def refuse_misses(findings):
    misses = [f for f in findings if f.judged and not f.passed and not f.listed]
    if misses:
        raise AmquellError("\n".join(f"{m.rule} missed: {m.item}: {m.note}" for m in misses))


def write_report(folder, findings, run):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    judged = [f for f in findings if f.judged]
    if not judged:
        raise AmquellError("QA ran no rule")
    (folder / "report.json").write_text(json.dumps({"run": run, "findings": [asdict(f) for f in findings]},
                                                   indent=1) + "\n")
    missed = sum(1 for f in judged if not f.passed)
    listed = sum(1 for f in judged if f.listed)
    lines = [f"amquell QA, run {run}: {len(judged)} items, {missed} missed, {listed} of them listed in signoff/pending"
             + (f"; {len(findings) - len(judged)} trend findings, not judged" if len(judged) < len(findings) else "")]
    lines += [f.line() for f in findings]
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")


def pending_rows(path):
    """The keys of the pending list, without their NAME."""
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"{path} does not exist")
    keys = set()
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        keys.add(key.partition(":")[2])
    return keys


# a named-node miss is listed only by the pending row of its rule, cell and corner, such as
# qa:flip_present:BUFx8_ASAP7_75t_R/ff; a row of the rule alone would list the same miss of every cell and of every
# planted fault
ITEM_RULES = {"flip present": "flip_present", "fanout slope": "fanout_slope"}


def item_key(rule, cell, corner):
    return f"qa:{ITEM_RULES[rule]}:{cell}/{corner}"


def listed_by_item(findings, cell, corner, pending):
    """Each named-node miss whose own row stands in the pending list, as a listed miss."""
    listed = []
    for finding in findings:
        key = item_key(finding.rule, cell, corner) if finding.rule in ITEM_RULES else None
        if finding.judged and not finding.passed and key in pending:
            note = f"{finding.note}; " if finding.note else ""
            finding = replace(finding, listed=True, note=f"{note}listed in signoff/pending as {key}")
        listed.append(finding)
    return listed


def pending_findings(pending):
    """The QA rows of the pending list that can never list a miss: playback rows, and named-node rows not keyed to
    one cell and corner."""
    findings = []
    # playback is an accuracy gate, which the pending list never holds
    if any(key.startswith("qa:playback") for key in pending):
        findings.append(Finding("playback", "signoff/pending", None, "no row", False,
                                "the pending list holds a playback row"))
    for key in sorted(pending):
        kind, _, rest = key.partition(":")
        rule, _, item = rest.partition(":")
        if kind != "qa" or rule not in ITEM_RULES.values():
            continue
        cell, _, corner = item.partition("/")
        if not cell or not corner or "/" in corner or ":" in item or "*" in item:
            findings.append(Finding(rule.replace("_", " "), "signoff/pending", None, f"qa:{rule}:CELL/CORNER",
                                    False, f"row {key} names no one cell and corner, so it lists nothing"))
    return findings


def judge_playback(cell, corner, rows, written, listed):
    """One finding per searched row: its worst playback error, at most 1.

    A cell that misses must be out of its merged library and named on the pending list; its rows are then listed
    misses, which fail no gate. A miss in a written cell, or an unlisted one, fails.
    """
    findings = []
    for row in rows:
        if row["status"] != "searched":
            continue
        item = f"{cell} {corner} {row['node']} {row['state']} {row['strike']} {row['output']} {row['pulse']}"
        entries = row.get("playback")
        if not entries:
            findings.append(Finding("playback", item, None, "at most 1", False, "no playback point"))
            continue
        found = playback.worst(entries)
        misses = [e for e in entries if not e["agrees"]]
        where = f"fanout {found['fanout']}, tau {found['tau_ps']:.4g} ps"
        note = f"{len(entries)} points, {len(misses)} missed, worst at {where}"
        if not misses:
            findings.append(Finding("playback", item, found["error"], "at most 1", True, note))
            continue
        findings.append(left_out(Finding("playback", item, found["error"], "at most 1", False, note), written, listed))
    return findings


def left_out(finding, written, listed):
    """A miss of a cell, listed only where the cell is out of its merged library and named on the pending list."""
    if written:
        note = "the cell is in its merged library"
    elif not listed:
        note = "the cell is left out of its merged library but not named in signoff/pending"
    else:
        note = "the cell is left out of its merged library and named in signoff/pending"
    return replace(finding, note=f"{finding.note}; {note}", listed=listed and not written)


def judge_refused(cell, corner, refused, written, listed):
    """One miss per output pin whose least value a failed grid point refused, judged as a playback miss is."""
    return [left_out(Finding("failed point", f"{cell} {corner} {output}", None, "bounds the least flip", False,
                             reason), written, listed)
            for output, reason in refused.items()]


def named_findings(cfg, build, cell_name, corner_name):
    """Flip present on every spec and the fanout slope on the shortest pulse, at the cell's named node."""
    kind, flavour = configuration.split_name(cell_name)
    corner = cfg.corner(corner_name)
    item = f"{cell_name} {corner_name}"
    named = cfg.named.get(kind)
    shortest = shortest_pulse(cfg.pulses)

    def refused(note):
        return [Finding("flip present", item, None, "every point flips", False, note),
                Finding("fanout slope", item, None, "named node", False, note)]

    if named is None:
        return refused(f"{cfg.path} names no node for {kind}")
    layout = Layout(build, cell_name, corner_name)
    try:
        plan = fetch(layout.path("states.json"))
        state = states.parse_label(named.state, plan["inputs"])
        numbers = {spec.name: named_sweep(plan, state, named.net, named.strike, spec.name) for spec in cfg.pulses}
        results = {name: fetch(layout.path(f"sweep_{number}.json")) for name, number in numbers.items()}
    except AmquellError as error:
        return refused(str(error))

    item = f"{cell_name} {corner_name} {named.net} {states.label(state)} {named.strike}"
    findings = []
    for spec in cfg.pulses:
        charges = {search.point_key(p["tau_ps"], p["fanout"]): p["charge_fc"] for p in results[spec.name]["points"]}
        findings.append(judge_flip_present(f"{item} {spec.name}", charges))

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
        return slope_strikes(search.planned_sweep(cell_name, plan["sweeps"][numbers[shortest.name]]),
                             kit.load_cell(cfg, cell_name), kit.load_cell(cfg, inverter_name), corner,
                             kit.model_path(cfg, corner), kit.osdi_path(cfg), shortest, cfg.search,
                             Path(build) / "runs" / "qa" / "slope" / cell_name / corner_name,
                             ranges.load_flavour(cfg, flavour))

    slope = measured_fanout_slope(slope_item, points, capacitance, corner.vdd, start)
    return findings + [replace(slope, note=missing) if missing else slope]


def playback_findings(cfg, build, cell_name, corner_name, pending):
    """Each searched row's worst playback error, and each least value refused for a failed point.

    A cell with either must be out of its merged library and listed.
    """
    layout = Layout(build, cell_name, corner_name)
    merged = merged_library(build, layout.flavour, corner_name)
    try:
        result = fetch(layout.result)
        refused = table.refusals(result.get("least"), str(layout.result))
    except AmquellError as error:
        return [Finding("playback", f"{cell_name} {corner_name}", None, "at most 1", False, str(error))]

    # a library that every cell left is not written, which only a cell that is left out may find
    if not merged.is_file() and not result["playback"]["misses"] and not refused:
        return [Finding("playback", f"{cell_name} {corner_name}", None, "at most 1", False, f"{merged} is missing")]
    text = merged.read_text() if merged.is_file() else ""
    written = re.search(rf"^\s*cell \({re.escape(cell_name)}\)", text, re.MULTILINE) is not None
    listed = f"liberty:{cell_name}/{corner_name}/present" in pending
    return (judge_playback(cell_name, corner_name, result["rows"], written, listed)
            + judge_refused(cell_name, corner_name, refused, written, listed))


def run(cfg, build):
    """Every rule of the profile's build, written to build/qa and printed; a miss fails the run."""
    findings = []
    for spec in cfg.pulses:
        findings += pulse_charge(spec, Path(build) / "runs" / "qa" / f"charge_{spec.name}")
    pending = pending_rows(PENDING)
    findings += pending_findings(pending)
    outside = []
    for corner in cfg.corners:
        for cell in cfg.cells:
            findings += cell_file_findings(cfg, build, cell, corner, pending)
            if not cfg.has_charge(cell, corner):
                outside.append(f"{cell} {corner}")
                continue
            findings += listed_by_item(named_findings(cfg, build, cell, corner), cell, corner, pending)
            findings += playback_findings(cfg, build, cell, corner, pending)
            findings += trend_findings(cfg, build, cell, corner)
    write_report(Path(build) / "qa", findings, run_id(cfg))
    print((Path(build) / "qa" / "summary.txt").read_text(), end="")
    if outside:
        print(f"not judged by the named-node, playback and least-value rules, outside the charge scope of the profile: "
              f"{', '.join(outside)}")
    refuse_misses(findings)


# rules on the written cell files

FILE_SIZE_LIMIT = 50 * 1024

# the written files of a cell with critical charge
CHARGE_FILES = ("lib", "qcrit.csv", "playback.csv", "ser.csv")


def judge_least_value(item, written, charges):
    """The Liberty critical_charge_min of a pin against the least charge of its CSV rows, both as the CSV prints it.

    written is the attribute's text or None, charges every charge cell of the pin's searched rows as written.
    """
    bound = "Liberty = CSV least"
    values = []
    for text in charges:
        if text in (table.NO_FLIP, table.FAILED, table.OUT_OF_RANGE, ""):
            continue
        try:
            values.append((float(text), text))
        except ValueError:
            return Finding("least value", item, None, bound, False, f"CSV charge {text!r} is not a number")
    if not values:
        return Finding("least value", item, None, bound, False, "no charge in the CSV")
    least, printed = min(values)
    if written is None:
        return Finding("least value", item, least, bound, False, f"no critical_charge_min, CSV least {printed} fC")
    try:
        attribute = float(written)
    except ValueError:
        return Finding("least value", item, least, bound, False, f"critical_charge_min {written!r} is not a number")
    shown = f"{attribute:.4g}"
    passed = shown == f"{least:.4g}"
    return Finding("least value", item, attribute, bound, passed, f"Liberty {written} ({shown}), CSV least {printed}")


def judge_file_size(item, path, limit=FILE_SIZE_LIMIT):
    path = Path(path)
    bound = f"under {limit} bytes"
    if not path.is_file():
        return Finding("file size", item, None, bound, False, f"{path} is missing")
    size = path.stat().st_size
    return Finding("file size", item, float(size), bound, size < limit)


def judge_temperature(item, temp_c, marked):
    """A file of a corner outside -40 to 125 C must say extrapolated, and one inside must not."""
    low, high = configuration.TEMP_RANGE_C
    outside = not low <= temp_c <= high
    said = "says extrapolated" if marked else "says nothing of extrapolation"
    return Finding("temperature", item, float(temp_c), f"{low:g} to {high:g} C", marked == outside, said)


def written_temperature(path):
    """The temperature that a written cell file gives, and whether it says extrapolated."""
    path = Path(path)
    if path.suffix == ".lib":
        settings, _ = liberty.pin_attributes(path)
        if "nom_temperature" not in settings:
            raise AmquellError(f"{path}: no nom_temperature")
        temp, marked = settings["nom_temperature"], "extrapolated" in settings.get("comment", "")
    else:
        if not path.is_file():
            raise AmquellError(f"{path} is missing")
        shared = csvout.read_comment(path.read_text().partition("\n")[0], path, ("temp", "extrapolated"))
        if shared["extrapolated"] not in ("yes", "no"):
            raise AmquellError(f"{path}: extrapolated={shared['extrapolated']} is neither yes nor no")
        temp, marked = shared["temp"], shared["extrapolated"] == "yes"
    try:
        return float(temp), marked
    except ValueError:
        raise AmquellError(f"{path}: temperature {temp!r} is not a number") from None


def least_value_findings(cell_name, corner_name, library, table_path, listed):
    """The least-value rule on every output pin of a written cell; a cell on the pending list is a listed miss."""
    item = f"{cell_name} {corner_name}"
    try:
        _, cells = liberty.pin_attributes(library)
        if cell_name not in cells:
            raise AmquellError(f"{library} has no cell {cell_name}")
        _, points, rows = csvout.read_cell(table_path)
    except AmquellError as error:
        return [Finding("least value", item, None, "Liberty = CSV least", False, str(error))]
    findings = []
    for pin, attributes in cells[cell_name].items():
        if attributes.get("direction") != "output":
            continue
        charges = [row[point] for row in rows if row["output"] == pin and row["status"] == "searched"
                   for point in points]
        found = judge_least_value(f"{item} {pin}", attributes.get("critical_charge_min"), charges)
        findings.append(replace(found, listed=listed and not found.passed))
    if not findings:
        findings.append(Finding("least value", item, None, "Liberty = CSV least", False, f"{library}: no output pin"))
    return findings


def cell_file_findings(cfg, build, cell_name, corner_name, pending):
    """File size and temperature of every written file of the cell, and the least value where it has charge."""
    layout = Layout(build, cell_name, corner_name)
    charge = cfg.has_charge(cell_name, corner_name)
    suffixes = CHARGE_FILES if charge else ("lib",)
    if cfg.has_supply(cell_name, corner_name):
        suffixes += ("supply.csv",)
    findings = [judge_file_size(f"{cell_name} {corner_name} {suffix}", layout.output(suffix)) for suffix in suffixes]
    for suffix in suffixes:
        item = f"{cell_name} {corner_name} {suffix}"
        try:
            temp, marked = written_temperature(layout.output(suffix))
        except AmquellError as error:
            findings.append(Finding("temperature", item, None, "-40 to 125 C", False, str(error)))
            continue
        findings.append(judge_temperature(item, temp, marked))
    if charge:
        listed = f"liberty:{cell_name}/{corner_name}/present" in pending
        findings += least_value_findings(cell_name, corner_name, layout.output("lib"), layout.output("qcrit.csv"),
                                         listed)
    return findings


# trends, printed as findings and never judged

# the signs of Analysis of Soft Error Rates for future technologies, sections 9.2 and 9.4: critical charge rises with
# supply and with fanout
TREND_BOUND = "thesis: rises"


def trend_sign(first_fc, second_fc, resolution):
    """+1 or -1 where the second charge is above or below the first by more than the search resolution, else 0.

    Each charge is the upper end of a bracket no wider than the resolution, so a smaller change is not resolved.
    """
    ratio = second_fc / first_fc
    if ratio > resolution:
        return 1
    if ratio < 1 / resolution:
        return -1
    return 0


def intervals(points, resolution):
    """Consecutive pairs of (x, charge) in rising x, each with its sign, or None where an end holds no charge."""
    ordered = sorted(points, key=lambda point: point[0])
    return [(x1, x2, q1, q2, trend_sign(q1, q2, resolution) if datasheet.is_number(q1) and datasheet.is_number(q2)
             else None) for (x1, q1), (x2, q2) in zip(ordered, ordered[1:])]


def trend_of(rule, item, series, quantity, unit, resolution):
    """The trend of one output: a summary finding, one per interval against the thesis's sign, and one per sequence
    with intervals left out for a point without a charge."""
    counts = {1: 0, -1: 0, 0: 0}
    against, skipped = [], []
    for entry in series:
        where = (f"{entry['pulse']} {entry['state']} node {entry['node']} {entry['strike']}, "
                 f"constant {entry['tau_ps']:g} ps")
        left = []
        for x1, x2, q1, q2, sign in intervals(entry["points"], resolution):
            span = f"{quantity} {x1:g} to {x2:g}{unit}"
            if sign is None:
                marks = ", ".join(f"{q} at {x:g}{unit}" for x, q in ((x1, q1), (x2, q2)) if not datasheet.is_number(q))
                left.append(f"{span} ({marks})")
                continue
            counts[sign] += 1
            if sign != 1:
                trend = "falls" if sign < 0 else f"flat within {resolution:g}"
                against.append(Finding(rule, item, q2 / q1, TREND_BOUND, None,
                                       f"{where}: {span}, {q1:.4g} to {q2:.4g} fC, {trend}", judged=False))
        if left:
            skipped.append(Finding(rule, item, float(len(left)), TREND_BOUND, None,
                                   f"{where}: left out {'; '.join(left)}", judged=False))
    total = sum(counts.values())
    left_out = sum(int(finding.figure) for finding in skipped)
    note = (f"{total} intervals over {quantity}: {counts[1]} rise, {counts[-1]} fall, {counts[0]} flat within "
            f"{resolution:g}; {left_out} left out for a point without a charge")
    return [Finding(rule, item, float(counts[-1] + counts[0]), TREND_BOUND, None, note, judged=False)] + against + skipped


def trend_findings(cfg, build, cell_name, corner_name):
    """dQcrit/dfanout of every output over the grid, and dQcrit/dVDD over the supply record at the datasheet corner.

    A cell file that cannot be read, or a garbled or missing supply record where the configuration asks for one, is a
    miss.
    """
    layout = Layout(build, cell_name, corner_name)
    item = f"{cell_name} {corner_name}"
    resolution = cfg.search.resolution
    try:
        result = fetch(layout.result)
        grid = datasheet.grid_series(result["rows"], str(layout.result))
        outputs = result["outputs"]
    except (AmquellError, KeyError, TypeError) as error:
        return [Finding("fanout trend", item, None, TREND_BOUND, False, f"{layout.result}: {error}")]
    findings = []
    for output in outputs:
        findings += trend_of("fanout trend", f"{item} {output}", [s for s in grid if s["output"] == output], "fanout",
                             "", resolution)

    corner, _ = datasheet.datasheet_corner(cfg)
    if corner_name != corner:
        return findings
    record = result.get("supply")
    if record is None:
        if cfg.datasheet is not None:
            return findings + [Finding("supply trend", item, None, TREND_BOUND, False,
                                       f"{layout.result} holds no supply record")]
        return findings + [Finding("supply trend", item, None, TREND_BOUND, None,
                                   f"{cfg.path.name} has no [datasheet] table, so there is no supply sweep",
                                   judged=False)]
    try:
        series, refused = datasheet.supply_series(record, str(layout.result))
    except AmquellError as error:
        return findings + [Finding("supply trend", item, None, TREND_BOUND, False, str(error))]
    for output in outputs:
        if output in refused:
            findings.append(Finding("supply trend", f"{item} {output}", None, TREND_BOUND, None,
                                    f"no supply sweep: {refused[output]}", judged=False))
            continue
        findings += trend_of("supply trend", f"{item} {output}", [s for s in series if s["output"] == output], "VDD",
                             " V", resolution)
    return findings
