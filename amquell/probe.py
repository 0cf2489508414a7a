import dataclasses
from pathlib import Path

from amquell import AmquellError, config as configuration, kit, qa, ranges, search, states
from amquell.arcs import measure_pin
from amquell.layout import run_id

# the node rerun: the shortest constant of every spec at fanouts 1 and 2
NODE_FANOUTS = (1, 2)

# enough 1 % steps to climb from the 0.01 fC floor past the 200 fC charge ceiling
LINEAR_STEPS = 1000


class Analysed:
    """A cell, its INVx1 load and its states at one corner, for runs outside the make plan."""

    def __init__(self, cfg, cell_name, corner_name, folder):
        self.cell_name = cell_name
        self.corner = cfg.corner(corner_name)
        self.cell = kit.load_cell(cfg, cell_name)
        self.load = kit.load_cell(cfg, configuration.full_name("INVx1", configuration.split_name(cell_name)[1]))
        self.models = kit.model_path(cfg, self.corner)
        self.osdi = kit.osdi_path(cfg)
        self.ranges = ranges.load_flavour(cfg, configuration.split_name(cell_name)[1])
        self.found = states.analyse(self.cell, self.corner, self.models, Path(folder) / "op", self.osdi,
                                    kit.fin_pitch_um(self.models), states.DIFFUSION_UM)

    def sweep(self, strike, output, pulse_name):
        level = self.found.levels[self.found.vectors.index(strike.state)][output]
        return search.Sweep(self.cell_name, strike.state, strike.net, strike.kind, strike.device, strike.node, output,
                            level, pulse_name)

    def run(self, sweep, spec, fanouts, limits, folder):
        return search.run_sweep(sweep, self.cell, self.load, self.corner, self.models, self.osdi, spec, fanouts, limits,
                                folder, self.ranges)


@dataclasses.dataclass(frozen=True)
class Node:
    """A strike named on the command line: cell, corner, net, input state as 'A=0 B=1' and strike kind."""
    cell: str
    corner: str
    net: str
    state: str
    strike: str


def struck_node(cfg, build, given, purpose):
    """The cell analysed in a run folder of its own, and the strike that the node names."""
    flavour = configuration.split_name(given.cell)[1]
    state = states.parse_label(given.state, kit.load_cell(cfg, given.cell).inputs)
    name = "_".join([given.net, "".join(f"{k}{v}" for k, v in state.items()), given.strike])
    folder = Path(build) / "runs" / purpose / flavour / given.corner / given.cell / name
    analysed = Analysed(cfg, given.cell, given.corner, folder)
    strike = next((s for s in analysed.found.strikes
                   if s.state == state and s.net == given.net and s.kind == given.strike), None)
    if strike is None:
        raise AmquellError(f"{given.cell}: net {given.net} takes no {given.strike} strike at {given.state}")
    if not strike.outputs:
        raise AmquellError(f"{given.cell}: net {given.net} reaches no output")
    return analysed, strike, state, folder


def node(cfg, build, given):
    """The named-node rules and the pulse-charge rule on one strike, rerun outside the make plan."""
    analysed, strike, state, folder = struck_node(cfg, build, given, "node")
    corner = analysed.corner

    item = f"{given.cell} {given.corner} {given.net} {states.label(state)} {given.strike}"
    shortest = qa.shortest_pulse(cfg.pulses)
    findings = []
    for spec in cfg.pulses:
        spec = dataclasses.replace(spec, axis_values=spec.axis_values[:1])
        for output in strike.outputs:
            sweep = analysed.sweep(strike, output, spec.name)
            result = analysed.run(sweep, spec, NODE_FANOUTS, cfg.search, folder / f"sweep_{output}_{spec.name}")
            for point in result.points:
                charge = f"{point.charge_fc:.4g} fC" if point.flips else point.charge_fc
                print(f"{search.describe(sweep)}: fanout {point.fanout}, {spec.axis} {point.tau_ps:g}: {charge}")
            if output != given.net:
                continue

            # the named-node rules judge a strike on the output net itself
            findings.append(qa.judge_flip_present(f"{item} {spec.name}", result.charges()))
            if spec.name == shortest.name:
                points = {p.fanout: search.point_record(p) for p in result.points}
                # INVx1 has no side input, so its pin is measured as the pins command measures it without an arc list
                capacitance = measure_pin(cfg, analysed.load, corner, [], "A", folder / "inverter_pin")["capacitance"]

                def start():
                    return qa.slope_strikes(sweep, analysed.cell, analysed.load, corner, analysed.models,
                                            analysed.osdi, spec, cfg.search, folder / f"slope_{output}",
                                            analysed.ranges)

                findings.append(qa.measured_fanout_slope(f"{item} {spec.name} {spec.axis} {spec.axis_values[0]:g}",
                                                         points, capacitance, corner.vdd, start))

    for spec in cfg.pulses:
        findings += qa.pulse_charge(spec, folder / f"charge_{spec.name}")
    for finding in findings:
        print(finding.line())
    qa.refuse_misses(findings)


def fixed_strikes(cfg, build, given, purpose, output=None, pulse=None, taus=None, fanouts=None):
    analysed, strike, state, folder = struck_node(cfg, build, given, purpose)
    output = output or (given.net if given.net in strike.outputs else strike.outputs[0])
    if output not in strike.outputs:
        raise AmquellError(f"{given.cell}: net {given.net} does not reach output {output}")
    spec = cfg.pulse(pulse) if pulse else qa.shortest_pulse(cfg.pulses)
    spec = dataclasses.replace(spec, axis_values=tuple(taus or spec.axis_values))
    fanouts = list(fanouts or cfg.fanouts)
    sweep = analysed.sweep(strike, output, spec.name)
    strikes = search.Strikes(sweep, analysed.cell, analysed.load, analysed.corner, analysed.models, analysed.osdi, spec,
                             fanouts, cfg.search, folder / f"{output}_{spec.name}", analysed.ranges)
    return strikes, sweep, spec, fanouts


def charges(cfg, build, given, charges_fc, **chosen):
    """Each given charge struck at each grid point under its ceiling, flipped or not."""
    strikes, sweep, spec, fanouts = fixed_strikes(cfg, build, given, "charges", **chosen)
    low_v, high_v = strikes.span
    span = " to ".join("none" if limit is None else f"{limit:g} V" for limit in (low_v, high_v))
    print(f"{search.describe(sweep)}, run {run_id(cfg)}, range {span}: F flips, . does not, R leaves the range "
          f"first")
    for fanout in fanouts:
        for tau, ceiling in zip(spec.axis_values, strikes.ceilings):
            marks = []
            for charge in charges_fc:
                if charge > ceiling * 1.0001:
                    continue
                transient = strikes(charge, fanout, tau)
                try:
                    search.checked(transient, f"{search.describe(sweep)}, fanout {fanout}, {spec.axis} {tau:g}")
                    mark = "F" if transient.flipped else "."
                except search.RangeExit:
                    mark = "R"
                marks.append(f"{charge:g}{mark}")
            print(f"fanout {fanout} {spec.axis} {tau:g} (ceiling {ceiling:.4g} fC): {' '.join(marks)}")


def linear(cfg, build, given, **chosen):
    """The search against a scan up from the floor in steps of the resolution, at one grid point."""
    strikes, sweep, spec, fanouts = fixed_strikes(cfg, build, given, "linear", **chosen)
    if len(fanouts) != 1 or len(spec.axis_values) != 1:
        raise AmquellError("the linear comparison takes one fanout and one pulse constant")
    fanout, tau, ceiling = fanouts[0], spec.axis_values[0], strikes.ceilings[0]
    point = search.search_grid(strikes, fanouts, list(spec.axis_values), strikes.ceilings, strikes.vdd,
                               cfg.search, search.describe(sweep))[0]
    searched = strikes.count
    if not point.flips:
        raise AmquellError(f"the search gave {point.charge_fc} at fanout {fanout}, {spec.axis} {tau:g}: "
                           f"{search.describe(sweep)}" + (f"\n{point.error}" if point.error else ""))
    charge, scanned = search.linear(lambda q: strikes(q, fanout, tau), ceiling, cfg.search, LINEAR_STEPS,
                                    search.describe(sweep))
    print(f"{search.describe(sweep)}, fanout {fanout}, {spec.axis} {tau:g}, run {run_id(cfg)}")
    print(f"search: {point.charge_fc:.5g} fC in {searched} transients")
    print(f"linear scan from {cfg.search.floor_fc:g} fC in steps of {cfg.search.resolution:g}: {charge:.5g} fC "
          f"in {scanned} transients")
    print(f"ratio of transients: {scanned / searched:.1f}")
    # both brackets hold the threshold of a node that flips monotonically, so they must overlap
    if max(point.lower_fc, charge / cfg.search.resolution) >= min(point.charge_fc, charge):
        raise AmquellError(f"the search ({point.lower_fc} to {point.charge_fc} fC) and the linear scan "
                           f"({charge / cfg.search.resolution:.5g} to {charge:.5g} fC) disagree")
