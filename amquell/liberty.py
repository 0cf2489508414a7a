import hashlib
import re

from amquell import AmquellError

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


def template_name(index_1, index_2):
    digest = hashlib.sha1(f"{numbers(index_1)};{numbers(index_2)}".encode()).hexdigest()[:8]
    return f"amquell_delay_{len(index_1)}x{len(index_2)}_{digest}"


def template_text(index_1, index_2):
    return (f"  lu_table_template ({template_name(index_1, index_2)}) {{\n"
            f"    variable_1 : input_net_transition;\n"
            f"    variable_2 : total_output_net_capacitance;\n"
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


def table_text(kind, arc):
    rows = ", \\\n          ".join(f"\"{numbers(row)}\"" for row in arc[kind])
    name = template_name(arc["index_1"], arc["index_2"])
    return (f"        {kind} ({name}) {{\n"
            f"          values ( \\\n          {rows} \\\n          );\n"
            f"        }}\n")


def cell_text(result):
    lines = [f"  cell ({result['cell']}) {{",
             f"    area : {number(result['area_um2'])};",
             "    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : \"VDD\";", "    }",
             "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : \"VSS\";", "    }"]
    for pin in result["inputs"]:
        capacitance = result["pins"][pin]
        lines += [f"    pin ({pin}) {{",
                  "      direction : input;",
                  "      related_power_pin : VDD;",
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


def write_cell(path, result, header_units, notes):
    name = library_name(result["flavour"], result["corner"]["name"])
    text = (header(name, header_units, result["corner"], notes)
            + "".join(text for _, text in sorted(templates_of(result).items()))
            + cell_text(result) + "}\n")
    size = len(text.encode())
    if size >= SIZE_LIMIT:
        raise AmquellError(f"{result['cell']}: Liberty cell file would be {size} bytes, over the 50 KB limit")
    path.write_text(text)
    return size


TEMPLATE = re.compile(r"^  lu_table_template \((\w+)\) \{\n.*?^  \}\n", re.MULTILINE | re.DOTALL)
CELL = re.compile(r"^  cell \(\w+\) \{\n.*?^  \}\n", re.MULTILINE | re.DOTALL)


def split(text, source):
    """Header, templates and cell groups of a file that write_cell made."""
    templates = {match.group(1): match.group(0) for match in TEMPLATE.finditer(text)}
    cells = [match.group(0) for match in CELL.finditer(text)]
    first = TEMPLATE.search(text)
    if not cells or first is None:
        raise AmquellError(f"{source}: not a Liberty cell file written by amquell")
    return text[:first.start()], templates, cells


def merge(name, sources):
    """One library from per-cell files: every distinct template kept once, the cells concatenated."""
    if not sources:
        raise AmquellError(f"{name}: no cell files to merge")
    headers, templates, cells, notes = {}, {}, [], []
    for source in sources:
        head, found, groups = split(source.read_text(), source)
        settings = "\n".join(line for line in head.splitlines()[1:] if "comment :" not in line)
        headers[source] = settings
        comment = re.search(r'comment : "(.*)";', head)
        for note in (comment.group(1).split("; ") if comment else []):
            if note not in notes:
                notes.append(note)
        for key, text in found.items():
            if key in templates and templates[key] != text:
                raise AmquellError(f"{name}: template {key} differs between the cell files")
            templates[key] = text
        cells += groups
    distinct = set(headers.values())
    if len(distinct) > 1:
        raise AmquellError(f"{name}: units, thresholds or conditions differ among {', '.join(map(str, sources))}")
    settings = distinct.pop()
    comment = f"  comment : \"{'; '.join(notes)}; merged from {len(sources)} cell files\";\n"
    return (f"library ({name}) {{\n" + comment + settings + "\n"
            + "".join(text for _, text in sorted(templates.items())) + "".join(cells) + "}\n")
