"""Sizes file reader"""

from dataclasses import dataclass
from pathlib import Path

from arnsize.files import read_mapping

KITS = ("sky130A",)
PAIR_MODELS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
GRID_UM = 0.005

# the kit's least drawn length of each model
KIT_MIN_LENGTH_UM = {
    "sky130_fd_pr__nfet_01v8": 0.15,
    "sky130_fd_pr__pfet_01v8": 0.15,
    "sky130_fd_pr__pfet_01v8_lvt": 0.35,
}

# every role of the whole OTA, with the model family it must use
ROLES = {
    "input_pair": "sky130_fd_pr__pfet_01v8_lvt",
    "tail": "sky130_fd_pr__pfet_01v8",
    "sink": "sky130_fd_pr__nfet_01v8",
    "degeneration": "sky130_fd_pr__nfet_01v8",
    "nmos_cascode": "sky130_fd_pr__nfet_01v8",
    "pmos_cascode": "sky130_fd_pr__pfet_01v8",
    "mirror": "sky130_fd_pr__pfet_01v8",
    "ncas_bias": "sky130_fd_pr__nfet_01v8",
    "pcas_bias": "sky130_fd_pr__pfet_01v8",
}


class SizesError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    model: str
    fingers: int
    finger_width_um: float
    length_um: float
    rows: int

    @property
    def device_area_um2(self):
        return self.fingers * self.finger_width_um * self.length_um


@dataclass(frozen=True)
class Device:
    role: str
    model: str
    fingers: int
    finger_width_um: float
    length_um: float
    series: int = 1
    current_ua: float = None


@dataclass(frozen=True)
class Sizes:
    path: Path
    circuit: str
    kit: str
    origin: str
    pair: Pair
    devices: dict = None
    reference_ua: float = None
    target: str = None

    @property
    def complete(self):
        """True when every role of the OTA is sized, not the input pair alone. The reference current is
        read where a bench or a prediction needs it, so that its absence is named there."""
        return bool(self.devices) and set(ROLES) <= set(self.devices)


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: {key} must be a number, not {value!r}")
    return value


def _whole(entry, key, where, least):
    value = _number(entry, key, where)
    if int(value) != value or value < least:
        raise SizesError(f"{where}: {key} must be a whole number of at least {least}, not {value}")
    return int(value)


def _geometry(entry, where, model):
    width = float(_number(entry, "finger_width_um", where))
    length = float(_number(entry, "length_um", where))
    least = KIT_MIN_LENGTH_UM[model]
    if length < least:
        raise SizesError(f"{where}: length {length} um is below the kit's {least} um")
    if width < 0.42:
        raise SizesError(f"{where}: finger width {width} um is below the kit's 0.42 um")
    for key, value in (("length_um", length), ("finger_width_um", width)):
        if not _on_grid(value):
            raise SizesError(f"{where}: {key} {value} is off the {GRID_UM} um grid")
    return width, length


def _pair(entry, where):
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: not a mapping")
    model = entry.get("model")
    if model not in PAIR_MODELS:
        raise SizesError(f"{where}: model {model!r} is not one of {', '.join(PAIR_MODELS)}")
    fingers = _number(entry, "fingers", where)
    rows = _number(entry, "rows", where)
    width, length = _geometry(entry, where, model)

    # check the layout's constraints
    if int(fingers) != fingers or fingers < 2:
        raise SizesError(f"{where}: fingers must be a whole number of at least 2, not {fingers}")
    if rows != 2:
        raise SizesError(f"{where}: the pair is drawn in 2 mirrored rows, not {rows}")
    if fingers % rows:
        raise SizesError(f"{where}: {fingers} fingers do not split evenly over {rows} rows")
    return Pair(model, int(fingers), width, length, int(rows))


def _device(role, entry, where):
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: not a mapping")
    model = entry.get("model")
    if model != ROLES[role]:
        raise SizesError(f"{where}: model {model!r} is not {ROLES[role]}")
    width, length = _geometry(entry, where, model)
    fingers = _whole(entry, "fingers", where, 1)
    series = _whole(entry, "series", where, 1) if "series" in entry else 1
    current = entry.get("current_ua")
    if current is not None:
        current = float(_number(entry, "current_ua", where))
    return Device(role, model, fingers, width, length, series, current)


def load(path):
    path, data = read_mapping(path, "sizes file", SizesError)

    kit = data.get("kit")
    if kit not in KITS:
        raise SizesError(f"{path}: kit {kit!r} is not on this machine (known: {', '.join(KITS)})")
    circuit = data.get("circuit")
    if not isinstance(circuit, str) or not circuit:
        raise SizesError(f"{path}: no circuit name")
    devices = data.get("devices")
    if not isinstance(devices, dict) or "input_pair" not in devices:
        raise SizesError(f"{path}: no devices.input_pair entry")
    pair = _pair(devices["input_pair"], f"{path}: devices.input_pair")

    # the rest of the OTA, once it is sized
    unknown = set(devices) - set(ROLES)
    if unknown:
        raise SizesError(f"{path}: unknown roles {', '.join(sorted(unknown))}")
    parsed = {role: _device(role, entry, f"{path}: devices.{role}") for role, entry in devices.items()}
    reference = data.get("reference_ua")
    if reference is not None:
        reference = float(_number(data, "reference_ua", path))
        if reference <= 0:
            raise SizesError(f"{path}: reference_ua must be above 0")
    target = data.get("target")
    if target is not None and not isinstance(target, str):
        raise SizesError(f"{path}: target must be a file name, not {target!r}")
    return Sizes(path, circuit, kit, str(data.get("origin", "")), pair, parsed, reference, target)
