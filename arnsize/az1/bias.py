"""AZ1 bias solve"""

import math
from dataclasses import dataclass, field

import numpy as np

from arnsize import kit as kit_module
from arnsize.az1 import circuit
from arnsize.sizes import SizesError
from arnsize.tables import TableError

# Newton steps of the whole bias network, every condition at once
STEPS = 60
# a step this small leaves an error of its square, so it is the last
LAST_STEP_V = 1e-6
LARGEST_STEP_V = 0.1
LARGEST_STEP_LOG = 0.2
# the least drain voltage that the signal path's cascodes, mirror and pair are read at
LEAST_VDS_V = 0.05
# vgs of the first guess, and the starting drop of the degeneration
GUESS_VGS_V = (0.2, 0.5, 0.8, 1.1, 1.4, 1.7)
GUESS_DROP_V = 0.15
GUESS_TRIODE_V = 0.05


@dataclass
class Form:
    """An affine form of the unknowns, with a constant for each condition and an optional floor."""
    terms: dict = field(default_factory=dict)
    constant: object = 0.0
    floor: float = None


@dataclass
class Equation:
    """One finger of a device role carrying a current: log of its table current equals log of the current."""
    name: str
    role: str
    vgs: Form
    vds: Form
    vsb: Form
    # the current is scale times the reference unit, the cascode branch or the pair's current
    base: str
    scale: float
    checked: bool = True


class Network:
    """The bias network's unknowns and equations for the sizes."""

    def __init__(self, sizes, vdd, vcm, output_v):
        devices = sizes.devices
        self.sizes = sizes
        self.unknowns = []
        self.equations = []
        self.sink_fingers = devices["sink"].fingers

        def unknown(name):
            self.unknowns.append(name)
            return name

        # reference: the unit sink diode over its degeneration finger
        sink_gate, drop = unknown("sink_gate"), unknown("drop")
        self.add("reference diode", "sink", Form({sink_gate: 1}), Form({sink_gate: 1}), Form({drop: 1}), "unit", 1)
        self.add("reference degeneration", "degeneration", Form({sink_gate: 1, drop: 1}), Form({drop: 1}), Form(),
                 "unit", 1, checked=False)

        # pbias diode
        pbias_gate = unknown("pbias_gate")
        self.add("pbias diode", "tail", Form({pbias_gate: 1}), Form({pbias_gate: 1}), Form(), "unit", 1)

        # pcas stack, its voltages taken down from vdd, and ncas stack above the drop
        self.stacks = {}
        for group, role, base in (("MCP", "pcas_bias", None), ("MNN", "ncas_bias", drop)):
            series = devices[role].series
            gate = unknown(f"{role}_gate")
            sources = [base] + [unknown(f"{role}_{step}") for step in range(1, series)]
            self.stacks[group] = (gate, sources[1:])
            for step in range(series - 1):
                lower, upper = sources[step], sources[step + 1]
                self.add(f"{role} finger {step + 1}", role, _less({gate: 1}, lower),
                         _less({upper: 1}, lower), _form(lower), "unit", 1, checked=False)
            top = sources[-1]
            self.add(f"{role} diode", role, _less({gate: 1}, top), _less({gate: 1}, top), _form(top), "unit", 1)

        # signal path, for the pair's current
        xa, d1, xb, fp, fn, tail, pair = (unknown(name) for name in ("xa", "d1", "xb", "fp", "fn", "tail",
                                                                     "log_pair"))
        pcas_gate, ncas = self.stacks["MCP"][0], self.stacks["MNN"][0]
        upper, mirror, lower = devices["pmos_cascode"], devices["mirror"], devices["nmos_cascode"]
        self.add("pmos cascode source", "pmos_cascode", Form({xa: 1, pcas_gate: 1}, -vdd),
                 Form({xa: 1, d1: -1}, floor=LEAST_VDS_V), Form({xa: -1}, vdd), "cascode", 1 / upper.fingers)
        self.add("mirror gate", "mirror", Form({d1: -1}, vdd), Form({xa: -1}, vdd), Form(), "cascode",
                 1 / mirror.fingers)
        self.add("output cascode source", "pmos_cascode", Form({xb: 1, pcas_gate: 1}, -vdd),
                 Form({xb: 1}, -output_v, floor=LEAST_VDS_V), Form({xb: -1}, vdd), "cascode", 1 / upper.fingers)
        self.add("folding node fp", "nmos_cascode", Form({ncas: 1, fp: -1}), Form({d1: 1, fp: -1}, floor=LEAST_VDS_V),
                 Form({fp: 1}), "cascode", 1 / lower.fingers)
        self.add("folding node fn", "nmos_cascode", Form({ncas: 1, fn: -1}),
                 Form({fn: -1}, output_v, floor=LEAST_VDS_V), Form({fn: 1}), "cascode", 1 / lower.fingers)
        self.add("pair source", "input_pair", Form({tail: 1}, -vcm), Form({tail: 1, fn: -1}, floor=LEAST_VDS_V),
                 Form(), "pair", 1 / devices["input_pair"].fingers)

        # the tail passes twice the pair's current at its own drain voltage
        self.add("tail current", "tail", Form({pbias_gate: 1}), Form({tail: -1}, vdd, floor=None), Form(), "pair",
                 2 / devices["tail"].fingers, checked=False)
        self.index = {name: position for position, name in enumerate(self.unknowns)}

    def add(self, name, role, vgs, vds, vsb, base, scale, checked=True):
        self.equations.append(Equation(name, role, vgs, vds, vsb, base, scale, checked))


def _form(name):
    return Form({name: 1}) if name is not None else Form()


def _less(terms, name):
    """terms minus one unknown (or nothing, for a stack that starts at its rail)."""
    terms = dict(terms)
    if name is not None:
        terms[name] = terms.get(name, 0) - 1
    return Form(terms)


@dataclass
class Solved:
    nodes: dict
    unit: float
    pair_current: float
    cascode_current: float


def solve(sizes, cases, output_v):
    """Node voltages of the sized OTA at each case (tables, condition), solved together by damped Newton
    steps over the whole bias network. The tail's current is read at the tail's own drain voltage; the
    other mirrors are taken as ideal."""
    if sizes.reference_ua is None:
        raise SizesError(f"{sizes.path}: no reference_ua, which the prediction needs")
    count = len(cases)
    vdd = np.array([condition.vdd for _, condition in cases])
    vcm = np.array([condition.vcm for _, condition in cases])
    unit = sizes.reference_ua * 1e-6 * np.array([condition.reference for _, condition in cases])
    network = Network(sizes, vdd, vcm, output_v)
    system = _System(network, [tables for tables, _ in cases], count)
    system.check_fixed_densities(unit)

    state = system.guess(unit, vdd, vcm, output_v)
    for _ in range(STEPS):
        residual, jacobian = system.residual(state, unit, slopes=True)
        try:
            step = np.linalg.solve(jacobian, -residual[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            raise TableError("the bias network is singular, so the bias did not settle") from None
        largest = np.where(system.is_log, LARGEST_STEP_LOG, LARGEST_STEP_V)
        scale = np.min(np.minimum(1.0, largest / np.maximum(np.abs(step), 1e-300)), axis=1, keepdims=True)
        state = system.keep_branch_current(state, state + scale * step, unit)
        if np.all(np.abs(step) < LAST_STEP_V):
            break
    else:
        raise TableError(f"the bias did not settle in {STEPS} Newton steps")
    system.check_solution(state, unit)
    return [system.nodes(state[case], case, unit, vdd, vcm, output_v) for case in range(count)]


class _System:
    """The equations of the network as arrays over the cases."""

    def __init__(self, network, tables, count):
        self.network, self.tables, self.count = network, tables, count
        sizes = network.sizes
        size = len(network.unknowns)
        self.is_log = np.array([name == "log_pair" for name in network.unknowns])
        self.devices = [sizes.devices[equation.role] for equation in network.equations]
        self.table_rows = [[tables[case](device) for device in self.devices] for case in range(count)]
        self.bank = tables[0].bank_for([table for row in self.table_rows for table in row])
        for row in self.table_rows:
            for table, device in zip(row, self.devices):
                table._length_brackets(device.length_um)
        self.lengths = np.array([device.length_um for device in self.devices] * count)
        self.forms = {}
        for axis in ("vgs", "vds", "vsb"):
            matrix = np.zeros((len(network.equations), size))
            constant = np.zeros((count, len(network.equations)))
            floor = np.full(len(network.equations), -np.inf)
            for row, equation in enumerate(network.equations):
                form = getattr(equation, axis)
                for name, value in form.terms.items():
                    matrix[row, network.index[name]] += value
                constant[:, row] = np.broadcast_to(form.constant, (count,))
                if form.floor is not None:
                    floor[row] = form.floor
            self.forms[axis] = (matrix, constant, floor)

        # the tail's drain is read at least at its table's first drain voltage
        for row, equation in enumerate(network.equations):
            if equation.name == "tail current":
                self.forms["vds"][2][row] = max(table.vds[0] for table in (case[row] for case in self.table_rows))
        self.bases = [equation.base for equation in network.equations]
        self.scales = np.array([equation.scale for equation in network.equations])
        self._usable = None

    def arguments(self, state):
        found, slopes = {}, {}
        for axis, (matrix, constant, floor) in self.forms.items():
            value = state @ matrix.T + constant
            found[axis] = np.maximum(value, floor)
            slopes[axis] = np.where(value >= floor, 1.0, 0.0)[:, :, None] * matrix[None, :, :]
        return found, slopes

    def currents(self, state, unit):
        """Log of each equation's current and its slope against the unknowns."""
        pair = np.exp(state[:, self.network.index["log_pair"]])
        cascode = unit * self.network.sink_fingers - pair
        logs = np.zeros((self.count, len(self.bases)))
        slopes = np.zeros((self.count, len(self.bases), len(self.network.unknowns)))
        column = self.network.index["log_pair"]
        for row, base in enumerate(self.bases):
            if base == "unit":
                logs[:, row] = np.log(unit * self.scales[row])
            elif base == "pair":
                logs[:, row] = np.log(pair * self.scales[row])
                slopes[:, row, column] = 1.0
            else:
                logs[:, row] = np.log(cascode * self.scales[row])
                slopes[:, row, column] = -pair / cascode
        return logs, slopes

    def evaluate(self, arguments, slopes=False, strict=False):
        shape = (self.count, len(self.bases))
        found = self.bank.log_current([table for row in self.table_rows for table in row], self.lengths,
                                      arguments["vgs"].ravel(), arguments["vds"].ravel(), arguments["vsb"].ravel(),
                                      slopes=slopes, strict=strict)
        if not slopes:
            return found.reshape(shape), None
        values, partials = found
        return values.reshape(shape), [partial.reshape(shape) for partial in partials]

    def residual(self, state, unit, slopes=False):
        arguments, argument_slopes = self.arguments(state)
        logs, log_slopes = self.currents(state, unit)
        values, partials = self.evaluate(arguments, slopes)
        residual = values - logs
        if not slopes:
            return residual, None
        jacobian = sum(partial[:, :, None] * argument_slopes[axis]
                       for partial, axis in zip(partials, ("vgs", "vds", "vsb"))) - log_slopes
        return residual, jacobian

    def keep_branch_current(self, state, proposed, unit):
        """The proposed state, with the pair's current held below what the sinks carry."""
        column = self.network.index["log_pair"]
        ceiling = np.log(unit * self.network.sink_fingers * 0.999)
        proposed[:, column] = np.minimum(proposed[:, column], ceiling)
        return proposed

    # first guess from a coarse inversion of each role's current against its gate voltage

    def guess(self, unit, vdd, vcm, output_v):
        network = self.network
        devices = network.sizes.devices
        roles = ("sink", "tail", "pcas_bias", "ncas_bias", "pmos_cascode", "mirror", "nmos_cascode", "input_pair")
        chosen = [devices[role] for role in roles]
        grid = np.array(GUESS_VGS_V)
        curves = self._curves([(self.tables[case](device), device.length_um) for case in range(self.count)
                               for device in chosen], grid).reshape(self.count, len(chosen), grid.size)

        # currents of the ideal mirrors, and the gate voltage that carries each
        pair = unit * devices["tail"].fingers / 2
        cascode = np.maximum(unit * network.sink_fingers - pair, 0.1 * unit)
        fingers = [1, 1, 1, 1, devices["pmos_cascode"].fingers, devices["mirror"].fingers,
                   devices["nmos_cascode"].fingers, devices["input_pair"].fingers]
        bases = [unit] * 4 + [cascode] * 3 + [pair]
        targets = np.log(np.stack([base / count for base, count in zip(bases, fingers)], axis=-1))
        upper = np.clip(np.sum(curves < targets[:, :, None], axis=-1), 1, grid.size - 1)
        low = np.take_along_axis(curves, (upper - 1)[:, :, None], axis=-1)[:, :, 0]
        high = np.take_along_axis(curves, upper[:, :, None], axis=-1)[:, :, 0]
        fraction = np.clip((targets - low) / np.maximum(high - low, 1e-12), 0.0, 1.0)
        gates = dict(zip(roles, (grid[upper - 1] + fraction * (grid[upper] - grid[upper - 1])).T))

        values = {"sink_gate": gates["sink"], "drop": np.full(self.count, GUESS_DROP_V), "pbias_gate": gates["tail"]}
        for group, role, base in (("MCP", "pcas_bias", 0.0), ("MNN", "ncas_bias", GUESS_DROP_V)):
            name, inner = network.stacks[group]
            for step, inner_name in enumerate(inner, 1):
                values[inner_name] = np.full(self.count, base + step * GUESS_TRIODE_V)
            values[name] = base + len(inner) * GUESS_TRIODE_V + gates[role]
        pcas = vdd - values[network.stacks["MCP"][0]]
        ncas = values[network.stacks["MNN"][0]]
        values["xa"] = values["xb"] = np.minimum(pcas + gates["pmos_cascode"], vdd - 0.05)
        values["d1"] = vdd - gates["mirror"]
        values["fp"] = values["fn"] = np.maximum(ncas - gates["nmos_cascode"], 0.05)
        values["tail"] = vcm + gates["input_pair"]
        values["log_pair"] = np.log(pair)
        return np.stack([values[name] for name in network.unknowns], axis=-1)

    def _curves(self, keys, grid):
        """Log current of each table and length against the guess's gate voltages, at 0.5 V of drain and no
        body bias, read once for each table and length and kept in the bank."""
        kept = self.bank.curves
        missing = list({(id(table), length): (table, length) for table, length in keys
                        if (id(table), length) not in kept}.values())
        if missing:
            tables = [table for table, _ in missing for _ in grid]
            lengths = np.repeat([length for _, length in missing], grid.size)
            logs = self.bank.log_current(tables, lengths, np.tile(grid, len(missing)),
                                         np.full(lengths.size, 0.5), np.zeros(lengths.size))
            for (table, length), curve in zip(missing, logs.reshape(len(missing), grid.size)):
                kept[(id(table), length)] = np.maximum.accumulate(curve)
        return np.array([kept[(id(table), length)] for table, length in keys])

    # checks of the solution

    def _ranges(self):
        """Usable density range of every equation's finger at each case."""
        if self._usable is None:
            found = np.array([[table.usable_range(device.length_um) for table, device in zip(row, self.devices)]
                              for row in self.table_rows])
            widths = np.array([[table.finger_width_um for table in row] for row in self.table_rows])
            self._usable = found[:, :, 0], found[:, :, 1], widths
        return self._usable

    def _check_densities(self, currents, rows):
        floor, ceiling, widths = self._ranges()
        density = currents / widths
        outside = ~((density >= floor) & (density <= ceiling)) & rows[None, :]
        if not outside.any():
            return
        case, row = (int(value[0]) for value in np.nonzero(outside))
        device = self.devices[row]
        raise TableError(f"{device.role} ({kit_module.short_name(device.model)}, fingers of "
                         f"{device.finger_width_um:g} um): {density[case, row]:.3g} A/um at L = "
                         f"{device.length_um:g} um is outside the usable density range {floor[case, row]:.3g} to "
                         f"{ceiling[case, row]:.3g} A/um ({self.network.equations[row].name})")

    def check_fixed_densities(self, unit):
        """Densities of the reference branches, which do not move with the solve."""
        checked = np.array([equation.checked and equation.base == "unit" for equation in self.network.equations])
        self._check_densities(unit[:, None] * self.scales[None, :], checked)

    def check_solution(self, state, unit):
        """Every finger inside its table and at a usable density, and the cascodes fed."""
        pair = np.exp(state[:, self.network.index["log_pair"]])
        cascode = unit * self.network.sink_fingers - pair
        if np.any(cascode <= 0):
            raise TableError("the sinks carry no more than the input pair, so the cascodes starve")
        arguments, _ = self.arguments(state)
        self.bank.check([table for row in self.table_rows for table in row], self.lengths,
                        arguments["vgs"].ravel(), arguments["vds"].ravel(), arguments["vsb"].ravel())
        bases = np.array(self.bases)
        currents = np.where(bases == "pair", pair[:, None], cascode[:, None]) * self.scales[None, :]
        checked = np.array([equation.checked and equation.base != "unit" for equation in self.network.equations])
        self._check_densities(currents, checked)

    def nodes(self, values, case, unit, vdd, vcm, output_v):
        network = self.network
        get = {name: float(values[position]) for position, name in enumerate(network.unknowns)}
        drop = get["drop"]
        nodes = {"vdd": float(vdd[case]), "vss": 0.0, "inp": float(vcm[case]), "inn": float(vcm[case]),
                 "out": output_v, "ibias": drop + get["sink_gate"]}
        for name in ("rref", "rpb", "rpc", "rnc", "sa", "sb"):
            nodes[name] = drop
        nodes["pbias"] = nodes["vdd"] - get["pbias_gate"]
        gate, inner = network.stacks["MCP"]
        nodes["pcas"] = nodes["vdd"] - get[gate]
        nodes.update({circuit.stack_net("MCP", step): nodes["vdd"] - get[name]
                      for step, name in enumerate(inner[::-1], 1)})
        gate, inner = network.stacks["MNN"]
        nodes["ncas"] = get[gate]
        nodes.update({circuit.stack_net("MNN", step): get[name] for step, name in enumerate(inner[::-1], 1)})
        for name in ("xa", "d1", "xb", "fp", "fn", "tail"):
            nodes[name] = get[name]
        pair = math.exp(get["log_pair"])
        return Solved(nodes, float(unit[case]), pair, float(unit[case]) * network.sink_fingers - pair)
