"""AZ1 sizing from the target's choices"""

import yaml

from arnsize import kit as kit_module
from arnsize.sizes import GRID_UM, ROLES
from arnsize.tables.lookup import open_table
from arnsize.target import TargetError

GENERATOR = "arnsize size"
# drain-source voltage at which the pair's inversion level is read
PAIR_VDS = 0.4
REQUIRED = {
    "input_pair": ("length_um", "current_ua", "gm_id"),
    "tail": ("length_um", "current_ua"),
    "sink": ("length_um", "current_ua"),
    "degeneration": ("length_um",),
    "nmos_cascode": ("length_um", "density_ua_per_um"),
    "pmos_cascode": ("length_um", "density_ua_per_um"),
    "mirror": ("length_um", "density_ua_per_um"),
    "ncas_bias": ("length_um", "series"),
    "pcas_bias": ("length_um", "series"),
}


def check(target):
    """Every choice the sizing needs, or a TargetError that names the first one missing."""
    where = target.path
    for key in ("load_pf", "output_v", "reference_ua"):
        if getattr(target, key) is None:
            raise TargetError(f"{where}: no {key}")
    if not target.vcm_v:
        raise TargetError(f"{where}: no vcm_v")
    names = {role.name for role in target.roles}
    missing = set(ROLES) - names
    if missing:
        raise TargetError(f"{where}: no role {', '.join(sorted(missing))}")
    for role in target.roles:
        if role.name not in ROLES:
            raise TargetError(f"{where}: unknown role {role.name!r}")
        if role.model != ROLES[role.name]:
            raise TargetError(f"{where}: roles.{role.name} must use {kit_module.short_name(ROLES[role.name])}")
        for key in REQUIRED[role.name]:
            if role.get(key) is None:
                raise TargetError(f"{where}: roles.{role.name} has no {key}")


def _units(current, unit, what, where):
    count = current / unit
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise TargetError(f"{where}: {what} of {current:g} uA is not a whole number of {unit:g} uA units")
    return int(round(count))


def _fingers(current_ua, density_ua_per_um, width_um):
    return max(1, int(round(current_ua / (density_ua_per_um * width_um))))


def _grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def size(target, tables, design_corner):
    """Sizes of every role, as the sizes file records them."""
    check(target)
    where = target.path
    unit = target.reference_ua
    pair = target.role("input_pair")
    tail = target.role("tail")
    sink = target.role("sink")

    # currents: the tail feeds both input devices, each sink carries its device and a cascode branch
    pair_ua = pair.get("current_ua")
    if abs(tail.get("current_ua") - 2 * pair_ua) > 1e-9:
        raise TargetError(f"{where}: the tail's {tail.get('current_ua'):g} uA is not twice the pair's {pair_ua:g} uA")
    cascode_ua = sink.get("current_ua") - pair_ua
    if cascode_ua <= 0:
        raise TargetError(f"{where}: the sink's {sink.get('current_ua'):g} uA leaves no current for the cascodes")
    tail_units = _units(tail.get("current_ua"), unit, "the tail current", where)
    sink_units = _units(sink.get("current_ua"), unit, "the sink current", where)

    # input pair: fingers from the inversion level at the design corner
    table = open_table(tables, design_corner, pair.model, pair.finger_width_um, target.kit)
    length = pair.get("length_um")
    vgs = table.vgs_for_gm_id(length, pair.get("gm_id"), PAIR_VDS, 0.0)
    density = table.value("id", length, vgs, PAIR_VDS, 0.0) / table.finger_width_um
    pair_fingers = max(2, 2 * int(round(pair_ua * 1e-6 / (density * pair.finger_width_um) / 2)))

    devices = {
        "input_pair": dict(fingers=pair_fingers, current_ua=pair_ua, rows=2),
        "tail": dict(fingers=tail_units, current_ua=tail.get("current_ua")),
        "sink": dict(fingers=sink_units, current_ua=sink.get("current_ua")),
        "degeneration": dict(fingers=sink_units, current_ua=sink.get("current_ua")),
    }
    for name in ("nmos_cascode", "pmos_cascode", "mirror"):
        role = target.role(name)
        devices[name] = dict(fingers=_fingers(cascode_ua, role.get("density_ua_per_um"), role.finger_width_um),
                             current_ua=round(cascode_ua, 6))
    for name in ("ncas_bias", "pcas_bias"):
        devices[name] = dict(fingers=1, series=int(target.role(name).get("series")), current_ua=unit)

    # geometry from the target, on the kit's grid
    for name, entry in devices.items():
        role = target.role(name)
        entry.update(model=role.model, finger_width_um=_grid(role.finger_width_um),
                     length_um=_grid(role.get("length_um")))
    return devices


def sizes_text(target, devices):
    """The sizes file, first line naming its generator."""
    order = ("model", "fingers", "series", "finger_width_um", "length_um", "rows", "current_ua")
    body = {
        "circuit": target.circuit,
        "kit": target.kit,
        "origin": GENERATOR,
        "target": target.path.as_posix(),
        "reference_ua": target.reference_ua,
        "devices": {name: {key: devices[name][key] for key in order if key in devices[name]} for name in ROLES},
    }
    head = f"# AZ1 sizes, generated by {GENERATOR} from {target.path.as_posix()}, do not edit\n"
    return head + yaml.safe_dump(body, sort_keys=False, default_flow_style=None, width=120)

