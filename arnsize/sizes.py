"""Sizes file reader"""

from dataclasses import dataclass
from pathlib import Path

from arnsize.files import read_mapping

KITS = ("sky130A",)
PAIR_MODELS = ("sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MIN_LENGTH_UM = 0.35
GRID_UM = 0.005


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
class Sizes:
    path: Path
    circuit: str
    kit: str
    origin: str
    pair: Pair


def _on_grid(value):
    steps = value / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _number(entry, key, where):
    value = entry.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizesError(f"{where}: {key} must be a number, not {value!r}")
    return value


def _pair(entry, where):
    if not isinstance(entry, dict):
        raise SizesError(f"{where}: not a mapping")
    model = entry.get("model")
    if model not in PAIR_MODELS:
        raise SizesError(f"{where}: model {model!r} is not one of {', '.join(PAIR_MODELS)}")
    fingers = _number(entry, "fingers", where)
    rows = _number(entry, "rows", where)
    width = float(_number(entry, "finger_width_um", where))
    length = float(_number(entry, "length_um", where))

    # check the layout's constraints
    if int(fingers) != fingers or fingers < 2:
        raise SizesError(f"{where}: fingers must be a whole number of at least 2, not {fingers}")
    if rows != 2:
        raise SizesError(f"{where}: the pair is drawn in 2 mirrored rows, not {rows}")
    if fingers % rows:
        raise SizesError(f"{where}: {fingers} fingers do not split evenly over {rows} rows")
    if length < MIN_LENGTH_UM:
        raise SizesError(f"{where}: length {length} um is below {MIN_LENGTH_UM} um")
    if width < 0.42:
        raise SizesError(f"{where}: finger width {width} um is below the kit's 0.42 um")
    for key, value in (("length_um", length), ("finger_width_um", width)):
        if not _on_grid(value):
            raise SizesError(f"{where}: {key} {value} is off the {GRID_UM} um grid")
    return Pair(model, int(fingers), width, length, int(rows))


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
    return Sizes(path, circuit, kit, str(data.get("origin", "")), pair)
