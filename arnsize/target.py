"""Target file reader"""

import math
from dataclasses import dataclass, field
from pathlib import Path

from arnsize import kit as kit_module
from arnsize.az1.report import rows as spec_rows
from arnsize.files import read_mapping
from arnsize.sizes import GRID_UM
from arnsize.tables.lookup import MIN_LENGTH_UM
from arnsize.views.benches import RIPPLE_OFFSET_V

# the designer's choices a role may hold beside its model and finger width
CHOICES = ("length_um", "current_ua", "gm_id", "density_ua_per_um", "series")
# figures of the gate before layout: the simulated figure each reads, its bound and its unit
GATE_FIGURES = {
    "dc_gain": ("ac.dc_gain_db", "min", "dB"),
    "unity_gain_bandwidth": ("ac.ugb_mhz", "min", "MHz"),
    "white_noise": ("noise.white_nv", "max", "nV/rtHz"),
    "offset_sigma": ("offset.sigma_mv", "max", "mV"),
}
GATE_SENSES = {**{name: (sense, unit) for name, (_, sense, unit) in GATE_FIGURES.items()}, "headroom": ("min", "mV")}
# The offset row is judged on the mean plus three sample sigmas of 40 runs, so a sigma of a third
# of the row fails it in most seeds; at the row over 3.7 few seeds fail.
OFFSET_SIGMA_RATIO = 3.7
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
class GateFigure:
    name: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""

    def missed(self, value):
        if not math.isfinite(value):
            return True
        return (self.low is not None and value < self.low) or (self.high is not None and value > self.high)

    def no_worse(self, value, best):
        return value >= best if self.low is not None else value <= best

    @property
    def limit(self):
        return f">= {self.low:g}" if self.low is not None else f"<= {self.high:g}"


@dataclass(frozen=True)
class Gate:
    figures: tuple
    headroom_mv: float

    @property
    def headroom_v(self):
        return self.headroom_mv * 1e-3

    @property
    def text(self):
        return ", ".join(f"{figure.name} {figure.limit} {figure.unit}" for figure in self.figures) \
            + f", headroom >= {self.headroom_mv:g} mV"


@dataclass(frozen=True)
class Target:
    path: Path
    circuit: str
    kit: str
    limits: Path
    roles: tuple
    gate: Gate = None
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


def _gate_value(name, entry, where):
    """The bound of one gate entry, such as {min: 88, unit: dB}, in the sense and unit the tool reads."""
    sense, unit = GATE_SENSES[name]
    where = f"{where}: gate.{name}"
    if not isinstance(entry, dict):
        raise TargetError(f"{where} must be a mapping such as {{{sense}: 1, unit: {unit}}}, not {entry!r}")
    unknown = set(entry) - {sense, "unit"}
    if unknown:
        raise TargetError(f"{where} takes {sense} and unit, not {', '.join(sorted(map(str, unknown)))}")
    if sense not in entry:
        raise TargetError(f"{where} has no {sense}")
    if entry.get("unit") != unit:
        raise TargetError(f"{where} must be in {unit}, not {entry.get('unit')!r}")
    value = entry[sense]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise TargetError(f"{where}: {sense} must be a number, not {value!r}")
    if value <= 0:
        raise TargetError(f"{where}: {sense} {value:g} {unit} must be above 0")
    return float(value)


def _asked(name, rows):
    """The bound that each binding row asks of a gate figure, with its text."""
    for row in rows:
        if name == "dc_gain" and row.figure == "ac.dc_gain_db" and row.low is not None:
            yield row, row.low, f"{row.low:g} dB"
        elif name == "dc_gain" and row.figure == "ac.ripple_nv" and row.high is not None:
            gain = 20 * math.log10(RIPPLE_OFFSET_V / (row.high * 1e-9)) if row.high > 0 else math.inf
            yield row, gain, (f"{gain:.2f} dB, the gain at which a {RIPPLE_OFFSET_V * 1e3:g} mV integrator "
                              f"offset leaves {row.high:g} nV")
        elif name == "unity_gain_bandwidth" and row.figure == "ac.ugb_mhz" and row.low is not None:
            yield row, row.low, f"{row.low:g} MHz"
        elif name == "white_noise" and row.figure == "noise.white_nv" and row.high is not None:
            yield row, row.high, f"{row.high:g} nV/rtHz"
        elif name == "offset_sigma" and row.figure == "offset.vos_mv" and (row.low, row.high) != (None, None):
            # a zero offset must lie inside the row, and the nearer bound sets the room
            inside = (row.low is None or row.low < 0) and (row.high is None or row.high > 0)
            room = min(abs(limit) for limit in (row.low, row.high) if limit is not None) if inside else 0.0
            yield row, room / OFFSET_SIGMA_RATIO, f"{room / OFFSET_SIGMA_RATIO:.4g} mV, its {room:g} mV " \
                                                   f"over {OFFSET_SIGMA_RATIO:g}"


def _tighter(name, value, bound):
    if name == "offset_sigma":
        return value <= bound
    return value > bound if GATE_SENSES[name][0] == "min" else value < bound


def _gate(entry, where, limits):
    if entry is None:
        raise TargetError(f"{where}: no gate block")
    if not isinstance(entry, dict):
        raise TargetError(f"{where}: gate must be a mapping of figures")
    names = tuple(GATE_SENSES)
    unknown = sorted(str(key) for key in set(entry) - set(names))
    if unknown:
        raise TargetError(f"{where}: gate has unknown figure {', '.join(unknown)} (it takes {', '.join(names)})")
    missing = [name for name in names if name not in entry]
    if missing:
        raise TargetError(f"{where}: gate has no {', '.join(missing)}")
    values = {name: _gate_value(name, entry[name], where) for name in names}

    # each figure strictly tighter than every binding row it stands for
    try:
        _, rows = spec_rows(limits)
    except kit_module.KitError as error:
        raise TargetError(f"{where}: {error}") from None
    binding = [row for row in rows if not row.stretch]
    figures = []
    for name, (figure, sense, unit) in GATE_FIGURES.items():
        for row, bound, text in _asked(name, binding):
            if not _tighter(name, values[name], bound):
                raise TargetError(f"{where}: gate.{name} {values[name]:g} {unit} is not tighter than the "
                                  f"bound that the {row.name} row asks at {', '.join(row.corners)}: {text}")
        figures.append(GateFigure(name, figure, unit=unit, **{"low" if sense == "min" else "high": values[name]}))
    return Gate(tuple(figures), values["headroom"])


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
    gate = _gate(data.get("gate"), path, limits)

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
    return Target(path, circuit, kit, Path(limits), parsed, gate, **extra)
