"""Target file reader"""

from dataclasses import dataclass
from pathlib import Path

from arnsize import kit as kit_module
from arnsize.files import read_mapping
from arnsize.sizes import GRID_UM


class TargetError(Exception):
    pass


@dataclass(frozen=True)
class Role:
    name: str
    model: str
    finger_width_um: float


@dataclass(frozen=True)
class Target:
    path: Path
    circuit: str
    kit: str
    limits: Path
    roles: tuple

    def finger_widths(self):
        """Finger widths for each model, as the tables need them."""
        widths = {}
        for role in self.roles:
            widths.setdefault(role.model, set()).add(role.finger_width_um)
        return {model: sorted(values) for model, values in widths.items()}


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
    if abs(width / GRID_UM - round(width / GRID_UM)) > 1e-6:
        raise TargetError(f"{where}: finger width {width} um is off the {GRID_UM} um grid")
    return Role(name, model, float(width))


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
    return Target(path, circuit, kit, Path(limits), parsed)
