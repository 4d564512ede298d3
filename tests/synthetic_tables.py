"""Synthetic gm/ID tables"""

import json

import numpy as np

from arnsize.tables import FORMAT
from arnsize.tables.lookup import BOLTZMANN, DC_ARRAYS, HEADER_KEYS, NOISE_ARRAYS

CHARGE = 1.602176634e-19

# device law constants
SLOPE_FACTOR = 1.3
VTH0 = 0.45
MOBILITY_COX = 100e-6
LAMBDA = 0.08
BODY = 0.3
COX = 8e-15
GAMMA = 0.7
FLICKER = 1e-14
FLICKER_SLOPE = 0.9
MATCHING = 5.856e-3

# small grid, with the sweep's own 25 mV gate step
LENGTHS = (0.35, 1.0, 4.0)
VGS = tuple(round(0.025 * k, 3) for k in range(1, 73))
VDS = (0.05, 0.2, 0.5, 1.0, 1.8)
VSB = (0.0, 0.4, 0.8)
NOISE_VDS = (0.05, 0.3, 0.9, 1.8)
NOISE_VSB = (0.0, 0.8)
FLOOR_VGS = 0.2

# the rest of the capacitance matrix, fF per um of width, each linear in vsb and log(L)
MATRIX = {"cgs": -3.0, "cgd": -0.01, "cgb": -2.0, "cdg": -1.0, "cdd": 0.2, "cds": 1.2, "cdb": -0.4,
          "csg": -1.5, "csd": -0.05, "css": 2.5, "csb": -0.9, "cgso": 0.25, "cgdo": 0.25, "cgbo": 0.001}


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def law(name, length, vgs, vds, vsb, temp=27.0, width=4.0):
    """One quantity of one finger.

    Every quantity is linear in vsb and log(L), or its logarithm is, so the lookup's linear steps
    over those axes are exact and only its splines over vgs and vds leave an error.
    """
    vgs = np.asarray(vgs, dtype=float)
    thermal = thermal_voltage(temp)
    level = (vgs - VTH0) / (2 * SLOPE_FACTOR * thermal)
    charge = np.logaddexp(0.0, level)
    sigmoid = 1.0 / (1.0 + np.exp(-level))
    current = (2 * SLOPE_FACTOR * MOBILITY_COX * (width / length) * thermal ** 2 * charge ** 2
               * np.exp(LAMBDA * vds - BODY * vsb))
    gm = current * sigmoid / (SLOPE_FACTOR * thermal * charge)
    values = {
        "id": current,
        "gm": gm,
        "gds": LAMBDA * current,
        "gmb": BODY * current,
        "vth": VTH0 + 0.1 * vsb - 0.02 * vds + 0.01 * np.log(length) + 0 * vgs,
        "vdsat": 0.05 + 0.4 * vgs ** 2 + 0.02 * vsb + 0.01 * np.log(length),
        "cgg": COX * width * length * np.exp(0.4 * vgs),
        "capbd": 1e-15 * width * (1 - 0.1 * vds) + 0 * vgs,
        "capbs": 1e-15 * width * (1 - 0.1 * vsb) + 0 * vgs,
        "sid_white": 4 * BOLTZMANN * (temp + 273.15) * GAMMA * gm,
        "sid_flicker": FLICKER * gm ** 2 / (width * length),
    }
    values["sid_flicker_10k"] = values["sid_flicker"] / 100.0 ** FLICKER_SLOPE
    for index, entry in enumerate(MATRIX):
        values[entry] = MATRIX[entry] * 1e-15 * width * (1 + 0.1 * vgs - 0.02 * index * vds + 0.05 * vsb
                                                          + 0.1 * np.log(length))
    return values[name]


def law_ranges(lengths, temp, width):
    """Usable density at each length: reached at FLOOR_VGS and at the top vgs on every bulk and drain."""
    ranges = []
    for length in lengths:
        floors = [law("id", length, FLOOR_VGS, vds, vsb, temp, width) / width for vsb in VSB for vds in VDS]
        ceilings = [law("id", length, VGS[-1], vds, vsb, temp, width) / width for vsb in VSB for vds in VDS]
        ranges.append([float(max(floors)), float(min(ceilings))])
    return ranges


def header(model="sky130_fd_pr__pfet_01v8", corner="tt", process="tt", temp=27.0, finger_width_um=4.0,
           lengths=LENGTHS, ranges=None, kit="sky130A", table_format=FORMAT):
    found = {
        "format": table_format,
        "generator": "synthetic table of the arnsize tests",
        "kit": kit,
        "model": model,
        "corner": corner,
        "process": process,
        "temp": temp,
        "finger_width_um": finger_width_um,
        "lengths_um": list(lengths),
        "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB),
        "noise_vds": list(NOISE_VDS), "noise_vsb": list(NOISE_VSB),
        "noise": "sid_white less its flicker part, sid_flicker at 100 Hz, sid_flicker_10k at 10 kHz, A^2/Hz",
        "usable_density_a_per_um": ranges or law_ranges(lengths, temp, finger_width_um),
        "sigma_vth_v": [MATCHING / np.sqrt(finger_width_um * length) for length in lengths],
        "sigma_vth_basis": "a fixed matching constant over sqrt(L W) of one finger",
        "units": "A, S, F, V; values are for one finger; voltages and currents are magnitudes",
        "cpu_s": 0.0,
    }
    assert set(HEADER_KEYS) <= set(found)
    return found


def arrays(table_header):
    """Every array of a table, from the law at the header's grid."""
    temp = table_header["temp"]
    width = table_header["finger_width_um"]
    lengths = table_header["lengths_um"]
    found = {}
    for names, bulks, drains in ((DC_ARRAYS, table_header["vsb"], table_header["vds"]),
                                 (NOISE_ARRAYS, table_header["noise_vsb"], table_header["noise_vds"])):
        for name in names:
            found[name] = np.array([[[law(name, length, table_header["vgs"], vds, vsb, temp, width)
                                      for vds in drains] for vsb in bulks] for length in lengths])
    return found


def write(path, drop=(), drop_keys=(), **options):
    """Write a table as the sweep does; drop and drop_keys leave out arrays and header keys."""
    table_header = header(**options)
    found = {name: value for name, value in arrays(table_header).items() if name not in drop}
    for key in drop_keys:
        del table_header[key]
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, header=np.array(json.dumps(table_header)), **found)
    return path
