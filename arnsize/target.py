"""Target file reader"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from arnsize import kit as kit_module
from arnsize.files import read_mapping
from arnsize.sizes import GRID_UM
from arnsize.tables.lookup import MIN_LENGTH_UM

# the designer's choices a role may hold beside its model and finger width
CHOICES = ("length_um", "current_ua", "gm_id", "density_ua_per_um", "series")
# figures of the gate before layout that a record may show out of reach
GATE_FIGURES = ("dc_gain", "unity_gain_bandwidth", "white_noise", "offset_sigma")
RECORD_KEYS = ("figure", "corner", "vcm", "best", "record")


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    name: str
    model: str
    finger_width_um: float
    choices: dict = field(default_factory=dict)

    def get(self, key, default=None):
        return self.choices.get(key, default)


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    reference: float = 1.0


@dataclass(frozen=True)
class OutOfReach:
    figure: str
    corner: str
    vcm: float
    best: float
    record: str


@dataclass(frozen=True)
class Target:
    path: Path
    circuit: str
    kit: str
    limits: Path
    roles: tuple
    load_pf: float = None
    output_v: float = None
    vcm_v: tuple = ()
    reference_ua: float = None
    crossings: tuple = ()
    out_of_reach: tuple = ()

    def finger_widths(self):
        """Finger widths for each model, as the tables need them."""
        widths = {}
        for role in self.roles:
            widths.setdefault(role.model, set()).add(role.finger_width_um)
        return {model: sorted(values) for model, values in widths.items()}

    def role(self, name):
        for role in self.roles:
            if role.name == name:
                return role
        raise TargetError(f"{self.path}: no role {name!r}")


def _number(value, what, where, low=None, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TargetError(f"{where}: {what} must be a number, not {value!r}")
    if low is not None and value <= low:
        raise TargetError(f"{where}: {what} {value:g} must be above {low:g}")
    if high is not None and value > high:
        raise TargetError(f"{where}: {what} {value:g} must be at most {high:g}")
    return float(value)


def _on_grid(value):
    return abs(value / GRID_UM - round(value / GRID_UM)) <= 1e-6


def _role(name, entry, where):
    if not isinstance(entry, dict):
        raise TargetError(f"{where}: not a mapping")
    try:
        model = kit_module.full_name(str(entry.get("model")))
    except kit_module.KitError as error:
        raise TargetError(f"{where}: {error}") from None
    width = entry.get("finger_width_um")
    if isinstance(width, bool) or not isinstance(width, (int, float)):
        raise TargetError(f"{where}: finger_width_um must be a number, not {width!r}")
    if width < 0.42:
        raise TargetError(f"{where}: finger width {width} um is below the kit's 0.42 um")
    if not _on_grid(width):
        raise TargetError(f"{where}: finger width {width} um is off the {GRID_UM} um grid")

    # the designer's choices
    unknown = set(entry) - {"model", "finger_width_um", *CHOICES}
    if unknown:
        raise TargetError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    choices = {}
    for key in CHOICES:
        if key in entry:
            choices[key] = _number(entry[key], key, where, low=0)
    length = choices.get("length_um")
    if length is not None:
        if length < MIN_LENGTH_UM:
            raise TargetError(f"{where}: length {length:g} um is below {MIN_LENGTH_UM} um")
        if not _on_grid(length):
            raise TargetError(f"{where}: length {length:g} um is off the {GRID_UM} um grid")
    if "series" in choices and choices["series"] != int(choices["series"]):
        raise TargetError(f"{where}: series must be a whole number, not {choices['series']:g}")
    return Role(name, model, float(width), choices)


def _crossing(entry, where):
    if not isinstance(entry, dict):
        raise TargetError(f"{where}: not a mapping")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise TargetError(f"{where}: no name")
    process = entry.get("process")
    if process not in kit_module.PROCESSES:
        raise TargetError(f"{where}: process {process!r} is not one of {', '.join(kit_module.PROCESSES)}")
    vdd = _number(entry.get("vdd"), "vdd", where, low=0, high=2.0)
    temp = _number(entry.get("temp"), "temp", where, low=-56, high=150)
    reference = _number(entry.get("reference", 1.0), "reference", where, low=0, high=2.0)
    return Crossing(name, process, vdd, temp, reference)


def _out_of_reach(entry, where, corners):
    if not isinstance(entry, dict):
        raise TargetError(f"{where}: not a mapping")
    unknown = set(entry) - set(RECORD_KEYS)
    missing = [key for key in RECORD_KEYS if key not in entry]
    if unknown or missing:
        raise TargetError(f"{where}: " + "; ".join(
            part for part in (f"unknown keys {', '.join(sorted(unknown))}" if unknown else "",
                              f"no {', '.join(missing)}" if missing else "") if part))
    if entry["figure"] not in GATE_FIGURES:
        raise TargetError(f"{where}: figure {entry['figure']!r} is not a gate figure ({', '.join(GATE_FIGURES)})")
    if entry["corner"] not in corners:
        raise TargetError(f"{where}: corner {entry['corner']!r} is not a corner of the limits "
                          f"({', '.join(corners)})")
    record = entry["record"]
    if not isinstance(record, str) or not record.strip():
        raise TargetError(f"{where}: record must name the document and section that hold the three attempts")
    best = _number(entry["best"], "best", where)
    if not math.isfinite(best):
        raise TargetError(f"{where}: best must be a finite number, not {best!r}")
    return OutOfReach(entry["figure"], entry["corner"], _number(entry["vcm"], "vcm", where, low=-0.5, high=2.0),
                      best, record.strip())


def load(path):
    path, data = read_mapping(path, "target file", TargetError)

    try:
        kit = kit_module.check_kit(data.get("kit"))
    except kit_module.KitError as error:
        raise TargetError(f"{path}: {error}") from None
    circuit = data.get("circuit")
    if not isinstance(circuit, str) or not circuit:
        raise TargetError(f"{path}: no circuit name")
    limits = data.get("limits")
    if not isinstance(limits, str) or not Path(limits).is_file():
        raise TargetError(f"{path}: limits file {limits!r} does not exist")
    roles = data.get("roles")
    if not isinstance(roles, dict) or not roles:
        raise TargetError(f"{path}: no roles")
    parsed = tuple(_role(name, entry, f"{path}: roles.{name}") for name, entry in roles.items())

    # operating conditions, needed by the sizing only
    extra = {}
    for key, low, high in (("load_pf", 0, 1000), ("output_v", 0, 2.0), ("reference_ua", 0, 100)):
        if key in data:
            extra[key] = _number(data[key], key, path, low=low, high=high)
    if "vcm_v" in data:
        levels = data["vcm_v"]
        if not isinstance(levels, list) or not levels:
            raise TargetError(f"{path}: vcm_v must be a list of input levels")
        extra["vcm_v"] = tuple(_number(level, "vcm_v", path, low=-0.5, high=2.0) for level in levels)
    if "crossings" in data:
        entries = data["crossings"]
        if not isinstance(entries, list):
            raise TargetError(f"{path}: crossings must be a list")
        extra["crossings"] = tuple(_crossing(entry, f"{path}: crossings[{index}]")
                                   for index, entry in enumerate(entries))
        names = [crossing.name for crossing in extra["crossings"]]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise TargetError(f"{path}: crossings name {', '.join(repeated)} more than once")
    if "out_of_reach" in data:
        entries = data["out_of_reach"]
        if not isinstance(entries, list):
            raise TargetError(f"{path}: out_of_reach must be a list")
        try:
            corners = [corner.name for corner in kit_module.corners(limits)]
        except kit_module.KitError as error:
            raise TargetError(f"{path}: {error}") from None
        extra["out_of_reach"] = tuple(_out_of_reach(entry, f"{path}: out_of_reach[{index}]", corners)
                                      for index, entry in enumerate(entries))
    return Target(path, circuit, kit, Path(limits), parsed, **extra)
