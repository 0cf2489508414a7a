import dataclasses
import hashlib
import re

from amquell import AmquellError
from amquell.table import Table2D

SIZE_LIMIT = 50 * 1024
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
THRESHOLDS = ("input_threshold_pct_fall", "input_threshold_pct_rise", "output_threshold_pct_fall",
              "output_threshold_pct_rise", "slew_derate_from_library", "slew_lower_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise")


def number(value):
    return f"{float(value):.4g}"


def numbers(values):
    return ", ".join(number(v) for v in values)


def comment(text):
    # a reason quotes ngspice, which may hold a comment end or a line break
    return " ".join(str(text).split()).replace("*/", "* /")


def template_name(index_1, index_2, kind="delay"):
    digest = hashlib.sha1(f"{numbers(index_1)};{numbers(index_2)}".encode()).hexdigest()[:8]
    return f"amquell_{kind}_{len(index_1)}x{len(index_2)}_{digest}"


def template_text(index_1, index_2, kind="delay"):
    variable = {"delay": "total_output_net_capacitance", "driver": "normalized_voltage"}[kind]
    return (f"  lu_table_template ({template_name(index_1, index_2, kind)}) {{\n"
            f"    variable_1 : input_net_transition;\n"
            f"    variable_2 : {variable};\n"
            f"    index_1 (\"{numbers(index_1)}\");\n"
            f"    index_2 (\"{numbers(index_2)}\");\n"
            f"  }}\n")


def condition_name(vdd, temp):
    volts = f"{vdd:.3f}".rstrip("0").rstrip(".").replace(".", "P")
    degrees = f"{temp:g}".replace("-", "M").replace(".", "P")
    return f"PVT_{volts}V_{degrees}C"


def library_name(flavour, corner):
    return f"amquell_asap7sc7p5t_{flavour}_{corner}"


def notes(corner, run):
    found = [f"amquell {run}: every table from its own ngspice runs of the kit netlist",
             f"corner {corner.name}: {corner.models}, {corner.vdd:g} V, {corner.temp:g} C"]
    if corner.extrapolated:
        found.append("extrapolated: temperature outside -40 to 125 C")
    return found


def header(name, header_units, corner, notes):
    capacitance = header_units["capacitive_load_unit"]
    condition = condition_name(corner["vdd"], corner["temp"])
    lines = [f"library ({name}) {{",
             f"  comment : \"{'; '.join(notes)}\";",
             "  delay_model : table_lookup;",
             f"  capacitive_load_unit ({number(capacitance[0])},{capacitance[1]});"]
    for key in ("current_unit", "leakage_power_unit", "pulling_resistance_unit", "time_unit", "voltage_unit"):
        lines.append(f"  {key} : \"{header_units[key]}\";")
    lines += [f"  voltage_map (VDD, {number(corner['vdd'])});",
              "  voltage_map (VSS, 0);"]
    for key in THRESHOLDS:
        lines.append(f"  {key} : {number(header_units[key])};")
    lines += ["  nom_process : 1;",
              f"  nom_temperature : {number(corner['temp'])};",
              f"  nom_voltage : {number(corner['vdd'])};",
              f"  operating_conditions ({condition}) {{",
              "    process : 1;",
              f"    temperature : {number(corner['temp'])};",
              f"    voltage : {number(corner['vdd'])};",
              "  }",
              f"  default_operating_conditions : {condition};",
              "  define (critical_charge_unit, library, string);",
              "  define (critical_charge_min, pin, float);",
              "  define (critical_charge_pulse, pin, string);",
              "  critical_charge_unit : \"1fC\";"]
    return "\n".join(lines) + "\n"


SER_NAME = re.compile(r"[A-Za-z_]\w*")


def ser_figures(result):
    """The relative SER figures of a cell result, checked; None for a cell without them."""
    ser = result.get("ser")
    if ser is None:
        return None
    cell = result["cell"]
    missing = [key for key in ("unit", "example", "qs_fc", "relative_flux", "figures") if key not in ser]
    if missing or not ser["figures"]:
        raise AmquellError(f"{cell}: the relative SER holds no {', '.join(missing) or 'figures'}")
    for spec, figure in ser["figures"].items():
        if not SER_NAME.fullmatch(spec):
            raise AmquellError(f"{cell}: pulse spec {spec!r} cannot name a Liberty attribute")
        for key in ("total", "bound", "tau_ps"):
            value = figure.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < float("inf"):
                raise AmquellError(f"{cell}: relative SER {key} of {spec} is {value!r}, not a finite value from 0")
        count = figure.get("bounded_nodes")
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise AmquellError(f"{cell}: relative SER bounded_nodes of {spec} is {count!r}, not a whole count")
    return ser


def ser_header(ser):
    basis = ", ".join(f"{spec} {figure['tau_ps']:g} ps" for spec, figure in ser["figures"].items())
    qs = ", ".join(f"{kind} {value:g} fC" for kind, value in ser["qs_fc"].items())
    example = "; example values" if ser["example"] else ""
    lines = ["  define (relative_ser_unit, library, string);",
             "  define (relative_ser_basis, library, string);"]
    lines += [f"  define (relative_ser_{spec}, cell, float);" for spec in ser["figures"]]
    lines += [f"  relative_ser_unit : \"{ser['unit']}\";",
              f"  relative_ser_basis : \"fanout 1 at {basis}; Qs {qs}; relative flux {ser['relative_flux']:g}"
              f"{example}\";"]
    return "\n".join(lines) + "\n"


def ser_lines(ser):
    lines = []
    for spec, figure in ser["figures"].items():
        lines.append(f"    relative_ser_{spec} : {number(figure['total'])};")
        if figure["bounded_nodes"]:
            nodes = "node" if figure["bounded_nodes"] == 1 else "nodes"
            lines.append(f"    /* relative_ser_{spec} bound {number(figure['bound'])}, with {figure['bounded_nodes']} "
                         f"{nodes} at the search floor */")
    return lines


def table_text(kind, arc):
    rows = ", \\\n          ".join(f"\"{numbers(row)}\"" for row in arc[kind])
    name = template_name(arc["index_1"], arc["index_2"])
    return (f"        {kind} ({name}) {{\n"
            f"          values ( \\\n          {rows} \\\n          );\n"
            f"        }}\n")


def cell_text(result, waves=None):
    ser = ser_figures(result)
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {number(result['area_um2'])};"]
    lines += ser_lines(ser) if ser else []
    lines += [
        "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : \"VDD\";", "    }",
        "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : \"VSS\";", "    }"]
    for pin in result["inputs"]:
        capacitance = result["pins"][pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;"]
        if waves:
            lines += [f"      driver_waveform_rise : \"{waves['rise']['name']}\";",
                      f"      driver_waveform_fall : \"{waves['fall']['name']}\";"]
        lines += ["      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      capacitance : {number(capacitance['capacitance'])};",
                  f"      rise_capacitance : {number(capacitance['rise_capacitance'])};",
                  f"      fall_capacitance : {number(capacitance['fall_capacitance'])};",
                  "    }"]
    for output in result["outputs"]:
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        if not arcs:
            raise AmquellError(f"{result['cell']}: output {output} has no timing arc")
        # an output may not be loaded past the last load of any of its own tables
        max_capacitance = min(arc["index_2"][-1] for arc in arcs)
        lines += [f"    pin ({output}) {{",
                  "      direction : output;",
                  f"      function : \"{result['functions'][output]}\";",
                  "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(max_capacitance)};"]
        least = result.get("least", {}).get(output)
        if least and least.get("charge_fc") is not None:
            lines += [f"      critical_charge_min : {number(least['charge_fc'])};",
                      f"      critical_charge_pulse : \"{least['pulse']}\";"]
        elif least and least.get("refused"):
            lines.append(f"      /* no critical_charge_min: {comment(least['reason'])} */")
        single = {}
        for arc in arcs:
            single[arc["input"]] = single.get(arc["input"], 0) + 1
        for arc in arcs:
            lines += ["      timing () {",
                      f"        related_pin : \"{arc['input']}\";",
                      f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            if single[arc["input"]] > 1 and arc["side"]:
                lines += [f"        when : \"{arc['when']}\";",
                          f"        sdf_cond : \"{arc['sdf_cond']}\";"]
            lines.append("".join(table_text(kind, arc) for kind in TABLES).rstrip("\n"))
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def templates_of(result):
    found = {}
    for arc in result["arcs"]:
        found[template_name(arc["index_1"], arc["index_2"])] = template_text(arc["index_1"], arc["index_2"])
    return found


WAVE_NAME = re.compile(r"[\w.:+-]+")


def printed(where, key, value):
    try:
        exact = float(number(value)) == float(value)
    except (TypeError, ValueError):
        exact = False
    if not exact:
        raise AmquellError(f"{where}: {key} value {value!r} is not a number that prints exactly")


def rising(values):
    return all(after > before for before, after in zip(values, values[1:]))


def check_wave(cell, edge, wave):
    name = wave.get("name") if isinstance(wave, dict) else None
    if not isinstance(name, str) or not WAVE_NAME.fullmatch(name):
        raise AmquellError(f"{cell}: the {edge} driver waveform has no usable name ({name!r})")
    where = f"{cell}: driver waveform {name}"
    missing = [key for key in ("index_1", "index_2", "values") if key not in wave or len(wave[key]) == 0]
    if missing:
        raise AmquellError(f"{where}: no {' or '.join(missing)}")
    index_1, index_2, values = wave["index_1"], wave["index_2"], wave["values"]
    for key, found in [("index_1", index_1), ("index_2", index_2)] + [("values", row) for row in values]:
        for value in found:
            printed(where, key, value)
    for key, index in (("index_1", index_1), ("index_2", index_2)):
        if not rising(index):
            raise AmquellError(f"{where}: {key} does not rise ({numbers(index)})")
    if index_2[0] != 0 or index_2[-1] != 1:
        raise AmquellError(f"{where}: index_2 runs from {number(index_2[0])} to {number(index_2[-1])}, not from 0 to 1")
    if len(values) != len(index_1):
        raise AmquellError(f"{where}: {len(values)} rows for {len(index_1)} slews")
    for slew, row in zip(index_1, values):
        if len(row) != len(index_2):
            raise AmquellError(f"{where}: the row at {number(slew)} ps holds {len(row)} times for {len(index_2)} voltages")
        if row[0] != 0 or not rising(row):
            raise AmquellError(f"{where}: the row at {number(slew)} ps does not rise from 0 ({numbers(row)})")


def waveforms_of(result):
    waves = result.get("waveforms")
    if waves is None:
        return {}
    cell = result["cell"]
    if not isinstance(waves, dict) or set(waves) != {"rise", "fall"}:
        raise AmquellError(f"{cell}: driver waveforms must be given for rise and fall exactly, not {waves!r}")
    for edge in ("rise", "fall"):
        check_wave(cell, edge, waves[edge])
    if waves["rise"]["name"] == waves["fall"]["name"]:
        raise AmquellError(f"{cell}: rise and fall driver waveforms share the name {waves['rise']['name']}")
    return {"rise": waves["rise"], "fall": waves["fall"]}


def waveform_text(wave):
    rows = ", \\\n      ".join(f"\"{numbers(row)}\"" for row in wave["values"])
    return (f"  normalized_driver_waveform ({template_name(wave['index_1'], wave['index_2'], 'driver')}) {{\n"
            f"    driver_waveform_name : \"{wave['name']}\";\n"
            f"    index_1 (\"{numbers(wave['index_1'])}\");\n"
            f"    index_2 (\"{numbers(wave['index_2'])}\");\n"
            f"    values ( \\\n      {rows} \\\n      );\n"
            f"  }}\n")


def write_cell(path, result, header_units, notes):
    name = library_name(result["flavour"], result["corner"]["name"])
    waves = waveforms_of(result)
    templates = templates_of(result)
    for wave in waves.values():
        # OpenSTA 3.1.0 looks a waveform's template up among lu_table_template groups only (Warning 1256 otherwise)
        templates[template_name(wave["index_1"], wave["index_2"], "driver")] = template_text(
            wave["index_1"], wave["index_2"], "driver")
    ser = ser_figures(result)
    text = (header(name, header_units, result["corner"], notes) + (ser_header(ser) if ser else "")
            + "".join(text for _, text in sorted(templates.items()))
            + "".join(waveform_text(wave) for wave in waves.values())
            + cell_text(result, waves) + "}\n")
    size = len(text.encode())
    if size >= SIZE_LIMIT:
        raise AmquellError(f"{result['cell']}: Liberty cell file would be {size} bytes, over the 50 KB limit")
    path.write_text(text)
    return size


TOKEN = re.compile(r'(?P<space>(?:\s|\\\r?\n)+)|(?P<comment>/\*.*?\*/)|(?P<string>"(?:[^"\\]|\\.)*")'
                   r'|(?P<mark>[{}();:,])|(?P<word>(?:[^\s{}();:,"\\/]|/(?!\*))+)|(?P<bad>.)', re.DOTALL)
CARRIED = ("operating_conditions", "lu_table_template", "normalized_driver_waveform", "cell")


@dataclasses.dataclass
class Item:
    kind: str
    args: str
    start: int
    end: int
    content: tuple
    items: list | None = None


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def parse(text, source):
    """The top-level items of a Liberty text, every group holding its own items."""
    tokens = []
    for match in TOKEN.finditer(text):
        if match.lastgroup == "bad":
            what = {"\"": "an unterminated string", "/": "an unterminated comment"}.get(match.group(),
                                                                                       repr(match.group()))
            raise AmquellError(f"{source}: line {line_of(text, match.start())}: {what}")
        if match.lastgroup not in ("space", "comment"):
            tokens.append(match)
    position = 0

    def fail(message, token=None):
        where = f"line {line_of(text, token.start())}" if token else "end of file"
        raise AmquellError(f"{source}: {where}: {message}")

    def take():
        nonlocal position
        if position == len(tokens):
            return None
        position += 1
        return tokens[position - 1]

    def until(closing, refused, name):
        token = take()
        while token is not None and token.group() != closing:
            if token.group() in refused:
                fail(f"{name} is not ended by '{closing}'", token)
            token = take()
        if token is None:
            fail(f"{name} is not ended by '{closing}'")
        return token

    def item(first):
        opening = position - 1

        def content():
            return tuple(token.group() for token in tokens[opening:position])

        if first.lastgroup != "word":
            fail(f"a name was expected, not {first.group()!r}", first)
        kind = first.group()
        mark = take()
        if mark is None:
            fail(f"{kind} is not ended")
        if mark.group() == ":":
            end = until(";", "{}:(", f"attribute {kind}")
            return Item(kind, text[mark.end():end.start()].strip(), first.start(), end.end(), content())
        if mark.group() != "(":
            fail(f"{kind} is followed by {mark.group()!r}", mark)
        close = until(")", "{}(;", f"the arguments of {kind}")
        args = text[mark.end():close.start()].strip()
        after = take()
        if after is not None and after.group() == ";":
            return Item(kind, args, first.start(), after.end(), content())
        if after is None or after.group() != "{":
            fail(f"{kind} ({args}) is neither ended by ';' nor opens a group", after)
        items, end = body(after)
        return Item(kind, args, first.start(), end, content(), items)

    def body(opening):
        items = []
        while True:
            token = take()
            if token is None:
                if opening is not None:
                    fail(f"the brace opened at line {line_of(text, opening.start())} is not closed")
                return items, len(text)
            if token.group() == "}":
                if opening is None:
                    fail("a closing brace without its opening one", token)
                return items, token.end()
            items.append(item(token))

    return body(None)[0]


def unquote(value):
    return value[1:-1] if len(value) > 1 and value[0] == value[-1] == '"' else value


def attributes(group, name):
    """Every value of a simple attribute of that name in the group and its groups."""
    for inner in group.items:
        if inner.items is not None:
            yield from attributes(inner, name)
        elif inner.kind == name:
            yield unquote(inner.args)


def used_templates(items):
    """Every template that a table or driver waveform among the items and their groups names."""
    for item in items:
        if item.items is not None:
            if item.kind in TABLES or item.kind == "normalized_driver_waveform":
                yield item.args
            yield from used_templates(item.items)


@dataclasses.dataclass
class CellFile:
    settings: str
    compared: tuple
    notes: list
    templates: list
    waveforms: list
    cells: list
    rise: set
    fall: set
    users: set
    ser: list = dataclasses.field(default_factory=list)


def ser_item(item):
    """A define or library attribute of the relative SER, which only cells in the charge scope carry."""
    if item.kind == "define":
        return item.args.startswith("relative_ser_")
    return item.kind.startswith("relative_ser_")


def split(text, source):
    """Header settings, templates, driver waveforms and cells of a library file, each as written and as tokens."""
    top = parse(text, source)
    if len(top) != 1 or top[0].kind != "library" or top[0].items is None:
        raise AmquellError(f"{source}: not one library group")
    library = top[0]
    found = CellFile("", (), [], [], [], [], set(), set(), set())
    for item in library.items:
        written = f"  {text[item.start:item.end]}\n"
        if item.items is None and item.kind == "comment":
            found.notes += unquote(item.args).split("; ")
        elif item.items is None and ser_item(item):
            key = ("define", item.args.split(",")[0].strip()) if item.kind == "define" else ("attribute", item.kind)
            found.ser.append((key, item.content, written))
        elif item.items is None or item.kind == "operating_conditions":
            found.settings += written
            found.compared += item.content
        elif item.kind not in CARRIED:
            raise AmquellError(f"{source}: library-level group {item.kind} ({item.args}) is not one the merge carries "
                               f"(only {', '.join(CARRIED)})")
        elif item.kind == "lu_table_template":
            found.templates.append((item.args, item.content, written))
        elif item.kind == "normalized_driver_waveform":
            names = list(attributes(item, "driver_waveform_name"))
            if len(names) != 1:
                raise AmquellError(f"{source}: line {line_of(text, item.start)}: a normalized_driver_waveform must "
                                   f"carry exactly one driver_waveform_name, not {len(names)}")
            found.waveforms.append((names[0], item.args, item.content, written))
        else:
            found.cells.append(written)
            found.rise.update(attributes(item, "driver_waveform_rise"))
            found.fall.update(attributes(item, "driver_waveform_fall"))
        found.users.update(used_templates([item]))
    if not found.cells or not found.templates:
        raise AmquellError(f"{source}: not a Liberty cell file written by amquell")
    return found


def merge(name, sources):
    """One library from per-cell files: every template and driver waveform kept once, the cells concatenated."""
    if not sources:
        raise AmquellError(f"{name}: no cell files to merge")
    headers, notes, templates, waveforms, held, cells, ser = {}, [], {}, {}, {}, [], {}
    rise, fall, users = set(), set(), set()
    for source in sources:
        found = split(source.read_text(), source)
        headers.setdefault(found.compared, found.settings)
        notes += [note for note in found.notes if note not in notes]
        for key, content, written in found.templates:
            if key in templates and templates[key][0] != content:
                raise AmquellError(f"{name}: template {key} differs between {templates[key][2]} and {source}")
            templates.setdefault(key, (content, written, source))
        for key, template, content, written in found.waveforms:
            if key in waveforms and waveforms[key][1] != content:
                raise AmquellError(f"{name}: driver waveform {key} differs between {waveforms[key][3]} and {source}")
            waveforms.setdefault(key, (template, content, written, source))
        # cells with and without the relative SER merge, but two cells must not give it on different terms
        for key, content, written in found.ser:
            if key in ser and ser[key][0] != content:
                raise AmquellError(f"{name}: {key[1]} differs between {ser[key][2]} and {source}")
            ser.setdefault(key, (content, written, source))
        held[source] = {key for key, _, _, _ in found.waveforms}
        cells += found.cells
        rise |= found.rise
        fall |= found.fall
        users |= found.users

    # a library whose cells were made with different edges is not written
    lacking = [(source, key) for source, keys in held.items() for key in sorted(set(waveforms) - keys)]
    if lacking:
        source, key = lacking[0]
        raise AmquellError(f"{name}: {source} lacks driver waveform {key} of {waveforms[key][3]}")
    unknown = sorted((rise | fall) - set(waveforms))
    if unknown:
        raise AmquellError(f"{name}: a pin names driver waveform {unknown[0]}, which no cell file holds")
    order = sorted(waveforms, key=lambda key: (key not in rise, key))
    for key in order:
        template, _, _, source = waveforms[key]
        if template not in templates:
            raise AmquellError(f"{name}: driver waveform {key} of {source} uses template {template}, "
                               f"which no cell file holds")
    unknown = sorted(users - set(templates))
    if unknown:
        raise AmquellError(f"{name}: a table uses template {unknown[0]}, which no cell file holds")

    if len(headers) > 1:
        raise AmquellError(f"{name}: units, thresholds or conditions differ among {', '.join(map(str, sources))}")
    comment = f"  comment : \"{'; '.join(notes)}; merged from {len(sources)} cell files\";\n"
    ser_text = "".join(ser[key][1] for key in sorted(ser, key=lambda key: key[0] != "define"))
    return (f"library ({name}) {{\n" + comment + "".join(headers.values()) + ser_text
            + "".join(templates[key][1] for key in sorted(templates))
            + "".join(waveforms[key][2] for key in order) + "".join(cells) + "}\n")


# a written library read back as a timer reads it

@dataclasses.dataclass(frozen=True)
class Timing:
    output: str
    related: str
    sense: str
    when: str
    tables: dict


@dataclasses.dataclass(frozen=True)
class LibraryCell:
    name: str
    area: float
    inputs: dict
    outputs: list
    functions: dict
    timings: list
    attributes: dict = dataclasses.field(default_factory=dict)

    def arcs(self, related, output):
        return [timing for timing in self.timings if timing.related == related and timing.output == output]


@dataclasses.dataclass(frozen=True)
class Library:
    name: str
    source: str
    settings: dict
    cells: dict
    waveforms: dict
    drivers: dict

    def cell(self, name):
        if name not in self.cells:
            raise AmquellError(f"{self.source}: library {self.name} has no cell {name}")
        return self.cells[name]


def _simple(group):
    return {inner.kind: unquote(inner.args) for inner in group.items if inner.items is None}


def _groups(group, kind):
    return [inner for inner in group.items if inner.items is not None and inner.kind == kind]


def _row_numbers(args, where):
    rows = re.findall(r'"([^"]*)"', args)
    if not rows:
        raise AmquellError(f"{where}: no quoted numbers in ({args[:60]})")
    try:
        return [[float(word) for word in row.replace(",", " ").split()] for row in rows]
    except ValueError:
        raise AmquellError(f"{where}: not a list of numbers: ({args[:60]})") from None


def _index(group, name, template, where):
    own = [inner for inner in group.items if inner.kind == name and inner.items is None]
    found = own or [inner for inner in template.items if inner.kind == name and inner.items is None]
    if len(found) != 1:
        raise AmquellError(f"{where}: no single {name}")
    values = _row_numbers(found[0].args, where)
    if len(values) != 1:
        raise AmquellError(f"{where}: {name} must be one row")
    return values[0]


def _table(group, templates, where):
    if group.args not in templates:
        raise AmquellError(f"{where}: template {group.args} is not in the library")
    template = templates[group.args]
    variables = _simple(template)
    if (variables.get("variable_1"), variables.get("variable_2")) != ("input_net_transition",
                                                                      "total_output_net_capacitance"):
        raise AmquellError(f"{where}: template {group.args} is not input_net_transition by "
                           f"total_output_net_capacitance")
    values = [inner for inner in group.items if inner.kind == "values"]
    if len(values) != 1:
        raise AmquellError(f"{where}: no single values")
    return Table2D(_index(group, "index_1", template, where), _index(group, "index_2", template, where),
                   _row_numbers(values[0].args, where))


def _cell(group, templates, source):
    where = f"{source}: cell {group.args}"
    simple = _simple(group)
    inputs, outputs, functions, timings = {}, [], {}, []
    for pin in _groups(group, "pin"):
        attributes_of = _simple(pin)
        direction = attributes_of.get("direction")
        if direction == "input":
            if "capacitance" not in attributes_of:
                raise AmquellError(f"{where}: input pin {pin.args} has no capacitance")
            inputs[pin.args] = float(attributes_of["capacitance"])
        elif direction == "output":
            outputs.append(pin.args)
            if "function" not in attributes_of:
                raise AmquellError(f"{where}: output pin {pin.args} has no function")
            functions[pin.args] = attributes_of["function"]
            for timing in _groups(pin, "timing"):
                timing_attributes = _simple(timing)
                here = f"{where}: pin {pin.args} timing of {timing_attributes.get('related_pin')}"
                tables = {table.kind: _table(table, templates, f"{here} {table.kind}")
                          for table in timing.items if table.items is not None and table.kind in TABLES}
                timings.append(Timing(pin.args, timing_attributes.get("related_pin", ""),
                                      timing_attributes.get("timing_sense", "non_unate"),
                                      timing_attributes.get("when", ""), tables))
        else:
            raise AmquellError(f"{where}: pin {pin.args} has direction {direction}")
    areas = [inner.args for inner in group.items if inner.kind == "area" and inner.items is None]
    try:
        (area,) = (float(value) for value in areas)
    except ValueError:
        raise AmquellError(f"{where} has no single area in um^2 ({', '.join(areas) or 'none'})") from None
    return LibraryCell(group.args, area, inputs, outputs, functions, timings, simple)


def library_group(path):
    if not path.is_file():
        raise AmquellError(f"library {path} does not exist")
    top = parse(path.read_text(), path)
    if len(top) != 1 or top[0].kind != "library" or top[0].items is None:
        raise AmquellError(f"{path}: not one library group")
    return top[0]


def read_library(path):
    """Settings, cells with their timing groups, and driver waveforms of a Liberty file."""
    library = library_group(path)
    templates = {group.args: group for group in _groups(library, "lu_table_template")}
    cells = {group.args: _cell(group, templates, path) for group in _groups(library, "cell")}

    waveforms = {}
    for group in _groups(library, "normalized_driver_waveform"):
        name = _simple(group).get("driver_waveform_name")
        where = f"{path}: normalized_driver_waveform {name}"
        template = templates.get(group.args)
        if name is None or template is None:
            raise AmquellError(f"{where}: no driver_waveform_name or no template {group.args}")
        values = [inner for inner in group.items if inner.kind == "values"]
        if len(values) != 1:
            raise AmquellError(f"{where}: no single values")
        waveforms[name] = {"name": name, "index_1": _index(group, "index_1", template, where),
                           "index_2": _index(group, "index_2", template, where),
                           "values": _row_numbers(values[0].args, where)}

    drivers = {}
    for group in _groups(library, "cell"):
        for pin in _groups(group, "pin"):
            named = _simple(pin)
            for edge in ("rise", "fall"):
                if f"driver_waveform_{edge}" in named:
                    drivers.setdefault(edge, set()).add(named[f"driver_waveform_{edge}"])
    return Library(library.args, str(path), _simple(library), cells, waveforms, drivers)


# pin functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*|[01])|([!'*&+|^()]))")


def function_value(text, levels):
    """The level of a Liberty function at the given input levels; ! and ' invert, ^ before * and &, before + and |."""
    tokens, position = [], 0
    while position < len(text.rstrip()):
        match = FUNCTION_TOKEN.match(text, position)
        if not match:
            raise AmquellError(f"function \"{text}\": cannot read '{text[position:].strip()}'")
        tokens.append(match.group(1) or match.group(2))
        position = match.end()
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else None

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def operand():
        token = take() if peek() is not None else None
        if token == "!":
            return 1 - operand()
        if token == "(":
            value = either()
            if peek() != ")":
                raise AmquellError(f"function \"{text}\": a parenthesis is not closed")
            take()
        elif token in ("0", "1"):
            value = int(token)
        elif token is not None and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise AmquellError(f"function \"{text}\": no level for {token}")
            value = int(levels[token])
        else:
            raise AmquellError(f"function \"{text}\": an operand was expected, not {token!r}")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value ^= operand()
        return value

    def both():
        value = exclusive()
        while peek() is not None and peek() not in ("+", "|", ")"):
            if peek() in ("*", "&"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("+", "|"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise AmquellError(f"function \"{text}\": '{peek()}' is left over")
    return value


def pin_attributes(path):
    """The simple attributes of the library, and those of every pin of every cell, as written."""
    library = library_group(path)
    cells = {cell.args: {pin.args: _simple(pin) for pin in _groups(cell, "pin")} for cell in _groups(library, "cell")}
    return _simple(library), cells
