import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError

RAILS = ("VDD", "VSS")
MIN_RESISTANCE = 0.05
POSITION = re.compile(r"\$([XY])=(\S*)")
# fins of one row overlap by whole fins of 27 nm, so 1 nm keeps devices that only touch in rows of their own
ROW_OVERLAP_UM = 0.001


@dataclass
class Device:
    name: str
    polarity: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int
    x_um: float = 0.0
    y_um: float = 0.0
    width_um: float = 0.0
    nets: dict = field(default_factory=dict)

    def diffusions(self):
        return [("drain", self.drain), ("source", self.source)]


@dataclass(frozen=True)
class Placement:
    polarity: str
    x_um: float
    y_um: float
    width_um: float


@dataclass
class Netlist:
    cell: str
    ports: list
    inputs: list
    outputs: list
    devices: list
    nets: dict
    text: str
    gate_pitch_um: float = None

    def probe(self, net, instance="x1"):
        """A node that stands for the net in .op and transient runs, from outside the instance."""
        if net in self.ports:
            return net.lower()
        for device in self.devices:
            for terminal, node in device.diffusions() + [("gate", device.gate)]:
                if device.nets[terminal] == net:
                    return f"{instance}.{node.lower()}"
        raise AmquellError(f"{self.cell}: net {net} has no device terminal to probe")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _blocks(lines):
    blocks, current = {}, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif keyword == ".ends" and current is not None:
            blocks[current].append(".ends")
            current = None
        elif current is not None:
            blocks[current].append(line)
    return blocks


def _clean(line):
    words = line.split()
    head = words[0]
    if head[0] in "Mm" and head[1:].isdigit():
        words[0] = "N" + head
        words = [w for w in words if not w.upper().startswith("W=")]
    elif head[0] in "Rr" and len(words) >= 4:
        try:
            if float(words[3]) < MIN_RESISTANCE:
                words[3] = f"{MIN_RESISTANCE:g}"
        except ValueError:
            raise AmquellError(f"resistor line '{line}' has no numeric value") from None
    return " ".join(w for w in words if not w.startswith("$"))


def _strip_comment(line):
    return line.split("$", 1)[0].rstrip() if "$" in line else line


def _number(text, what, cell, device):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise AmquellError(f"{cell}: device {device} has a garbled {what} '{text}'")
    return value


def _placement(line, cell):
    """Position and width of one device line in um."""
    device = line.split()[0]
    found = {}
    for axis, text in POSITION.findall(line):
        if axis in found:
            raise AmquellError(f"{cell}: device {device} has two ${axis} positions")
        found[axis] = _number(text, f"${axis} position", cell, device)
    for axis in "XY":
        if axis not in found:
            raise AmquellError(f"{cell}: device {device} has no ${axis} position")
    params = dict(w.split("=", 1) for w in _strip_comment(line).split()[6:] if "=" in w)
    if "W" not in {key.upper() for key in params}:
        raise AmquellError(f"{cell}: device {device} has no W")
    width = next(value for key, value in params.items() if key.upper() == "W")
    return found["X"], found["Y"], _number(width, "W", cell, device) * 1e6


def rows(devices):
    """Devices of one polarity whose fins overlap across the cell, each row sorted by $X."""
    found = []
    for polarity in sorted({device.polarity for device in devices}):
        row, top = [], -math.inf
        for device in sorted((d for d in devices if d.polarity == polarity), key=lambda d: d.y_um):
            if row and device.y_um > top - ROW_OVERLAP_UM:
                found.append(row)
                row, top = [], -math.inf
            row.append(device)
            top = max(top, device.y_um + device.width_um)
        found.append(row)
    return [sorted(row, key=lambda d: d.x_um) for row in found]


def _gate_pitch(blocks):
    """The least spacing of two devices of one row over every cell of the file, or None where no row has two."""
    least = None
    for name, body in blocks.items():
        placed = []
        for line in body[1:-1]:
            words = line.split()
            if words and words[0][0] in "Mm" and len(words) > 5:
                x, y, width = _placement(line, name)
                placed.append(Placement(words[5][:4].lower(), x, y, width))
        for row in rows(placed):
            for left, right in itertools.pairwise(row):
                spacing = right.x_um - left.x_um
                if spacing > 0 and (least is None or spacing < least):
                    least = spacing
    return least


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"kit netlist {path} does not exist")
    blocks = _blocks(_logical_lines(path.read_text()))
    if cell not in blocks:
        raise AmquellError(f"cell {cell} is not in {path}")

    body = blocks[cell]
    ports = body[0].split()[2:]
    devices, parasitic_instances, kept = [], [], []
    for line in body[1:-1]:
        words = _strip_comment(line).split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0]
        if head[0] in "Mm":
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if "nfin" not in params:
                raise AmquellError(f"{cell}: device {head} has no nfin")
            model = words[5]
            polarity = "nmos" if model.lower().startswith("nmos") else "pmos" if model.lower().startswith("pmos") else None
            if polarity is None:
                raise AmquellError(f"{cell}: device {head} has model {model}, neither nmos nor pmos")
            x, y, width = _placement(line, cell)
            devices.append(Device("N" + head, polarity, words[1], words[2], words[3], words[4], model,
                                  int(float(params["nfin"])), x_um=x, y_um=y, width_um=width))
        elif head.lower().startswith("x_pm_"):
            parasitic_instances.append(words)
        kept.append(_clean(line))

    # logical nets: the first port of a PM_ instance is the ground of its capacitors
    nets = {}
    for words in parasitic_instances:
        subckt = words[-1]
        if "%" not in subckt:
            raise AmquellError(f"{cell}: parasitic instance {words[0]} names no net")
        net = subckt.split("%", 1)[1]
        nodes = {n.lower() for n in words[2:-1]}
        nets.setdefault(net, set()).update(nodes)

    rails = {r.lower() for r in RAILS}
    for net in list(nets):
        if net.upper() in RAILS:
            del nets[net]
        elif nets[net] & rails:
            raise AmquellError(f"{cell}: net {net} holds the rail {', '.join(sorted(nets[net] & rails))}")

    # a node that no PM_ instance holds (noxref_9 in AOI22xp5) is a net of its own
    def resolve(node):
        if node.lower() in rails:
            return node.upper()
        owners = [net for net, nodes in nets.items() if node.lower() in nodes]
        if len(owners) > 1:
            raise AmquellError(f"{cell}: terminal {node} maps to nets {', '.join(owners)}")
        if not owners:
            nets[node] = {node.lower()}
            return node
        return owners[0]

    for device in devices:
        device.nets = {terminal: resolve(getattr(device, terminal))
                       for terminal in ("drain", "gate", "source", "bulk")}

    diffusion_nets = {device.nets[t] for device in devices for t in ("drain", "source")}
    signal_ports = [p for p in ports if p.upper() not in RAILS]
    outputs = [p for p in signal_ports if p in diffusion_nets]
    inputs = [p for p in signal_ports if p not in diffusion_nets]

    wanted = {w[-1] for w in parasitic_instances}
    missing = wanted - set(blocks)
    if missing:
        raise AmquellError(f"{cell}: parasitic subcircuits missing from {path}: {', '.join(sorted(missing))}")
    text = []
    for name in sorted(wanted):
        text += [_clean(line) if line.split()[0][0] in "RrMm" else _strip_comment(line)
                 for line in blocks[name] if line.split() and not line.lstrip().startswith("*")]
    text += [_strip_comment(body[0])] + [k for k in kept if k] + [".ends"]
    return Netlist(cell, ports, inputs, outputs, devices, nets, "\n".join(text) + "\n", _gate_pitch(blocks))
