"""AZ1 topology"""

import ast
import math
import re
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

AREA_KEYS = ("ad", "as", "pd", "ps", "nrd", "nrs")

# Values are written with six significant digits, so they are held to the kit's within 1e-5.
AREA_TOLERANCE = 1e-5

PARAMETER = re.compile(r"""([A-Za-z_]\w*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}]+)""")


class NetlistError(Exception):
    pass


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


def stack_net(group, step):
    """An inner net of a series stack, shared by the group's fingers in the linear circuit."""
    return f"{group.lower()}_{step}"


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


def finger_areas(width_um, fingers=1):
    """Drain and source areas (um2), perimeters (um) and squares of a device, as the kit's xschem symbols give them."""
    drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
    finger = width_um / fingers
    return {"ad": drains * finger * 0.29, "as": sources * finger * 0.29,
            "pd": 2 * drains * (finger + 0.29), "ps": 2 * sources * (finger + 0.29),
            "nrd": 0.29 / width_um, "nrs": 0.29 / width_um}


def spice(sizes, name="az1"):
    """The subcircuit as plain SPICE, for runs outside xschem."""
    lines = [f".subckt {name} {' '.join(port for port, _ in PORTS)}"]
    for item in instances(sizes):
        areas = " ".join(f"{key}={value:.6g}" for key, value in finger_areas(item.width_um).items())
        lines.append(f"X{item.name} {item.drain} {item.gate} {item.source} {item.bulk} {item.model} "
                     f"L={item.length_um:g} W={item.width_um:g} nf=1 {areas} mult=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# netlist reading

@dataclass(frozen=True)
class NetlistInstance:
    name: str
    line: int
    nets: tuple
    model: str
    parameters: dict


def joined_lines(text):
    """Numbered lines with their continuation lines joined on."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"netlist line {number}: continuation line with nothing to continue")
            start, previous = joined[-1]
            joined[-1] = (start, f"{previous} {line[1:].strip()}")
        else:
            joined.append((number, line))
    return joined


def netlist_instances(text, name="az1"):
    """The transistor instances of one subcircuit of a netlist, with their parameters as written."""
    found, inside, opened, closed = [], False, False, False
    for number, line in joined_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            if inside:
                raise NetlistError(f"netlist line {number}: .subckt inside {name}")
            inside = len(tokens) > 1 and tokens[1].lower() == name.lower()
            opened = opened or inside
            continue
        if head == ".ends":
            closed = closed or inside
            inside = False
            continue
        if not inside:
            continue
        if head[0] not in "xm":
            raise NetlistError(f"netlist line {number}: {tokens[0]} in {name} is not a transistor")
        found.append(_instance(line, number))
    if not opened:
        raise NetlistError(f"netlist: no subcircuit {name}")
    if not closed:
        raise NetlistError(f"netlist: subcircuit {name} has no .ends")
    if not found:
        raise NetlistError(f"netlist: subcircuit {name} has no instances")
    return found


def _instance(line, number):
    first = PARAMETER.search(line)
    head = (line[:first.start()] if first else line).split()
    if len(head) != 6:
        raise NetlistError(f"netlist line {number}: {line.split()[0]} needs four nets and a model")
    parameters, end = {}, first.start() if first else len(line)
    for match in PARAMETER.finditer(line, end):
        if line[end:match.start()].strip():
            raise NetlistError(f"netlist line {number}: cannot read {line[end:match.start()].strip()!r}")
        key = match[1].lower()
        if key in parameters:
            raise NetlistError(f"netlist line {number}: {head[0]} gives {key} twice")
        parameters[key] = match[2].strip("'\"{}")
        end = match.end()
    if line[end:].strip():
        raise NetlistError(f"netlist line {number}: cannot read {line[end:].strip()!r}")
    return NetlistInstance(head[0], number, tuple(head[1:5]), head[5], parameters)


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
             ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b}


def evaluate(expression, names, where):
    """A parameter expression of the kit's symbols: numbers, the instance's own parameters, + - * / and int()."""
    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in names:
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.Div) and right == 0:
                raise NetlistError(f"{where}: division by zero in {expression!r}")
            return OPERATORS[type(node.op)](left, right)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int"
                and len(node.args) == 1 and not node.keywords):
            return float(math.trunc(value(node.args[0])))
        raise NetlistError(f"{where}: cannot evaluate {expression!r}")

    try:
        tree = ast.parse(expression.strip(), mode="eval")
    except SyntaxError:
        raise NetlistError(f"{where}: cannot evaluate {expression!r}") from None
    return value(tree.body)


def area_misses(text, name="az1"):
    """Every area, perimeter or square count of the subcircuit's transistors that is missing or differs from
    the kit's, one line each; an empty list when all are there."""
    misses = []
    for instance in netlist_instances(text, name):
        where = f"netlist line {instance.line}: {instance.name}"
        names = {}
        for key, label in (("w", "W"), ("nf", "nf")):
            if key not in instance.parameters:
                raise NetlistError(f"{where} has no {label}")
            names[key] = evaluate(instance.parameters[key], {}, where)
        if names["w"] <= 0 or names["nf"] < 1 or names["nf"] != int(names["nf"]):
            raise NetlistError(f"{where}: W={names['w']:g} nf={names['nf']:g} is no device")
        expected = finger_areas(names["w"], int(names["nf"]))
        for key in AREA_KEYS:
            if key not in instance.parameters:
                misses.append(f"{where} has no {key}")
                continue
            value = evaluate(instance.parameters[key], names, where)
            if not math.isclose(value, expected[key], rel_tol=AREA_TOLERANCE):
                misses.append(f"{where} has {key}={value:.6g}, the kit gives {expected[key]:.6g} for W={names['w']:g}")
    return misses
