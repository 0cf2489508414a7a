import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from amquell import AmquellError, config as configuration, kit, report, spice
from amquell.config import FLAVOURS, Corner, split_name
from amquell.layout import run_id

GENERATOR = "amquell ranges (amquell/ranges.py)"
FINS = 2
SPAN_V = 3.0
STEP_MV = 1.0
MIN_POINTS = 3
MATCH_V = 1e-6

# the ramp's displacement current, near 0.1 nA at 1 V/us, changes little across a peak, so it moves the peak far less
# than a step
RAMP_V_PER_US = 1.0
RAMP_STEP_MV = 0.25
IMAGE_LIMIT = 60 * 1024

# kind of terminal: polarity, swept terminal and the way out of the rails (+1 above VDD, -1 below VSS)
KINDS = {"nmos_diffusion": ("nmos", "source", -1), "nmos_gate": ("nmos", "gate", 1),
         "pmos_diffusion": ("pmos", "source", 1), "pmos_gate": ("pmos", "gate", -1)}
LOWER = tuple(kind for kind, (_, _, way) in KINDS.items() if way < 0)
UPPER = tuple(kind for kind, (_, _, way) in KINDS.items() if way > 0)

# on-current: the drain terminal's current in the sense that the on device drives it
ON_SIGN = {"nmos": -1, "pmos": 1}


def kinds_of(polarity):
    return tuple(kind for kind, (owner, _, _) in KINDS.items() if owner == polarity)


def on_bias(polarity, vdd):
    if polarity == "nmos":
        return {"drain": vdd, "gate": vdd, "source": 0.0, "bulk": 0.0}
    return {"drain": 0.0, "gate": 0.0, "source": vdd, "bulk": vdd}


# points and cards

@dataclass(frozen=True, order=True)
class Point:
    models: str
    temp: float
    vdd: float

    @property
    def label(self):
        return f"{Path(self.models).stem}_{self.temp:g}C_{self.vdd:g}V"

    def __str__(self):
        return f"{self.models}, {self.temp:g} C, {self.vdd:g} V"


def points(cfg):
    """Every corner at its own supply, and every supply of the datasheet sweep at its corner."""
    found = {}

    def add(models, temp, vdd):
        point = Point(models, float(temp), float(vdd))
        found.setdefault((models, round(point.temp, 6), round(point.vdd, 6)), point)

    for corner in cfg.corners.values():
        add(corner.models, corner.temp, corner.vdd)
    if cfg.datasheet is not None and cfg.datasheet.corner in cfg.corners:
        corner = cfg.corner(cfg.datasheet.corner)
        for vdd in cfg.datasheet.supplies_v:
            add(corner.models, corner.temp, vdd)
    return sorted(found.values())


def flavours(cfg):
    present = {split_name(cell)[1] for cell in cfg.cells}
    return [flavour for flavour in FLAVOURS if flavour in present]


@dataclass(frozen=True)
class Card:
    name: str
    polarity: str
    length: str


def _lengths(cell):
    found = {}
    for device in cell.devices:
        match = re.search(rf"^{re.escape(device.name)}\s.*?\bL=(\S+)", cell.text, re.M | re.I)
        if not match:
            raise AmquellError(f"{cell.cell}: device {device.name} gives no L")
        found[device.name] = match.group(1)
    return found


def cards(cfg, flavour):
    """The device models of the flavour's cells in the configuration, each with its polarity and gate length."""
    names = [cell for cell in cfg.cells if split_name(cell)[1] == flavour]
    if not names:
        raise AmquellError(f"the configuration holds no cell of flavour {flavour}")
    found = {}
    for name in names:
        cell = kit.load_cell(cfg, name)
        lengths = _lengths(cell)
        for device in cell.devices:
            card = Card(device.model, device.polarity, lengths[device.name])
            known = found.setdefault(card.name, card)
            if known != card:
                raise AmquellError(f"{name}: {device.name} uses {card.name} with L={card.length}, "
                                   f"where another device has L={known.length}")
    return [found[name] for name in sorted(found)]


# the peak

def peak(voltages, currents, where):
    """The first voltage past which the on-current stops rising, and whether that lies inside the sweep."""
    if len(voltages) != len(currents):
        raise AmquellError(f"{where}: {len(voltages)} voltages against {len(currents)} currents")
    if len(currents) < MIN_POINTS:
        raise AmquellError(f"{where}: {len(currents)} points, fewer than the {MIN_POINTS} that a peak needs")
    if not all(math.isfinite(value) for value in (*voltages, *currents)):
        raise AmquellError(f"{where}: a point is not a finite number")
    steps = [later - earlier for earlier, later in zip(voltages, voltages[1:])]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        raise AmquellError(f"{where}: the swept voltage does not move one way")
    if currents[0] <= 0:
        raise AmquellError(f"{where}: no on-current at the rail ({currents[0]:.4g} A)")
    if currents[1] <= currents[0]:
        raise AmquellError(f"{where}: the on-current does not rise from the rail")

    # a flat top gives its first point, the least excursion
    for k in range(1, len(currents) - 1):
        if currents[k + 1] <= currents[k]:
            return voltages[k], True
    return voltages[-1], False


@dataclass(frozen=True)
class Curve:
    voltages: tuple
    currents: tuple
    limit_v: float
    turned: bool


def read_curve(path, polarity, where):
    """The swept voltage and the on-current of a wrdata file of the scale, the node and the drain current."""
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"{where}: ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    voltages, currents = [], []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != 3:
            raise AmquellError(f"{where}: {path.name} line {number} is not three numbers: '{line.strip()}'")
        voltages.append(values[1])
        currents.append(ON_SIGN[polarity] * values[2])
    if not voltages:
        raise AmquellError(f"{where}: {path.name} holds no point")
    return voltages, currents


# the sweeps

def _models(cfg, point):
    return kit.model_path(cfg, Corner(point.label, point.models, point.vdd, point.temp))


def _devices(card, vdd, swept=None, ramp=""):
    levels = on_bias(card.polarity, vdd)
    lines = []
    for terminal in ("drain", "gate", "source", "bulk"):
        value = ramp if terminal == swept and ramp else f"{levels[terminal]:.6g}"
        lines.append(f"v{terminal[0]}_{card.name} {terminal[0]}_{card.name} 0 {value}")
    lines.append(f"N{card.name} d_{card.name} g_{card.name} s_{card.name} b_{card.name} {card.name} "
                 f"l={card.length} nfin={FINS}")
    return lines


def _ends(card, kind, vdd, span_v):
    _, terminal, way = KINDS[kind]
    start = on_bias(card.polarity, vdd)[terminal]
    return terminal, start, start + way * span_v


def _where(flavour, card, kind, point, analysis):
    return f"range {analysis} of {card.name} {kind} ({flavour}) at {point}"


def _render(cfg, flavour, point, devices, runs):
    return spice.render("range.sp", flavour=flavour, point=str(point), models=str(_models(cfg, point)),
                        temp=f"{point.temp:g}", options=spice.SOLVER_OPTIONS, devices="\n".join(devices),
                        runs="\n".join(runs))


def sweep(cfg, flavour, chosen, point, folder, span_v=SPAN_V, step_mv=STEP_MV):
    """A DC sweep of every kind of terminal of every card at one point: {card: {kind: Curve}}."""
    count = round(span_v * 1000 / step_mv)
    devices, runs, files = [], [], {}
    for card in chosen:
        devices += _devices(card, point.vdd)
        for kind in kinds_of(card.polarity):
            terminal, start, end = _ends(card, kind, point.vdd, span_v)
            step = math.copysign(step_mv / 1000, end - start)
            name = f"{card.name}.{kind}.txt"
            files[card.name, kind] = name
            runs += [f"dc v{terminal[0]}_{card.name} {start:.6f} {end:.6f} {step:.6f}",
                     f"wrdata {name} v({terminal[0]}_{card.name}) i(vd_{card.name})", "destroy all"]

    folder = spice.prepare(folder, kit.osdi_path(cfg), None)
    for name in files.values():
        (folder / name).unlink(missing_ok=True)
    spice.run(folder, _render(cfg, flavour, point, devices, runs), "range.sp")

    found = {}
    for card in chosen:
        for kind in kinds_of(card.polarity):
            where = _where(flavour, card, kind, point, "sweep")
            voltages, currents = read_curve(folder / files[card.name, kind], card.polarity, where)
            _, start, end = _ends(card, kind, point.vdd, span_v)
            if len(voltages) != count + 1:
                raise AmquellError(f"{where}: {len(voltages)} points, not {count + 1}")
            expected = [start + (end - start) * k / count for k in range(count + 1)]
            if any(abs(given - wanted) > MATCH_V for given, wanted in zip(voltages, expected)):
                raise AmquellError(f"{where}: the swept node does not follow the sweep from {start:g} to {end:g} V")
            limit, turned = peak(voltages, currents, where)
            found.setdefault(card.name, {})[kind] = Curve(tuple(voltages), tuple(currents), round(limit, 6), turned)
    return found


def ramp(cfg, flavour, card, kind, point, folder, span_v=SPAN_V):
    """The same terminal ramped slowly from its rail in a transient, read as a curve of node voltage."""
    terminal, start, end = _ends(card, kind, point.vdd, span_v)
    length_ns = span_v / RAMP_V_PER_US * 1000
    step_ns = RAMP_STEP_MV / 1000 / RAMP_V_PER_US * 1000
    source = f"pwl(0 {start:.6f} {length_ns:g}n {end:.6f})"
    name = f"{card.name}.{kind}.ramp.txt"
    runs = [f"tran {step_ns:g}n {length_ns:g}n 0 {step_ns:g}n",
            f"linearize v({terminal[0]}_{card.name}) i(vd_{card.name})",
            f"wrdata {name} v({terminal[0]}_{card.name}) i(vd_{card.name})"]

    folder = spice.prepare(folder, kit.osdi_path(cfg), None)
    (folder / name).unlink(missing_ok=True)
    spice.run(folder, _render(cfg, flavour, point, _devices(card, point.vdd, terminal, source), runs),
              f"{card.name}.{kind}.ramp.sp")
    where = _where(flavour, card, kind, point, "ramp")
    voltages, currents = read_curve(folder / name, card.polarity, where)
    count = round(span_v * 1000 / RAMP_STEP_MV)
    if len(voltages) < count:
        raise AmquellError(f"{where}: {len(voltages)} points, fewer than {count}")
    limit, turned = peak(voltages, currents, where)
    return Curve(tuple(voltages), tuple(currents), limit, turned)


# the record

def record_path(cfg, flavour):
    return cfg.ranges_path(flavour)


def entry(point, found):
    return {"models": point.models, "temp": point.temp, "vdd": point.vdd,
            "cards": {card: {kind: {"limit_v": curve.limit_v, "turned": curve.turned}
                             for kind, curve in kinds.items()} for card, kinds in found.items()}}


def write(path, flavour, run, entries, step_mv=STEP_MV, span_v=SPAN_V):
    data = {"generator": GENERATOR, "run": run, "step_mv": step_mv, "span_v": span_v, "flavour": flavour,
            "points": entries}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = re.sub(r'\{\s*"limit_v": ([^,]+),\s*"turned": (true|false)\s*\}', r'{"limit_v": \1, "turned": \2}',
                  json.dumps(data, indent=1))
    temporary = path.with_suffix(".partial")
    temporary.write_text(text + "\n")
    temporary.replace(path)


def run(cfg, build, chosen_flavours=None):
    # a record narrowed by a profile would drop points that other profiles read, so it is refused
    whole = configuration.load(cfg.path)
    if set(cfg.cells) != set(whole.cells) or points(cfg) != points(whole):
        raise AmquellError(f"the ranges cover every cell, corner and supply of {cfg.path}: run them without a profile")
    chosen_flavours = chosen_flavours or flavours(cfg)
    unknown = [flavour for flavour in chosen_flavours if flavour not in FLAVOURS]
    if unknown:
        raise AmquellError(f"flavour {', '.join(unknown)} is not one of {', '.join(FLAVOURS)}")
    identifier = run_id(cfg)
    for flavour in chosen_flavours:
        chosen = cards(cfg, flavour)
        entries = []
        for point in points(cfg):
            found = sweep(cfg, flavour, chosen, point, Path(build) / "runs" / "ranges" / flavour / point.label)
            entries.append(entry(point, found))
        path = record_path(cfg, flavour)
        write(path, flavour, identifier, entries)
        load(path)
        print(f"{path}: {len(entries)} points of {', '.join(card.name for card in chosen)}, run {identifier}")


# reading

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


@dataclass(frozen=True)
class Ranges:
    path: Path
    flavour: str
    run: str
    step_mv: float
    points: dict

    def point(self, models, temp, vdd):
        for (known_models, known_temp, known_vdd), cards_found in self.points.items():
            if (known_models == models and abs(known_temp - temp) <= MATCH_V
                    and abs(known_vdd - vdd) <= MATCH_V):
                return cards_found
        recorded = "; ".join(f"{m}, {t:g} C, {v:g} V" for m, t, v in self.points)
        raise AmquellError(f"{self.path}: no range at {models}, {temp:g} C, {vdd:g} V (recorded: {recorded})")

    def limit(self, card, terminal, models, temp, vdd):
        found = self.point(models, temp, vdd)
        where = f"{self.path}: at {models}, {temp:g} C, {vdd:g} V"
        if card not in found:
            raise AmquellError(f"{where} no card {card} (recorded: {', '.join(found)})")
        if terminal not in found[card]:
            raise AmquellError(f"{where} card {card} has no {terminal} limit")
        return found[card][terminal]["limit_v"]


def _field(table, key, check, what, where):
    if not isinstance(table, dict) or key not in table:
        raise AmquellError(f"{where}: no {key}")
    value = table[key]
    if not check(value):
        raise AmquellError(f"{where}: {key} must be {what}, not {value!r}")
    return value


def load(path):
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"range record {path} does not exist: make it with make ranges")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise AmquellError(f"{path}: not a JSON record ({error})") from None

    text, positive = (lambda v: isinstance(v, str) and v != ""), (lambda v: _number(v) and v > 0)
    _field(data, "generator", text, "a name", str(path))
    run = _field(data, "run", text, "a run id", str(path))
    step = _field(data, "step_mv", positive, "a positive number", str(path))
    flavour = _field(data, "flavour", lambda v: v in FLAVOURS, f"one of {', '.join(FLAVOURS)}", str(path))
    entries = _field(data, "points", lambda v: isinstance(v, list) and v, "a list of points", str(path))

    found = {}
    for number, item in enumerate(entries):
        where = f"{path}: point {number}"
        models = _field(item, "models", text, "a model file", where)
        temp = _field(item, "temp", _number, "a number", where)
        vdd = _field(item, "vdd", positive, "a positive number", where)
        where = f"{path}: point {models}, {temp:g} C, {vdd:g} V"
        cards_found = _field(item, "cards", lambda v: isinstance(v, dict) and v, "a table of cards", where)
        for card, limits in cards_found.items():
            if not isinstance(limits, dict) or not limits:
                raise AmquellError(f"{where}: card {card} holds no limit")
            for kind, limit in limits.items():
                if kind not in KINDS:
                    raise AmquellError(f"{where}: card {card} has an unknown kind {kind} (known: {', '.join(KINDS)})")
                if not card.startswith(KINDS[kind][0]):
                    raise AmquellError(f"{where}: card {card} cannot have a {kind} limit")
                place = f"{where}, {card} {kind}"
                value = _field(limit, "limit_v", _number, "a number", place)
                _field(limit, "turned", lambda v: isinstance(v, bool), "true or false", place)
                if kind in LOWER and not value < 0:
                    raise AmquellError(f"{place}: limit {value:g} V does not lie below VSS")
                if kind in UPPER and not value > vdd:
                    raise AmquellError(f"{place}: limit {value:g} V does not lie above VDD ({vdd:g} V)")
        key = (models, float(temp), float(vdd))
        if any(m == models and abs(t - temp) <= MATCH_V and abs(v - vdd) <= MATCH_V for m, t, v in found):
            raise AmquellError(f"{where}: recorded twice")
        found[key] = cards_found
    return Ranges(path, flavour, run, float(step), found)


def load_flavour(cfg, flavour):
    found = load(record_path(cfg, flavour))
    if found.flavour != flavour:
        raise AmquellError(f"{found.path}: holds flavour {found.flavour}, not {flavour}")
    return found


# nets

def terminals(netlist, net):
    """Every (card, kind of terminal) that the net holds in the kit netlist."""
    found = set()
    for device in netlist.devices:
        if net in (device.nets["drain"], device.nets["source"]):
            found.add((device.model, f"{device.polarity}_diffusion"))
        if device.nets["gate"] == net:
            found.add((device.model, f"{device.polarity}_gate"))
    if not found:
        raise AmquellError(f"{netlist.cell}: net {net} holds no device terminal")
    return found


def net_range(ranges_record, held, models, temp, vdd):
    """(low, high) of a net: the least excursion over its terminals on each side, None for a side without one."""
    low = high = None
    for card, kind in sorted(held):
        limit = ranges_record.limit(card, kind, models, temp, vdd)
        if kind in LOWER:
            low = limit if low is None else max(low, limit)
        elif kind in UPPER:
            high = limit if high is None else min(high, limit)
        else:
            raise AmquellError(f"unknown kind of terminal {kind} (known: {', '.join(KINDS)})")
    return low, high


# the ramp check and the tables

def disagreement(swept, ramped, step_mv=STEP_MV):
    """Why the ramp's peak misses the sweep's limit, or None where it lies within the sweep's step."""
    if swept.turned != ramped.turned:
        return f"the sweep {'turned' if swept.turned else 'did not turn'} and the ramp did not"
    difference = abs(ramped.limit_v - swept.limit_v) * 1000
    if difference > step_mv * (1 + 1e-9):
        return (f"ramp peak {ramped.limit_v:.4f} V against the sweep's {swept.limit_v:.3f} V, "
                f"{difference:.3f} mV apart, more than the {step_mv:g} mV step")
    return None


def ramp_check(cfg, build, flavour, corner_name, target):
    """DC sweep and slow ramp of every terminal at one corner, a table and a figure of both; misses fail."""
    corner = cfg.corner(corner_name)
    point = Point(corner.models, float(corner.temp), float(corner.vdd))
    folder = Path(build) / "runs" / "ranges" / "ramp" / flavour / point.label
    chosen = cards(cfg, flavour)
    found = sweep(cfg, flavour, chosen, point, folder)
    identifier = run_id(cfg)

    rows, pairs, misses = [], [], []
    for card in chosen:
        for kind in kinds_of(card.polarity):
            swept = found[card.name][kind]
            ramped = ramp(cfg, flavour, card, kind, point, folder)
            difference = (ramped.limit_v - swept.limit_v) * 1000
            pairs.append((card.name, kind, swept, ramped))
            rows.append([card.name, kind, f"{swept.limit_v:.3f}", "yes" if swept.turned else "no",
                         f"{ramped.limit_v:.4f}", f"{difference:+.2f}"])
            miss = disagreement(swept, ramped)
            if miss:
                misses.append(f"{card.name} {kind}: {miss}")

    target = Path(target)
    target.mkdir(parents=True, exist_ok=True)
    stem = f"range_ramp_{flavour}_{corner_name}"
    header = ["card", "terminal", "sweep limit (V)", "turned", "ramp peak (V)", "difference (mV)"]
    lines = [f".. generated by 'amquell range-ramp {flavour} {corner_name}' ({GENERATOR}), run {identifier}", "",
             f"The DC sweep ({STEP_MV:g} mV steps) and a ramp of {RAMP_V_PER_US:g} V/µs sampled every "
             f"{RAMP_STEP_MV:g} mV, flavour {flavour} at {point}.", ""]
    (target / f"{stem}.rst").write_text("\n".join(lines + report.rst_table(header, rows)))
    size = draw(pairs, f"{flavour} at {point}", target / f"{stem}.png")
    for row in rows:
        print("  ".join(row))
    print(f"{target / stem}.png: {size} bytes, run {identifier}")
    if misses:
        raise AmquellError("the ramp misses the sweep by more than its step: " + "; ".join(misses))


def draw(pairs, title, target, limit=IMAGE_LIMIT):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    columns = 2
    rows = math.ceil(len(pairs) / columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(7.5, 2.6 * rows), squeeze=False)
    axes = [axis for row in axes for axis in row]
    for axis, (card, kind, swept, ramped) in zip(axes, pairs):
        axis.plot(swept.voltages, [1e6 * value for value in swept.currents], linewidth=2.2, alpha=0.5,
                  label="DC sweep")
        axis.plot(ramped.voltages, [1e6 * value for value in ramped.currents], linewidth=0.9, linestyle="--",
                  color="black", label="ramp")
        axis.axvline(swept.limit_v, color="grey", linewidth=0.8)

        # the NMOS drain current reverses past a gate of about 3.4 V, so the axis stops at zero
        axis.set_ylim(0, 1.1e6 * max(swept.currents))
        axis.set_title(f"{card} {kind}, limit {swept.limit_v:.3f} V", fontsize=8)
        axis.set_xlabel(f"{KINDS[kind][1]} voltage (V)", fontsize=7)
        axis.set_ylabel("on-current (µA)", fontsize=7)
        axis.tick_params(labelsize=6)
        axis.grid(alpha=0.3)
    for axis in axes[len(pairs):]:
        axis.set_visible(False)
    axes[0].legend(fontsize=6, title=title, title_fontsize=6)
    figure.tight_layout()
    return report.save_png(figure, target, GENERATOR, 72, limit)


def table(cfg):
    """The committed limits of every flavour as a reStructuredText table, a row per flavour and point."""
    header = ["flavour", "models", "temp (C)", "vdd (V)", *KINDS]
    rows, runs = [], []
    for flavour in flavours(cfg):
        found = load_flavour(cfg, flavour)
        runs.append(f"{flavour} {found.run}")
        for (models, temp, vdd), cards_found in sorted(found.points.items()):
            cells = []
            for kind in KINDS:
                limits = [(card, limits[kind]) for card, limits in cards_found.items() if kind in limits]
                cells.append(", ".join(f"{value['limit_v']:.3f}{'' if value['turned'] else ' (end)'}"
                                       for _, value in limits) or "none")
            rows.append([flavour, models, f"{temp:g}", f"{vdd:.2f}", *cells])
    lines = [f".. generated by 'amquell range-table' ({GENERATOR}) from {', '.join(runs)}", "",
             f"Limits are node voltages in V with VSS at 0. A limit marked (end) is the end of the {SPAN_V:g} V span, "
             "where the current still rose.", ""]
    return "\n".join(lines + report.rst_table(header, rows))
