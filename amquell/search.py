import re
from dataclasses import dataclass, field

from amquell import AmquellError, pulse, spice
from amquell.states import label

# a met stop condition can leave the last point exactly at VDD/2, so transients stop a little past it
STOP_MARGIN_V = 0.005

# starting bracket only: the search widens by factors of 2 from here
NODE_CAP_FF = 0.3
LOAD_CAP_FF = 0.5

NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"
POINT = re.compile(rf"^amquell-point fanout={NUMBER} tau={NUMBER} result=(flip|no_flip)"
                   rf"(?: qcrit={NUMBER} lower={NUMBER}| ceiling={NUMBER}) runs={NUMBER} bisections={NUMBER}\s*$")
ABORTED = re.compile(r"^amquell-aborted fanout=(\S+) tau=(\S+) q=(\S+) tlast=(\S+)\s*$")
LIMIT = re.compile(r"^amquell-limit fanout=(\S+) tau=(\S+) reason=(\w+) q=(\S+)\s*$")
TRANSIENT = re.compile(r"^transient q=(\S+) flip=([01]) tlast=(\S+) tend=(\S+)\s*$")


@dataclass
class Sweep:
    cell: str
    state: dict
    net: str
    strike: str
    device: str
    node: str
    output: str
    output_level: int
    pulse: str


@dataclass
class Point:
    fanout: int
    tau_ps: float
    charge_fc: object
    lower_fc: float
    ceiling_fc: float
    runs: int
    bisections: int = 0


@dataclass
class SweepResult:
    sweep: Sweep
    points: list = field(default_factory=list)
    transients: int = 0

    def charges(self):
        return {point_key(p.tau_ps, p.fanout): p.charge_fc for p in self.points}


def point_key(tau_ps, fanout):
    return f"q_t{tau_ps:g}_f{fanout}"


def tapped_subckt(netlist, node):
    """The cell's own subcircuit with one more port on the struck diffusion node."""
    lines = netlist.text.rstrip().splitlines()
    start = max(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {netlist.cell.lower()} "))
    block = lines[start:]
    block[0] = f".subckt {netlist.cell}_tap {' '.join(netlist.ports)} {node}"
    return "\n".join(block) + "\n"


def describe(sweep):
    return (f"{sweep.cell} {sweep.strike} on net {sweep.net} (node {sweep.node}) at {label(sweep.state)}, "
            f"output {sweep.output}, pulse {sweep.pulse}")


def parse(text, sweep, fanouts, taus_ps, ceilings_fc):
    lines = [line.strip() for line in text.splitlines()]
    for line in lines:
        aborted = ABORTED.match(line)
        if aborted:
            raise AmquellError(f"transient aborted at {float(aborted.group(4)) * 1e12:.3g} ps before its window end: "
                               f"{describe(sweep)}, fanout {aborted.group(1)}, tau {float(aborted.group(2)) * 1e12:g} ps, "
                               f"charge {float(aborted.group(3)) * 1e15:.4g} fC")
        limit = LIMIT.match(line)
        if limit:
            raise AmquellError(f"search hit its {limit.group(3)} limit: {describe(sweep)}, fanout {limit.group(1)}, "
                               f"tau {float(limit.group(2)) * 1e12:g} ps, charge {float(limit.group(4)) * 1e15:.4g} fC")
    if "amquell-done" not in lines:
        raise AmquellError(f"search ended without its closing line: {describe(sweep)}")

    result = SweepResult(sweep)
    expected = [(f, t) for f in fanouts for t in taus_ps]
    found = [line for line in lines if line.startswith("amquell-point")]
    if len(found) != len(expected):
        raise AmquellError(f"search gave {len(found)} of {len(expected)} grid points: {describe(sweep)}")
    for line, (fanout, tau_ps), ceiling in zip(found, expected, ceilings_fc * len(fanouts)):
        match = POINT.match(line)
        if not match:
            raise AmquellError(f"garbled result line '{line}': {describe(sweep)}")
        if int(float(match.group(1))) != fanout or abs(float(match.group(2)) * 1e12 - tau_ps) > 1e-6 * tau_ps:
            raise AmquellError(f"result line '{line}' is not grid point fanout {fanout}, tau {tau_ps} ps")
        runs, bisections = int(float(match.group(7))), int(float(match.group(8)))
        if match.group(3) == "flip":
            charge, lower = float(match.group(4)) * 1e15, float(match.group(5)) * 1e15
            if not (0 < lower < charge <= ceiling * 1.0001):
                raise AmquellError(f"result line '{line}' is not a bracket below the ceiling: {describe(sweep)}")
            result.points.append(Point(fanout, tau_ps, charge, lower, ceiling, runs, bisections))
        else:
            result.points.append(Point(fanout, tau_ps, "no_flip", None, ceiling, runs))
    result.transients = len(transients(text))
    if result.transients != sum(p.runs for p in result.points):
        raise AmquellError(f"transient count {result.transients} disagrees with the result lines: {describe(sweep)}")
    return result


@dataclass
class Transient:
    charge_fc: float
    flipped: bool
    last_ps: float
    end_ps: float

    @property
    def finished(self):
        return self.flipped or self.last_ps >= self.end_ps * 0.999999


def transients(text):
    """The search's transients in the order run; a garbled transient line is an error."""
    found = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("transient "):
            continue
        match = TRANSIENT.match(line)
        try:
            charge, flip, last, end = (float(match.group(1)), match.group(2), float(match.group(3)),
                                       float(match.group(4)))
        except (AttributeError, ValueError):
            raise AmquellError(f"garbled transient line '{line}'") from None
        found.append(Transient(charge * 1e15, flip == "1", last * 1e12, end * 1e12))
    return found


def strike_source(spec, strike):
    if strike == "nmos_drain":
        return pulse.source(spec.form, "strike", "0")
    if strike == "pmos_drain":
        return pulse.source(spec.form, "vdd", "strike")
    raise AmquellError(f"unknown strike '{strike}'")


def sweep_deck(sweep, netlist, load_cell, corner, models, spec, fanouts, limits):
    taus = spec.axis_values
    ceilings = [pulse.ceiling_fc(spec.form, spec.at(tau), limits.charge_ceiling_fc, limits.current_ceiling_ma)
                for tau in taus]
    windows = [spec.window_ps(tau) for tau in taus]
    source = strike_source(spec, sweep.strike)

    loads = []
    for k in range(1, max(fanouts) + 1):
        loads += [f".if (fanout >= {k})", f"xload{k} vss vdd {sweep.output.lower()} load{k} {load_cell}", ".endif"]
    high = sweep.output_level == 1
    deck = spice.render(
        "strike.sp", cell=netlist.cell, strike=sweep.strike, net=sweep.net, state=label(sweep.state),
        output=sweep.output, models=models, temp=f"{corner.temp:g}", options=spice.SOLVER_OPTIONS,
        shape=pulse.deck_params(spec.form, spec.at(taus[0])), axis=pulse.FORMS[spec.form].params[spec.axis],
        tau_fast=f"{spec.fastest_ps():g}e-12", delay=f"{spec.delay_ps:g}e-12",
        vdd=f"{corner.vdd:g}",
        sources="\n".join(f"v{i.lower()} {i.lower()} 0 {corner.vdd * sweep.state[i]:g}" for i in netlist.inputs),
        ports=" ".join(p.lower() for p in netlist.ports) + " strike", tapped=f"{netlist.cell}_tap",
        loads="\n".join(loads), pulse=source,
        fanouts=" ".join(str(f) for f in fanouts), taus=" ".join(f"{t:g}e-12" for t in taus),
        ceilings=" ".join(f"{c:.6g}e-15" for c in ceilings), windows=" ".join(f"{w:.9g}e-12" for w in windows),
        floor=f"{limits.floor_fc:g}e-15",
        resolution=f"{limits.resolution:g}", warm_start=f"{limits.warm_start:g}",
        bracket_steps=str(limits.bracket_steps), bisection_steps=str(limits.bisection_steps),
        estimate_node=f"{NODE_CAP_FF * corner.vdd / 2:.4g}e-15",
        estimate_load=f"{LOAD_CAP_FF * corner.vdd / 2:.4g}e-15",
        zeros=" ".join("0" for _ in range(len(fanouts) * len(taus))), extreme="min" if high else "max", watched=sweep.output.lower(),
        flipped="vext < half" if high else "vext > half",
        crossing=f"< {corner.vdd / 2 - STOP_MARGIN_V:g}" if high else f"> {corner.vdd / 2 + STOP_MARGIN_V:g}")
    return deck, ceilings


def simulate(sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder):
    """The sweep deck's ngspice output, its error lines and the ceiling of each axis point."""
    cell_text = netlist.text + tapped_subckt(netlist, sweep.node)
    if load_netlist.cell != netlist.cell:
        cell_text += load_netlist.text
    spice.prepare(folder, osdi, cell_text)
    deck, ceilings = sweep_deck(sweep, netlist, load_netlist.cell, corner, models, spec, fanouts, limits)
    output, bad = spice.run(folder, deck, "strike.sp", check=False)
    return output, bad, ceilings


def run_sweep(sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder):
    output, bad, ceilings = simulate(sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder)
    try:
        result = parse(output, sweep, fanouts, list(spec.axis_values), ceilings)
    except AmquellError as error:
        if bad:
            raise AmquellError(f"{error}\nngspice said:\n" + "\n".join(bad[:5])) from None
        raise
    if bad:
        raise AmquellError(f"ngspice reported errors: {describe(sweep)}\n" + "\n".join(bad[:5]))
    return result
