import re
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
BIT = rf"{IDENTIFIER}(?:\s*\[\s*\d+\s*\])?"

# a sign changes nothing in a netlist of cells, so "signed" is read and dropped
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:signed\s+)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
                         rf"({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$")
SELECT = re.compile(rf"^({IDENTIFIER})(?:\[(\d+)(?::(\d+))?\])?$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.S)
CONSTANT = re.compile(r"^(\d*)'([bhdo])([0-9a-fA-FxXzZ_]+)$")
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({BIT}|\d*'[bhdo][0-9a-fA-FxXzZ_]+)?\s*\)$")
DIGIT_BITS = {"b": 1, "o": 3, "h": 4}
UNSIZED_BITS = 32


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


def _constant(text, where):
    """The bits of a constant, most significant first, as 1'b0, 1'b1, 1'bx or 1'bz."""
    width, base, digits = CONSTANT.match(text).groups()
    digits = digits.replace("_", "").lower()
    if not digits:
        raise AmquellError(f"{where}: constant '{text}' has no digits")
    if base == "d":
        if digits in ("x", "z"):
            found = [digits]
        elif digits.isdigit():
            found = list(f"{int(digits):b}")
        else:
            raise AmquellError(f"{where}: '{text}' is not a decimal constant")
    else:
        found = []
        for digit in digits:
            if digit in "xz":
                found += [digit] * DIGIT_BITS[base]
                continue
            value = int(digit, 16)
            if value >= 2 ** DIGIT_BITS[base]:
                raise AmquellError(f"{where}: digit {digit} of '{text}' does not fit base {base}")
            found += list(f"{value:0{DIGIT_BITS[base]}b}")
    width = int(width) if width else UNSIZED_BITS
    if width == 0:
        raise AmquellError(f"{where}: constant '{text}' has no width")

    # Verilog pads a constant on the left with x or z where its first bit is one, and with 0 otherwise
    pad = found[0] if found[0] in "xz" else "0"
    found = ([pad] * (width - len(found)) + found)[-width:]
    return [f"1'b{bit}" for bit in found]


def _undriven(bit):
    return bit in ("1'bx", "1'bz")


def _side(text, widths, where):
    """The bits of one side of an assign: a name, a bit or part select, or a concatenation of them."""
    text = _bit(text)
    parts = text[1:-1].split(",") if text.startswith("{") and text.endswith("}") else [text]
    bits = []
    for part in parts:
        if CONSTANT.match(part):
            bits += _constant(part, where)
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
            names = [name.strip() for name in names.split(",")]
            if "signed" in names:
                raise AmquellError(f"{path}: statement {number} of module {top} is a garbled declaration: "
                                   f"'{statement[:80]}'")
            for name in names:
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
            undriven = [target for target, value in zip(targets, values) if _undriven(value)]
            if undriven:
                raise AmquellError(f"{where}: {'nets' if len(undriven) > 1 else 'net'} {', '.join(undriven)} of "
                                   f"{top} {'are' if len(undriven) > 1 else 'is'} undriven (x or z)")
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
                if net is not None and CONSTANT.match(net):
                    bits = _constant(net, f"{path}: instance {name} pin {pin}")
                    if len(bits) != 1:
                        raise AmquellError(f"{path}: instance {name} pin {pin} is given {len(bits)} bits, '{net}'")
                    if _undriven(bits[0]):
                        raise AmquellError(f"{path}: instance {name} pin {pin} is undriven ({net})")
                    net = bits[0]
                if net is not None:
                    pins[pin] = _bit(net)
            design.instances.append(Instance(name, cell, pins))
            continue
        raise AmquellError(f"{path}: statement {number} of module {top} is not understood: '{statement[:80]}'")
    raise AmquellError(f"{path}: module {top} has no endmodule")
