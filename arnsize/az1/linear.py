"""Small-signal circuit solved over frequency"""

import cmath
import math
import operator
from dataclasses import dataclass

import numpy as np
import scipy.linalg

TERMINALS = ("d", "g", "s")
# capacitances as C_xy = dQx/dVy, x and y among drain, gate and source; the bulk row closes each column
MATRIX = {(x, y): f"c{x}{y}" for x in TERMINALS for y in TERMINALS}
BULK_COLUMN = {x: f"c{x}b" for x in TERMINALS}
JUNCTIONS_AND_OVERLAPS = ("capbd", "capbs", "cgdo", "cgso", "cgbo")
# a finger group's values, in the order that its stamps read them
DEVICE_VALUES = ("gm", "gds", "gmb") + tuple(MATRIX.values()) + tuple(BULK_COLUMN.values()) + JUNCTIONS_AND_OVERLAPS
CAPACITANCE_KEYS = DEVICE_VALUES[3:]
CONDUCTANCE, CAPACITANCE = 0, 1
_capacitances = operator.itemgetter(*CAPACITANCE_KEYS)

# refinement of the unity-gain crossing, in decades of frequency
CROSSING_TOLERANCE = 1e-12
CROSSING_STEPS = 100
# the eigenvalue sweep: its shift in rad/s, every how many frequencies it is checked, and how closely
SWEEP_SHIFT = 1.0
SWEEP_CHECK = 50
SWEEP_AGREEMENT = 1e-6


def _device_stamps():
    """Every stamp of a finger group as (matrix, value slot, sign, row, column), the terminals numbered d, g,
    s, b. They are listed in the order of stamping one entry at a time, so that the sums and the order in
    which nets join the circuit are the same as that stamping gives."""
    drain, gate, source, bulk = range(4)
    stamps = []

    def transconductance(slot, plus, minus, control_plus, control_minus):
        stamps.extend([(CONDUCTANCE, slot, 1.0, plus, control_plus), (CONDUCTANCE, slot, -1.0, plus, control_minus),
                       (CONDUCTANCE, slot, -1.0, minus, control_plus), (CONDUCTANCE, slot, 1.0, minus, control_minus)])

    def admittance(kind, slot, a, b):
        stamps.extend([(kind, slot, 1.0, a, a), (kind, slot, 1.0, b, b), (kind, slot, -1.0, a, b),
                       (kind, slot, -1.0, b, a)])

    transconductance(0, drain, source, gate, source)
    admittance(CONDUCTANCE, 1, drain, source)
    transconductance(2, drain, source, bulk, source)

    # each charge row against every voltage; the bulk's row is what the other three leave
    slot = {name: k for k, name in enumerate(DEVICE_VALUES)}
    for x, row in zip(TERMINALS, (drain, gate, source)):
        for y, column in zip(TERMINALS, (drain, gate, source)):
            stamps.extend([(CAPACITANCE, slot[MATRIX[(x, y)]], 1.0, row, column),
                           (CAPACITANCE, slot[MATRIX[(x, y)]], -1.0, bulk, column)])
        stamps.extend([(CAPACITANCE, slot[BULK_COLUMN[x]], 1.0, row, bulk),
                       (CAPACITANCE, slot[BULK_COLUMN[x]], -1.0, bulk, bulk)])
    for name, a, b in (("capbd", drain, bulk), ("capbs", source, bulk), ("cgdo", gate, drain),
                       ("cgso", gate, source), ("cgbo", gate, bulk)):
        admittance(CAPACITANCE, slot[name], a, b)
    return tuple(stamps)


DEVICE_STAMPS = _device_stamps()
STAMP_KIND, STAMP_SLOT, STAMP_SIGN, STAMP_ROW, STAMP_COLUMN = (np.array(column) for column in zip(*DEVICE_STAMPS))
# each terminal's stamps as (place in stamp order, value slot), a stamp's row placed before its column
TOUCHES = tuple(
    tuple(sorted((2 * place + side, slot) for place, (_, slot, _, row, column) in enumerate(DEVICE_STAMPS)
                 for side, end in ((0, row), (1, column)) if end == terminal))
    for terminal in range(4))


class SolveError(Exception):
    pass


@dataclass(frozen=True)
class NoiseSource:
    """A current noise source between two nets, with its density (A^2/Hz) as a function of frequency. The
    density takes the whole array of frequencies and gives an array of the same shape."""
    name: str
    group: str
    plus: str
    minus: str
    density: object
    # white density, 1/f density at 100 Hz and 1/f slope, where the density follows that law
    law: tuple = None


class Circuit:
    """Node equations of a linear circuit: currents into each node from conductances, transconductances
    and capacitances, with some nets held at fixed voltages (the rails and the driven inputs)."""

    def __init__(self, held):
        self.held = dict(held)
        self.nets = []
        self.index = {}
        self.noise = []
        # stamps as added: finger groups whole, other entries one at a time, each with its call's number
        self._calls = 0
        self._devices = []
        self._entries = []
        self._key = None
        self._built = None
        self._last_rows = None

    def net(self, name):
        if name not in self.index:
            self.index[name] = len(self.nets)
            self.nets.append(name)
        return self.index[name]

    def _add(self, kind, row, column, value):
        if value == 0:
            return
        if not math.isfinite(value):
            raise SolveError(f"a value between {row} and {column} is not finite ({value!r})")
        self._entries.append((self._calls, kind, self.net(row), self.net(column), value))

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        """A two-terminal conductance and capacitance between nets a and b."""
        self._calls += 1
        for kind, value in ((CONDUCTANCE, conductance), (CAPACITANCE, capacitance)):
            self._add(kind, a, a, value)
            self._add(kind, b, b, value)
            self._add(kind, a, b, -value)
            self._add(kind, b, a, -value)

    def transconductance(self, plus, minus, control_plus, control_minus, gm):
        """A current gm (v(control_plus) - v(control_minus)) drawn from net plus and delivered into net
        minus, as a drain current flows from drain to source."""
        self._calls += 1
        self._add(CONDUCTANCE, plus, control_plus, gm)
        self._add(CONDUCTANCE, plus, control_minus, -gm)
        self._add(CONDUCTANCE, minus, control_plus, -gm)
        self._add(CONDUCTANCE, minus, control_minus, gm)

    def transistor(self, name, group, drain, gate, source, bulk, gm, gds, gmb, capacitance, noise=None,
                   noise_law=None):
        """A finger group: gm, gds and gmb, every entry of its capacitance matrix, its junctions and
        gate overlaps, and its drain noise from drain to source, given as a function of frequency and, where
        it is white plus 1/f, as the law (white, 1/f at 100 Hz, slope) that noise follows."""
        self._calls += 1
        values = (gm, gds, gmb) + _capacitances(capacitance)
        if not math.isfinite(sum(values)):
            for key, value in zip(DEVICE_VALUES, values):
                if not math.isfinite(value):
                    raise SolveError(f"{key} of {name} is not finite ({value!r})")

        # A net joins the circuit at its first stamp that is not zero, so new nets are taken in stamp order.
        terminals = (drain, gate, source, bulk)
        if not all(net in self.index for net in terminals):
            first = []
            for terminal, touches in enumerate(TOUCHES):
                for place, slot in touches:
                    if values[slot] != 0:
                        first.append((place, terminal))
                        break
            for _, terminal in sorted(first):
                self.net(terminals[terminal])
        # a terminal that has not joined goes to the spare place, since its stamps are all zero
        self._devices.append((self._calls, tuple(self.index.get(net, -1) for net in terminals), values))
        if noise is not None:
            self.noise.append(NoiseSource(name, group, drain, source, noise, noise_law))

    def free(self):
        return [net for net in self.nets if net not in self.held]

    def _stamped(self, place, size):
        """Conductance and capacitance matrices, stacked, with every net at its place among size places
        and the stamps summed in the order that they were added."""
        rows, columns, values, calls, kinds = [], [], [], [], []
        if self._devices:
            call, nets, device_values = zip(*self._devices)
            nets = place[np.array(nets)]
            device_values = np.array(device_values, dtype=float)
            rows.append(nets[:, STAMP_ROW].ravel())
            columns.append(nets[:, STAMP_COLUMN].ravel())
            values.append((device_values[:, STAMP_SLOT] * STAMP_SIGN).ravel())
            calls.append(np.repeat(np.array(call), len(DEVICE_STAMPS)))
            kinds.append(np.tile(STAMP_KIND, len(call)))
        if self._entries:
            call, kind, row, column, value = zip(*self._entries)
            rows.append(place[np.array(row)])
            columns.append(place[np.array(column)])
            values.append(np.array(value, dtype=float))
            calls.append(np.array(call))
            kinds.append(np.array(kind))
        if not calls:
            return np.zeros((2, size, size))
        order = np.argsort(np.concatenate(calls), kind="stable")
        flat = (np.concatenate(kinds) * size + np.concatenate(rows)) * size + np.concatenate(columns)
        summed = np.bincount(flat[order], weights=np.concatenate(values)[order], minlength=2 * size * size)
        return summed.reshape(2, size, size)

    # matrices over the free nets, and the drive of the held ones, kept until the circuit changes
    def _matrices(self):
        key = (self._calls, len(self.nets), tuple(self.held.items()))
        if key == self._key:
            return self._built
        free = self.free()
        if not free:
            raise SolveError("the circuit has no free net")
        position = {net: k for k, net in enumerate(free)}

        # free nets first, then the held ones, then a spare place for a terminal with no stamp but zeros
        held = [net for net in self.nets if net in self.held]
        place = np.empty(len(self.nets) + 1, dtype=int)
        place[[self.index[net] for net in free + held]] = np.arange(len(self.nets))
        place[-1] = len(self.nets)
        stacked = self._stamped(place, len(self.nets) + 1)
        drive = np.array([self.held[net] for net in held], dtype=float)
        count = len(free)
        g, c = (np.ascontiguousarray(stacked[kind, :count, :count]) for kind in (CONDUCTANCE, CAPACITANCE))
        g_drive, c_drive = (stacked[kind, :count, count:count + len(held)] @ drive
                            for kind in (CONDUCTANCE, CAPACITANCE))
        for array in (g, c, g_drive, c_drive):
            array.setflags(write=False)
        self._built, self._key = (free, position, g, c, g_drive, c_drive), key
        self._last_rows = None
        return self._built

    def _rows(self, frequencies, output):
        """Voltage at the output for a unit current into each free net, as an array [frequency, net]: one
        solve of the transposed equations, kept for the next call at the same frequencies."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        _, position, _, _, _, _ = self._matrices()
        if output not in position:
            raise SolveError(f"{output} is not a free net of the circuit")
        key = (output, frequencies.tobytes())
        if self._last_rows is not None and self._last_rows[0] == key:
            return self._last_rows[1]
        rows = _rows_direct(_stacked([self], output), frequencies, output)[0]
        rows.setflags(write=False)
        self._last_rows = (key, rows)
        return rows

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
        """Voltage at the output driven by the held nets, at each frequency."""
        _, _, _, _, g_drive, c_drive = self._matrices()
        rows = self._rows(frequencies, output)
        omega = 2j * np.pi * np.atleast_1d(np.asarray(frequencies, dtype=float))
        return -(rows @ g_drive + (rows @ c_drive) * omega)

    def transimpedances(self, frequencies, output):
        """Voltage at the output for a unit current into each free net, at each frequency."""
        _, position, _, _, _, _ = self._matrices()
        rows = self._rows(frequencies, output)
        return {net: rows[:, k] for net, k in position.items()}

    def output_noise(self, frequencies, output):
        """Output noise density (V^2/Hz) of each noise source at each frequency."""
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        _, position, _, _, _, _ = self._matrices()
        rows = self._rows(frequencies, output)
        if not self.noise:
            return {}

        # every source's gain at once, a held net reading the zero column
        padded = np.concatenate([rows, np.zeros((frequencies.size, 1))], axis=1)
        spare = rows.shape[1]
        plus = [position.get(source.plus, spare) for source in self.noise]
        minus = [position.get(source.minus, spare) for source in self.noise]
        gains = np.abs(padded[:, plus] - padded[:, minus]) ** 2

        # densities, by their law where every source gives one
        if all(source.law is not None for source in self.noise):
            white, flicker, slope = (np.array(values, dtype=float) for values in zip(*(source.law
                                                                                      for source in self.noise)))
            densities = white[None, :] + flicker[None, :] * (100.0 / frequencies[:, None]) ** slope[None, :]
        else:
            columns = []
            for source in self.noise:
                density = np.asarray(source.density(frequencies), dtype=float)
                if density.shape != frequencies.shape:
                    raise SolveError(f"the noise density of {source.name} has shape {density.shape} for "
                                     f"{frequencies.size} frequencies")
                columns.append(density)
            densities = np.stack(columns, axis=1)
        found = gains * densities
        return {source.name: found[:, k] for k, source in enumerate(self.noise)}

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
    return loop_figures_many([circuit], output, low_hz, high_hz, per_decade)[0]


# circuits of one topology, solved together

def _stacked(circuits, output):
    """The matrices of circuits with the same free nets, stacked over the circuits; None where their free
    nets differ."""
    built = [circuit._matrices() for circuit in circuits]
    free, position = built[0][0], built[0][1]
    if output not in position:
        raise SolveError(f"{output} is not a free net of the circuit")
    if any(item[0] != free for item in built):
        return None
    return free, position, *(np.stack([item[k] for item in built]) for k in range(2, 6))


def _at_many(stacked, frequencies, output):
    """Voltage at the output of each circuit at its own frequency, driven by the held nets."""
    _, position, g, c, g_drive, c_drive = stacked
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    try:
        voltages = np.linalg.solve(g + s[:, None, None] * c, -(g_drive + s[:, None] * c_drive)[:, :, None])
    except np.linalg.LinAlgError:
        raise SolveError("the node equations are singular") from None
    found = voltages[:, position[output], 0]
    if not np.all(np.isfinite(found)):
        raise SolveError("the node equations gave values that are not finite")
    return found


def _sweep_many(stacked, frequencies, output):
    """Voltage at the output of every circuit at many frequencies, to find the crossing's grid step and the
    phase's branch; no figure is taken from it. The eigenvalues of each circuit give it cheaply, and where
    they disagree with a direct solve at every SWEEP_CHECK-th frequency the Schur form is used instead."""
    try:
        found = _sweep_eigen(stacked, frequencies, output)
    except np.linalg.LinAlgError:
        found = None
    if found is not None:
        picked = np.arange(0, len(frequencies), SWEEP_CHECK)
        count = found.shape[0]
        direct = _at_many(tuple(np.repeat(item, picked.size, axis=0) if k >= 2 else item
                                for k, item in enumerate(stacked)), np.tile(frequencies[picked], count), output)
        error = np.abs(found[:, picked].ravel() / direct - 1)
        if np.all(error <= SWEEP_AGREEMENT):
            return found
    return _sweep_schur(stacked, frequencies, output)


def _eigen(stacked):
    """Eigenvalues and eigenvectors of K = (G + s0 C)^-1 C of each circuit, and (G + s0 C)^-1: since
    G + s C = (G + s0 C)(I + (s - s0) K), every solve is then a sum over the eigenvalues. Their accuracy
    rests on the eigenvectors of K, so each user checks them against direct solves."""
    _, _, g, c, _, _ = stacked
    base = np.linalg.inv(g + SWEEP_SHIFT * c)
    values, vectors = np.linalg.eig(base @ c)
    return values, vectors, np.linalg.inv(vectors) @ base


def _sweep_eigen(stacked, frequencies, output):
    _, position, _, _, g_drive, c_drive = stacked
    values, vectors, inverse = _eigen(stacked)
    drive = -inverse @ np.stack([g_drive, c_drive], axis=-1)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    terms = (drive[:, :, 0, None] + s * drive[:, :, 1, None]) / (1 + (s - SWEEP_SHIFT) * values[:, :, None])
    found = np.einsum("cn,cnf->cf", vectors[:, position[output], :], terms)
    if not np.all(np.isfinite(found)):
        return None
    return found


def _rows_eigen(stacked, frequencies, output):
    """Each circuit's output for a unit current into each free net, [circuit, frequency, net], from the
    eigenvalues of K."""
    _, position, _, _, _, _ = stacked
    values, vectors, inverse = _eigen(stacked)
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    weights = vectors[:, position[output], None, :] / (1 + (s[None, :, None] - SWEEP_SHIFT) * values[:, None, :])
    found = weights @ inverse
    return found if np.all(np.isfinite(found)) else None


def _sweep_schur(stacked, frequencies, output):
    """The sweep through the complex generalized Schur form of each pencil, G = Q A Z^H and C = Q B Z^H with
    A and B upper triangular: one substitution over the nets serves every circuit and frequency. Like the
    real form it can lose digits at low frequencies on a badly graded G."""
    _, position, g, c, g_drive, c_drive = stacked
    count, size = g.shape[0], g.shape[1]
    factors = []
    for k in range(count):
        try:
            factors.append(scipy.linalg.qz(g[k], c[k], output="complex"))
        except (ValueError, np.linalg.LinAlgError) as error:
            raise SolveError(f"the node equations could not be factored: {error}") from None
    a, b, q, z = (np.stack([item[k] for item in factors]) for k in range(4))
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)

    # pivots at the rounding floor of a singular pencil
    scale_g = np.abs(g).sum(axis=1).max(axis=1)
    scale_c = np.abs(c).sum(axis=1).max(axis=1)
    floor = size * np.finfo(float).eps * (scale_g[:, None] + np.abs(s)[None, :] * scale_c[:, None])
    diagonal = np.diagonal(a, axis1=1, axis2=2)[:, :, None] + np.diagonal(b, axis1=1, axis2=2)[:, :, None] * s
    if np.any(np.abs(diagonal) <= floor[:, None, :]):
        raise SolveError("the node equations are singular")

    # the output's row through the transposed triangular pencil, then the drive
    weights = z[:, position[output], :]
    columns = np.stack([a, b], axis=1)
    rows = np.zeros((count, size, s.size), dtype=complex)
    for step in range(size):
        both = columns[:, :, :step, step] @ rows[:, :step, :]
        rows[:, step, :] = (weights[:, step, None] - both[:, 0] - s * both[:, 1]) / diagonal[:, step]
    drive = -np.conj(np.swapaxes(q, 1, 2)) @ np.stack([g_drive, c_drive], axis=-1)
    both = np.swapaxes(drive, 1, 2) @ rows
    response = both[:, 0] + s * both[:, 1]
    if not np.all(np.isfinite(response)):
        raise SolveError("the node equations gave values that are not finite")
    return response


def loop_figures_many(circuits, output, low_hz=0.1, high_hz=1e9, per_decade=40):
    """loop_figures of each circuit; circuits with the same free nets are swept and refined together, and
    the others one by one."""
    stacked = _stacked(circuits, output)
    if stacked is None:
        return [_loop_figures_stacked(_stacked([circuit], output), low_hz, high_hz, per_decade, output)[0]
                for circuit in circuits]
    return _loop_figures_stacked(stacked, low_hz, high_hz, per_decade, output)


def _loop_figures_stacked(stacked, low_hz, high_hz, per_decade, output):
    """loop_figures of each circuit of a stack: the sweep finds each crossing's grid step and phase branch,
    and the DC gain, the crossing and the phase there come from direct solves."""
    count = stacked[2].shape[0]
    decades = math.log10(high_hz / low_hz)
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), int(round(decades * per_decade)) + 1)
    response = _sweep_many(stacked, grid, output)
    response[:, 0] = _at_many(stacked, np.full(count, grid[0]), output)
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response), axis=1)

    # the first fall through 1 of each circuit
    found = [None] * count
    brackets = {}
    for k in range(count):
        below = np.nonzero(magnitude[k] <= 1)[0]
        if magnitude[k, 0] <= 1 or below.size == 0:
            found[k] = Response(float(magnitude[k, 0]), math.nan, math.nan)
        else:
            brackets[k] = int(below[0])
    if brackets:
        chosen = list(brackets)
        subset = tuple(item[chosen] if k >= 2 else item for k, item in enumerate(stacked))
        upper = np.array([brackets[k] for k in chosen])
        ugb, at_ugb = _crossing_many(subset, output, grid[upper - 1], grid[upper],
                                     magnitude[chosen, upper - 1], magnitude[chosen, upper])
        for position, k in enumerate(chosen):
            lower = brackets[k] - 1
            step = math.remainder(cmath.phase(at_ugb[position]) - float(phase[k, lower]), 2 * math.pi)
            phase_ugb = math.degrees(float(phase[k, lower]) + step)
            found[k] = Response(float(magnitude[k, 0]), float(ugb[position]), 180.0 + phase_ugb)
    return found


def _crossing_many(stacked, output, low_hz, high_hz, low_gain, high_gain):
    """Frequency between two grid points of each circuit where the gain falls through 1, and the response
    there. Illinois steps on log gain against log frequency, nearly a straight line there, the steps of all
    circuits taken together, one stacked solve a step; a step stops a circuit's search once its error,
    estimated from the slope, is within tolerance, and a circuit that has settled keeps its answer."""
    low, low_value = np.log10(low_hz), np.log(low_gain)
    high, high_value = np.log10(high_hz), np.log(high_gain)
    count = low.size
    ugb = np.full(count, np.nan)
    at_ugb = np.zeros(count, dtype=complex)
    active = np.ones(count, dtype=bool)
    exact = high_value == 0
    if exact.any():
        subset = tuple(item[exact] if k >= 2 else item for k, item in enumerate(stacked))
        ugb[exact] = high_hz[exact]
        at_ugb[exact] = _at_many(subset, high_hz[exact], output)
        active &= ~exact
    for _ in range(CROSSING_STEPS):
        if not active.any():
            return ugb, at_ugb
        chosen = np.nonzero(active)[0]
        slope = (high_value[chosen] - low_value[chosen]) / (high[chosen] - low[chosen])
        guess = high[chosen] - high_value[chosen] / slope
        subset = tuple(item[chosen] if k >= 2 else item for k, item in enumerate(stacked))
        response = _at_many(subset, 10 ** guess, output)
        value = np.log(np.abs(response))
        crossed = (value > 0) != (high_value[chosen] > 0)
        low[chosen] = np.where(crossed, high[chosen], low[chosen])
        low_value[chosen] = np.where(crossed, high_value[chosen], low_value[chosen] / 2)
        high[chosen], high_value[chosen] = guess, value
        settled = (np.abs(value / slope) < CROSSING_TOLERANCE) | (np.abs(high[chosen] - low[chosen]) < CROSSING_TOLERANCE)
        ugb[chosen[settled]] = 10 ** guess[settled]
        at_ugb[chosen[settled]] = response[settled]
        active[chosen[settled]] = False
    if active.any():
        raise SolveError(f"the unity-gain crossing did not settle in {CROSSING_STEPS} steps")
    return ugb, at_ugb


def _rows_direct(stacked, frequencies, output):
    """Each circuit's output for a unit current into each free net, from a stacked solve of the transposed
    equations at every frequency."""
    free, position, g, c, _, _ = stacked
    s = 2j * np.pi * frequencies
    matrices = np.swapaxes(g[:, None] + s[None, :, None, None] * c[:, None], -1, -2)
    unit = np.zeros((*matrices.shape[:2], len(free), 1), dtype=complex)
    unit[:, :, position[output], 0] = 1.0
    try:
        rows = np.linalg.solve(matrices, unit)[..., 0]
    except np.linalg.LinAlgError:
        raise SolveError("the node equations are singular") from None
    if not np.all(np.isfinite(rows)):
        raise SolveError("the node equations gave values that are not finite")
    return rows


def solve_rows_many(circuits, frequencies, output):
    """Each circuit's voltage at the output for a unit current into each free net, from one stacked solve
    of the transposed equations, kept by each circuit for its next call at these frequencies; circuits
    whose free nets differ are left to solve their own."""
    stacked = _stacked(circuits, output)
    if stacked is None:
        return
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    try:
        rows = _rows_eigen(stacked, frequencies, output)
    except np.linalg.LinAlgError:
        rows = None
    if rows is not None:
        picked = np.unique([0, frequencies.size // 2, frequencies.size - 1])
        direct = _rows_direct(stacked, frequencies[picked], output)
        scale = np.abs(direct).max(axis=-1, keepdims=True)
        if not np.all(np.abs(rows[:, picked] - direct) <= SWEEP_AGREEMENT * scale):
            rows = None
    if rows is None:
        rows = _rows_direct(stacked, frequencies, output)
    key = (output, np.atleast_1d(np.asarray(frequencies, dtype=float)).tobytes())
    for circuit, found in zip(circuits, rows):
        found.setflags(write=False)
        circuit._last_rows = (key, found)
