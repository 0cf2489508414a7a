import math
import re
from dataclasses import dataclass
from pathlib import Path

from amquell import AmquellError, kit, liberty, spice
from amquell.timing import EDGES, derate, read_measures

PREDRIVER = "INVx1_ASAP7_75t_R"
FANOUT = 4
LOAD_STAGES = 2
INPUT_SLEW_PS = 20.0
START_PS = 5.0
STEP_PS = 0.02
WINDOW_PS = 500.0

# the recorded edge only nears its rails, so shares 0 and 1 stand at these crossings
END_SHARES = (0.005, 0.995)
SHARES = (0.0, 0.02, 0.05, *(round(0.05 * k, 2) for k in range(2, 19)), 0.95, 0.98, 1.0)

FIELDS = ("corner", "models", "vdd", "temp")
COLUMNS = ("share", "rise_ps", "fall_ps")


def name_of(corner_name, direction):
    return f"amquell_predriver_{corner_name}:{direction}"


def threshold_shares(thresholds, direction):
    """Shares of the swing at the slew thresholds of an edge: (lower, upper) in the order the edge passes them."""
    lower = float(thresholds[f"slew_lower_threshold_pct_{direction}"]) / 100
    upper = float(thresholds[f"slew_upper_threshold_pct_{direction}"]) / 100
    return (lower, upper) if direction == "rise" else (1 - upper, 1 - lower)


def shares_for(thresholds):
    found = set(SHARES)
    for direction in EDGES:
        found.update(round(share, 6) for share in threshold_shares(thresholds, direction))
        level = float(thresholds[f"input_threshold_pct_{direction}"]) / 100
        found.add(round(level if direction == "rise" else 1 - level, 6))
    return tuple(sorted(found))


# recording

def _instance(netlist, name, pins):
    return f"{name} {' '.join(pins[port] for port in netlist.ports)} {netlist.cell}"


def _pins(netlist, given, output):
    pins = {"VDD": "vdd", "VSS": "vss", netlist.inputs[0]: given, netlist.outputs[0]: output}
    if set(pins) != set(netlist.ports):
        raise AmquellError(f"{netlist.cell} has ports {', '.join(netlist.ports)}, not those of an inverter")
    return pins


def _level(share, direction, vdd):
    share = min(max(share, END_SHARES[0]), END_SHARES[1])
    return vdd * share if direction == "rise" else vdd * (1 - share)


def _fanout(netlist, node, count, depth):
    """count inverters on node, each loaded in turn by FANOUT more, depth stages deep."""
    lines = []
    for k in range(1, count + 1):
        output = f"{node}_{k}"
        lines.append(_instance(netlist, f"x{output}", _pins(netlist, node, output)))
        if depth > 1:
            lines += _fanout(netlist, output, FANOUT, depth - 1)
    return lines


def deck(netlist, corner, config, shares):
    chain = [_instance(netlist, "xshape", _pins(netlist, "in", "shaped")),
             _instance(netlist, "xdrive", _pins(netlist, "shaped", "edge"))]

    # an unloaded load inverter switches so fast that its Miller kick stalls the edge, so loads carry loads
    loads = _fanout(netlist, "shaped", FANOUT - 1, LOAD_STAGES) + _fanout(netlist, "edge", FANOUT, LOAD_STAGES)

    full = INPUT_SLEW_PS / 0.8
    lines, expected = [], {}
    for direction in EDGES:
        low, high = (0, corner.vdd) if direction == "rise" else (corner.vdd, 0)
        lines += [f"alter @vin[pwl] = [ 0 {low:g} {START_PS:g}p {low:g} {START_PS + full:g}p {high:g} ]",
                  f"tran {STEP_PS:g}p {WINDOW_PS:g}p 0 {STEP_PS:g}p"]
        for k, share in enumerate(shares):
            name = f"{direction}_{k}"
            expected[name] = f"{direction} edge at share {share:g}"
            lines.append(f"meas tran {name} when v(edge)={_level(share, direction, corner.vdd):.6g} {direction}=1")
        lines.append("destroy all")

    text = spice.render("driver.sp", cell=netlist.cell, fanout=str(FANOUT), models=str(kit.model_path(config, corner)),
                        temp=f"{corner.temp:g}", options=spice.SOLVER_OPTIONS, vdd=f"{corner.vdd:g}",
                        chain="\n".join(chain), loads="\n".join(loads), runs="\n".join(lines))
    return text, expected


def record(netlist, corner, config, folder, thresholds):
    """Crossing times in ps of the pre-driver's rising and falling output at each share of the swing."""
    shares = shares_for(thresholds)
    text, expected = deck(netlist, corner, config, shares)
    folder = spice.prepare(folder, kit.osdi_path(config), netlist.text)
    output = spice.run(folder, text, "driver.sp", allow=("Error: measure",))
    measured = read_measures(output, expected, f"pre-driver {netlist.cell} at {corner.name}")
    times = {direction: [measured[f"{direction}_{k}"] * 1e12 for k in range(len(shares))] for direction in EDGES}
    for direction, values in times.items():
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            raise AmquellError(f"pre-driver {netlist.cell} at {corner.name}: the {direction} edge does not pass "
                               f"its shares in order ({', '.join(f'{v:.4g}' for v in values)} ps)")
    return Edges(shares, times)


# the committed table

@dataclass(frozen=True)
class Edges:
    shares: tuple
    times: dict
    run: str = ""

    def ten_ninety(self, direction, thresholds):
        lower, upper = threshold_shares(thresholds, direction)
        return self.time(direction, upper) - self.time(direction, lower)

    def time(self, direction, share):
        for k, known in enumerate(self.shares):
            if math.isclose(known, share, abs_tol=1e-9):
                return self.times[direction][k]
        raise AmquellError(f"the recorded edges hold no share {share:g} (shares: {', '.join(map(str, self.shares))})")


def write(path, edges, corner, run, thresholds):
    lines = [f"# generated by amquell edges (amquell/edge.py), run {run}; do not edit",
             f"# pre-driver {PREDRIVER}: a {INPUT_SLEW_PS:g} ps ramp (10 to 90 %) drives a chain of two, every "
             f"inverter of which drives fanout {FANOUT}, {LOAD_STAGES} stages of loads deep",
             f"# shares 0 and 1 stand at the crossings of {100 * END_SHARES[0]:g} % and {100 * END_SHARES[1]:g} %",
             f"# 10 to 90 % times: rise {edges.ten_ninety('rise', thresholds):.4g} ps, "
             f"fall {edges.ten_ninety('fall', thresholds):.4g} ps",
             f"# corner: {corner.name}", f"# models: {corner.models}", f"# vdd: {corner.vdd:g}",
             f"# temp: {corner.temp:g}", ",".join(COLUMNS)]
    for k, share in enumerate(edges.shares):
        lines.append(f"{share:g},{edges.times['rise'][k]:.6g},{edges.times['fall'][k]:.6g}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read(path, corner):
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"pre-driver edges {path} do not exist: record them with make edges")
    text = path.read_text()
    fields, rows, header = {}, [], None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path} line {number}"
        match = re.fullmatch(r"#\s*(\w+):\s*(.+)", line.strip())
        if match:
            fields[match.group(1)] = match.group(2).strip()
            continue
        if not line.strip() or line.startswith("#"):
            continue
        if header is None:
            header = tuple(line.strip().split(","))
            if header != COLUMNS:
                raise AmquellError(f"{where}: columns must be {','.join(COLUMNS)}, not {line.strip()}")
            continue
        cells = line.split(",")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise AmquellError(f"{where}: '{line.strip()}' is not three numbers")
        rows.append(values)

    missing = [key for key in FIELDS if key not in fields]
    if missing or header is None or not rows:
        raise AmquellError(f"{path}: not a pre-driver edge table (lacks {', '.join(missing or ['rows'])})")
    wanted = {"corner": corner.name, "models": corner.models, "vdd": f"{corner.vdd:g}", "temp": f"{corner.temp:g}"}
    for key, value in wanted.items():
        given = fields[key]
        same = given == value if key in ("corner", "models") else _same_number(given, value)
        if not same:
            raise AmquellError(f"{path}: recorded at {key} {given}, but corner {corner.name} has {value}")

    shares = tuple(row[0] for row in rows)
    if shares[0] != 0 or shares[-1] != 1 or any(b <= a for a, b in zip(shares, shares[1:])):
        raise AmquellError(f"{path}: shares must rise strictly from 0 to 1")
    times = {direction: [row[k] for row in rows] for k, direction in enumerate(EDGES, 1)}
    for direction, values in times.items():
        if any(b <= a for a, b in zip(values, values[1:])):
            raise AmquellError(f"{path}: {direction} times must rise strictly")
    made = re.search(r"^# generated by amquell edges .*, run (\S+);", text, re.M)
    if not made:
        raise AmquellError(f"{path}: names no run that made it")
    return Edges(shares, times, made.group(1))


def _same_number(given, value):
    try:
        return math.isclose(float(given), float(value), rel_tol=1e-9, abs_tol=1e-12)
    except ValueError:
        return False


# the Liberty table and the deck's source

@dataclass(frozen=True)
class Waveform:
    name: str
    slews: tuple
    shares: tuple
    values: tuple

    def at(self, slew):
        """Times in ps at each share for an input slew, interpolated in slew as a timer reads the table."""
        slews = self.slews
        if len(slews) == 1:
            return list(self.values[0])
        k = max(0, min(len(slews) - 2, sum(1 for s in slews if s <= slew) - 1))
        weight = (slew - slews[k]) / (slews[k + 1] - slews[k])
        return [low + weight * (high - low) for low, high in zip(self.values[k], self.values[k + 1])]

    def between(self, slew, first, last):
        times = self.at(slew)
        return _time_at(self.shares, times, last) - _time_at(self.shares, times, first)

    def liberty(self):
        return {"name": self.name, "index_1": list(self.slews), "index_2": list(self.shares),
                "values": [list(row) for row in self.values]}


def _time_at(shares, times, share):
    for k in range(len(shares) - 1):
        if shares[k] <= share <= shares[k + 1]:
            weight = (share - shares[k]) / (shares[k + 1] - shares[k])
            return times[k] + weight * (times[k + 1] - times[k])
    raise AmquellError(f"share {share:g} lies outside 0 to 1")


def waveform(edges, direction, slews, thresholds, name):
    """One recorded edge, normalised to its own slew thresholds and scaled in time to each slew."""
    span = edges.ten_ninety(direction, thresholds)
    start = edges.times[direction][0]
    rows = []
    for slew in slews:
        scale = slew * derate(thresholds) / span
        rows.append(tuple(float(liberty.number((time - start) * scale)) for time in edges.times[direction]))
    return Waveform(name, tuple(float(s) for s in slews), tuple(edges.shares), tuple(rows))


def ramp(direction, slews, thresholds, name):
    """A straight ramp as a waveform of two points, whose whole length is the slew over its threshold span."""
    lower, upper = threshold_shares(thresholds, direction)
    rows = tuple((0.0, float(liberty.number(slew * derate(thresholds) / (upper - lower)))) for slew in slews)
    return Waveform(name, tuple(float(s) for s in slews), (0.0, 1.0), rows)


def note(config, corner_name):
    """The library comment that names the input edge."""
    if config.timing.edge == "ramp":
        return "input edge: a straight ramp (amquell_ramp)"
    path = config.edges_path(corner_name)
    edges = read(path, config.corner(corner_name))
    return (f"input edge: the pre-driver edges of {path.name}, run {edges.run}, each normalised to its slew "
            f"thresholds and scaled to every slew")


def waveforms(config, cell, corner):
    """Both input edges of a corner as the library writes them, on the kit's waveform slew index."""
    corner = config.corner(corner) if isinstance(corner, str) else corner
    thresholds = kit.shipped_header(config, cell, corner.name)
    slews = kit.shipped_waveform_slews(config, cell, corner.name)
    if config.timing.edge == "ramp":
        return {direction: ramp(direction, slews, thresholds, f"amquell_ramp:{direction}") for direction in EDGES}
    edges = read(config.edges_path(corner.name), corner)
    return {direction: waveform(edges, direction, slews, thresholds, name_of(corner.name, direction))
            for direction in EDGES}
