import hashlib
import os
import re
import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from amquell import AmquellError

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
TEMP_RANGE_C = (-40.0, 125.0)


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


@dataclass(frozen=True)
class SearchLimits:
    charge_ceiling_fc: float
    current_ceiling_ma: float
    floor_fc: float
    resolution: float
    warm_start: float
    bracket_steps: int
    bisection_steps: int
    method: str


@dataclass(frozen=True)
class TimingSettings:
    refine_pct: float
    refine_ps: float
    refine_passes: int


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
    ser: dict
    digest: str = ""
    raw: dict = field(default_factory=dict)

    def corner(self, name):
        if name not in self.corners:
            raise AmquellError(f"corner '{name}' is not in {self.path} (known: {', '.join(self.corners)})")
        return self.corners[name]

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


def _pulse(entry):
    name = _require(entry, "name", "[[pulse]]")
    form = _require(entry, "form", f"pulse '{name}'")
    delay = float(entry.get("delay_ps", 5.0))
    constants, axis, values = {}, None, None
    for key, value in entry.items():
        if key in ("name", "form", "delay_ps"):
            continue
        if isinstance(value, list):
            if axis is not None:
                raise AmquellError(f"pulse '{name}': both '{axis}' and '{key}' are lists; one constant is the table axis")
            axis, values = key, tuple(float(v) for v in value)
        else:
            constants[key] = float(value)
    if axis is None:
        raise AmquellError(f"pulse '{name}': no constant is given as a list, so the table has no pulse axis")
    if form != "double_exponential":
        raise AmquellError(f"pulse '{name}': form '{form}' is not built (known: double_exponential)")
    if axis != "tau_fall_ps" or "tau_rise_ps" not in constants:
        raise AmquellError(f"pulse '{name}': the double exponential takes tau_rise_ps and a list of tau_fall_ps")
    if any(v <= constants["tau_rise_ps"] for v in values):
        raise AmquellError(f"pulse '{name}': every tau_fall_ps must exceed tau_rise_ps ({constants['tau_rise_ps']} ps)")
    if list(values) != sorted(set(values)):
        raise AmquellError(f"pulse '{name}': the {axis} axis must rise strictly")
    return PulseSpec(name, form, constants, axis, values, delay)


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

    corners = {}
    for name, entry in _require(raw, "corners", str(path)).items():
        corners[name] = Corner(name, _require(entry, "models", f"corner {name}"),
                               float(_require(entry, "vdd", f"corner {name}")),
                               float(_require(entry, "temp", f"corner {name}")))

    pulses = [_pulse(entry) for entry in _require(raw, "pulse", str(path))]
    if len({p.name for p in pulses}) != len(pulses):
        raise AmquellError(f"{path}: two pulse specs share a name")

    fanouts = tuple(int(f) for f in _require(_require(raw, "load", str(path)), "fanouts", "[load]"))
    if list(fanouts) != sorted(set(fanouts)) or fanouts[0] < 1:
        raise AmquellError(f"{path}: fanouts must be whole numbers from 1, rising strictly")

    search_table = _require(raw, "search", str(path))
    search = SearchLimits(**{k: search_table[k] for k in SearchLimits.__dataclass_fields__})
    timing = TimingSettings(**{k: _require(raw, "timing", str(path))[k] for k in TimingSettings.__dataclass_fields__})

    if profile:
        chosen = raw.get("profile", {}).get(profile)
        if chosen is None:
            raise AmquellError(f"{path}: no [profile.{profile}]")
        if "cells" in chosen:
            unknown = set(chosen["cells"]) - set(cells)
            if unknown:
                raise AmquellError(f"profile {profile}: cells not in [cells]: {', '.join(sorted(unknown))}")
            cells = list(chosen["cells"])
        if "corners" in chosen:
            corners = {name: corners[name] for name in chosen["corners"]}

    digest = hashlib.sha256(text + (profile or "").encode()).hexdigest()[:10]
    return Config(path, kit, cells, corners, pulses, fanouts, search, timing,
                  raw.get("ser", {}), digest, raw)
