import itertools
import json
import os
import re
import shutil
from dataclasses import asdict, dataclass, field
from pathlib import Path

from amquell import AmquellError, edge, kit, liberty, netlist, spice, tools, verilog
from amquell.config import split_name
from amquell.index import side_of
from amquell.timing import EDGES, MEASURE_ERRORS, START_PS, levels, read_measures

STA_SCRIPT = Path(__file__).resolve().parent.parent / "sta" / "paths.tcl"
SIGNED = re.compile(r"^(\s*(?:input|output|inout|wire))\s+signed\b", re.M)

# the gate: whole-path delay of STA against ngspice, and the least length of the long path
PATH_BOUND = 0.10
LEAST_STAGES = 5
SHORT_STAGES = 3

# STA is topological, so its longest paths can be false; it reports this many to each endpoint, and the long path
# is the longest of them that makes one edge at every stage
PATHS_PER_ENDPOINT = 100

# STA prints delay, slew and load to 4 decimals: the printed delay is off by 5e-5 ps, and a lookup at the printed
# slew and load by 5e-5 times the table's slopes, under 0.01 ps in all for load slopes under 190 ps/fF; nothing
# in it grows with the delay, so the match has no relative part
DELAY_MATCH_PS = 0.01

# transient of a path deck
STEP_PS = 0.25
RAMP_STEPS = 20
SETTLE_PS = 300.0


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input: str
    output: str
    input_edge: str
    output_edge: str
    slew: float
    load: float
    delay: float
    arrival: float


@dataclass(frozen=True)
class TimedPath:
    start: str
    end: str
    edge: str
    transition: float
    stages: tuple
    arrival: float

    def label(self):
        return f"{self.start} ({self.edge}) to {self.end}, {len(self.stages)} stages"


# the STA report

ROW = re.compile(r"^\s*((?:-?\d+(?:\.\d+)?\s+)*-?\d+(?:\.\d+)?)?\s*([\^v](?=\s))?\s*(.*?)\s*$")
SKIPPED = (re.compile(r"^clock \S+ \((rise|fall) edge\)$"), re.compile(r"^clock network delay \(ideal\)$"),
           re.compile(r"^input external delay$"))
EDGE_MARK = {"^": "rise", "v": "fall"}
# the time column is printed to 4 decimals, so one sum may be off by one unit in the last two places
ARRIVAL_SLACK = 2e-4


def _row(line):
    match = ROW.match(line)
    words = (match.group(1) or "").split()
    return [float(word) for word in words], EDGE_MARK.get(match.group(2)), match.group(3)


def _path_block(lines, where):
    """Rows of one path from its table head to its data arrival time."""
    head = next((k for k, line in enumerate(lines) if line.split()[:2] == ["Fanout", "Cap"]), None)
    if head is None or head + 1 >= len(lines) or not set(lines[head + 1].strip()) <= {"-"}:
        raise AmquellError(f"{where}: no table head 'Fanout Cap Slew Delay Time Description'")
    rows = []
    for line in lines[head + 2:]:
        numbers, mark, text = _row(line)
        if text == "data arrival time":
            return rows, numbers
        rows.append((numbers, mark, text, line))
    raise AmquellError(f"{where}: the path has no 'data arrival time'")


def _pin_row(numbers, mark, line, where):
    if mark is None or len(numbers) not in (3, 5) or (len(numbers) == 5 and not numbers[0].is_integer()):
        raise AmquellError(f"{where}: garbled pin line '{line.strip()}'")
    fanout_cap = numbers[:2] if len(numbers) == 5 else (None, None)
    slew, delay, time = numbers[-3:]
    return fanout_cap[1], slew, delay, time


def parse_path(text, where, library):
    """One path of report_checks -fields {input_pin slew cap fanout}, its stages in order."""
    lines = [line for line in text.splitlines() if line.strip()]
    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and key in ("Startpoint", "Endpoint"):
            fields[key] = value.split()[0] if value.split() else ""
    if set(fields) != {"Startpoint", "Endpoint"} or not all(fields.values()):
        raise AmquellError(f"{where}: no Startpoint and Endpoint lines")
    rows, arrival_numbers = _path_block(lines, where)
    if len(arrival_numbers) != 1:
        raise AmquellError(f"{where}: garbled data arrival time")

    start = end = start_edge = transition = None
    pending, stages, time = None, [], 0.0
    for numbers, mark, text, line in rows:
        if any(pattern.match(text) for pattern in SKIPPED):
            continue
        described = re.fullmatch(r"(\S+) \((\S+)\)", text)
        if not described:
            raise AmquellError(f"{where}: garbled line '{line.strip()}'")
        name, kind = described.groups()
        if kind == "net":
            if numbers or mark:
                raise AmquellError(f"{where}: garbled net line '{line.strip()}'")
            continue
        _, slew, delay, arrived = _pin_row(numbers, mark, line, where)
        if abs(time + delay - arrived) > ARRIVAL_SLACK:
            raise AmquellError(f"{where}: '{line.strip()}' arrives at {arrived:g}, not {time:g} + {delay:g}")
        time = arrived
        if kind == "in":
            if start is not None or stages:
                raise AmquellError(f"{where}: a second input port {name}")
            start, start_edge, transition = name, mark, slew
            continue
        if kind == "out":
            if pending is not None or start is None:
                raise AmquellError(f"{where}: the output port {name} ends a stage that is not whole")
            end = name
            continue
        if end is not None or start is None:
            raise AmquellError(f"{where}: pin line '{line.strip()}' outside the path from an input to an output")
        instance, slash, pin = name.rpartition("/")
        if not slash:
            raise AmquellError(f"{where}: '{name}' is not instance/pin")
        cell = library.cell(kind)
        if pending is None:
            if pin not in cell.inputs:
                raise AmquellError(f"{where}: {name} should be an input of {kind}, which has "
                                   f"{', '.join(cell.inputs)}")
            pending = (instance, kind, pin, mark, slew, delay)
            continue
        if instance != pending[0] or pin not in cell.outputs:
            raise AmquellError(f"{where}: {pending[0]}/{pending[2]} is followed by {name}, not an output of "
                               f"{pending[0]}")
        load, _, delay, _ = _pin_row(numbers, mark, line, where)
        if load is None:
            raise AmquellError(f"{where}: no load on '{line.strip()}'")
        stages.append(Stage(instance, kind, pending[2], pin, pending[3], mark, pending[4], load, delay, arrived))
        pending = None
    if start is None or end is None:
        raise AmquellError(f"{where}: no path from an input port to an output port")
    if (start, end) != (fields["Startpoint"], fields["Endpoint"]):
        raise AmquellError(f"{where}: the table runs from {start} to {end}, the head names {fields['Startpoint']} "
                           f"and {fields['Endpoint']}")
    if abs(arrival_numbers[0] - time) > ARRIVAL_SLACK:
        raise AmquellError(f"{where}: data arrival time {arrival_numbers[0]:g} is not the end's {time:g}")
    return TimedPath(fields["Startpoint"], fields["Endpoint"], start_edge, transition, tuple(stages), time)


def parse_report(text, source, library):
    """Every path of an STA report, in the order STA printed them."""
    if "amquell-sta-end" not in text:
        raise AmquellError(f"{source}: the STA report did not run to its end")
    blocks = re.split(r"(?m)^(?=Startpoint: )", text)
    paths = [parse_path(block, f"{source}: path {number}", library)
             for number, block in enumerate((b for b in blocks if b.startswith("Startpoint: ")), 1)]
    if not paths:
        raise AmquellError(f"{source}: no path in the STA report")
    return paths


def check_connected(path, design):
    """Each stage's input on the net that the previous stage drives: a stage missing from a report breaks it."""
    if path.start not in design.inputs or path.end not in design.outputs:
        raise AmquellError(f"{design.source}: path {path.label()} does not run from an input to an output port")
    net, driver = design.net(path.start), path.start
    for stage in path.stages:
        instance = design.instance(stage.instance)
        if instance.cell != stage.cell:
            raise AmquellError(f"{design.source}: {stage.instance} is a {instance.cell}, the report says {stage.cell}")
        if design.pin_net(stage.instance, stage.input) != net:
            raise AmquellError(f"{design.source}: {stage.instance}/{stage.input} is not driven by {driver}: "
                               f"a stage is missing between them")
        net, driver = design.pin_net(stage.instance, stage.output), f"{stage.instance}/{stage.output}"
    if design.net(path.end) != net:
        raise AmquellError(f"{design.source}: the output port {path.end} is not driven by {driver}")


# side inputs

def sensitizing(cell, pin, output, sense):
    """Every level of the other inputs at which the pin turns the output with that sense."""
    others = [name for name in cell.inputs if name != pin]
    found = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        low = liberty.function_value(cell.functions[output], {**side, pin: 0})
        high = liberty.function_value(cell.functions[output], {**side, pin: 1})
        if low != high and sense in ("non_unate", "positive_unate" if high else "negative_unate"):
            found.append(side)
    return found


def side_levels(cell, timing):
    """The side levels of a timing group: its when, or the one level that sensitizes an arc written without one."""
    if timing.when:
        side = side_of(timing.when)
        if set(side) != set(cell.inputs) - {timing.related}:
            raise AmquellError(f"{cell.name}: when \"{timing.when}\" of {timing.related} does not name every other "
                               f"input")
        return side
    found = sensitizing(cell, timing.related, timing.output, timing.sense)
    if len(found) != 1:
        raise AmquellError(f"{cell.name}: the timing group of {timing.related} to {timing.output} has no when, and "
                           f"{len(found)} side levels sensitize it")
    return found[0]


def _sense_allows(sense, input_edge, output_edge):
    if sense == "positive_unate":
        return input_edge == output_edge
    if sense == "negative_unate":
        return input_edge != output_edge
    return True


def chosen_group(cell, stage):
    """The timing group whose delay at the stage's slew and load is the one STA reported, and that delay."""
    found = []
    for timing in cell.arcs(stage.input, stage.output):
        table = timing.tables.get(f"cell_{stage.output_edge}")
        if table is not None and _sense_allows(timing.sense, stage.input_edge, stage.output_edge):
            value = table.lookup_timer(stage.slew, stage.load)
            found.append((abs(value - stage.delay), value, timing))
    where = (f"{stage.instance} ({cell.name}) {stage.input} {stage.input_edge} to {stage.output} "
             f"{stage.output_edge} at {stage.slew:g} ps, {stage.load:g} fF")
    if not found:
        raise AmquellError(f"{where}: no timing group gives this arc")
    miss, value, timing = min(found, key=lambda item: item[0])
    if miss > DELAY_MATCH_PS:
        raise AmquellError(f"{where}: no timing group gives STA's delay of {stage.delay:g} ps (nearest "
                           f"{value:g} ps)")
    return timing, value


def load_levels(cell, pin):
    """Side levels of a load cell: those of its pin's first timing group, as its capacitance was measured."""
    first = next((timing for timing in cell.timings if timing.related == pin), None)
    if first is None:
        return {other: 0 for other in cell.inputs if other != pin}
    return side_levels(cell, first)


# the path deck

def _number(value):
    return f"{value:.9g}"


@dataclass
class Circuit:
    instances: list
    loads: list
    cells: set


def _ports(kit_cell, nodes, where):
    ports = []
    for port in kit_cell.ports:
        if port.upper() in netlist.RAILS:
            ports.append(port.lower())
        elif port in nodes:
            ports.append(nodes[port])
        else:
            raise AmquellError(f"{where}: no node for pin {port} of {kit_cell.cell}")
    return " ".join(ports)


def path_nets(path, design):
    return [design.net(path.start)] + [design.pin_net(stage.instance, stage.output) for stage in path.stages]


def from_path(path, design, sides):
    """For each stage, its side inputs that a net of the path drives, with the number of that net (0 the start)."""
    number_of_net = {net: number for number, net in enumerate(path_nets(path, design))}
    found = []
    for number, stage in enumerate(path.stages, 1):
        moving = {}
        for pin in sides[number - 1]:
            net = design.pin_net(stage.instance, pin)
            if net in number_of_net:
                if number_of_net[net] >= number:
                    raise AmquellError(f"{stage.instance} ({stage.cell}): side input {pin} is driven by stage "
                                       f"{number_of_net[net]} of the path, not by one before it")
                moving[pin] = number_of_net[net]
        found.append(moving)
    return found


class NotSensitized(AmquellError):
    """A stage of STA's path that makes no edge of its own at its input's edge, so the path is false there."""

    def __init__(self, message, stage, pins, why):
        super().__init__(message)
        self.stage, self.pins, self.why = stage, pins, why


def _from(pins):
    named = [f"{pin} from {'the input' if net == 0 else f'stage {net}'}" for pin, net in pins.items()]
    return f"side input{'s' if len(named) > 1 else ''} {' and '.join(named)}"


def check_moving(path, library, sides, moving):
    """A stage whose side input the path drives must hold its output until its own input switches, and then see
    the side levels of STA's group; otherwise the path is not sensitized there and has no edge to time."""
    edges = [path.edge] + [stage.output_edge for stage in path.stages]
    levels = [(0, 1) if edge == "rise" else (1, 0) for edge in edges]
    for number, (stage, pins) in enumerate(zip(path.stages, moving), 1):
        where = (f"{stage.instance} ({stage.cell}) {stage.input} {stage.input_edge} to {stage.output} "
                 f"{stage.output_edge}")
        for pin, net in pins.items():
            if levels[net][1] != sides[number - 1][pin]:
                raise NotSensitized(
                    f"{where}: side input {pin} from the path settles at {levels[net][1]} and STA's group holds "
                    f"{pin}={sides[number - 1][pin]}, so the path is not sensitized there and the deck has no edge "
                    f"to time", number, {pin: net},
                    f"{_from({pin: net})} settles at {levels[net][1]}, STA's group holds "
                    f"{pin}={sides[number - 1][pin]}")
        function, before = library.cell(stage.cell).functions[stage.output], levels[number][0]

        # at the group's own levels the output must wait for the input, or the group does not give this arc
        if liberty.function_value(function, {**sides[number - 1], stage.input: levels[number - 1][0]}) != before:
            raise AmquellError(f"{where}: at the side levels of STA's group, {stage.output} is not at {before} "
                               f"before {stage.input} switches")
        for bits in itertools.product((0, 1), repeat=len(pins)):
            given = {**sides[number - 1], stage.input: levels[number - 1][0]}
            given.update({pin: levels[net][bit] for (pin, net), bit in zip(pins.items(), bits)})
            if liberty.function_value(function, given) == before:
                continue
            early = {pin: net for (pin, net), bit in zip(pins.items(), bits) if not bit}
            raise NotSensitized(
                f"{where}: side input {' and '.join(early)} from the path, before its own edge, sets {stage.output} "
                f"at {1 - before} ahead of {stage.input}, so {stage.output} has no {stage.output_edge} of its own at "
                f"{stage.input}'s edge; the path is not sensitized there and the deck has no edge to time", number,
                early, f"{_from(early)} {'set' if len(early) > 1 else 'sets'} {stage.output} at {1 - before} ahead "
                       f"of {stage.input}")


def sides_of(path, design, library):
    """STA's timing group and the side levels of each stage, where every stage makes an edge of its own."""
    groups = [chosen_group(library.cell(stage.cell), stage)[0] for stage in path.stages]
    sides = [side_levels(library.cell(stage.cell), group) for stage, group in zip(path.stages, groups)]
    check_moving(path, library, sides, from_path(path, design, sides))
    return groups, sides


def circuit(path, design, library, kit_cells, sides, end_load_ff):
    """Instance lines of the path's stages and of every cell that a stage output drives, and the end load."""
    instances, loads, used = [], [], set()
    nets = path_nets(path, design)
    level = {0: "vss", 1: "vdd"}
    moving = from_path(path, design, sides)
    check_moving(path, library, sides, moving)
    on_path = {(s.instance, s.input) for s in path.stages}
    on_path |= {(s.instance, pin) for s, pins in zip(path.stages, moving) for pin in pins}

    for number, stage in enumerate(path.stages, 1):
        cell, kit_cell = library.cell(stage.cell), kit_cells[stage.cell]
        used.add(stage.cell)
        nodes = {stage.input: f"p{number - 1}"}

        # a side input that the path drives moves with it, as in the netlist; the others are held
        for pin, value in sides[number - 1].items():
            nodes[pin] = f"p{moving[number - 1][pin]}" if pin in moving[number - 1] else level[value]
        for output in cell.outputs:
            net = design.pin_net(stage.instance, output) if output in design.instance(stage.instance).pins else None
            nodes[output] = f"p{number}" if output == stage.output else f"out_s{number}_{output.lower()}"
            if net is None or output == stage.output:
                continue
            # a second output of a path stage drives its own readers, as in the netlist
            loads += _readers(design, library, kit_cells, net, nodes[output], on_path, used, f"s{number}{output}",
                              end_load_ff)
            loads.append(f"cnet_s{number}{output.lower()} {nodes[output]} 0 "
                         f"{_number(net_load(design, library, net, end_load_ff))}f")
        instances.append(f"xs{number} {_ports(kit_cell, nodes, stage.instance)} {stage.cell}")

    for number, net in enumerate(nets[1:], 1):
        loads += _readers(design, library, kit_cells, net, f"p{number}", on_path, used, f"p{number}", end_load_ff)
        if any(design.net(port) == net for port in design.outputs):
            loads.append(f"cport_p{number} p{number} 0 {_number(end_load_ff)}f")
    return Circuit(instances, loads, used)


def net_load(design, library, net, port_load_ff):
    """The load that STA puts on a net: the capacitance of every input pin on it, and the port load at an output."""
    pins = sum(library.cell(instance.cell).inputs[pin]
               for instance, pin in design.readers(net, lambda cell: library.cell(cell).inputs))
    port = port_load_ff if any(design.net(name) == design.net(net) for name in design.outputs) else 0.0
    return pins + port


def _readers(design, library, kit_cells, net, node, on_path, used, tag, port_load_ff):
    """Every reader of the net off the path as a whole kit cell, its outputs loaded as STA loads their nets."""
    lines = []
    by_instance = {}
    for instance, pin in design.readers(net, lambda cell: library.cell(cell).inputs):
        if (instance.name, pin) not in on_path:
            by_instance.setdefault(instance.name, (instance, []))[1].append(pin)
    for count, (instance, pins) in enumerate(by_instance.values()):
        cell, kit_cell = library.cell(instance.cell), kit_cells[instance.cell]
        used.add(instance.cell)
        held = load_levels(cell, pins[0])
        nodes = {pin: node for pin in pins}
        nodes.update({pin: "vdd" if value else "vss" for pin, value in held.items() if pin not in nodes})
        nodes.update({output: f"out_{tag}_{count}_{output.lower()}" for output in cell.outputs})
        lines.append(f"* {instance.name}/{','.join(pins)}\nxl_{tag}_{count} {_ports(kit_cell, nodes, instance.name)} "
                     f"{instance.cell}")
        for output in cell.outputs:
            load = net_load(design, library, instance.pins[output], port_load_ff) if output in instance.pins else 0
            if load > 0:
                lines.append(f"cl_{tag}_{count}_{output.lower()} {nodes[output]} 0 {_number(load)}f")
    return lines


def source(path, library, vdd):
    """The input's PWL points: the library's driver waveform of the start edge at the path's input slew."""
    names = library.drivers.get(path.edge, set())
    if len(names) != 1:
        raise AmquellError(f"{library.source}: the input pins name {len(names)} driver waveforms for {path.edge}, "
                           f"not one")
    name = next(iter(names))
    if name not in library.waveforms:
        raise AmquellError(f"{library.source}: no normalized_driver_waveform {name}")
    data = library.waveforms[name]
    wave = edge.Waveform(name, tuple(data["index_1"]), tuple(data["index_2"]), tuple(map(tuple, data["values"])))
    times = wave.at(path.transition)
    low, high = (0.0, vdd) if path.edge == "rise" else (vdd, 0.0)
    points = [f"0 {low:g}"] + [f"{_number(START_PS + time)}p {low + share * (high - low):.6g}"
                                for time, share in zip(times, wave.shares)]
    return " ".join(points), times[-1]


def thresholds_of(library):
    settings = library.settings
    wanted = [f"{kind}_{edge_name}" for kind in ("input_threshold_pct", "output_threshold_pct",
                                                  "slew_lower_threshold_pct", "slew_upper_threshold_pct")
              for edge_name in EDGES]
    missing = [key for key in wanted if key not in settings]
    if missing:
        raise AmquellError(f"{library.source}: no {', '.join(missing)}")
    return {key: settings[key] for key in wanted + ["slew_derate_from_library"] if key in settings}


def deck(path, design, library, kit_cells, corner, config, sides, end_load_ff, title):
    found = levels(thresholds_of(library), corner.vdd)
    built = circuit(path, design, library, kit_cells, sides, end_load_ff)
    points, length = source(path, library, corner.vdd)
    step = min(STEP_PS, length / RAMP_STEPS)
    stop = START_PS + length + 2 * path.arrival + SETTLE_PS

    measures = [f"meas tran t0 when v(p0)={found.input[path.edge]:.6g} {path.edge}=1"]
    for number, stage in enumerate(path.stages, 1):
        measures.append(f"meas tran t{number} when v(p{number})={found.output[stage.output_edge]:.6g} "
                        f"{stage.output_edge}=1")
    text = spice.render("path.sp", title=title, models=str(kit.model_path(config, corner)), temp=f"{corner.temp:g}",
                        options=spice.SOLVER_OPTIONS, vdd=f"{corner.vdd:g}", source=points,
                        stages="\n".join(built.instances), loads="\n".join(built.loads),
                        step=_number(step), stop=_number(stop), measures="\n".join(measures))
    cells = "".join(kit_cells[name].text for name in sorted(built.cells))
    return text, cells


def simulate(path, design, library, kit_cells, corner, config, sides, end_load_ff, folder, title):
    """Times at which the input and each stage output cross their thresholds, in ps."""
    text, cells = deck(path, design, library, kit_cells, corner, config, sides, end_load_ff, title)
    spice.prepare(folder, kit.osdi_path(config), cells)
    output = spice.run(folder, text, "path.sp", allow=MEASURE_ERRORS)
    expected = {f"t{number}": "the input" if number == 0 else f"stage {number} ({path.stages[number - 1].instance})"
                for number in range(len(path.stages) + 1)}
    measured = read_measures(output, expected, f"{folder / 'path.sp'} ({path.label()})")
    return [measured[f"t{number}"] * 1e12 for number in range(len(path.stages) + 1)]


# comparison and the gate

def error(sta, spice_value):
    if spice_value <= 0:
        raise AmquellError(f"ngspice delay of {spice_value:g} ps is not positive")
    return (sta - spice_value) / spice_value


def judge(whole_sta, whole_spice, bound=PATH_BOUND):
    """The path error and whether it lies within the bound."""
    found = error(whole_sta, whole_spice)
    return found, abs(found) <= bound


def compared(path, design, sides, times, groups):
    rows = []
    moving = from_path(path, design, sides)
    for number, stage in enumerate(path.stages, 1):
        measured = times[number] - times[number - 1]
        rows.append({**asdict(stage), "side": sides[number - 1], "from_path": moving[number - 1],
                     "when": groups[number - 1].when, "spice_delay": measured, "error": error(stage.delay, measured)})
    whole = times[-1] - times[0]
    found, passed = judge(path.arrival, whole)
    return {"start": path.start, "end": path.end, "edge": path.edge, "transition": path.transition,
            "sta_delay": path.arrival, "spice_delay": whole, "error": found, "passed": passed, "stages": rows}


def side_text(row):
    moving = row["from_path"]
    held = [f"{pin}={value}" for pin, value in row["side"].items() if pin not in moving]
    parts = [" ".join(held)] if held else []
    parts += [f"side input {pin} from the path (STA's group {pin}={row['side'][pin]})" for pin in moving]
    return ", ".join(parts) or "-"


def table_text(result):
    lines = [f"  {'stage':<6}{'instance':<10}{'cell':<24}{'arc':<14}{'slew ps':>9}{'load fF':>9}"
             f"{'STA ps':>9}{'ngspice ps':>12}{'error':>9}  side"]
    for number, row in enumerate(result["stages"], 1):
        arc = f"{row['input']}{'^' if row['input_edge'] == 'rise' else 'v'}>{row['output']}" \
              f"{'^' if row['output_edge'] == 'rise' else 'v'}"
        side = side_text(row)
        lines.append(f"  {number:<6}{row['instance']:<10}{row['cell']:<24}{arc:<14}{row['slew']:>9.3f}"
                     f"{row['load']:>9.3f}{row['delay']:>9.3f}{row['spice_delay']:>12.3f}{row['error']:>+9.2%}  {side}")
    lines.append(f"  whole path{'':<58}{result['sta_delay']:>9.3f}{result['spice_delay']:>12.3f}"
                 f"{result['error']:>+9.2%}")
    return "\n".join(lines)


# one corner and library

def run_sta(library_path, netlist_path, top, settings, endpoints, folder, count=PATHS_PER_ENDPOINT):
    found = shutil.which("sta")
    if not found:
        raise AmquellError("OpenSTA (sta) is not on PATH")
    if not STA_SCRIPT.is_file():
        raise AmquellError(f"STA script {STA_SCRIPT} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    # OpenSTA 3.1.0 stops with a syntax error on "input signed", so it reads a copy without the word, which means
    # nothing to a netlist of cells
    read = netlist_path
    if not netlist_path.is_file():
        raise AmquellError(f"mapped netlist {netlist_path} does not exist")
    written = netlist_path.read_text()
    if SIGNED.search(written):
        read = folder / f"unsigned_{netlist_path.name}"
        read.write_text(SIGNED.sub(r"\1", written))

    script = folder / "paths.tcl"
    script.write_text(f"set library {{{library_path}}}\nset netlist {{{read}}}\nset top {top}\n"
                      f"set transition {settings.input_transition_ps:g}\nset load {settings.output_load_ff:g}\n"
                      f"set endpoints {endpoints}\nset count {count}\nsource {{{STA_SCRIPT}}}\n")
    result = tools.run([found, "-no_init", "-no_splash", "-exit", script.name], "OpenSTA", folder, tools.STA_BOUND_S,
                       env=dict(os.environ, TMPDIR="/tmp"))
    text = result.stdout + result.stderr
    (folder / "sta.txt").write_text(text)
    said = [line for line in text.splitlines() if re.match(r"^(Error|Warning)\b", line)]
    if result.returncode != 0 or said:
        raise AmquellError(f"OpenSTA on {netlist_path} with {library_path} (exit {result.returncode}): "
                           + (" / ".join(said[:3]) or "no message"))
    return text


@dataclass
class Choice:
    """The longest path of a kind that makes one edge at every stage, its groups and sides, and the false paths
    above it; unmet says why a long path cannot be taken."""

    path: object = None
    groups: list = None
    sides: list = None
    false: list = field(default_factory=list)
    unmet: str = None


def _longest_sensitized(paths, examine):
    choice = Choice()
    for path in paths:
        try:
            choice.groups, choice.sides = examine(path)
        except NotSensitized as reason:
            choice.false.append((path, reason))
            continue
        choice.path = path
        break
    return choice


def _full_endpoints(paths, count, where):
    """Each endpoint that STA gave the whole count of paths, with the least delay among them."""
    by_end = {}
    for path in paths:
        by_end.setdefault(path.end, []).append(path.arrival)
    over = [end for end, arrivals in by_end.items() if len(arrivals) > count]
    if over:
        raise AmquellError(f"{where}: STA reported more than the {count} paths asked for to {', '.join(over)}")
    return {end: min(arrivals) for end, arrivals in by_end.items() if len(arrivals) == count}


def pick(paths, count, examine, where):
    """The long path and the three-stage path, each the longest that makes one edge at every stage. examine gives
    a path's groups and sides or raises NotSensitized. The long path must have LEAST_STAGES stages or more, and
    no endpoint may have its whole count of paths above it, where a longer one could be left unreported."""
    ordered = sorted(paths, key=lambda path: -path.arrival)
    long = _longest_sensitized(ordered, examine)
    full = _full_endpoints(paths, count, where)
    if long.path is None:
        long.unmet = f"none of the {len(paths)} paths that STA reported makes one edge at every stage"
        if full:
            long.unmet += (f", and {', '.join(sorted(full))} reached the count of {count} paths, so such a path "
                           f"can be left unreported")
    elif len(long.path.stages) < LEAST_STAGES:
        long.unmet = (f"the longest path that makes one edge at every stage, {long.path.label()}, has fewer than "
                      f"{LEAST_STAGES} stages")
    else:
        above = sorted(end for end, least in full.items() if least > long.path.arrival)
        if above:
            long.unmet = (f"the {count} paths reported to {', '.join(above)} all take longer than "
                          f"{long.path.label()} ({long.path.arrival:.3f} ps), so a longer path that makes one edge "
                          f"at every stage can be left unreported")
    three = _longest_sensitized([path for path in ordered if len(path.stages) == SHORT_STAGES], examine)
    return long, three


def false_record(path, reason):
    stage = path.stages[reason.stage - 1]
    return {"start": path.start, "end": path.end, "edge": path.edge, "stage_count": len(path.stages),
            "sta_delay": path.arrival, "stage": reason.stage, "instance": stage.instance, "cell": stage.cell,
            "input": stage.input, "input_edge": stage.input_edge, "output": stage.output,
            "output_edge": stage.output_edge, "side_inputs": reason.pins, "why": reason.why}


def false_text(record):
    return (f"{record['sta_delay']:9.3f} ps  {record['start']} ({record['edge']}) to {record['end']}, "
            f"{record['stage_count']} stages: stage {record['stage']} {record['instance']} ({record['cell']}) "
            f"{record['input']} {record['input_edge']} to {record['output']} {record['output_edge']}, "
            f"{record['why']}")


def corner_paths(config, corner_name, library_path, build):
    settings = config.paths
    corner = config.corner(corner_name)
    stem = library_path.stem
    where = f"{settings.top} with {stem} at {corner_name}"
    netlist_path = Path(build) / "mapping" / corner_name / stem / f"{settings.top}.v"
    folder = Path(build) / "runs" / "paths" / corner_name / stem
    library = liberty.read_library(library_path)
    design = verilog.read(netlist_path, settings.top)
    text = run_sta(library_path.resolve(), netlist_path.resolve(), settings.top, settings, len(design.outputs),
                   folder / "sta")
    paths = parse_report(text, folder / "sta" / "sta.txt", library)
    for path in paths:
        check_connected(path, design)

    def examine(path):
        try:
            return sides_of(path, design, library)
        except NotSensitized:
            raise
        except AmquellError as error:
            raise AmquellError(f"{where}, path {path.label()}: {error}") from None

    long, three = pick(paths, PATHS_PER_ENDPOINT, examine, where)

    flavours = {split_name(cell)[1] for cell in library.cells}
    if len(flavours) != 1:
        raise AmquellError(f"{library_path}: cells of flavours {', '.join(sorted(flavours))} in one library")
    kit_path = kit.netlist_path(config, flavours.pop())
    kit_cells = {name: netlist.read(kit_path, name) for name in library.cells}

    result = {"corner": corner_name, "library": stem, "design": settings.top, "reported_paths": len(paths),
              "long": None, "long_unmet": long.unmet, "long_false": [false_record(*item) for item in long.false],
              "three": None, "three_false": [false_record(*item) for item in three.false]}
    for name, choice in (("long", long), ("three", three)):
        if choice.path is None or choice.unmet:
            continue
        path = choice.path
        try:
            title = f"amquell timed path of {settings.top} at {corner_name}: {path.label()}"
            times = simulate(path, design, library, kit_cells, corner, config, choice.sides,
                             settings.output_load_ff, folder / name, title)
        except AmquellError as error:
            raise AmquellError(f"{where}, {name} path {path.label()}: {error}") from None
        result[name] = compared(path, design, choice.sides, times, choice.groups)
    return result


def run(config, build, run_id):
    if config.paths is None:
        raise AmquellError(f"{config.path} has no [paths]")
    build = Path(build)
    found = []
    for corner_name in config.corners:
        libraries = sorted((build / "lib" / corner_name).glob("*.lib"))
        if not libraries:
            raise AmquellError(f"no library in {build / 'lib' / corner_name}: run make first")
        found += [corner_paths(config, corner_name, library_path, build) for library_path in libraries]
    write(build / "paths", found, run_id)
    gate(found)
    return found


def gate(results):
    misses = []
    for result in results:
        head = f"{result['library']} at {result['corner']}"
        if result["long"] is None:
            misses.append(f"{head}: no long path, {result['long_unmet']}")
        elif not result["long"]["passed"]:
            misses.append(f"{head}: {describe(result['long'])}, past the {PATH_BOUND:.0%} bound\n"
                          f"{table_text(result['long'])}")
        else:
            continue
        if result["long_false"]:
            misses[-1] += f"\n  {len(result['long_false'])} longer paths are false, as listed in the summary"
    if misses:
        raise AmquellError("timed path gate failed:\n" + "\n".join(misses))


def describe(result):
    marked = [f"stage {number} side input {pin}" for number, row in enumerate(result["stages"], 1)
              for pin in row["from_path"]]
    return (f"{result['start']} ({result['edge']}) to {result['end']}, {len(result['stages'])} stages: "
            f"STA {result['sta_delay']:.3f} ps, ngspice {result['spice_delay']:.3f} ps, error {result['error']:+.2%}"
            + (f" ({', '.join(marked)} from the path)" if marked else ""))


def false_lines(records, kind):
    if not records:
        return [f"longer {kind} that are false: none"]
    return ([f"longer {kind} that are false ({len(records)}), each at its first stage without an edge of its own:"]
            + [f"  {false_text(record)}" for record in records])


def write(folder, results, run_id):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"run": run_id, "bound": PATH_BOUND,
                                                    "paths_per_endpoint": PATHS_PER_ENDPOINT, "paths": results},
                                                   indent=1) + "\n")
    lines = [f"amquell timed paths, run {run_id}: the long path's whole delay, STA against ngspice, within "
             f"{PATH_BOUND:.0%}, on the longest path that makes one edge at every stage among the "
             f"{PATHS_PER_ENDPOINT} longest that STA reports to each endpoint"]
    for result in results:
        lines += ["", f"{result['design']} with {result['library']} at {result['corner']}, "
                      f"{result['reported_paths']} paths reported"]
        if result["long"] is None:
            lines.append(f"long path MISS: none, {result['long_unmet']}")
        else:
            verdict = "pass" if result["long"]["passed"] else "MISS"
            lines += [f"long path {verdict}: {describe(result['long'])}", table_text(result["long"])]
        lines += false_lines(result["long_false"], "paths")
        if result["three"] is not None:
            lines += [f"three-stage path (a figure): {describe(result['three'])}", table_text(result["three"])]
        elif result["three_false"]:
            lines.append(f"three-stage path (a figure): none, no reported path of {SHORT_STAGES} stages makes one "
                         f"edge at every stage")
        else:
            lines.append(f"three-stage path (a figure): none, no reported path has {SHORT_STAGES} stages")
        lines += false_lines(result["three_false"], "three-stage paths")
    (folder / "summary.txt").write_text("\n".join(lines) + "\n")
