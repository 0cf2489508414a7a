import hashlib
import math
import os
import re
import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError, pulse

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
TEMP_RANGE_C = (-40.0, 125.0)
# the committed range record of each flavour, where [ranges] names none
RANGE_RECORDS = "ranges/{flavour}.json"


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float

    @property
    def extrapolated(self):
        low, high = TEMP_RANGE_C
        return not (low <= self.temp <= high)


@dataclass(frozen=True)
class PulseSpec:
    name: str
    form: str
    constants: dict
    axis: str
    axis_values: tuple
    delay_ps: float
    window: float | None = None

    def at(self, value):
        return dict(self.constants, **{self.axis: float(value)})

    def window_ps(self, value):
        return self.window if self.window is not None else pulse.window_ps(self.delay_ps, self.form, self.at(value))

    def fastest_ps(self):
        return min(pulse.fastest_ps(self.form, self.at(value)) for value in self.axis_values)


@dataclass(frozen=True)
class SearchLimits:
    charge_ceiling_fc: float
    current_ceiling_ma: float
    floor_fc: float
    resolution: float
    warm_start: float
    fanout_start: float
    predicted_start: float
    bracket_steps: int
    bisection_steps: int
    method: str


@dataclass(frozen=True)
class TimingSettings:
    refine_pct: float
    refine_ps: float
    refine_passes: int
    edge: str = "ramp"
    edges: str = "edges/{corner}.csv"


@dataclass(frozen=True)
class PlaybackSettings:
    tau_fraction: float
    fanout_fraction: float
    passes: int


@dataclass(frozen=True)
class PathSettings:
    design: Path
    top: str
    input_transition_ps: float
    output_load_ff: float


@dataclass(frozen=True)
class NamedNode:
    net: str
    state: str
    strike: str


@dataclass(frozen=True)
class SerSettings:
    example: bool
    qs_fc: dict
    relative_flux: float


@dataclass(frozen=True)
class DatasheetSettings:
    corner: str
    supplies_v: tuple
    fanout: int


STRIKES = ("nmos_drain", "pmos_drain")


@dataclass
class Config:
    path: Path
    kit: dict
    cells: list
    corners: dict
    pulses: list
    fanouts: tuple
    search: SearchLimits
    timing: TimingSettings
    playback: PlaybackSettings
    ser: SerSettings
    named: dict = field(default_factory=dict)
    digest: str = ""
    raw: dict = field(default_factory=dict)
    charge_cells: tuple | None = None
    charge_corners: tuple | None = None
    timing_index: Path | None = None
    paths: PathSettings | None = None
    datasheet: DatasheetSettings | None = None
    specs: list = field(default_factory=list)

    def corner(self, name):
        if name not in self.corners:
            raise AmquellError(f"corner '{name}' is not in {self.path} (known: {', '.join(self.corners)})")
        return self.corners[name]

    def has_charge(self, cell, corner):
        """Whether critical charge is characterised for the cell at the corner; without a charge key, everywhere."""
        return ((self.charge_cells is None or cell in self.charge_cells)
                and (self.charge_corners is None or corner in self.charge_corners))

    def has_supply(self, cell, corner):
        """Whether the cell has a supply sweep: critical charge at the datasheet corner of the profile."""
        return (self.datasheet is not None and corner == self.datasheet.corner and corner in self.corners
                and self.has_charge(cell, corner))

    def pulse(self, name):
        """A spec of [[pulse]] by name, whether or not the profile characterises with it."""
        for spec in self.specs or self.pulses:
            if spec.name == name:
                return spec
        raise AmquellError(f"pulse '{name}' is not in {self.path} "
                           f"(known: {', '.join(p.name for p in self.specs or self.pulses)})")

    def edges_path(self, corner_name):
        path = Path(self.timing.edges.format(corner=corner_name))
        return path if path.is_absolute() else self.path.parent / path

    def ranges_path(self, flavour):
        """The range record of a flavour, from [ranges] records."""
        if flavour not in FLAVOURS:
            raise AmquellError(f"flavour '{flavour}' is not one of {', '.join(FLAVOURS)}")
        table = self.raw.get("ranges", {})
        pattern = table.get("records", RANGE_RECORDS) if isinstance(table, dict) else None
        if not isinstance(pattern, str) or "{flavour}" not in pattern:
            raise AmquellError(f"{self.path}: [ranges] records must be a path with {{flavour}}")
        path = Path(pattern.format(flavour=flavour))
        return path if path.is_absolute() else self.path.parent / path

    def kit_path(self, key, **fields):
        return Path(expand(self.kit[key], **fields))


def expand(text, **fields):
    """Expand $VARS from the environment and {fields}; an unset variable is an error."""
    try:
        text = string.Template(text).substitute(os.environ)
    except KeyError as missing:
        raise AmquellError(f"environment variable {missing} is not set (needed by '{text}')") from None
    return text.format(**fields) if fields else text


def full_name(kind, flavour):
    if flavour not in FLAVOURS:
        raise AmquellError(f"flavour '{flavour}' is not one of {', '.join(FLAVOURS)}")
    return f"{kind}_ASAP7_75t_{flavour}"


def split_name(cell):
    match = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", cell)
    if not match:
        raise AmquellError(f"'{cell}' is not an ASAP7 7.5-track cell name (KIND_ASAP7_75t_R, _L or _SL)")
    return match.group(1), match.group(2)


def _require(table, key, where):
    if key not in table:
        raise AmquellError(f"{where}: missing key '{key}'")
    return table[key]


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise AmquellError(f"{where}: {value!r} is not a number")
    return float(value)


def _positive(value, where):
    value = _number(value, where)
    if not (math.isfinite(value) and value > 0):
        raise AmquellError(f"{where} must be a positive finite number, not {value:g}")
    return value


def _corner(name, entry, path):
    where = f"corner {name}"
    vdd = _number(_require(entry, "vdd", where), f"{where} vdd")
    if not (math.isfinite(vdd) and vdd > 0):
        raise AmquellError(f"{path}: {where}: vdd must be a positive supply in volts, not {vdd:g}")
    return Corner(name, _require(entry, "models", where), vdd, _number(_require(entry, "temp", where), f"{where} temp"))


def _known_table(table, settings, where):
    """A table whose keys are all fields of the settings class."""
    if not isinstance(table, dict):
        raise AmquellError(f"{where} must be a table")
    unknown = set(table) - set(settings.__dataclass_fields__)
    if unknown:
        raise AmquellError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    return table


def _ser(raw, path):
    where = "[ser]"
    table = _known_table(_require(raw, "ser", str(path)), SerSettings, f"{path}: {where}")
    example = _require(table, "example", where)
    if not isinstance(example, bool):
        raise AmquellError(f"{path}: {where} example must be true or false, not {example!r}")
    given = _require(table, "qs_fc", where)
    if not isinstance(given, dict):
        raise AmquellError(f"{path}: {where} qs_fc must be a table of {' and '.join(STRIKES)}")
    missing = [kind for kind in STRIKES if kind not in given]
    unknown = [kind for kind in given if kind not in STRIKES]
    if missing or unknown:
        raise AmquellError(f"{path}: {where} qs_fc must give exactly {' and '.join(STRIKES)} "
                           f"(missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'})")
    qs_fc = {kind: _positive(given[kind], f"{path}: {where} qs_fc.{kind}") for kind in STRIKES}
    flux = _positive(_require(table, "relative_flux", where), f"{path}: {where} relative_flux")
    return SerSettings(example, qs_fc, flux)


def _datasheet(table, corners, path):
    where = f"{path}: [datasheet]"
    _known_table(table, DatasheetSettings, where)
    corner = _require(table, "corner", where)
    if corner not in corners:
        raise AmquellError(f"{where} corner {corner!r} is not in [corners] (known: {', '.join(corners)})")
    supplies = _require(table, "supplies_v", where)
    if not isinstance(supplies, list) or not supplies:
        raise AmquellError(f"{where} supplies_v must be a list of supplies in volts")
    supplies = tuple(_positive(value, f"{where} supplies_v") for value in supplies)
    if any(high <= low for low, high in zip(supplies, supplies[1:])):
        raise AmquellError(f"{where} supplies_v must rise strictly: {', '.join(f'{v:g}' for v in supplies)}")
    fanout = _require(table, "fanout", where)
    if isinstance(fanout, bool) or not isinstance(fanout, int) or fanout < 1:
        raise AmquellError(f"{where} fanout must be a whole number from 1, not {fanout!r}")
    return DatasheetSettings(corner, supplies, fanout)


def _pulse(entry):
    name = _require(entry, "name", "[[pulse]]")
    form = _require(entry, "form", f"pulse '{name}'")
    shape = pulse.form_of(name, form)
    delay = _number(entry.get("delay_ps", 5.0), f"pulse '{name}' delay_ps")
    window = entry.get("window_ps")
    if window is not None:
        window = _number(window, f"pulse '{name}' window_ps")
    if delay < 0:
        raise AmquellError(f"pulse '{name}': delay_ps must not be negative")

    constants, axis, values = {}, None, None
    for key, value in entry.items():
        if key in ("name", "form", "delay_ps", "window_ps"):
            continue
        if key not in shape.keys:
            raise AmquellError(f"pulse '{name}': '{key}' is not a constant of form {form} ({', '.join(shape.keys)})")
        if isinstance(value, list):
            if axis is not None:
                raise AmquellError(f"pulse '{name}': both '{axis}' and '{key}' are lists; one constant is the table axis")
            axis, values = key, tuple(_number(v, f"pulse '{name}' {key}") for v in value)
        else:
            constants[key] = _number(value, f"pulse '{name}' {key}")
    if axis is None:
        raise AmquellError(f"pulse '{name}': no constant is given as a list, so the table has no pulse axis")
    if axis not in shape.times:
        raise AmquellError(f"pulse '{name}': the table axis '{axis}' is not a time constant ({', '.join(shape.times)})")
    if not values or list(values) != sorted(set(values)):
        raise AmquellError(f"pulse '{name}': the {axis} axis must rise strictly")

    spec = PulseSpec(name, form, constants, axis, values, delay, window)
    for value in values:
        pulse.check(name, form, spec.at(value))
        if window is not None:
            pulse.check_window(name, window, delay, form, spec.at(value))
    return spec


def _playback(table):
    values = {k: _require(table, k, "[playback]") for k in PlaybackSettings.__dataclass_fields__}
    for key in ("tau_fraction", "fanout_fraction"):
        if not 0 < _number(values[key], f"[playback] {key}") < 1:
            raise AmquellError(f"[playback] {key} must lie between 0 and 1, as a share of an interval")
    # refinement adds the log midpoint of a pulse interval, which must never be a playback point
    if abs(values["tau_fraction"] - 0.5) < 0.01:
        raise AmquellError("[playback] tau_fraction must lie more than 0.01 from 0.5, the log midpoint that refinement adds")
    passes = values["passes"]
    if isinstance(passes, bool) or not isinstance(passes, int) or passes < 0:
        raise AmquellError(f"[playback] passes must be a whole count from 0, not {passes!r}")
    return PlaybackSettings(float(values["tau_fraction"]), float(values["fanout_fraction"]), passes)


EDGE_KINDS = ("recorded", "ramp")


def _timing(table, where):
    values = {k: _require(table, k, where) for k in TimingSettings.__dataclass_fields__}
    if values["edge"] not in EDGE_KINDS:
        raise AmquellError(f"{where} edge must be one of {', '.join(EDGE_KINDS)}, not {values['edge']!r}")
    if not isinstance(values["edges"], str) or "{corner}" not in values["edges"]:
        raise AmquellError(f"{where} edges must be a path that holds {{corner}}")
    return TimingSettings(**values)


def _paths(table, config_path):
    where = "[paths]"
    _known_table(table, PathSettings, where)
    design = Path(str(_require(table, "design", where)))
    if not design.is_absolute():
        design = config_path.parent / design
    if not design.is_file():
        raise AmquellError(f"{where} design: {design} does not exist")
    top = _require(table, "top", where)
    if not isinstance(top, str) or not re.fullmatch(r"[A-Za-z_]\w*", top):
        raise AmquellError(f"{where} top: {top!r} is not a module name")
    values = {}
    for key in ("input_transition_ps", "output_load_ff"):
        values[key] = _number(_require(table, key, where), f"{where} {key}")
        if not values[key] > 0:
            raise AmquellError(f"{where} {key} must be positive, not {values[key]:g}")
    return PathSettings(design, top, **values)


PROFILE_KEYS = ("cells", "corners", "pulses", "charge", "timing_index", "edge")


def _chosen_pulses(specs, names, where):
    """The specs that a list of names chooses, in the order of [[pulse]]."""
    if not isinstance(names, list) or not names or not all(isinstance(name, str) for name in names):
        raise AmquellError(f"{where}: pulses must be a list of names of [[pulse]] specs")
    unknown = set(names) - {spec.name for spec in specs}
    if unknown:
        raise AmquellError(f"{where}: pulses must name specs of [[pulse]], not {', '.join(sorted(unknown))}")
    return [spec for spec in specs if spec.name in names]


def _names(value, where):
    if not isinstance(value, list) or not all(isinstance(name, str) for name in value):
        raise AmquellError(f"{where} must be a list of names")
    return tuple(value)


def _charge(table, cells, corners, where):
    """The cells and corners whose critical charge the profile characterises, each a subset of the profile's."""
    where = f"{where} charge"
    if not isinstance(table, dict):
        raise AmquellError(f"{where}: give cells, corners or both, as charge = {{ cells = [...], corners = [...] }}")
    unknown = set(table) - {"cells", "corners"}
    if unknown:
        raise AmquellError(f"{where}: unknown keys {', '.join(sorted(unknown))} (known: cells, corners)")
    chosen_cells = _names(table.get("cells", list(cells)), f"{where} cells")
    chosen_corners = _names(table.get("corners", list(corners)), f"{where} corners")
    outside = [name for name in chosen_cells if name not in cells]
    if outside:
        raise AmquellError(f"{where}: cells not in the profile: {', '.join(outside)}")
    outside = [name for name in chosen_corners if name not in corners]
    if outside:
        raise AmquellError(f"{where}: corners not in the profile: {', '.join(outside)}")
    return chosen_cells, chosen_corners


def _timing_index(value, config_path, where):
    if not isinstance(value, str) or not value:
        raise AmquellError(f"{where} timing_index must be the path of an index file")
    path = Path(value)
    if not path.is_absolute():
        path = config_path.parent / path
    if not path.is_file():
        raise AmquellError(f"{where} timing_index: {path} does not exist")
    return path, path.read_bytes()


def load(path, profile=None):
    path = Path(path)
    if not path.is_file():
        raise AmquellError(f"configuration {path} does not exist")
    text = path.read_bytes()
    try:
        raw = tomllib.loads(text.decode())
    except tomllib.TOMLDecodeError as error:
        raise AmquellError(f"{path}: {error}") from None

    kit = _require(raw, "kit", str(path))
    cells_table = _require(raw, "cells", str(path))
    cells = [full_name(kind, flavour)
             for flavour in _require(cells_table, "flavours", "[cells]")
             for kind in _require(cells_table, "kinds", "[cells]")]

    corners = {name: _corner(name, entry, path) for name, entry in _require(raw, "corners", str(path)).items()}
    datasheet = _datasheet(raw["datasheet"], corners, path) if "datasheet" in raw else None

    pulses = [_pulse(entry) for entry in _require(raw, "pulse", str(path))]
    if len({p.name for p in pulses}) != len(pulses):
        raise AmquellError(f"{path}: two pulse specs share a name")
    specs = pulses
    if "default" in raw:
        default = raw["default"]
        if not isinstance(default, dict) or set(default) != {"pulses"}:
            raise AmquellError(f"{path}: [default] takes pulses alone")
        pulses = _chosen_pulses(specs, default["pulses"], f"{path}: [default]")

    fanouts = tuple(int(f) for f in _require(_require(raw, "load", str(path)), "fanouts", "[load]"))
    if list(fanouts) != sorted(set(fanouts)) or fanouts[0] < 1:
        raise AmquellError(f"{path}: fanouts must be whole numbers from 1, rising strictly")

    search_table = _require(raw, "search", str(path))
    search = SearchLimits(**{k: _require(search_table, k, "[search]") for k in SearchLimits.__dataclass_fields__})
    for key in ("warm_start", "fanout_start", "predicted_start"):
        if not 0 < _number(getattr(search, key), f"[search] {key}") < 1:
            raise AmquellError(f"{path}: [search] {key} must lie between 0 and 1, as a fraction of the guess")
    if not _number(search.resolution, "[search] resolution") > 1:
        raise AmquellError(f"{path}: [search] resolution must exceed 1")
    if not _number(search.floor_fc, "[search] floor_fc") > 0:
        raise AmquellError(f"{path}: [search] floor_fc must exceed 0")
    timing = _timing(_require(raw, "timing", str(path)), "[timing]")
    playback = _playback(_require(raw, "playback", str(path)))

    named = {}
    for kind, entry in raw.get("named", {}).items():
        where = f"[named] {kind}"
        if not isinstance(entry, dict):
            raise AmquellError(f"{where}: give net, state and strike")
        strike = _require(entry, "strike", where)
        if strike not in STRIKES:
            raise AmquellError(f"{where}: strike '{strike}' is not nmos_drain or pmos_drain")
        named[kind] = NamedNode(str(_require(entry, "net", where)), str(_require(entry, "state", where)), strike)

    paths = _paths(raw["paths"], path) if "paths" in raw else None
    ser = _ser(raw, path)

    charge_cells = charge_corners = timing_index = None
    index_text = b""
    if profile:
        chosen = raw.get("profile", {}).get(profile)
        if chosen is None:
            raise AmquellError(f"{path}: no [profile.{profile}]")
        unknown = set(chosen) - set(PROFILE_KEYS)
        if unknown:
            raise AmquellError(f"profile {profile}: unknown keys {', '.join(sorted(unknown))} "
                               f"(known: {', '.join(PROFILE_KEYS)})")
        if "cells" in chosen:
            unknown = set(chosen["cells"]) - set(cells)
            if unknown:
                raise AmquellError(f"profile {profile}: cells not in [cells]: {', '.join(sorted(unknown))}")
            cells = list(chosen["cells"])
        if "corners" in chosen:
            unknown = set(chosen["corners"]) - set(corners)
            if unknown:
                raise AmquellError(f"profile {profile}: corners not in [corners]: {', '.join(sorted(unknown))}")
            corners = {name: corners[name] for name in chosen["corners"]}
        if "pulses" in chosen:
            pulses = _chosen_pulses(specs, chosen["pulses"], f"profile {profile}")
        if "charge" in chosen:
            charge_cells, charge_corners = _charge(chosen["charge"], cells, corners, f"profile {profile}")
        if "timing_index" in chosen:
            timing_index, index_text = _timing_index(chosen["timing_index"], path, f"profile {profile}")
        if "edge" in chosen:
            timing = _timing(dict(_require(raw, "timing", str(path)), edge=chosen["edge"]), f"profile {profile}")

    # the index file, the recorded edges and the range records are inputs of the run, so their bytes enter the run id
    found = Config(path, kit, cells, corners, pulses, fanouts, search, timing, playback,
                   ser, named, "", raw, charge_cells, charge_corners, timing_index, paths, datasheet, specs)
    edge_text = b""
    if timing.edge == "recorded":
        for name in corners:
            edges = found.edges_path(name)
            edge_text += edges.read_bytes() if edges.is_file() else b"missing " + str(edges).encode()
    range_text = b""
    charged = cells if charge_cells is None else charge_cells
    if charged and (charge_corners is None or charge_corners):
        for flavour in sorted({split_name(cell)[1] for cell in charged}):
            records = found.ranges_path(flavour)
            range_text += records.read_bytes() if records.is_file() else b"missing " + str(records).encode()
    found.digest = hashlib.sha256(text + (profile or "").encode() + index_text + edge_text
                                  + range_text).hexdigest()[:10]
    return found
