import math
import re
from dataclasses import dataclass
from pathlib import Path

from amquell import AmquellError, kit, spice
from amquell.states import label
from amquell.table import Table2D

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
EDGES = ("rise", "fall")
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")

# transient window and step
START_PS = 5.0
RAMP_STEPS = 20
STEP_PS = 0.25
STEP_PS_PER_FF = 0.05
SETTLE_PS = 300.0

# the slowest edges seen settle 48 ps/fF after the ramp (NAND2xp33 and FAx1 SN at ss); keep 2.5 times that
SETTLE_PS_PER_FF = 120.0

# a run stops 1 % of VDD past the last slew threshold, so that its measure has points on both sides
STOP_MARGIN = 0.01

# full input ramp of the capacitance runs
CAP_RAMP_PS = 25.0

# ngspice pads the name to 20 columns, so a longer name runs into its "="
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")

# spice.run lets a failed measure pass so that read_measures can name its point
MEASURE_ERRORS = ("Error: measure",)


@dataclass(frozen=True)
class Levels:
    vdd: float
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float
    edges: dict | None = None

    def ramp(self, slew, edge):
        """Full 0-100 % ramp whose trip-point time is the table slew."""
        span = (self.upper[edge] - self.lower[edge]) / self.vdd
        return slew * self.derate / span


def derate(thresholds):
    return float(thresholds.get("slew_derate_from_library") or 1.0)


def levels(thresholds, vdd, edges=None):
    missing = [f"{kind}_{edge}" for kind in THRESHOLDS for edge in EDGES if thresholds.get(f"{kind}_{edge}") is None]
    if missing:
        raise AmquellError(f"thresholds lack {', '.join(missing)}")
    volts = {kind: {edge: vdd * float(thresholds[f"{kind}_{edge}"]) / 100 for edge in EDGES} for kind in THRESHOLDS}
    found = Levels(vdd, volts["input_threshold_pct"], volts["output_threshold_pct"],
                   volts["slew_lower_threshold_pct"], volts["slew_upper_threshold_pct"], derate(thresholds), edges)
    for edge in EDGES:
        if not 0 < found.lower[edge] < found.upper[edge] < vdd:
            raise AmquellError(f"slew thresholds of the {edge} edge are not inside 0 < lower < upper < 100 %")
    return found


def window(ramp_ps, load_ff):
    """Time step and stop time of one transient, in ps."""
    # gear's step control alone let 25 % errors through where a slow ramp drives a light load,
    # so the step follows the input ramp and the output edge, which slows with load
    step = min(ramp_ps / RAMP_STEPS, max(STEP_PS, STEP_PS_PER_FF * load_ff))
    stop = START_PS + ramp_ps + SETTLE_PS + SETTLE_PS_PER_FF * load_ff
    return step, stop


def flip(edge):
    return "fall" if edge == "rise" else "rise"


def output_edge(arc, edge):
    return edge if arc.sense == "positive_unate" else flip(edge)


def describe(netlist, arc):
    return f"{netlist.cell} arc {arc.input} -> {arc.output} ({arc.when or 'no side inputs'})"


def _corner(config, corner):
    return config.corner(corner) if isinstance(corner, str) else corner


def _number(value):
    return f"{value:.9g}"


# deck pieces

def _sides(side, vdd):
    return "\n".join(f"vside_{name.lower()} {name.lower()} 0 {vdd * level:g}" for name, level in side.items())


def _ramp(edge, start, ramp, vdd):
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    return f"alter @vin[pwl] = [ 0 {low:g} {_number(start)}p {low:g} {_number(start + ramp)}p {high:g} ]"


def _shaped(edge, start, times, shares, vdd):
    low, high = (0, vdd) if edge == "rise" else (vdd, 0)
    points = [f"0 {low:g}"] + [f"{_number(start + time)}p {low + share * (high - low):.6g}"
                                for time, share in zip(times, shares)]
    return f"alter @vin[pwl] = [ {' '.join(points)} ]"


def source(run, found, vdd):
    """The input's alter line, the time after which the run may stop, and the length of the edge, in ps."""
    ramp = found.ramp(run.slew, run.edge)
    if found.edges is None:
        return _ramp(run.edge, START_PS, ramp, vdd), START_PS + ramp, ramp
    wave = found.edges[run.edge]
    times = wave.at(run.slew)

    # the first table point at or past the input's last slew threshold
    last = found.upper[run.edge] / vdd if run.edge == "rise" else 1 - found.lower[run.edge] / vdd
    settled = next(time for time, share in zip(times, wave.shares) if share >= last - 1e-9)
    return _shaped(run.edge, START_PS, times, wave.shares, vdd), START_PS + settled, times[-1]


def _check_side(netlist, pin, side):
    others = {name for name in netlist.inputs if name != pin}
    if pin not in netlist.inputs:
        raise AmquellError(f"{netlist.cell}: {pin} is not an input (inputs: {', '.join(netlist.inputs)})")
    if set(side) != others:
        raise AmquellError(f"{netlist.cell}: side inputs of {pin} must be {', '.join(sorted(others)) or 'none'}, "
                           f"got {', '.join(sorted(side)) or 'none'}")


def _render(name, netlist, corner, config, **fields):
    return spice.render(name, cell=netlist.cell, models=str(kit.model_path(config, corner)),
                        temp=f"{corner.temp:g}", options=spice.SOLVER_OPTIONS, vdd=f"{corner.vdd:g}",
                        ports=" ".join(port.lower() for port in netlist.ports), **fields)


# measures

def read_measures(output, expected, where):
    """Values of named measures in ngspice output; expected maps each name to the point it stands for."""
    found = {}
    for line in output.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in expected:
            found.setdefault(match.group(1).lower(), match.group(2))

    values = {}
    for name, point in expected.items():
        text = found.get(name)
        if text is None:
            said = [line.strip() for line in output.splitlines() if re.search(rf"\b{name}\b", line, re.I)]
            reason = f"ngspice said: {' / '.join(said[:2])}" if said else "no measure line came back"
            raise AmquellError(f"{where}: {point}: {reason}")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise AmquellError(f"{where}: {point}: measure {name} reads '{text}', not a number")
        values[name] = value
    return values


# timing runs

@dataclass(frozen=True)
class Run:
    number: int
    slew: float
    load: float
    edge: str
    output_edge: str

    @property
    def tables(self):
        return f"cell_{self.output_edge}", f"{self.output_edge}_transition"

    def name(self, table):
        return f"r{self.number}_{table}"

    def point(self, table):
        return f"{table}, input {self.edge}, slew {self.slew:g} ps, load {self.load:g} fF"


def _measure_lines(run, arc, found):
    pin, out = arc.input.lower(), arc.output.lower()
    delay, transition = run.tables
    edge, other = run.edge, run.output_edge
    if other == "rise":
        first, last = found.lower["rise"], found.upper["rise"]
    else:
        first, last = found.upper["fall"], found.lower["fall"]
    return [f"meas tran {run.name(delay)} trig v({pin}) val={found.input[edge]:.6g} {edge}=1 "
            f"targ v({out}) val={found.output[other]:.6g} {other}=1",
            f"meas tran {run.name(transition)} trig v({out}) val={first:.6g} {other}=1 "
            f"targ v({out}) val={last:.6g} {other}=1"]


def plan(arc, points):
    return [Run(2 * number + side, slew, load, edge, output_edge(arc, edge))
            for number, (slew, load) in enumerate(points) for side, edge in enumerate(EDGES)]


def collect(output, runs, netlist, arc, found):
    """Tables at each (slew, load) from the measure lines of one session, in ps."""
    expected = {run.name(table): run.point(table) for run in runs for table in run.tables}
    measured = read_measures(output, expected, describe(netlist, arc))

    results = {}
    for run in runs:
        delay, transition = run.tables
        values = results.setdefault((run.slew, run.load), {})
        values[delay] = measured[run.name(delay)] * 1e12
        values[transition] = measured[run.name(transition)] * 1e12 / found.derate
        if values[transition] <= 0:
            raise AmquellError(f"{describe(netlist, arc)}: {run.point(transition)}: "
                               f"transition of {values[transition]:g} ps")
    return results


def simulate(netlist, arc, corner, config, folder, points, found):
    """Both input edges at every (slew, load) point in one ngspice session."""
    _check_side(netlist, arc.input, arc.side)
    if arc.output not in netlist.outputs:
        raise AmquellError(f"{netlist.cell}: {arc.output} is not an output")

    runs, lines = plan(arc, points), []
    for run in runs:
        alter, settled, length = source(run, found, corner.vdd)
        step, _ = window(found.ramp(run.slew, run.edge), run.load)
        _, stop = window(length, run.load)
        margin = STOP_MARGIN * corner.vdd
        last = found.upper["rise"] + margin if run.output_edge == "rise" else found.lower["fall"] - margin
        sense = ">" if run.output_edge == "rise" else "<"
        # the run ends once the output has passed its last slew threshold after the input has passed its own
        lines += [alter,
                  f"alter cload = {_number(run.load)}f",
                  f"stop when v({arc.output.lower()}) {sense} {last:.6g} when time > {_number(settled)}p",
                  f"tran {_number(step)}p {_number(stop)}p 0 {_number(step)}p",
                  "delete all",
                  *_measure_lines(run, arc, found),
                  "destroy all"]

    spice.prepare(folder, kit.osdi_path(config), netlist.text)
    deck = _render("arc.sp", netlist, corner, config, input=arc.input.lower(), output=arc.output.lower(),
                   when=label(arc.side), sides=_sides(arc.side, corner.vdd), runs="\n".join(lines))
    output = spice.run(folder, deck, "arc.sp", allow=MEASURE_ERRORS)
    return collect(output, runs, netlist, arc, found)


def _tables(results, index_1, index_2):
    return {table: [[results[(slew, load)][table] for load in index_2] for slew in index_1]
            for table in TABLES}


def characterise_arc(netlist, arc, corner, config, folder, index_1, index_2, thresholds, edges=None):
    corner = _corner(config, corner)
    index_1, index_2 = tuple(float(s) for s in index_1), tuple(float(l) for l in index_2)
    found = levels(thresholds, corner.vdd, edges)
    points = [(slew, load) for slew in index_1 for load in index_2]
    results = simulate(netlist, arc, corner, config, Path(folder), points, found)
    return {**_tables(results, index_1, index_2), "index_1": list(index_1), "index_2": list(index_2)}


# refinement

# linear interpolation errs most half way along an interval, so checks and added points sit there
def middle(low, high):
    return (low + high) / 2


def refine(index, misses):
    return tuple(sorted(set(index) | {middle(index[i], index[i + 1]) for i in misses}))


def _checks(index_1, index_2):
    """Points between grid points, each with the intervals it speaks for: (slew, load, i or None, j or None)."""
    checks = []
    for i in range(len(index_1) - 1):
        slew = middle(index_1[i], index_1[i + 1])
        checks += [(slew, load, i, None) for load in index_2]
        checks += [(slew, middle(index_2[j], index_2[j + 1]), i, j) for j in range(len(index_2) - 1)]
    for j in range(len(index_2) - 1):
        load = middle(index_2[j], index_2[j + 1])
        checks += [(slew, load, None, j) for slew in index_1]
    return checks


def _errors(results, index_1, index_2, checks, settings):
    grid = {table: Table2D(index_1, index_2, values)
            for table, values in _tables(results, index_1, index_2).items()}
    worst_pct = worst_ps = None
    misses_1, misses_2 = set(), set()
    for slew, load, i, j in checks:
        for table, values in grid.items():
            simulated = results[(slew, load)][table]
            error_ps = abs(values.lookup_linear(slew, load) - simulated)
            error_pct = 100 * error_ps / abs(simulated) if simulated else math.inf
            error = {"pct": error_pct, "ps": error_ps, "table": table, "slew": slew, "load": load}
            if worst_pct is None or error_pct > worst_pct["pct"]:
                worst_pct = error
            if worst_ps is None or error_ps > worst_ps["ps"]:
                worst_ps = error
            if error_pct > settings.refine_pct and error_ps > settings.refine_ps:
                misses_1.update([] if i is None else [i])
                misses_2.update([] if j is None else [j])
    return worst_pct, worst_ps, misses_1, misses_2


def refine_grid(netlist, arc, corner, config, folder, kit_index_1, kit_index_2, thresholds, settings, edges=None):
    corner = _corner(config, corner)
    folder = Path(folder)
    found = levels(thresholds, corner.vdd, edges)
    kit_1, kit_2 = tuple(float(s) for s in kit_index_1), tuple(float(l) for l in kit_index_2)
    index_1, index_2 = kit_1, kit_2

    results, passes = {}, []
    for number in range(1, settings.refine_passes + 1):
        checks = _checks(index_1, index_2)
        points = [(slew, load) for slew in index_1 for load in index_2] + [check[:2] for check in checks]
        wanted = [point for point in dict.fromkeys(points) if point not in results]
        if wanted:
            results.update(simulate(netlist, arc, corner, config, folder / f"pass{number}", wanted, found))

        worst_pct, worst_ps, misses_1, misses_2 = _errors(results, index_1, index_2, checks, settings)
        refined_1, refined_2 = refine(index_1, misses_1), refine(index_2, misses_2)
        passes.append({"pass": number, "grid": (len(index_1), len(index_2)), "checked": len(checks),
                       "worst_pct": worst_pct, "worst_ps": worst_ps, "misses": bool(misses_1 or misses_2),
                       "added_index_1": sorted(set(refined_1) - set(index_1)),
                       "added_index_2": sorted(set(refined_2) - set(index_2))})
        index_1, index_2 = refined_1, refined_2
        if not passes[-1]["misses"]:
            break

    # points added by the last pass were simulated as its checks; this covers refine_passes = 0
    wanted = [(slew, load) for slew in index_1 for load in index_2 if (slew, load) not in results]
    if wanted:
        results.update(simulate(netlist, arc, corner, config, folder / "grid", wanted, found))

    if not (set(kit_1) <= set(index_1) and set(kit_2) <= set(index_2)):
        raise AmquellError(f"{describe(netlist, arc)}: refinement dropped a kit index point")

    # misses_left: the last pass added points whose intervals no pass has checked
    record = {"passes": passes, "misses_left": passes[-1]["misses"] if passes else None,
              "added_index_1": sorted(set(index_1) - set(kit_1)),
              "added_index_2": sorted(set(index_2) - set(kit_2)),
              "simulated": len(results)}
    return {**_tables(results, index_1, index_2), "index_1": list(index_1), "index_2": list(index_2)}, record


def given_grid(netlist, arc, corner, config, folder, index_1, index_2, kit_index_1, kit_index_2, thresholds,
               edges=None):
    """Tables on an index refined beforehand: exactly its points, with no check points and no refinement."""
    index_1, index_2 = tuple(float(s) for s in index_1), tuple(float(l) for l in index_2)
    kit_1, kit_2 = tuple(float(s) for s in kit_index_1), tuple(float(l) for l in kit_index_2)
    if not (set(kit_1) <= set(index_1) and set(kit_2) <= set(index_2)):
        raise AmquellError(f"{describe(netlist, arc)}: the given index leaves out a kit index point")

    tables = characterise_arc(netlist, arc, corner, config, Path(folder) / "grid", index_1, index_2, thresholds,
                              edges)
    record = {"passes": [], "misses_left": None,
              "added_index_1": sorted(set(index_1) - set(kit_1)),
              "added_index_2": sorted(set(index_2) - set(kit_2)),
              "simulated": len(index_1) * len(index_2)}
    return tables, record


# pin capacitance

def pin_capacitance(netlist, pin, corner, config, folder, load_ff, side):
    corner = _corner(config, corner)
    _check_side(netlist, pin, side)
    loads = load_ff if isinstance(load_ff, dict) else {output: load_ff for output in netlist.outputs}
    if set(loads) != set(netlist.outputs):
        raise AmquellError(f"{netlist.cell}: loads must name every output ({', '.join(netlist.outputs)})")

    step, stop = window(CAP_RAMP_PS, max(loads.values()))
    lines, expected = [], {}
    for edge in EDGES:
        name = f"{edge}_charge"
        expected[name] = f"charge of input {edge}, ramp {CAP_RAMP_PS:g} ps"
        lines += [_ramp(edge, START_PS, CAP_RAMP_PS, corner.vdd),
                  f"tran {_number(step)}p {_number(stop)}p 0 {_number(step)}p",
                  f"meas tran {name} integ vin#branch from=0 to={_number(stop)}p",
                  "destroy all"]

    folder = Path(folder)
    spice.prepare(folder, kit.osdi_path(config), netlist.text)
    deck = _render("cap.sp", netlist, corner, config, input=pin.lower(), when=label(side),
                   sides=_sides(side, corner.vdd), runs="\n".join(lines),
                   loads="\n".join(f"cload_{output.lower()} {output.lower()} 0 {_number(load)}f"
                                   for output, load in loads.items()))
    output = spice.run(folder, deck, "cap.sp", allow=MEASURE_ERRORS)
    charges = read_measures(output, expected, f"{netlist.cell} pin {pin} ({label(side) or 'no side inputs'})")

    rise, fall = (abs(charges[f"{edge}_charge"]) / corner.vdd * 1e15 for edge in EDGES)
    return {"capacitance": (rise + fall) / 2, "rise_capacitance": rise, "fall_capacitance": fall}
