import itertools
from dataclasses import dataclass, field

from amquell import AmquellError, diffusion, spice

# contacted diffusion length: the least gate spacing GATE.S.2, 34 nm, which is the 54 nm gate pitch GATE.S.1 less
# the 20 nm gate width GATE.W.1 (ASAP7 PDK Design Rule Manual, Table 3.4.1)
DIFFUSION_UM = 0.034


@dataclass
class Arc:
    input: str
    output: str
    sense: str
    side: dict

    @property
    def when(self):
        return " & ".join(name if level else f"!{name}" for name, level in self.side.items())

    @property
    def sdf_cond(self):
        return " && ".join(f"{name} == 1'b{level}" for name, level in self.side.items())


@dataclass
class Strike:
    state: dict
    net: str
    kind: str
    device: str
    node: str
    nfin: int
    area_um2: float
    outputs: list = field(default_factory=list)


@dataclass
class States:
    inputs: list
    outputs: list
    vectors: list
    levels: list
    voltages: list
    functions: dict
    arcs: list
    strikes: list
    cones: dict


def label(state):
    return " ".join(f"{name}={level}" for name, level in state.items())


def parse_label(text, inputs):
    """An input vector written as label() writes it, naming every input once."""
    state = {}
    for word in text.split():
        name, equals, level = word.partition("=")
        if not equals or level not in ("0", "1") or name not in inputs or name in state:
            raise AmquellError(f"state '{text}': '{word}' is not one input of {', '.join(inputs)} set to 0 or 1")
        state[name] = int(level)
    missing = [name for name in inputs if name not in state]
    if missing:
        raise AmquellError(f"state '{text}' leaves out {', '.join(missing)}")
    return {name: state[name] for name in inputs}


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def operating_points(netlist, corner, models, folder, osdi):
    """One ngspice session: .op at every input vector, every net's voltage."""
    spice.prepare(folder, osdi, netlist.text)
    nets = sorted(netlist.nets)
    probes = {net: netlist.probe(net) for net in nets}
    all_vectors = vectors(netlist.inputs)

    lines = []
    for number, vector in enumerate(all_vectors):
        for name, level in vector.items():
            lines.append(f"alter v{name.lower()} dc={corner.vdd * level:g}")
        lines.append("op")
        lines.append(f"echo vector {number}")
        lines += [f"print v({probes[net]})" for net in nets]
    deck = spice.render("op.sp", cell=netlist.cell, models=models, temp=f"{corner.temp:g}",
                        options=spice.SOLVER_OPTIONS, vdd=f"{corner.vdd:g}",
                        sources="\n".join(f"v{i.lower()} {i.lower()} 0 0" for i in netlist.inputs),
                        ports=" ".join(p.lower() for p in netlist.ports), vectors="\n".join(lines))
    output = spice.run(folder, deck, "op.sp")

    sections = output.split("vector ")[1:]
    if len(sections) != len(all_vectors):
        raise AmquellError(f"{netlist.cell}: {len(sections)} of {len(all_vectors)} operating points came back")
    voltages = []
    for number, section in enumerate(sections):
        head, _, rest = section.partition("\n")
        if head.strip() != str(number):
            raise AmquellError(f"{netlist.cell}: operating point {number} is out of order")
        found = spice.values(rest.splitlines())
        missing = [net for net in nets if f"v({probes[net]})" not in found]
        if missing:
            raise AmquellError(f"{netlist.cell}: vector {number} gave no voltage for {', '.join(missing)}")
        voltages.append({net: found[f"v({probes[net]})"] for net in nets})
    return all_vectors, voltages


def _implicants(minterms, width):
    terms = {tuple(((m >> (width - 1 - i)) & 1) for i in range(width)) for m in minterms}
    primes = set()
    while terms:
        merged, used = set(), set()
        for a, b in itertools.combinations(sorted(terms, key=str), 2):
            diff = [i for i in range(width) if a[i] != b[i]]
            if len(diff) == 1 and "-" not in (a[diff[0]], b[diff[0]]):
                term = list(a)
                term[diff[0]] = "-"
                merged.add(tuple(term))
                used.update((a, b))
        primes |= terms - used
        terms = merged
    return primes


def _covers(term, minterm, width):
    bits = [((minterm >> (width - 1 - i)) & 1) for i in range(width)]
    return all(t == "-" or t == b for t, b in zip(term, bits))


def function_string(inputs, table):
    """The shorter of the sum of products and its complement, prime implicants chosen greedily."""
    direct = _sum_of_products(inputs, table)
    inverse = _sum_of_products(inputs, [1 - v for v in table])
    if inverse in ("0", "1"):
        return "1" if inverse == "0" else "0"

    def weight(text):
        return (text.count("*") + text.count("+"), text.count("!"))

    if weight(inverse) < weight(direct):
        return f"!{inverse}" if weight(inverse)[0] == 0 else f"!({inverse})"
    return direct


def _sum_of_products(inputs, table):
    width = len(inputs)
    ones = [m for m, value in enumerate(table) if value]
    if not ones:
        return "0"
    if len(ones) == len(table):
        return "1"
    primes = sorted(_implicants(ones, width), key=lambda t: [(x == "-", x) for x in t])
    chosen, left = [], set(ones)
    while left:
        best = max(primes, key=lambda t: (sum(_covers(t, m, width) for m in left), -sum(x != "-" for x in t)))
        chosen.append(best)
        left -= {m for m in left if _covers(best, m, width)}
    products = []
    for term in chosen:
        literals = [name if bit == 1 else f"!{name}" for name, bit in zip(inputs, term) if bit != "-"]
        products.append(" * ".join(literals))
    if len(products) == 1:
        return products[0]
    return " + ".join(f"({p})" if " * " in p else p for p in products)


def cones(netlist):
    """Nets from which a chain of channels and gates reaches each output."""
    reach = {}
    for device in netlist.devices:
        ends = [device.nets["drain"], device.nets["source"]]
        for a, b in (ends, ends[::-1]):
            reach.setdefault(a, set()).add(b)
        for end in ends:
            reach.setdefault(device.nets["gate"], set()).add(end)

    result = {}
    for output in netlist.outputs:
        found, frontier = {output}, [output]
        while frontier:
            net = frontier.pop()
            for source, targets in reach.items():
                if net in targets and source not in found and source.upper() not in ("VDD", "VSS"):
                    found.add(source)
                    frontier.append(source)
        result[output] = found
    return result


def strikes(netlist, state, levels, fin_pitch_um, diffusion_um):
    """Reverse-biased junctions: NMOS diffusions on a high net, PMOS diffusions on a low net."""
    diffusions = diffusion.find(netlist)
    found = []
    for net in sorted(netlist.nets):
        if net in netlist.inputs:
            continue
        for kind, polarity, level in (("nmos_drain", "nmos", 1), ("pmos_drain", "pmos", 0)):
            if levels[net] != level:
                continue
            holders = []
            for device in netlist.devices:
                if device.polarity != polarity:
                    continue
                for terminal, node in device.diffusions():
                    if device.nets[terminal] == net:
                        holders.append((device, node))
            if not holders:
                continue
            gate_off = {d.name: levels[d.nets["gate"]] == (0 if polarity == "nmos" else 1) for d, _ in holders}
            device, node = max(holders, key=lambda h: (gate_off[h[0].name], h[0].nfin, h[0].name))
            fins = sum(d.nfin for d in diffusions if d.polarity == polarity and d.net == net)
            area = fins * fin_pitch_um * diffusion_um
            found.append(Strike(dict(state), net, kind, device.name, node, device.nfin, area))
    return found


def analyse(netlist, corner, models, folder, osdi, fin_pitch_um, diffusion_um):
    all_vectors, voltages = operating_points(netlist, corner, models, folder, osdi)
    threshold = corner.vdd / 2
    levels = [{net: int(v > threshold) for net, v in volts.items()} for volts in voltages]

    functions = {}
    for output in netlist.outputs:
        functions[output] = function_string(netlist.inputs, [lv[output] for lv in levels])

    arcs = []
    index = {tuple(v.values()): n for n, v in enumerate(all_vectors)}
    for output in netlist.outputs:
        for pin in netlist.inputs:
            others = [i for i in netlist.inputs if i != pin]
            for side_bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, side_bits))
                low = levels[index[tuple({**side, pin: 0}[i] for i in netlist.inputs)]][output]
                high = levels[index[tuple({**side, pin: 1}[i] for i in netlist.inputs)]][output]
                if low != high:
                    sense = "positive_unate" if high else "negative_unate"
                    arcs.append(Arc(pin, output, sense, side))

    cone = cones(netlist)
    struck = []
    for vector, level in zip(all_vectors, levels):
        for strike in strikes(netlist, vector, level, fin_pitch_um, diffusion_um):
            strike.outputs = [o for o in netlist.outputs if strike.net in cone[o]]
            struck.append(strike)
    return States(netlist.inputs, netlist.outputs, all_vectors, levels, voltages, functions, arcs, struck, cone)
