"""gm/ID table lookup"""

import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from arnsize import kit as kit_module
from arnsize.tables import FORMAT, TableError, spline
from arnsize.tables.sweep import CAPACITANCES, combine_ranges, table_name

BOLTZMANN = 1.380649e-23
MIN_LENGTH_UM = 0.35
DC_ARRAYS = ("id", "gm", "gds", "gmb", "vth", "vdsat") + CAPACITANCES
NOISE_ARRAYS = ("sid_white", "sid_flicker", "sid_flicker_10k")
# interpolated as logarithms, since they span decades
LOGARITHMIC = ("id", "gm", "gds", "gmb", "cgg", "sid_white", "sid_flicker", "sid_flicker_10k")
HEADER_KEYS = ("format", "kit", "model", "corner", "process", "temp", "finger_width_um", "lengths_um",
               "vgs", "vds", "vsb", "noise_vds", "noise_vsb", "usable_density_a_per_um", "sigma_vth_v")


@dataclass(frozen=True)
class OperatingPoint:
    model: str
    corner: str
    length_um: float
    finger_width_um: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    id: float
    gm: float
    gds: float
    gmb: float
    vth: float
    vdsat: float
    # the capacitance matrix of all fingers, C_xy = dQx/dVy as ngspice gives it, and the junctions
    capacitance: dict
    sid_white: float
    sid_flicker: float
    flicker_slope: float
    gamma: float
    sigma_vth: float

    @property
    def gm_id(self):
        return self.gm / self.id

    @property
    def id_w(self):
        return self.id / (self.fingers * self.finger_width_um)

    @property
    def gm_gds(self):
        return self.gm / self.gds

    def sid_flicker_at(self, frequency):
        return self.sid_flicker * (100.0 / frequency) ** self.flicker_slope

    def drain_noise(self, frequency):
        return self.sid_white + self.sid_flicker_at(frequency)

    @property
    def cgg(self):
        return self.capacitance["cgg"]

    @property
    def cdd(self):
        """The drain's own capacitance with its junction."""
        return self.capacitance["cdd"] + self.capacitance["capbd"]

    def figures(self):
        return {
            "vgs_v": self.vgs, "vds_v": self.vds, "vsb_v": self.vsb,
            "id_a": self.id, "id_w_a_per_um": self.id_w, "gm_s": self.gm, "gm_id_per_v": self.gm_id,
            "gds_s": self.gds, "gm_gds": self.gm_gds, "gmb_s": self.gmb,
            "vth_v": self.vth, "vdsat_v": self.vdsat,
            **{f"{name}_f": value for name, value in self.capacitance.items()},
            "sid_white_a2_per_hz": self.sid_white, "sid_flicker_100hz_a2_per_hz": self.sid_flicker,
            "flicker_slope": self.flicker_slope, "gamma": self.gamma, "sigma_vth_v": self.sigma_vth,
        }


class Table:
    """One device, corner and finger width."""

    def __init__(self, path, corner=None):
        self.path = Path(path)
        header, arrays = _read(self.path)
        self.header = header
        self.model = header["model"]
        self.corner = header["corner"]
        self.process = header["process"]
        self.temp = float(header["temp"])
        self.finger_width_um = float(header["finger_width_um"])
        self.lengths = np.array(header["lengths_um"], dtype=float)
        self.vgs = np.array(header["vgs"], dtype=float)
        self.vds = np.array(header["vds"], dtype=float)
        self.vsb = np.array(header["vsb"], dtype=float)
        self.noise_vds = np.array(header["noise_vds"], dtype=float)
        self.noise_vsb = np.array(header["noise_vsb"], dtype=float)
        self.ranges = [tuple(pair) for pair in header["usable_density_a_per_um"]]
        self.sigma = np.array(header["sigma_vth_v"], dtype=float)
        if corner is not None and (corner.process != self.process or abs(corner.temp - self.temp) > 1e-9):
            raise TableError(f"{self.path}: table of corner {self.corner} ({self.process}, {self.temp:g} C), "
                             f"not of {corner.name} ({corner.process}, {corner.temp:g} C)")
        self._check_shapes(arrays)
        self._length_cache = {}
        self._usable = {}
        self.grid = Grid(self)
        self.coefficients = {kind: _coefficients(arrays, names, self.grid.axes(kind))
                             for kind, names in KINDS.items()}
        self._arrays = None

    @property
    def arrays(self):
        """The swept arrays, read again from the file, since the lookup keeps only the splines."""
        if self._arrays is None:
            self._arrays = _read(self.path)[1]
        return self._arrays

    def _check_shapes(self, arrays):
        dc_shape = (self.lengths.size, self.vsb.size, self.vds.size, self.vgs.size)
        noise_shape = (self.lengths.size, self.noise_vsb.size, self.noise_vds.size, self.vgs.size)
        for name in DC_ARRAYS + NOISE_ARRAYS:
            expected = dc_shape if name in DC_ARRAYS else noise_shape
            if arrays[name].shape != expected:
                raise TableError(f"{self.path}: array {name} has shape {arrays[name].shape}, not {expected}")
            if not np.all(np.isfinite(arrays[name])):
                raise TableError(f"{self.path}: array {name} holds values that are not finite")
        if len(self.ranges) != self.lengths.size or self.sigma.size != self.lengths.size:
            raise TableError(f"{self.path}: header ranges or sigmas do not match the lengths")

    # interpolation
    def _brackets(self, grid, value, what):
        if value < grid[0] - 1e-12 or value > grid[-1] + 1e-12:
            raise TableError(f"{self.path.name}: {what} {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
        upper = int(np.clip(np.searchsorted(grid, value), 1, grid.size - 1))
        lower = upper - 1
        span = grid[upper] - grid[lower]
        return lower, upper, (value - grid[lower]) / span

    def _length_brackets(self, length):
        if length < MIN_LENGTH_UM - 1e-12:
            raise TableError(f"length {length:g} um is below the {MIN_LENGTH_UM} um that every channel must have")
        if length < self.lengths[0] - 1e-12 or length > self.lengths[-1] + 1e-12:
            raise TableError(f"{self.path.name}: length {length:g} um is outside the table's "
                             f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        found = self._length_cache.get(length)
        if found is None:
            found = self._brackets(np.log(self.lengths), math.log(length), "log length")
            if len(self._length_cache) < 1024:
                self._length_cache[length] = found
        return found

    def value(self, name, length, vgs, vds, vsb):
        """One quantity of one finger; vgs may be an array."""
        if name not in DC_ARRAYS + NOISE_ARRAYS:
            raise TableError(f"no quantity {name!r} in the tables")
        noise = name in NOISE_ARRAYS
        drains = self.noise_vds if noise else self.vds
        if vds < drains[0] - 1e-12 or vds > drains[-1] + 1e-12:
            raise TableError(f"{self.path.name}: vds {vds:g} V is outside the {'noise' if noise else 'dc'} "
                             f"table's {drains[0]:g} to {drains[-1]:g} V")
        vgs_array = np.atleast_1d(np.asarray(vgs, dtype=float))
        if vgs_array.min() < self.vgs[0] - 1e-12 or vgs_array.max() > self.vgs[-1] + 1e-12:
            raise TableError(f"{self.path.name}: vgs outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        bulks = self.noise_vsb if noise else self.vsb
        if not bulks[0] - 1e-12 <= vsb <= bulks[-1] + 1e-12:
            self._brackets(bulks, vsb, "vsb")
        self._length_brackets(length)
        count = vgs_array.size
        kind = "noise" if noise else "dc"
        found = self.grid.evaluate(kind, self.coefficients[kind][None], np.zeros(count, dtype=int),
                                   np.full(count, float(length)), vgs_array, np.full(count, float(vds)),
                                   np.full(count, float(vsb)), [KINDS[kind].index(name)])[0][:, 0]
        if name in LOGARITHMIC:
            found = np.exp(found)
        return found if np.ndim(vgs) else float(found[0])

    def usable_range(self, length):
        """Usable density (A/um) at a length: the tighter range of the two table lengths around it."""
        found = self._usable.get(length)
        if found is None:
            low, high, weight = self._length_brackets(length)
            chosen = [self.ranges[index] for index, part in ((low, 1 - weight), (high, weight)) if part > 0]
            found = combine_ranges(chosen)
            if len(self._usable) < 1024:
                self._usable[length] = found
        return found

    def sigma_vth(self, length, fingers=1):
        low, high, weight = self._length_brackets(length)
        # sigma scales as 1/sqrt(L) between table lengths
        per_finger = (1 - weight) * self.sigma[low] * math.sqrt(self.lengths[low] / length) \
            + weight * self.sigma[high] * math.sqrt(self.lengths[high] / length)
        return per_finger / math.sqrt(fingers)

    # inverse lookups
    def _fine_vgs(self):
        return np.linspace(self.vgs[0], self.vgs[-1], 800)

    def _check_density(self, length, density):
        floor, ceiling = self.usable_range(length)
        if not floor <= density <= ceiling:
            raise TableError(f"{self.path.name}: {density:.3g} A/um at L = {length:g} um is outside the usable "
                             f"density range {floor:.3g} to {ceiling:.3g} A/um")

    def vgs_for_density(self, length, density, vds, vsb):
        self._check_density(length, density)
        grid = self.vgs
        densities = self.value("id", length, grid, vds, vsb) / self.finger_width_um
        above = np.nonzero(densities >= density)[0]
        if above.size == 0 or above[0] == 0:
            raise TableError(f"{self.path.name}: {density:.3g} A/um is not reached between vgs "
                             f"{grid[0]:g} and {grid[-1]:g} V at vds {vds:g} V")
        target = math.log(density)
        return brentq(lambda v: math.log(self.value("id", length, v, vds, vsb) / self.finger_width_um) - target,
                      grid[above[0] - 1], grid[above[0]], xtol=1e-7)

    def vgs_for_gm_id(self, length, gm_id, vds, vsb):
        floor, ceiling = self.usable_range(length)
        grid = self._fine_vgs()
        current = self.value("id", length, grid, vds, vsb)
        ratio = self.value("gm", length, grid, vds, vsb) / current
        density = current / self.finger_width_um
        usable = (density >= floor) & (density <= ceiling)
        if not usable.any():
            raise TableError(f"{self.path.name}: no usable point at L = {length:g} um, vds {vds:g} V")
        indices = np.nonzero(usable)[0]
        ratio_usable = ratio[indices]
        if not ratio_usable.min() <= gm_id <= ratio_usable.max():
            raise TableError(f"{self.path.name}: gm/ID {gm_id:g} /V at L = {length:g} um is outside the usable "
                             f"{ratio_usable.min():.3g} to {ratio_usable.max():.3g} /V")
        # gm/ID falls as vgs rises across the usable range
        below = indices[ratio_usable <= gm_id]
        upper = below[0]
        lower = max(indices[0], upper - 1)
        if lower == upper:
            return float(grid[upper])
        function = lambda v: self.value("gm", length, v, vds, vsb) / self.value("id", length, v, vds, vsb) - gm_id
        return brentq(function, grid[lower], grid[upper], xtol=1e-7)

    def point(self, length, vds, vsb, *, vgs=None, density=None, gm_id=None, fingers=1, checked=True):
        """The operating point of a device of some fingers, from one of vgs, density or gm/ID; unchecked,
        a density outside the usable range is read as it is."""
        given = [name for name, value in (("vgs", vgs), ("density", density), ("gm_id", gm_id)) if value is not None]
        if len(given) != 1:
            raise TableError(f"give exactly one of vgs, density or gm_id, not {given or 'none'}")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise TableError(f"fingers must be a whole number of at least 1, not {fingers!r}")
        if density is not None:
            vgs = self.vgs_for_density(length, density, vds, vsb)
        elif gm_id is not None:
            vgs = self.vgs_for_gm_id(length, gm_id, vds, vsb)
        values = {name: self.value(name, length, vgs, vds, vsb) for name in DC_ARRAYS}
        if checked:
            self._check_density(length, values["id"] / self.finger_width_um)
        noise = {name: self.value(name, length, vgs, vds, vsb) for name in NOISE_ARRAYS}
        slope = math.log(noise["sid_flicker"] / noise["sid_flicker_10k"]) / math.log(100.0)
        kelvin = self.temp + 273.15
        return OperatingPoint(
            model=self.model, corner=self.corner, length_um=length, finger_width_um=self.finger_width_um,
            fingers=fingers, vgs=float(vgs), vds=vds, vsb=vsb,
            id=fingers * values["id"], gm=fingers * values["gm"], gds=fingers * values["gds"],
            gmb=fingers * values["gmb"], vth=values["vth"], vdsat=values["vdsat"],
            capacitance={name: fingers * values[name] for name in CAPACITANCES},
            sid_white=fingers * noise["sid_white"], sid_flicker=fingers * noise["sid_flicker"],
            flicker_slope=slope, gamma=noise["sid_white"] / (4 * BOLTZMANN * kelvin * values["gm"]),
            sigma_vth=self.sigma_vth(length, fingers))


KINDS = {"dc": DC_ARRAYS, "noise": NOISE_ARRAYS}


def _coefficients(arrays, names, axes):
    """Spline coefficients of the named arrays, shaped (length, bulk, drain, gate, name)."""
    drains, gates = axes
    values = np.stack([np.log(np.maximum(arrays[name], 1e-40)) if name in LOGARITHMIC else arrays[name]
                       for name in names], axis=-1)
    return np.ascontiguousarray(np.moveaxis(spline.coefficients(np.moveaxis(values, -1, 0), drains, gates),
                                            0, -1))


class Grid:
    """The sweep grid of a table: knots of its splines and the rules that weigh its lengths and bulk rows."""

    def __init__(self, table):
        self.lengths = np.log(table.lengths)
        self.bulks = {"dc": table.vsb, "noise": table.noise_vsb}
        self.drains = {"dc": table.vds, "noise": table.noise_vds}
        self.gates = table.vgs
        self.knots = {kind: (spline.knots(self.drains[kind]), spline.knots(self.gates)) for kind in KINDS}
        self.same_knots = {kind: bool(np.array_equal(*self.knots[kind])) for kind in KINDS}
        self.signature = tuple(tuple(float(value) for value in axis) for axis in (
            table.lengths, table.vsb, table.vds, table.vgs, table.noise_vsb, table.noise_vds))
        self._length_memo = {}
        self._three = np.arange(3)
        # denominators of the quadratic weights for each first row of three
        self._lagrange = {}
        for kind, rows in self.bulks.items():
            starts = np.arange(max(rows.size - 2, 0))[:, None] + self._three
            values = rows[starts] if rows.size >= 3 else np.ones((0, 3))
            self._lagrange[kind] = np.stack(
                [(values[:, row] - values[:, (row + 1) % 3]) * (values[:, row] - values[:, (row + 2) % 3])
                 for row in range(3)], axis=-1)

    def axes(self, kind):
        return self.drains[kind], self.gates

    def length_weights(self, lengths):
        """The bracketing lengths of each point and their weights, linear in log length; one length where
        every point lies on a swept length."""
        key = lengths.tobytes()
        found = self._length_memo.get(key)
        if found is not None:
            return found
        logs = np.log(lengths)
        upper = np.clip(np.searchsorted(self.lengths, logs), 1, self.lengths.size - 1)
        lower = upper - 1
        weight = (logs - self.lengths[lower]) / (self.lengths[upper] - self.lengths[lower])
        if np.all((weight == 0) | (weight == 1)):
            found = np.where(weight == 1, upper, lower)[:, None], np.ones((weight.size, 1))
        else:
            found = np.stack([lower, upper], axis=-1), np.stack([1 - weight, weight], axis=-1)
        if len(self._length_memo) < 256:
            self._length_memo[key] = found
        return found

    def bulk_weights(self, kind, vsb):
        """Rows and quadratic weights over the three bulk rows nearest each vsb, with their slopes: the rows
        start one below the bracketing pair where vsb lies in its lower half."""
        rows = self.bulks[kind]
        upper = np.clip(np.searchsorted(rows, vsb, side="left"), 1, rows.size - 1)
        lower = upper - 1
        weight = (vsb - rows[lower]) / (rows[upper] - rows[lower])
        if rows.size < 3:
            picked = np.stack([lower, upper, lower], axis=-1)
            span = rows[upper] - rows[lower]
            zero = np.zeros_like(weight)
            return (picked, np.stack([1 - weight, weight, zero], axis=-1),
                    np.stack([-1 / span, 1 / span, zero], axis=-1))
        start = np.where((weight >= 0.5) | (lower == 0), lower, lower - 1)
        start = np.minimum(np.maximum(start, 0), rows.size - 3)
        scales = self._lagrange[kind][start]
        offsets = vsb[:, None] - rows[start[:, None] + self._three]
        first, second, third = offsets[:, 0], offsets[:, 1], offsets[:, 2]
        weights = np.stack([second * third, first * third, first * second], axis=-1) / scales
        slopes = np.stack([second + third, first + third, first + second], axis=-1) / scales
        return start[:, None] + self._three, weights, slopes

    def evaluate(self, kind, coefficients, tables, lengths, vgs, vds, vsb, names, slopes=False):
        """Interpolated values of some names at each point (all names where names is None), as an array
        (point, name), and with slopes the derivatives along vgs, vds and vsb. The coefficients are shaped
        (table, length, bulk, drain, gate, name), and every argument is an array over the points."""
        length_rows, length_weights = self.length_weights(lengths)
        bulk_rows, bulk_weights, bulk_slopes = self.bulk_weights(kind, vsb)
        drain_knots, gate_knots = self.knots[kind]
        if self.same_knots[kind]:
            first, basis, basis_slopes = spline.basis(drain_knots, np.concatenate([vds, vgs]))
            count = vds.size
            drain_first, drain_basis, drain_slopes = first[:count], basis[:count], basis_slopes[:count]
            gate_first, gate_basis, gate_slopes = first[count:], basis[count:], basis_slopes[count:]
        else:
            drain_first, drain_basis, drain_slopes = spline.basis(drain_knots, vds)
            gate_first, gate_basis, gate_slopes = spline.basis(gate_knots, vgs)
        steps = np.arange(spline.DEGREE + 1)
        patch = coefficients[tables[:, None, None, None, None], length_rows[:, :, None, None, None],
                             bulk_rows[:, None, :, None, None], (drain_first[:, None] + steps)[:, None, None, :, None],
                             (gate_first[:, None] + steps)[:, None, None, None, :]]
        if names is not None:
            patch = patch[..., names]
        across = np.einsum("qlbijn,ql,qb->qijn", patch, length_weights, bulk_weights)
        values = np.einsum("qijn,qi,qj->qn", across, drain_basis, gate_basis)
        if not slopes:
            return values, None
        along_bulk = np.einsum("qijn,qi,qj->qn", np.einsum("qlbijn,ql,qb->qijn", patch, length_weights, bulk_slopes),
                               drain_basis, gate_basis)
        along_gate = np.einsum("qijn,qi,qj->qn", across, drain_basis, gate_slopes)
        along_drain = np.einsum("qijn,qi,qj->qn", across, drain_slopes, gate_basis)
        return values, (along_gate, along_drain, along_bulk)


class Bank:
    """Tables that share a sweep grid, with their spline coefficients stacked, so that one call reads many
    fingers of many tables."""

    def __init__(self, tables):
        unique = list({id(table): table for table in tables}.values())
        self.groups = []
        self.place = {}
        # readings that depend on a table and a length alone, kept by their users
        self.curves = {}
        by_grid = {}
        for table in unique:
            by_grid.setdefault(table.grid.signature, []).append(table)
        for members in by_grid.values():
            stacks = {kind: np.stack([table.coefficients[kind] for table in members]) for kind in KINDS}
            for position, table in enumerate(members):
                table.coefficients = {kind: stacks[kind][position] for kind in KINDS}
                self.place[id(table)] = (len(self.groups), position)
            stacks["id"] = np.ascontiguousarray(stacks["dc"][..., DC_ARRAYS.index("id"):DC_ARRAYS.index("id") + 1])
            self.groups.append((members[0].grid, stacks))

    def covers(self, tables):
        return all(id(table) in self.place for table in tables)

    def _split(self, tables):
        where = np.array([self.place[id(table)] for table in tables], dtype=int).reshape(-1, 2)
        return where[:, 0], where[:, 1]

    def check(self, tables, lengths, vgs, vds, vsb, kind="dc"):
        """Every point inside its table's sweep; the first one outside stops the lookup."""
        axes = []
        for value, what in ((vgs, "vgs"), (vds, "vds"), (vsb, "vsb")):
            grids = [table.vgs if what == "vgs" else
                     (table.noise_vds if kind == "noise" else table.vds) if what == "vds" else
                     (table.noise_vsb if kind == "noise" else table.vsb) for table in tables]
            low = np.array([grid[0] for grid in grids])
            high = np.array([grid[-1] for grid in grids])
            axes.append((value, what, low, high))
        lows = np.array([table.lengths[0] for table in tables])
        highs = np.array([table.lengths[-1] for table in tables])
        outside = (lengths < np.maximum(lows, MIN_LENGTH_UM) - 1e-12) | (lengths > highs + 1e-12)
        if outside.any():
            row = int(np.argmax(outside))
            tables[row]._length_brackets(float(lengths[row]))
        for value, what, low, high in axes:
            outside = (value < low - 1e-12) | (value > high + 1e-12)
            if outside.any():
                row = int(np.argmax(outside))
                raise TableError(f"{tables[row].path.name}: {what} {value[row]:g} V is outside the table's "
                                 f"{low[row]:g} to {high[row]:g} V")

    def read(self, kind, names, tables, lengths, vgs, vds, vsb, slopes=False, strict=True):
        """The named quantities at each point (logarithms for the logarithmic ones), shaped (point, name),
        and with slopes their derivatives along vgs, vds and vsb."""
        if strict:
            self.check(tables, lengths, vgs, vds, vsb, kind)
        indices = [KINDS[kind].index(name) for name in names]
        stack = kind
        if tuple(names) == ("id",):
            stack, indices = "id", None
        elif tuple(names) == KINDS[kind]:
            indices = None
        groups, positions = self._split(tables)
        if len(self.groups) == 1:
            grid, stacks = self.groups[0]
            return grid.evaluate(kind, stacks[stack], positions, lengths, vgs, vds, vsb, indices, slopes)
        values = np.zeros((len(tables), len(names)))
        partials = [np.zeros_like(values) for _ in range(3)] if slopes else None
        for group, (grid, stacks) in enumerate(self.groups):
            chosen = groups == group
            if not chosen.any():
                continue
            found, found_partials = grid.evaluate(kind, stacks[stack], positions[chosen], lengths[chosen],
                                                  vgs[chosen], vds[chosen], vsb[chosen], indices, slopes)
            values[chosen] = found
            if slopes:
                for partial, part in zip(partials, found_partials):
                    partial[chosen] = part
        return values, partials

    def log_current(self, tables, lengths, vgs, vds, vsb, slopes=False, strict=False):
        """Log of the finger current at each point; with slopes, also its derivatives along vgs, vds and
        vsb. Unless strict, a point off the sweep is read at the nearest edge of the drain and gate axes."""
        values, partials = self.read("dc", ("id",), tables, np.asarray(lengths, dtype=float),
                                     np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float),
                                     np.asarray(vsb, dtype=float), slopes, strict)
        if not slopes:
            return values[:, 0]
        return values[:, 0], [partial[:, 0] for partial in partials]


def _read(path):
    if not path.is_file():
        raise TableError(f"{path}: no such table; run 'arnsize tables' first")
    try:
        with np.load(path, allow_pickle=False) as data:
            names = set(data.files)
            missing = {"header", *DC_ARRAYS, *NOISE_ARRAYS} - names
            if missing:
                raise TableError(f"{path}: garbled table, missing {', '.join(sorted(missing))}")
            header = json.loads(str(data["header"]))
            arrays = {name: np.array(data[name], dtype=float) for name in DC_ARRAYS + NOISE_ARRAYS}
    except TableError:
        raise
    except (OSError, ValueError, zipfile.BadZipFile, EOFError) as error:
        raise TableError(f"{path}: garbled table ({error})") from None
    if not isinstance(header, dict) or any(key not in header for key in HEADER_KEYS):
        raise TableError(f"{path}: garbled table header")
    if header["format"] != FORMAT:
        raise TableError(f"{path}: table format {header['format']!r}, this arnsize reads {FORMAT}")
    kit_module.check_kit(header["kit"])
    return header, arrays


def open_table(folder, corner, model, finger_width_um, kit="sky130A"):
    """The table of a model and finger width at a corner, checked against that corner."""
    kit_module.check_kit(kit)
    model = kit_module.full_name(model)
    path = Path(folder) / corner.name / table_name(model, finger_width_um)
    if not path.is_file():
        held = sorted(p.name for p in (Path(folder) / corner.name).glob(f"{kit_module.short_name(model)}_w*.npz"))
        if held:
            raise TableError(f"no table holds finger width {finger_width_um:g} um of {kit_module.short_name(model)} "
                             f"at {corner.name} (tables: {', '.join(held)})")
        raise TableError(f"{path}: no such table; run 'arnsize tables' first")
    return Table(path, corner)
