import math
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError, ngspice, pulse, ranges, spice
from amquell.states import label
from amquell.table import FAILED, NO_FLIP, OUT_OF_RANGE

# a met stop condition can leave the last point exactly at VDD/2, so transients stop a little past it
STOP_MARGIN_V = 0.005

# an output must start within this share of VDD of its level
START_MARGIN = 0.1

# first guess of a sweep only: (C_node + fanout * C_load) * VDD/2
NODE_CAP_FF = 0.3
LOAD_CAP_FF = 0.5

# the widening step of a bracket grows to this factor and no further, so the scan never steps over a flipping
# window wider than 2:1
WIDEST_STEP = 2.0

# the scan below a stopped transient and the confirmation of a no_flip point step up from the floor by this factor
SCAN_STEP = math.sqrt(2.0)

# under a range exit bisected to the resolution, the charge this share below the exit is run
EXIT_MARGIN = 0.01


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
    error: str | None = None
    confirmation: str | None = None
    exit_fc: float | None = None

    @property
    def flips(self):
        return self.charge_fc not in (NO_FLIP, FAILED, OUT_OF_RANGE)


def point_record(point):
    record = {"fanout": point.fanout, "tau_ps": point.tau_ps, "charge_fc": point.charge_fc,
              "lower_fc": point.lower_fc, "ceiling_fc": point.ceiling_fc, "runs": point.runs,
              "bisections": point.bisections}
    for key in ("error", "confirmation", "exit_fc"):
        if getattr(point, key) is not None:
            record[key] = getattr(point, key)
    return record


def point_of(record):
    return Point(record["fanout"], record["tau_ps"], record["charge_fc"], record["lower_fc"], record["ceiling_fc"],
                 record["runs"], record.get("bisections", 0), record.get("error"), record.get("confirmation"),
                 record.get("exit_fc"))


def ceiling_at(spec, tau_ps, limits):
    """The lesser of the charge ceiling and the charge whose peak current is the current ceiling."""
    return pulse.ceiling_fc(spec.form, spec.at(tau_ps), limits.charge_ceiling_fc, limits.current_ceiling_ma)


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


def struck_range(record, netlist, load_netlist, net, corner):
    """(low, high) of the struck net at the corner's model file, temperature and supply, from the terminals that it
    holds, and on an output from the gates of its INVx1 loads too."""
    held = ranges.terminals(netlist, net)
    if net in netlist.outputs:
        held |= ranges.terminals(load_netlist, load_netlist.inputs[0])
    return ranges.net_range(record, held, corner.models, corner.temp, corner.vdd)


def strike_source(spec, strike):
    if strike == "nmos_drain":
        return pulse.source(spec.form, "strike", "0")
    if strike == "pmos_drain":
        return pulse.source(spec.form, "vdd", "strike")
    raise AmquellError(f"unknown strike '{strike}'")


@dataclass
class Transient:
    """One strike; exited where the struck net passed the cards' range before the output crossed VDD/2."""
    charge_fc: float
    flipped: bool
    last_ps: float
    end_ps: float
    errors: tuple = ()
    exited: bool = False
    extreme_v: float | None = None

    @property
    def finished(self):
        return self.flipped or self.exited or self.last_ps >= self.end_ps * 0.999999


class TransientError(AmquellError):
    """A transient that stopped early or printed an error line, so it tells nothing about its charge."""

    def __init__(self, message, charge_fc):
        super().__init__(message)
        self.charge_fc = charge_fc


class RangeExit(AmquellError):
    """A transient whose struck net left the cards' range before the output crossed, so the cards cannot judge it."""

    def __init__(self, message, charge_fc):
        super().__init__(message)
        self.charge_fc = charge_fc


def checked(transient, where):
    """The transient, if it crossed VDD/2 or reached its window end inside the range and ngspice printed no error."""
    lines = "".join(f"\n{line}" for line in transient.errors[:5])
    if not transient.finished:
        raise TransientError(f"transient stopped at {transient.last_ps:.4g} ps before its window end "
                             f"{transient.end_ps:.4g} ps: {where}, charge {transient.charge_fc:.4g} fC{lines}",
                             transient.charge_fc)
    if transient.errors:
        raise TransientError(f"ngspice reported errors: {where}, charge {transient.charge_fc:.4g} fC{lines}",
                             transient.charge_fc)
    if transient.exited:
        raise RangeExit(f"struck net left the range at {transient.extreme_v:.4g} V before the output crossed: "
                        f"{where}, charge {transient.charge_fc:.4g} fC", transient.charge_fc)
    return transient


def passing(time, values, level, rising):
    """The first time that values pass level, interpolated in the step that passes it; None where they never do."""
    for i, value in enumerate(values):
        if value > level if rising else value < level:
            if i == 0:
                return i, time[0]
            before = values[i - 1]
            return i, time[i - 1] + (level - before) / (value - before) * (time[i] - time[i - 1])
    return None, None


def judge(time, output, struck, vdd, high, span):
    """Flipped, exited and the struck net's extreme of one transient.

    The output flips where it passes VDD/2 before the struck net passes either limit of span (low, high; None for a
    side without one). Where one step passes both, the interpolated times decide, a tie going to the flip because the
    net is then at its limit and not past it. The extreme is the struck net's sample farthest from its start up to
    the sample that decides, or over the whole run.
    """
    crossed, crossed_ps = passing(time, output, vdd / 2, not high)
    low_v, high_v = span
    exits = [found for found in (passing(time, struck, low_v, False) if low_v is not None else (None, None),
                                 passing(time, struck, high_v, True) if high_v is not None else (None, None))
             if found[0] is not None]
    left, left_ps = min(exits, key=lambda found: found[1]) if exits else (None, None)
    flipped = crossed is not None and (left is None or crossed_ps <= left_ps)
    exited = left is not None and not flipped
    last = crossed if flipped else left if exited else len(struck) - 1
    extreme = max(struck[:last + 1], key=lambda value: abs(value - struck[0]))
    return flipped, exited, extreme


@dataclass
class Start:
    guess_fc: float
    width: float
    settled: bool


def scan_steps(floor_fc, ceiling_fc):
    """Transients of one scan from the floor to the ceiling in steps of SCAN_STEP."""
    return math.ceil(math.log(ceiling_fc / floor_fc) / math.log(SCAN_STEP)) + 1


def exit_steps(floor_fc, ceiling_fc, resolution):
    """Transients of one bisection of a range exit from the floor to the ceiling, and the one under the exit."""
    return max(math.ceil(math.log2(math.log(ceiling_fc / floor_fc) / math.log(resolution))), 0) + 1


class Finder:
    """One grid point's search; run(charge_fc) is a Transient."""

    def __init__(self, run, fanout, tau_ps, ceiling_fc, limits, where):
        self.run, self.fanout, self.tau_ps, self.ceiling_fc = run, fanout, tau_ps, ceiling_fc
        self.limits, self.where = limits, f"{where}, fanout {fanout}, tau {tau_ps:g} ps"
        self.finished, self.exits = [], []
        self.ran = 0
        # a scan below each stop and one confirmation scan, each at most a whole scan from the floor, and two
        # bisections of a range exit from the floor
        self.limit = {"bracketing": limits.bracket_steps, "bisections": limits.bisection_steps,
                      "scanning": 2 * scan_steps(limits.floor_fc, ceiling_fc),
                      "ranging": 2 * exit_steps(limits.floor_fc, ceiling_fc, limits.resolution)}
        self.counts = dict.fromkeys(self.limit, 0)

    def trial(self, charge, kind):
        """True if the transient at charge flipped; one that stopped raises TransientError, one that left the range
        RangeExit."""
        if kind == "bracketing" and charge < self.limits.floor_fc:
            raise AmquellError(f"search went below its floor of {self.limits.floor_fc:g} fC: {self.where}, "
                               f"charge {charge:.4g} fC")
        if kind in self.counts:
            if self.counts[kind] >= self.limit[kind]:
                raise AmquellError(f"search hit its {kind} limit of {self.limit[kind]}: {self.where}, "
                                   f"charge {charge:.4g} fC")
            self.counts[kind] += 1
        self.ran += 1
        try:
            result = checked(self.run(charge), self.where)
        except RangeExit:
            self.exits.append(charge)
            raise
        self.finished.append(result)
        return result.flipped

    def point(self, charge, lower, **notes):
        return Point(self.fanout, self.tau_ps, charge, lower, self.ceiling_fc, self.ran, self.counts["bisections"],
                     **notes)

    def bisect(self, low, high):
        """Geometric bisection of a bracket whose low end did not flip and whose high end did."""
        if low is None:
            raise AmquellError(f"search flipped at its floor of {self.limits.floor_fc:g} fC: {self.where}")
        while high / low > self.limits.resolution:
            charge = math.sqrt(low * high)
            if self.trial(charge, "bisections"):
                high = charge
            else:
                low = charge
        return high, low

    def scan(self, low, top):
        """Up from low (the floor where None) by SCAN_STEP while below top: the bisected first flip, or None."""
        charge = self.limits.floor_fc if low is None else low * SCAN_STEP
        while charge < top * (1 - 1e-9):
            if self.trial(charge, "scanning"):
                return self.bisect(low, charge)
            low = charge
            charge *= SCAN_STEP
        return None

    def below(self, stop):
        """The point under a stopped transient: scanned up to it from the highest charge known not to flip."""
        while True:
            try:
                found = self.scan(self.highest_unflipped(stop.charge_fc), stop.charge_fc)
            except TransientError as lower:
                stop = lower
                continue
            if found is not None:
                return self.point(*found)
            return self.point(FAILED, self.highest_unflipped(stop.charge_fc), error=str(stop))

    def highest_unflipped(self, below_fc):
        return max((t.charge_fc for t in self.finished if not t.flipped and t.charge_fc < below_fc), default=None)

    def beyond(self):
        """The point under the lowest range exit.

        The exit is bisected against the highest charge that stayed inside, the floor where none did, and the charge
        EXIT_MARGIN under the exit is run. A flip there is bisected down to the first flip. Otherwise the point is
        confirmed as a no_flip point is, up to that charge, and where nothing flips it is out_of_range with that charge
        as its lower bound.
        """
        while True:
            top = min(self.exits)
            low = max((t.charge_fc for t in self.finished if t.charge_fc < top), default=self.limits.floor_fc)
            while top / low > self.limits.resolution:
                charge = math.sqrt(low * top)
                try:
                    self.trial(charge, "ranging")
                    low = charge
                except RangeExit:
                    top = charge
            under = top * (1 - EXIT_MARGIN)
            if under < self.limits.floor_fc:
                return self.point(OUT_OF_RANGE, None, exit_fc=top)
            try:
                flipped = self.trial(under, "ranging")
            except RangeExit:
                continue
            if not flipped:
                return self.confirm(under, exit_fc=top)

            # where no charge under the flip is known not to flip, the floor is run
            low = self.highest_unflipped(under)
            if low is None:
                low = self.limits.floor_fc
                if self.trial(low, "ranging"):
                    raise AmquellError(f"search flipped at its floor of {low:g} fC: {self.where}")
            high = min(t.charge_fc for t in self.finished if t.flipped and low < t.charge_fc <= under)
            return self.point(*self.bisect(low, high))

    def settle(self, event):
        """The point after a transient that told nothing of its charge: searched under a stop or a range exit."""
        while True:
            try:
                return self.beyond() if isinstance(event, RangeExit) else self.below(event)
            except (TransientError, RangeExit) as later:
                event = later

    def confirm(self, top=None, exit_fc=None):
        """A no_flip point scanned once from the floor to the ceiling, or an out_of_range point to top; a flip found
        there is bisected."""
        found = self.scan(None, self.ceiling_fc if top is None else top)
        if found is not None:
            return self.point(*found, confirmation="flip found")
        if top is None:
            return self.point(NO_FLIP, None, confirmation="none found")
        return self.point(OUT_OF_RANGE, top, confirmation="none found", exit_fc=exit_fc)

    def search(self, start):
        guess = start.guess_fc
        step = 1 + start.width
        low = high = None
        ceiling_flips = None
        ceiling_fc = self.ceiling_fc

        # ceiling first, unless a neighbouring point flipped
        if not start.settled:
            ceiling_flips = self.trial(ceiling_fc, "ceiling")
            if ceiling_flips:
                high = ceiling_fc
            else:
                # flipping is not monotonic in charge where the ideal source drives a node far past a rail,
                # so a ceiling that does not flip is followed by a scan up from the guess
                charge = guess if guess < ceiling_fc else ceiling_fc / 2
                while charge < ceiling_fc:
                    if self.trial(charge, "bracketing"):
                        high = charge
                        break
                    low = charge
                    charge *= WIDEST_STEP
                if high is None:
                    return self.point(NO_FLIP, None)

        # widen around the guess, squaring the step after each try
        found_high = high is not None and ceiling_flips is False
        if found_high:
            charge = None if low is not None else high / step
        elif guess * step < ceiling_fc:
            charge = guess * step
        else:
            charge = min(guess, ceiling_fc) / step
        while charge is not None:
            if self.trial(charge, "bracketing"):
                high = charge
                found_high = True
            else:
                low = charge
                if charge >= ceiling_fc:
                    return self.point(NO_FLIP, None)
            step = min(step * step, WIDEST_STEP)
            if low is None:
                charge = high / step
            elif not found_high:
                charge = low * step
                if charge >= ceiling_fc:
                    charge = None if ceiling_flips else ceiling_fc
            else:
                charge = None
        return self.point(*self.bisect(low, high))


def find(run, fanout, tau_ps, ceiling_fc, start, limits, where):
    """One grid point: a charge that flips within limits.resolution above its lower, no_flip, failed or out_of_range.

    A transient that stops tells nothing about its charge, so the search goes on below it; where nothing below
    flips the point is failed, with the highest finished charge that did not flip as its lower bound. A transient
    whose struck net leaves the cards' range tells nothing either, and the search goes on under the exit.
    """
    finder = Finder(run, fanout, tau_ps, ceiling_fc, limits, where)
    try:
        point = finder.search(start)
        if point.charge_fc == NO_FLIP:
            point = finder.confirm()
    except (TransientError, RangeExit) as event:
        point = finder.settle(event)
    return point


def linear(run, ceiling_fc, limits, steps, where):
    """The first flip of a scan up from the floor in steps of the resolution, and the transients it took."""
    charge, count = limits.floor_fc, 0
    while charge <= ceiling_fc:
        if count >= steps:
            raise AmquellError(f"linear scan took {steps} transients without a flip: {where}, charge {charge:.4g} fC")
        transient = checked(run(charge), f"{where}, linear scan")
        count += 1
        if transient.flipped:
            return charge, count
        charge *= limits.resolution
    raise AmquellError(f"linear scan reached the ceiling {ceiling_fc:.4g} fC without a flip: {where}")


def warm_start(found, fanouts, taus_ps, fi, ti, vdd, limits):
    """The guess of grid point (fi, ti) from the points already found: column, row, then both."""
    def value(f, t):
        return found.get((f, t)) if f >= 0 and t >= 0 else None

    def along_fanout(t):
        nearer, further = value(fi - 1, t), value(fi - 2, t)
        if not (nearer and further):
            return None
        line = nearer + (nearer - further) * (fanouts[fi] - fanouts[fi - 1]) / (fanouts[fi - 1] - fanouts[fi - 2])
        return line if line > 0 else None

    fanout, tau = fanouts[fi], taus_ps[ti]
    left, left2 = value(fi, ti - 1), value(fi, ti - 2)
    below, corner = value(fi - 1, ti), value(fi - 1, ti - 1)
    guess, width = (NODE_CAP_FF + fanout * LOAD_CAP_FF) * vdd / 2, limits.warm_start

    if left:
        guess = left * math.sqrt(tau / taus_ps[ti - 1])
        if left2:
            guess = left * math.exp(math.log(left / left2) * math.log(tau / taus_ps[ti - 1])
                                    / math.log(taus_ps[ti - 1] / taus_ps[ti - 2]))
    if below:
        width = limits.fanout_start
        if along_fanout(ti):
            guess = along_fanout(ti)
        elif left and corner:
            guess = left * below / corner
        else:
            guess = below + (fanout - fanouts[fi - 1]) * LOAD_CAP_FF * vdd / 2

    # the fanout line of this column, corrected by how far the same line missed in the column before
    column, previous = along_fanout(ti), along_fanout(ti - 1) if ti > 0 else None
    if column and previous and left:
        guess = column * left / previous
        width = limits.predicted_start
    return Start(guess, width, settled=bool(left or below))


def search_grid(run, fanouts, taus_ps, ceilings_fc, vdd, limits, where, known=None):
    """Every grid point, fanout by fanout; run(charge_fc, fanout, tau_ps) is a Transient.

    known maps (fanout, tau_ps) to a Point found before; those are kept as they are and start their neighbours.
    """
    known = known or {}
    found, points = {}, []
    for fi, fanout in enumerate(fanouts):
        for ti, tau in enumerate(taus_ps):
            before = known.get((fanout, tau))
            if before is not None:
                if before.flips:
                    found[(fi, ti)] = before.charge_fc
                points.append(before)
                continue
            start = warm_start(found, fanouts, taus_ps, fi, ti, vdd, limits)
            point = find(lambda charge: run(charge, fanout, tau), fanout, tau, ceilings_fc[ti], start, limits, where)
            if point.flips:
                found[(fi, ti)] = point.charge_fc
            points.append(point)
    return points


def step_ps(spec, tau_ps):
    # the step never exceeds half the fastest constant: coarser steps stalled at the pulse onset
    return max(min(tau_ps / 50, spec.fastest_ps() / 2), 0.2)


def sweep_deck(sweep, netlist, load_cell, corner, models, spec, fanouts, charge_fc, cell_file="cell.sp"):
    """The sweep's circuit at its first grid point, for one charge."""
    tau = spec.axis_values[0]
    loads = []
    for k in range(1, max(fanouts) + 1):
        loads += [f".if (fanout >= {k})", f"xload{k} vss vdd {sweep.output.lower()} load{k} {load_cell}", ".endif"]
    return spice.render(
        "strike.sp", cell=netlist.cell, cell_file=cell_file, strike=sweep.strike, net=sweep.net, state=label(sweep.state),
        output=sweep.output, models=models, temp=f"{corner.temp:g}", options=spice.SOLVER_OPTIONS,
        fanout=str(fanouts[0]), charge=f"{charge_fc:.9g}e-15", delay=f"{spec.delay_ps:g}e-12",
        shape=pulse.deck_params(spec.form, spec.at(tau)), axis=pulse.FORMS[spec.form].params[spec.axis],
        vdd=f"{corner.vdd:g}",
        sources="\n".join(f"v{i.lower()} {i.lower()} 0 {corner.vdd * sweep.state[i]:g}" for i in netlist.inputs),
        ports=" ".join(p.lower() for p in netlist.ports) + " strike", tapped=f"{netlist.cell}_tap",
        loads="\n".join(loads), pulse=strike_source(spec, sweep.strike),
        step=f"{step_ps(spec, tau):g}e-12", window=f"{spec.window_ps(tau):.9g}e-12",
        extreme="min" if sweep.output_level == 1 else "max", watched=sweep.output.lower())


class Strikes:
    """One sweep's deck, loaded once into ngspice; each call runs one transient, judged against the struck net's range
    from the range record."""

    def __init__(self, sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder, record):
        self.sweep, self.spec, self.vdd = sweep, spec, corner.vdd
        self.span = struck_range(record, netlist, load_netlist, sweep.net, corner)
        self.ceilings = [ceiling_at(spec, tau, limits) for tau in spec.axis_values]
        cell_text = netlist.text + tapped_subckt(netlist, sweep.node)
        if load_netlist.cell != netlist.cell:
            cell_text += load_netlist.text
        folder = spice.prepare(folder, osdi, cell_text)
        deck = folder / "strike.sp"
        # the shared library resolves a relative .include against the first deck it loaded, so the path is whole
        deck.write_text(sweep_deck(sweep, netlist, load_netlist.cell, corner, models, spec, fanouts, self.ceilings[0],
                                   (folder / "cell.sp").resolve()))
        self.simulator = ngspice.simulator()
        self.simulator.osdi(osdi)
        self.simulator.load(deck)
        self.count = 0

    def __call__(self, charge_fc, fanout, tau_ps):
        spec, watched = self.spec, self.sweep.output.lower()
        high = self.sweep.output_level == 1
        end = spec.window_ps(tau_ps)
        for name, value in (("fanout", f"{fanout}"), (pulse.FORMS[spec.form].params[spec.axis], f"{tau_ps:.9g}e-12"),
                            ("q", f"{charge_fc:.12g}e-15")):
            self.simulator.command(f"alterparam {name} = {value}")
        self.simulator.command("reset")

        # a transient may stop once the output is a little past VDD/2, or once the struck net has left its range;
        # separate stop commands act as either one, where one command with two conditions waits for both
        half = self.vdd / 2
        stops = [f"v({watched}) < {half - STOP_MARGIN_V:g}" if high else f"v({watched}) > {half + STOP_MARGIN_V:g}"]
        low_v, high_v = self.span
        if low_v is not None:
            stops.append(f"v(strike) < {low_v:.6g}")
        if high_v is not None:
            stops.append(f"v(strike) > {high_v:.6g}")
        for stop in stops:
            self.simulator.command(f"stop when {stop}")
        output, status = self.simulator.run(f"tran {step_ps(spec, tau_ps):g}e-12 {end:.9g}e-12")
        self.simulator.command("delete all")
        errors = spice.errors("\n".join(output)) + ([f"tran returned status {status}"] if status else [])
        self.count += 1
        try:
            time, values = self.simulator.vector("time"), self.simulator.vector(watched)
            struck = self.simulator.vector("strike")
        except AmquellError as error:
            return Transient(charge_fc, False, 0.0, end, tuple(errors + [str(error)]))
        finally:
            self.simulator.command("destroy all")
        # a wrong operating point is a solver failure, not an output that held
        start = values[0] if high else self.vdd - values[0]
        if not self.vdd - START_MARGIN * self.vdd <= start <= self.vdd + START_MARGIN * self.vdd:
            errors.append(f"output {watched} starts at {values[0]:.4g} V, not at its level of "
                          f"{self.vdd if high else 0:g} V")
        flipped, exited, extreme = judge(time, values, struck, self.vdd, high, self.span)
        return Transient(charge_fc, flipped, time[-1] * 1e12, end, tuple(errors), exited, extreme)


def run_sweep(sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder, record):
    strikes = Strikes(sweep, netlist, load_netlist, corner, models, osdi, spec, fanouts, limits, folder, record)
    points = search_grid(strikes, fanouts, list(spec.axis_values), strikes.ceilings, corner.vdd, limits,
                         describe(sweep))
    result = SweepResult(sweep, points, strikes.count)
    if result.transients != sum(p.runs for p in points):
        raise AmquellError(f"transient count {result.transients} disagrees with the points: {describe(sweep)}")
    return result


def planned_sweep(cell, entry):
    """The sweep of one entry of a cell's states.json."""
    return Sweep(cell, entry["state"], entry["net"], entry["strike"], entry["device"], entry["node"], entry["output"],
                 entry["output_level"], entry["pulse"])
