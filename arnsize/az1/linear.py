"""Small-signal circuit solved over frequency"""

import math
from dataclasses import dataclass

import numpy as np
import scipy.linalg
from scipy.optimize import brentq

TERMINALS = ("d", "g", "s")
# capacitances as C_xy = dQx/dVy, x and y among drain, gate and source; the bulk row closes each column
MATRIX = {(x, y): f"c{x}{y}" for x in TERMINALS for y in TERMINALS}
BULK_COLUMN = {x: f"c{x}b" for x in TERMINALS}


class SolveError(Exception):
    pass


@dataclass(frozen=True)
class NoiseSource:
    """A current noise source between two nets, with its density (A^2/Hz) as a function of frequency."""
    name: str
    group: str
    plus: str
    minus: str
    density: object


class Circuit:
    """Node equations of a linear circuit: currents into each node from conductances, transconductances
    and capacitances, with some nets held at fixed voltages (the rails and the driven inputs)."""

    def __init__(self, held):
        self.held = dict(held)
        self.nets = []
        self.index = {}
        self.conductance = {}
        self.capacitance = {}
        self.noise = []

    def net(self, name):
        if name not in self.index:
            self.index[name] = len(self.nets)
            self.nets.append(name)
        return self.index[name]

    def _add(self, table, row, column, value):
        if value == 0:
            return
        if not math.isfinite(value):
            raise SolveError(f"a value between {row} and {column} is not finite ({value!r})")
        key = (self.net(row), self.net(column))
        table[key] = table.get(key, 0.0) + value

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        """A two-terminal conductance and capacitance between nets a and b."""
        for table, value in ((self.conductance, conductance), (self.capacitance, capacitance)):
            self._add(table, a, a, value)
            self._add(table, b, b, value)
            self._add(table, a, b, -value)
            self._add(table, b, a, -value)

    def transconductance(self, plus, minus, control_plus, control_minus, gm):
        """A current gm (v(control_plus) - v(control_minus)) drawn from net plus and delivered into net
        minus, as a drain current flows from drain to source."""
        self._add(self.conductance, plus, control_plus, gm)
        self._add(self.conductance, plus, control_minus, -gm)
        self._add(self.conductance, minus, control_plus, -gm)
        self._add(self.conductance, minus, control_minus, gm)

    def transistor(self, name, group, drain, gate, source, bulk, gm, gds, gmb, capacitance, noise=None):
        """A finger group: gm, gds and gmb, every entry of its capacitance matrix, its junctions and
        gate overlaps, and its drain noise from drain to source."""
        nets = {"d": drain, "g": gate, "s": source, "b": bulk}
        self.transconductance(drain, source, gate, source, gm)
        self.admittance(drain, source, conductance=gds)
        self.transconductance(drain, source, bulk, source, gmb)

        # each charge row against every voltage; the bulk's row is what the other three leave
        for x in TERMINALS:
            for y in TERMINALS:
                value = capacitance[MATRIX[(x, y)]]
                self._add(self.capacitance, nets[x], nets[y], value)
                self._add(self.capacitance, nets["b"], nets[y], -value)
            value = capacitance[BULK_COLUMN[x]]
            self._add(self.capacitance, nets[x], nets["b"], value)
            self._add(self.capacitance, nets["b"], nets["b"], -value)
        self.admittance(drain, bulk, capacitance=capacitance["capbd"])
        self.admittance(source, bulk, capacitance=capacitance["capbs"])
        self.admittance(gate, drain, capacitance=capacitance["cgdo"])
        self.admittance(gate, source, capacitance=capacitance["cgso"])
        self.admittance(gate, bulk, capacitance=capacitance["cgbo"])
        if noise is not None:
            self.noise.append(NoiseSource(name, group, drain, source, noise))

    def free(self):
        return [net for net in self.nets if net not in self.held]

    # matrices over the free nets, and the columns of the held ones
    def _matrices(self):
        free = self.free()
        if not free:
            raise SolveError("the circuit has no free net")
        position = {net: k for k, net in enumerate(free)}
        size = len(free)
        held = [net for net in self.nets if net in self.held]
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        g_held = np.zeros((size, len(held)))
        c_held = np.zeros((size, len(held)))
        for table, inner, outer in ((self.conductance, g, g_held), (self.capacitance, c, c_held)):
            for (row, column), value in table.items():
                row_net, column_net = self.nets[row], self.nets[column]
                if row_net not in position:
                    continue
                if column_net in position:
                    inner[position[row_net], position[column_net]] += value
                elif column_net in self.held:
                    outer[position[row_net], held.index(column_net)] += value
        drive = np.array([self.held[net] for net in held], dtype=float)
        return free, position, g, c, g_held @ drive, c_held @ drive

    def solve(self, frequencies, inject=None, driven=True):
        """Voltages of the free nets at each frequency, driven by the held nets' voltages (all held at
        zero when not driven) and, with inject, by a unit current into that net.
        Returns (nets, array [frequency, net])."""
        free, position, g, c, g_drive, c_drive = self._matrices()
        if not driven:
            g_drive, c_drive = 0 * g_drive, 0 * c_drive
        omega, matrices = _pencil(g, c, frequencies)
        right = -(g_drive[None, :] + omega[:, None] * c_drive[None, :])
        if inject is not None:
            right[:, position[inject]] += 1.0
        try:
            voltages = np.linalg.solve(matrices, right[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            raise SolveError("the node equations are singular") from None
        if not np.all(np.isfinite(voltages)):
            raise SolveError("the node equations gave values that are not finite")
        return free, voltages

    def transfer(self, frequencies, output):
        free, voltages = self.solve(frequencies)
        return voltages[:, free.index(output)]

    def transimpedances(self, frequencies, output):
        """Voltage at the output for a unit current into each free net, at each frequency: one
        solve of the transposed equations."""
        free, position, g, c, _, _ = self._matrices()
        omega, matrices = _pencil(g, c, frequencies)
        matrices = np.transpose(matrices, (0, 2, 1))
        unit = np.zeros((omega.size, len(free), 1), dtype=complex)
        unit[:, position[output], 0] = 1.0
        try:
            rows = np.linalg.solve(matrices, unit)[:, :, 0]
        except np.linalg.LinAlgError:
            raise SolveError("the node equations are singular") from None
        return {net: rows[:, k] for net, k in position.items()}

    def output_noise(self, frequencies, output):
        """Output noise density (V^2/Hz) of each noise source at each frequency."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        rows = self.transimpedances(frequencies, output)
        zero = np.zeros(frequencies.size)
        found = {}
        for source in self.noise:
            through = rows.get(source.plus, zero) - rows.get(source.minus, zero)
            found[source.name] = np.abs(through) ** 2 * np.array([source.density(f) for f in frequencies])
        return found

    def poles(self):
        """Natural frequencies s (rad/s) of the free nets, the finite ones."""
        _, _, g, c, _, _ = self._matrices()
        return _finite(scipy.linalg.eig(g, -c, right=False))

    def zeros(self, output):
        """Zeros s (rad/s) of the transfer from the held nets' drive to the output."""
        free, position, g, c, g_drive, c_drive = self._matrices()
        size = len(free)
        a = np.zeros((size + 1, size + 1))
        b = np.zeros((size + 1, size + 1))
        a[:size, :size], b[:size, :size] = g, c
        a[:size, size], b[:size, size] = g_drive, c_drive
        a[size, position[output]] = 1.0
        return _finite(scipy.linalg.eig(a, -b, right=False))


def _pencil(g, c, frequencies):
    """j omega at each frequency, and G + j omega C stacked over them."""
    omega = 2j * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
    return omega, g[None, :, :] + omega[:, None, None] * c[None, :, :]


def _finite(values, limit=1e15):
    values = np.asarray(values)
    kept = values[np.isfinite(values) & (np.abs(values) < limit)]
    return np.sort_complex(kept)


@dataclass
class Response:
    dc_gain: float
    ugb_hz: float
    phase_margin_deg: float


def loop_figures(circuit, output, low_hz=0.1, high_hz=1e9, per_decade=40):
    """DC gain at low_hz, the first fall of the gain through 1 and the phase margin there, the phase
    taken continuously from low_hz as ngspice's cph does; no crossing gives NaN for both."""
    decades = math.log10(high_hz / low_hz)
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), int(round(decades * per_decade)) + 1)
    response = circuit.transfer(grid, output)
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    if magnitude[0] <= 1:
        return Response(float(magnitude[0]), math.nan, math.nan)
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        return Response(float(magnitude[0]), math.nan, math.nan)
    upper = int(below[0])
    lower = upper - 1

    # refine the crossing in log frequency
    def log_gain(log_f):
        return math.log(abs(circuit.transfer([10 ** log_f], output)[0]))

    log_ugb = brentq(log_gain, math.log10(grid[lower]), math.log10(grid[upper]), xtol=1e-9)
    ugb = 10 ** log_ugb
    at_ugb = circuit.transfer([ugb], output)[0]
    step = math.remainder(float(np.angle(at_ugb)) - float(phase[lower]), 2 * math.pi)
    phase_ugb = math.degrees(float(phase[lower]) + step)
    return Response(float(magnitude[0]), ugb, 180.0 + phase_ugb)

