import gzip
import re
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from amquell import AmquellError, netlist
from amquell.config import FLAVOURS, split_name

KIT = "asap7"
FAMILIES = ("INVBUF", "SIMPLE", "AO", "OA")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
UNIT_KEYS = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
             "leakage_power_unit", "pulling_resistance_unit")
THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library")


def kit_name_check(name):
    if name != KIT:
        raise AmquellError(f"kit '{name}' is not available here; Amquell supports {KIT} only")
    return name


def _existing(config, key, what, **fields):
    kit_name_check(config.kit.get("name", KIT))
    path = config.kit_path(key, **fields)
    if not path.exists():
        raise AmquellError(f"{what} {path} does not exist (kit.{key} in {config.path})")
    return path


def _corner(config, corner):
    return config.corner(corner) if isinstance(corner, str) else corner


# spice files

def netlist_path(config, flavour):
    if flavour not in FLAVOURS:
        raise AmquellError(f"flavour '{flavour}' is not one of {', '.join(FLAVOURS)}")
    return _existing(config, "netlist", "cell netlist", flavour=flavour)


def model_path(config, corner):
    corner = _corner(config, corner)
    path = _existing(config, "models", "model directory") / corner.models
    if not path.is_file():
        raise AmquellError(f"model file {path} of corner '{corner.name}' does not exist")
    return path


def osdi_path(config):
    return _existing(config, "osdi", "BSIM-CMG OSDI module")


def load_cell(config, cell):
    return netlist.read(netlist_path(config, split_name(cell)[1]), cell)


def fin_pitch_um(models_file):
    match = re.search(r"fpitch\s*=\s*([0-9.eE+-]+)", Path(models_file).read_text())
    if not match:
        raise AmquellError(f"{models_file}: no fpitch in the model card")
    return float(match.group(1)) * 1e6


# cell area from the LEF

def _single(folder, pattern, what):
    found = sorted({path.resolve() for path in folder.glob(pattern)})
    if len(found) > 1:
        raise AmquellError(f"two {what} files match {folder / pattern}: {found[0]} and {found[1]}")
    return found[0] if found else None


@lru_cache(maxsize=None)
def _lef_sizes(path):
    sizes, macro = {}, None
    with open(path) as lef:
        for line in lef:
            words = line.split()
            if len(words) >= 2 and words[0] == "MACRO":
                macro = words[1]
            elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
                sizes[macro] = (float(words[1]), float(words[3]))
            elif macro and words[:2] == ["END", macro]:
                macro = None
    return sizes


def cell_area(config, cell):
    _, flavour = split_name(cell)
    folder = _existing(config, "lef", "LEF directory")
    pattern = f"asap7sc7p5t_28_{flavour}_1x_*.lef"
    path = _single(folder, pattern, "cell LEF")
    if path is None:
        raise AmquellError(f"no cell LEF matches {folder / pattern}")
    size = _lef_sizes(path).get(cell)
    if size is None:
        raise AmquellError(f"{path} has no MACRO {cell} with a SIZE")
    width, height = size
    return round(width * height, 9)


# shipped liberty

def corner_code(corner):
    match = re.search(r"(?<![A-Za-z])(TT|FF|SS)(?![A-Za-z])", Path(corner.models).stem, re.I)
    if not match:
        raise AmquellError(f"corner '{corner.name}': model file {corner.models} names no TT, FF or SS process")
    return match.group(1).upper()


@lru_cache(maxsize=4)
def _library_text(path):
    data = path.read_bytes()
    if path.name.endswith(".gz"):
        data = gzip.decompress(data)
    return data.decode()


def _cell_start(text, cell):
    # find the bare name first; a regex anchored on "cell" crawls through the 22 MB AO/OA files
    start = text.find(cell)
    while start >= 0:
        before = re.search(r'\bcell\s*\(\s*"?$', text[max(0, start - 40):start])
        after = re.match(r'"?\s*\)\s*\{', text[start + len(cell):start + len(cell) + 40])
        if before and after:
            return start - len(before.group())
        start = text.find(cell, start + len(cell))
    return -1


@lru_cache(maxsize=None)
def _holds(path, cell):
    return _cell_start(_library_text(path), cell) >= 0


@lru_cache(maxsize=None)
def _library_file(folder, cell, corner):
    _, flavour = split_name(cell)
    searched = []
    for family in FAMILIES:
        pattern = f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{corner}_nldm_*.lib*"
        path = _single(folder, pattern, f"{family} {FLAVOURS[flavour]} {corner} liberty")
        if path is None:
            continue
        searched.append(path.name)
        if _holds(path, cell):
            return path
    raise AmquellError(f"cell {cell} is in no shipped {corner} liberty under {folder} "
                       f"(searched: {', '.join(searched) or 'none found'})")


def shipped_library(config, cell, corner_name):
    folder = _existing(config, "liberty", "liberty directory")
    return _library_file(folder, cell, corner_code(config.corner(corner_name)))


def _plain(value):
    if isinstance(value, list):
        return tuple(_plain(item) for item in value)
    return getattr(value, "value", value)


@lru_cache(maxsize=None)
def _header_group(path):
    text = _library_text(path)
    first = re.search(r"\bcell\s*\(", text)
    if not first:
        raise AmquellError(f"{path} holds no cell group")

    # the slice stops inside the library group, so close it before parsing
    return parse_liberty(text[:first.start()] + "}\n")


def shipped_header(config, cell, corner_name):
    path = shipped_library(config, cell, corner_name)
    library = _header_group(path)
    header = {key: _plain(library.get(key)) for key in UNIT_KEYS + THRESHOLD_KEYS}
    header["source"] = path
    return header


def shipped_waveform_slews(config, cell, corner_name):
    """The slew index of the kit's own driver waveforms; their values are not read."""
    path = shipped_library(config, cell, corner_name)
    found = {_axis(group, "index_1") for group in _header_group(path).get_groups("normalized_driver_waveform")}
    found.discard(None)
    if len(found) != 1:
        raise AmquellError(f"{path}: the driver waveforms give {len(found) or 'no'} slew indexes, not one")
    return found.pop()


def _cell_text(path, cell):
    text = _library_text(path)
    start = _cell_start(text, cell)
    depth = 0
    for token in re.finditer(r'"[^"]*"|/\*.*?\*/|[{}]', text[start:], re.S):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                return text[start:start + token.end()]
    raise AmquellError(f"cell {cell} in {path} has no closing brace")


def _axis(group, key):
    values = group.get_attributes(key)
    if not values:
        return None
    text = ",".join(str(_plain(item)) for item in values[0])
    return tuple(float(number) for number in text.replace(",", " ").split())


@lru_cache(maxsize=None)
def _arcs(path, cell):
    # drop the table values before parsing: they are not ours to copy, and the parse runs faster
    text = re.sub(r"\bvalues\s*\([^)]*\)\s*;?", "", _cell_text(path, cell))
    group = parse_liberty(text)
    templates = {template.args[0]: template for template in _header_group(path).get_groups("lu_table_template")}

    arcs = {}
    for pin in group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(_plain(timing.get("related_pin", ""))).split()
            for table in timing.groups:
                if table.group_name not in TABLES:
                    continue
                template = templates.get(table.args[0]) if table.args else None
                axes = []
                for key in ("index_1", "index_2"):
                    axis = _axis(table, key)
                    if axis is None and template is not None:
                        axis = _axis(template, key)
                    axes.append(axis)
                for related_pin in related:
                    arc = (pin.args[0], related_pin, table.group_name)
                    if arcs.setdefault(arc, tuple(axes)) != tuple(axes):
                        raise AmquellError(f"{cell} in {path}: {arc[2]} of {arc[1]} to {arc[0]} "
                                           f"has two different index sets across its when-conditions")
    return tuple((*arc, axes) for arc, axes in arcs.items())


def shipped_index(config, cell, corner_name):
    path = shipped_library(config, cell, corner_name)
    index = {}
    for output, related, table, axes in _arcs(path, cell):
        index.setdefault(output, {}).setdefault(related, {})[table] = axes
    return index
