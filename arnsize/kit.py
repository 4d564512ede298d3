"""Process kit and corners"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from arnsize.files import read_mapping

KITS = ("sky130A",)
LIBRARY = "libs.tech/combined/sky130.lib.spice"
MODELS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not on this machine (known: {', '.join(KITS)})")
    return kit


def library(kit="sky130A"):
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds sky130A")
    path = Path(root) / kit / LIBRARY
    if not path.is_file():
        raise KitError(f"{path}: the kit's combined model library is missing")
    return path


def is_pmos(model):
    return "pfet" in model


def short_name(model):
    return model.removeprefix("sky130_fd_pr__")


def full_name(model):
    name = model if model.startswith("sky130_fd_pr__") else "sky130_fd_pr__" + model
    if name not in MODELS:
        raise KitError(f"model {model!r} has no tables (known: {', '.join(short_name(m) for m in MODELS)})")
    return name


def temp_label(temp):
    text = f"{abs(temp):g}".replace(".", "p")
    return f"m{text}c" if temp < 0 else f"{text}c"


def crossing(text):
    """A further corner from PROCESS:TEMP, such as sf:-40."""
    match = re.fullmatch(r"(tt|ss|ff|sf|fs):(-?\d+(?:\.\d+)?)", text.strip())
    if not match:
        raise KitError(f"crossing {text!r} is not PROCESS:TEMP with PROCESS one of {', '.join(PROCESSES)}")
    process, temp = match.group(1), float(match.group(2))
    if not -55 <= temp <= 150:
        raise KitError(f"crossing {text!r}: temperature {temp:g} C is outside -55 to 150 C")
    return Corner(f"{process}_{temp_label(temp)}", process, temp)


def corners(limits_path):
    """The corners of a limits file, as process and temperature."""
    path, data = read_mapping(limits_path, "limits file", KitError)
    found = []
    for entry in data.get("corner", []):
        name, process, temp = entry.get("name"), entry.get("process"), entry.get("temp")
        if not isinstance(name, str) or process not in PROCESSES or not isinstance(temp, (int, float)):
            raise KitError(f"{path}: garbled corner {entry!r}")
        found.append(Corner(name, process, float(temp)))
    if not found:
        raise KitError(f"{path}: no [[corner]] entries")
    return found
