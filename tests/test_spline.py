"""Table splines and the bank, against FITPACK and finite differences"""

import dataclasses
import json

import numpy as np
import pytest
from scipy.interpolate import RectBivariateSpline

import synthetic_tables as synthetic
from arnsize.tables import TableError, lookup, spline

RNG_SEED = 1
DRAINS = np.array([0.05, 0.1, 0.2, 0.35, 0.5, 0.8, 1.1, 1.5, 2.0])
GATES = np.linspace(0.025, 1.8, 72)


def random_surface(seed=RNG_SEED):
    rng = np.random.default_rng(seed)
    return rng.normal(size=(DRAINS.size, GATES.size)).cumsum(axis=1) * 0.1


def test_knots_and_coefficients_match_fitpack():
    surface = random_surface()
    fitted = RectBivariateSpline(DRAINS, GATES, surface, kx=3, ky=3)
    drain_knots, gate_knots = fitted.get_knots()
    assert np.array_equal(spline.knots(DRAINS), drain_knots)
    assert np.array_equal(spline.knots(GATES), gate_knots)
    found = spline.coefficients(surface[None], DRAINS, GATES)[0]
    print(f"largest coefficient difference {np.max(np.abs(found.ravel() - fitted.get_coeffs())):.2e}")
    assert np.allclose(found.ravel(), fitted.get_coeffs(), rtol=0, atol=1e-10)


def test_basis_values_and_slopes_match_fitpack_inside_and_clamped_outside():
    surface = random_surface()
    fitted = RectBivariateSpline(DRAINS, GATES, surface, kx=3, ky=3)
    coefficients = spline.coefficients(surface[None], DRAINS, GATES)[0]
    rng = np.random.default_rng(RNG_SEED)
    drains = np.concatenate([rng.uniform(0.05, 2.0, 200), DRAINS, [0.01, 2.5]])
    gates = np.concatenate([rng.uniform(0.025, 1.8, 200), GATES[:DRAINS.size], [1.9, 0.0]])
    drain_first, drain_basis, drain_slopes = spline.basis(spline.knots(DRAINS), drains)
    gate_first, gate_basis, gate_slopes = spline.basis(spline.knots(GATES), gates)
    steps = np.arange(4)
    patch = coefficients[(drain_first[:, None] + steps)[:, :, None], (gate_first[:, None] + steps)[:, None, :]]
    values = np.einsum("qij,qi,qj->q", patch, drain_basis, gate_basis)
    along_gate = np.einsum("qij,qi,qj->q", patch, drain_basis, gate_slopes)
    along_drain = np.einsum("qij,qi,qj->q", patch, drain_slopes, gate_basis)
    assert np.allclose(values, fitted.ev(drains, gates), rtol=0, atol=1e-10)
    inside = slice(0, 200)
    assert np.allclose(along_gate[inside], fitted.ev(drains, gates, dy=1)[inside], rtol=1e-8, atol=1e-8)
    assert np.allclose(along_drain[inside], fitted.ev(drains, gates, dx=1)[inside], rtol=1e-8, atol=1e-8)
    assert np.allclose(drain_basis.sum(axis=1), 1.0) and np.allclose(drain_slopes.sum(axis=1), 0.0)


# uniform knots a unit apart, so at the middle of an interval the four cubic B-splines read
# 1/48, 23/48, 23/48 and 1/48 with slopes -1/8, -5/8, 5/8 and 1/8
UNIFORM = np.arange(-3.0, 8.0)
MIDDLE = 2.5
VALUES = np.array([1, 23, 23, 1]) / 48
SLOPES = np.array([-1, -5, 5, 1]) / 8


@pytest.mark.parametrize("points", [MIDDLE, [MIDDLE, MIDDLE, MIDDLE], [[MIDDLE] * 3, [MIDDLE] * 3]],
                         ids=["scalar", "row", "grid"])
def test_basis_at_the_middle_of_uniform_knots_against_the_formula(points):
    first, values, slopes = spline.basis(UNIFORM, points)
    shape = np.shape(points)
    print(f"points of shape {shape}: first {np.ravel(first)[0]}, second spline {np.ravel(values[..., 1])[0]:.6f}, "
          f"its slope {np.ravel(slopes[..., 1])[0]:.6f}")
    assert np.shape(first) == shape and values.shape == slopes.shape == shape + (4,)
    assert np.all(first == 2)
    assert np.allclose(values, np.broadcast_to(VALUES, shape + (4,)), rtol=0, atol=1e-15)
    assert np.allclose(slopes, np.broadcast_to(SLOPES, shape + (4,)), rtol=0, atol=1e-15)
    assert values[..., 1] == pytest.approx(23 / 48) and slopes[..., 1] == pytest.approx(-5 / 8)


def test_too_short_grid_fails():
    with pytest.raises(ValueError, match="at least 4 grid points"):
        spline.knots([0.1, 0.2, 0.3])


# bank of synthetic tables

def write_table(folder, name, header_change=None):
    header = synthetic.header()
    if header_change:
        header.update(header_change)
    path = folder / f"{name}.npz"
    np.savez_compressed(path, header=np.array(json.dumps(header)), **synthetic.arrays(header))
    return lookup.Table(path)


@pytest.fixture
def two_grids(tmp_path):
    plain = write_table(tmp_path, "plain")
    other = write_table(tmp_path, "other", {"vds": [0.05, 0.3, 0.6, 1.0, 1.8]})
    return plain, other


def test_bank_reads_each_table_as_its_value_does(two_grids):
    plain, other = two_grids
    expected = {table.path.stem: [table.value("id", 2.0, gate, 0.7, 0.3) for gate in (0.4, 0.8)]
                for table in two_grids}
    bank = lookup.Bank([plain, other])
    assert len(bank.groups) == 2
    tables = [plain, other, plain, other]
    found = bank.log_current(tables, [2.0] * 4, [0.4, 0.4, 0.8, 0.8], [0.7] * 4, [0.3] * 4)
    print(f"two grids: {np.exp(found)}")
    assert np.allclose(np.exp(found), [expected["plain"][0], expected["other"][0], expected["plain"][1],
                                       expected["other"][1]], rtol=1e-12)


def test_bank_slopes_against_central_differences(two_grids):
    plain, _ = two_grids
    bank = lookup.Bank([plain])
    point = dict(vgs=0.62, vds=0.45, vsb=0.27)
    _, slopes = bank.log_current([plain], [1.7], [point["vgs"]], [point["vds"]], [point["vsb"]], slopes=True)
    step = 1e-5
    for axis, slope in zip(("vgs", "vds", "vsb"), slopes):
        up, down = dict(point), dict(point)
        up[axis] += step
        down[axis] -= step
        rise = np.log(plain.value("id", 1.7, up["vgs"], up["vds"], up["vsb"])) \
            - np.log(plain.value("id", 1.7, down["vgs"], down["vds"], down["vsb"]))
        print(f"d log id / d {axis}: {slope[0]:.6f} against {rise / (2 * step):.6f}")
        assert slope[0] == pytest.approx(rise / (2 * step), rel=1e-5)


@pytest.mark.parametrize("change, message", [
    (dict(vgs=[2.5]), "vgs 2.5 V is outside"), (dict(vds=[0.01]), "vds 0.01 V is outside"),
    (dict(vsb=[0.9]), "vsb 0.9 V is outside"), (dict(lengths=[5.0]), "length 5 um is outside")])
def test_strict_bank_read_outside_the_sweep_fails(two_grids, change, message):
    plain, _ = two_grids
    bank = lookup.Bank([plain])
    point = dict(lengths=[1.0], vgs=[0.6], vds=[0.5], vsb=[0.2])
    point.update(change)
    with pytest.raises(TableError, match=message):
        bank.log_current([plain], point["lengths"], point["vgs"], point["vds"], point["vsb"], strict=True)


def test_table_keeps_its_values_after_banking(two_grids):
    plain, other = two_grids
    before = plain.value("gm", 1.0, 0.55, 0.9, 0.1)
    lookup.Bank([plain, other])
    assert plain.value("gm", 1.0, 0.55, 0.9, 0.1) == before
    assert dataclasses.is_dataclass(plain.point(1.0, 0.9, 0.1, vgs=0.55))


def reference_value(table, name, length, vgs, vds, vsb):
    """The lookup written out directly: FITPACK's bicubic spline of each stored slice over vds and vgs,
    quadratic over the three bulk rows nearest vsb (from one below the bracketing pair where vsb lies in
    its lower half; linear where a table has two), linear in log length, and logarithms for the quantities
    that span decades."""
    arrays = table.arrays
    noise = name in lookup.NOISE_ARRAYS
    bulks = table.noise_vsb if noise else table.vsb
    drains = table.noise_vds if noise else table.vds
    logs = np.log(table.lengths)
    upper = int(np.clip(np.searchsorted(logs, np.log(length)), 1, logs.size - 1))
    weight = (np.log(length) - logs[upper - 1]) / (logs[upper] - logs[upper - 1])
    top = int(np.clip(np.searchsorted(bulks, vsb), 1, bulks.size - 1))
    fraction = (vsb - bulks[top - 1]) / (bulks[top] - bulks[top - 1])
    if bulks.size < 3:
        rows = range(top - 1, top + 1)
    else:
        start = min(max(top - 1 if fraction >= 0.5 or top == 1 else top - 2, 0), bulks.size - 3)
        rows = range(start, start + 3)
    total = 0.0
    for index, part in ((upper - 1, 1 - weight), (upper, weight)):
        for row in rows:
            lagrange = np.prod([(vsb - bulks[other]) / (bulks[row] - bulks[other]) for other in rows if other != row])
            values = arrays[name][index, row]
            if name in lookup.LOGARITHMIC:
                values = np.log(np.maximum(values, 1e-40))
            total += part * lagrange * RectBivariateSpline(drains, table.vgs, values, kx=3, ky=3).ev(vds, vgs)
    return float(np.exp(total)) if name in lookup.LOGARITHMIC else float(total)


def test_value_matches_the_lookup_written_out_directly(tmp_path):
    table = write_table(tmp_path, "plain")
    rng = np.random.default_rng(RNG_SEED)
    worst = 0.0
    for _ in range(40):
        length = float(np.exp(rng.uniform(np.log(0.35), np.log(4.0))))
        vgs, vds, vsb = rng.uniform(0.1, 1.7), rng.uniform(0.05, 1.8), rng.uniform(0.0, 0.8)
        for name in ("id", "gm", "gds", "cgg", "cgd", "vth", "sid_white", "sid_flicker"):
            found = table.value(name, length, vgs, vds, vsb)
            wanted = reference_value(table, name, length, vgs, vds, vsb)
            worst = max(worst, abs(found / wanted - 1))
            assert found == pytest.approx(wanted, rel=1e-9, abs=1e-30), name
    print(f"largest relative difference {worst:.2e}")
