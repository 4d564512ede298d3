"""gm/ID table lookup"""

import bisect
import functools
import json
import math
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RectBivariateSpline
from scipy.optimize import brentq

from arnsize import kit as kit_module
from arnsize.tables import FORMAT, TableError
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
        self.arrays = arrays
        self._splines = {}
        self._length_cache = {}
        self._bulk_rows = tuple(float(value) for value in self.vsb)
        self._bulk_rows_noise = tuple(float(value) for value in self.noise_vsb)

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
    def _spline(self, name, index_length, index_bulk):
        key = (name, index_length, index_bulk)
        if key not in self._splines:
            values = self.arrays[name][index_length, index_bulk]
            if name in LOGARITHMIC:
                values = np.log(np.maximum(values, 1e-40))
            drains = self.noise_vds if name in NOISE_ARRAYS else self.vds
            self._splines[key] = RectBivariateSpline(drains, self.vgs, values, kx=3, ky=3)
        return self._splines[key]

    def _brackets(self, grid, value, what):
        if value < grid[0] - 1e-12 or value > grid[-1] + 1e-12:
            raise TableError(f"{self.path.name}: {what} {value:g} is outside the table's {grid[0]:g} to {grid[-1]:g}")
        upper = int(np.clip(np.searchsorted(grid, value), 1, grid.size - 1))
        lower = upper - 1
        span = grid[upper] - grid[lower]
        return lower, upper, (value - grid[lower]) / span

    def _bulk_weights(self, bulks, vsb):
        """Quadratic weights over the three bulk rows nearest vsb, since the body effect is curved."""
        if not bulks[0] - 1e-12 <= vsb <= bulks[-1] + 1e-12:
            self._brackets(bulks, vsb, "vsb")
        rows = self._bulk_rows_noise if bulks is self.noise_vsb else self._bulk_rows
        return _bulk_weights(rows, float(vsb))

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
        bulks = self.noise_vsb if noise else self.vsb
        drains = self.noise_vds if noise else self.vds
        if vds < drains[0] - 1e-12 or vds > drains[-1] + 1e-12:
            raise TableError(f"{self.path.name}: vds {vds:g} V is outside the {'noise' if noise else 'dc'} "
                             f"table's {drains[0]:g} to {drains[-1]:g} V")
        vgs_array = np.atleast_1d(np.asarray(vgs, dtype=float))
        if vgs_array.min() < self.vgs[0] - 1e-12 or vgs_array.max() > self.vgs[-1] + 1e-12:
            raise TableError(f"{self.path.name}: vgs outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        length_low, length_high, length_weight = self._length_brackets(length)
        result = 0.0
        for index_length, weight_length in ((length_low, 1 - length_weight), (length_high, length_weight)):
            for index_bulk, weight_bulk in self._bulk_weights(bulks, vsb):
                weight = weight_length * weight_bulk
                if weight == 0:
                    continue
                spline = self._spline(name, index_length, index_bulk)
                result = result + weight * spline.ev(np.full_like(vgs_array, vds), vgs_array)
        if name in LOGARITHMIC:
            result = np.exp(result)
        return result if np.ndim(vgs) else float(result[0])

    def usable_range(self, length):
        """Usable density (A/um) at a length: the tighter range of the two table lengths around it."""
        low, high, weight = self._length_brackets(length)
        chosen = [self.ranges[index] for index, part in ((low, 1 - weight), (high, weight)) if part > 0]
        return combine_ranges(chosen)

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


@functools.lru_cache(maxsize=4096)
def _bulk_weights(bulks, vsb):
    upper = min(max(bisect.bisect_left(bulks, vsb), 1), len(bulks) - 1)
    lower = upper - 1
    weight = (vsb - bulks[lower]) / (bulks[upper] - bulks[lower])
    if len(bulks) < 3:
        return ((lower, 1 - weight), (upper, weight))
    start = min(max(lower if weight >= 0.5 or lower == 0 else lower - 1, 0), len(bulks) - 3)
    rows = range(start, start + 3)
    weights = []
    for row in rows:
        product = 1.0
        for other in rows:
            if other != row:
                product *= (vsb - bulks[other]) / (bulks[row] - bulks[other])
        weights.append((row, product))
    return tuple(weights)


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
