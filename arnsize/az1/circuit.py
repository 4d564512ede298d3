"""AZ1 topology"""

from dataclasses import dataclass

from arnsize.sizes import Device, SizesError

PORTS = (("vdd", "inout"), ("vss", "inout"), ("inp", "input"), ("inn", "input"), ("out", "output"),
         ("ibias", "input"))

# one row a group: instance prefix, role whose geometry it takes, finger count (None: the role's),
# then drain, gate, source and bulk
GROUPS = (
    # reference and the bias branches, each one unit finger
    ("MRS", "sink", 1, "ibias", "ibias", "rref", "vss"),
    ("MRD", "degeneration", 1, "rref", "ibias", "vss", "vss"),
    ("MBS", "sink", 1, "pbias", "ibias", "rpb", "vss"),
    ("MBD", "degeneration", 1, "rpb", "ibias", "vss", "vss"),
    ("MBP", "tail", 1, "pbias", "pbias", "vdd", "vdd"),
    ("MCS", "sink", 1, "pcas", "ibias", "rpc", "vss"),
    ("MCD", "degeneration", 1, "rpc", "ibias", "vss", "vss"),
    ("MCP", "pcas_bias", None, "pcas", "pcas", "vdd", "vdd"),
    ("MNP", "tail", 1, "ncas", "pbias", "vdd", "vdd"),
    ("MNN", "ncas_bias", None, "ncas", "ncas", "rnc", "vss"),
    ("MND", "degeneration", 1, "rnc", "ibias", "vss", "vss"),
    # signal path
    ("MT", "tail", None, "tail", "pbias", "vdd", "vdd"),
    ("MPA", "input_pair", None, "fp", "inp", "tail", "tail"),
    ("MPB", "input_pair", None, "fn", "inn", "tail", "tail"),
    ("MSA", "sink", None, "fp", "ibias", "sa", "vss"),
    ("MDA", "degeneration", "sink", "sa", "ibias", "vss", "vss"),
    ("MSB", "sink", None, "fn", "ibias", "sb", "vss"),
    ("MDB", "degeneration", "sink", "sb", "ibias", "vss", "vss"),
    ("MNA", "nmos_cascode", None, "d1", "ncas", "fp", "vss"),
    ("MNB", "nmos_cascode", None, "out", "ncas", "fn", "vss"),
    ("MQA", "pmos_cascode", None, "d1", "pcas", "xa", "vdd"),
    ("MQB", "pmos_cascode", None, "out", "pcas", "xb", "vdd"),
    ("MLA", "mirror", None, "xa", "d1", "vdd", "vdd"),
    ("MLB", "mirror", None, "xb", "d1", "vdd", "vdd"),
)


@dataclass(frozen=True)
class Instance:
    name: str
    group: str
    role: str
    model: str
    width_um: float
    length_um: float
    drain: str
    gate: str
    source: str
    bulk: str


def finger_count(sizes, count, role):
    if count is None:
        return sizes.devices[role].fingers
    if isinstance(count, str):
        return sizes.devices[count].fingers
    return count


def instances(sizes):
    """Every finger of AZ1 as its own instance, so that each draws its own mismatch."""
    if not sizes.complete:
        raise SizesError(f"{sizes.path}: not every role of {sizes.circuit} is sized")
    found = []
    for group, role, count, drain, gate, source, bulk in GROUPS:
        device = sizes.devices[role]
        for finger in range(1, finger_count(sizes, count, role) + 1):
            # a series stack shares its gate, with inner nets of its own
            nets = [drain] + [f"{group.lower()}{finger}_{step}" for step in range(1, device.series)] + [source]
            for step in range(device.series):
                name = f"{group}{finger}" if device.series == 1 else f"{group}{finger}S{step + 1}"
                found.append(Instance(name, group, role, device.model, device.finger_width_um,
                                      device.length_um, nets[step], gate, nets[step + 1], bulk))
    return found


def spice(sizes, name="az1"):
    """The subcircuit as plain SPICE, for runs outside xschem."""
    lines = [f".subckt {name} {' '.join(port for port, _ in PORTS)}"]
    for item in instances(sizes):
        lines.append(f"X{item.name} {item.drain} {item.gate} {item.source} {item.bulk} {item.model} "
                     f"L={item.length_um:g} W={item.width_um:g} nf=1 mult=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
