import re
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"

DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
SELECT = re.compile(rf"^({IDENTIFIER})(?:\[(\d+)(?::(\d+))?\])?$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({BIT}|\d*'[bhdo][0-9a-fA-F_]+)?\s*\)$")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    """A flat gate-level module: ports by bit, instances, and nets joined by assigns."""

    top: str
    source: str
    inputs: list
    outputs: list
    instances: list
    aliases: dict = field(default_factory=dict)

    def net(self, name):
        while name in self.aliases:
            name = self.aliases[name]
        return name

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise AmquellError(f"{self.source}: no instance {name} in module {self.top}")

    def pin_net(self, instance, pin):
        found = self.instance(instance)
        if pin not in found.pins:
            raise AmquellError(f"{self.source}: instance {instance} ({found.cell}) has no connection to pin {pin}")
        return self.net(found.pins[pin])

    def readers(self, net, inputs_of):
        """Every (instance, pin) whose pin is an input of its cell and sits on the net."""
        net = self.net(net)
        return [(instance, pin) for instance in self.instances for pin, other in instance.pins.items()
                if pin in inputs_of(instance.cell) and self.net(other) == net]


def _bits(name, high, low):
    if high is None:
        return [name]
    high, low = int(high), int(low)
    step = -1 if high >= low else 1
    return [f"{name}[{bit}]" for bit in range(high, low + step, step)]


def _statements(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    return [" ".join(part.split()) for part in text.split(";")]


def _bit(text):
    return re.sub(r"\s+", "", text)


def _side(text, widths, where):
    """The bits of one side of an assign: a name, a bit or part select, or a concatenation of them."""
    text = _bit(text)
    parts = text[1:-1].split(",") if text.startswith("{") and text.endswith("}") else [text]
    bits = []
    for part in parts:
        constant = re.match(r"^(\d*)'([bhdo])([0-9a-fA-FxXzZ_]+)$", part)
        if constant:
            width, base, digits = constant.groups()
            value = int(digits.replace("_", ""), {"b": 2, "o": 8, "d": 10, "h": 16}[base])
            width = int(width) if width else 32
            bits += [f"1'b{(value >> bit) & 1}" for bit in range(width - 1, -1, -1)]
            continue
        match = SELECT.match(part)
        if not match:
            raise AmquellError(f"{where}: '{part}' is not a net, a select, a constant or a concatenation of them")
        name, high, low = match.groups()
        if high is None:
            bits += widths.get(name, [name])
        elif low is None:
            bits.append(f"{name}[{high}]")
        else:
            bits += _bits(name, high, low)
    return bits


def read(path, top):
    """The module top of a netlist that Yosys wrote with write_verilog -noattr."""
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"mapped netlist {path} does not exist")
    statements = _statements(path.read_text())
    start = next((k for k, s in enumerate(statements) if re.match(rf"^module\s+{re.escape(top)}\s*\(", s)), None)
    if start is None:
        raise AmquellError(f"{path}: no module {top}")

    design, widths = Design(top, str(path), [], [], []), {}
    for number, statement in enumerate(statements[start + 1:], start + 1):
        statement = statement.strip()
        if statement.startswith("endmodule"):
            return design
        if not statement:
            continue
        if match := DECLARATION.match(statement):
            kind, high, low, names = match.groups()
            for name in (n.strip() for n in names.split(",")):
                widths[name] = _bits(name, high, low)
                if kind == "inout":
                    raise AmquellError(f"{path}: inout port {name} of {top} is not a combinational port")
                if kind in ("input", "output"):
                    getattr(design, kind + "s").extend(_bits(name, high, low))
            continue
        if match := ASSIGN.match(statement):
            where = f"{path}: '{statement[:80]}'"
            targets, values = _side(match.group(1), widths, where), _side(match.group(2), widths, where)
            if len(targets) != len(values):
                raise AmquellError(f"{where}: {len(targets)} bits are given {len(values)}")
            design.aliases.update(zip(targets, values))
            continue
        if match := INSTANCE.match(statement):
            cell, name, body = match.groups()
            cell = cell.lstrip("\\")
            pins = {}
            for part in (p.strip() for p in body.split(",")):
                connection = CONNECTION.match(part)
                if not connection:
                    raise AmquellError(f"{path}: instance {name}: '{part}' is not a named connection .PIN(net)")
                pin, net = connection.groups()
                if net is not None:
                    pins[pin] = _bit(net)
            design.instances.append(Instance(name, cell, pins))
            continue
        raise AmquellError(f"{path}: statement {number} of module {top} is not understood: '{statement[:80]}'")
    raise AmquellError(f"{path}: module {top} has no endmodule")
