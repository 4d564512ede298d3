"""gm/ID table unit tests"""

import math
import random
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

import synthetic_tables as synthetic
from arnsize import cli, kit, target
from arnsize.tables import TableError, lookup, mismatch, rawfile, sweep
from arnsize.tables.lookup import BOLTZMANN, DC_ARRAYS, NOISE_ARRAYS, Table
from arnsize.tables.sweep import CAPACITANCES

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
LIMITS = ROOT / "signoff" / "az1.limits.toml"
TT = kit.Corner("tt", "tt", 27.0)
SS_HOT = kit.Corner("ss_hot", "ss", 125.0)
WIDTH = 4.0
EXACT = 1e-9
SPLINE = 1e-4


def approx(expected, **tolerance):
    # pytest's default absolute tolerance of 1e-12 would pass any current, capacitance or noise figure
    return pytest.approx(expected, **dict({"abs": 0}, **tolerance))


@pytest.fixture
def folder(tmp_path):
    """A table folder with the synthetic pfet_01v8 table at tt."""
    synthetic.write(tmp_path / "tt" / "pfet_01v8_w4.npz")
    return tmp_path


@pytest.fixture
def table(folder):
    return Table(folder / "tt" / "pfet_01v8_w4.npz", TT)


def run_lookup(capsys, tables, **options):
    """Run 'arnsize lookup'; an option of None is left out."""
    given = {"tables": tables, "limits": LIMITS, "corner": "tt", "model": "pfet_01v8", "finger_width": 4,
             "length": 1, "vds": 0.5, "vgs": 0.6}
    given.update(options)
    argv = ["lookup"]
    for name, value in given.items():
        if value is not None:
            argv += ["--" + name.replace("_", "-"), str(value)]
    return run_cli(capsys, argv)


def run_cli(capsys, argv):
    before = capsys.readouterr().out
    try:
        code = cli.main(argv)
    except SystemExit as exit:
        code = exit.code
    output = capsys.readouterr()
    print(before + f"arnsize {argv[0]}: exit {code}: {(output.err.strip().splitlines() or [''])[-1]}")
    return code, output.out, output.err


# raw files

def write_raw(path, names, values, flags="real", variable_lines=None):
    lines = ["Title: arnsize raw file test", "Date: Thu Jan  1 00:00:00  2026", "Plotname: DC transfer characteristic",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    lines += variable_lines or [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    text = "\n".join(lines) + "\nBinary:\n"
    path.write_bytes(text.encode("ascii") + np.asarray(values, dtype="<f8").tobytes())
    return path


RAW_NAMES = ["v(v-sweep)", "i(@m.x0_0.msky130_fd_pr__nfet_01v8[id])", "v(@m.x0_0.msky130_fd_pr__nfet_01v8[vth])",
             "onoise.m.x0_0.msky130_fd_pr__nfet_01v8"]
RAW_VALUES = np.random.default_rng(7).normal(size=(5, 4)) * np.array([1.0, 1e-6, 0.5, 1e-9])


def test_raw_file_reads_back(tmp_path):
    found = rawfile.read(write_raw(tmp_path / "dc.raw", RAW_NAMES, RAW_VALUES))
    print(f"read {sorted(found)}")
    assert list(found) == ["v(v-sweep)", "@m.x0_0.msky130_fd_pr__nfet_01v8[id]",
                           "@m.x0_0.msky130_fd_pr__nfet_01v8[vth]", "onoise.m.x0_0.msky130_fd_pr__nfet_01v8"]
    for index, values in enumerate(found.values()):
        assert np.array_equal(values, RAW_VALUES[:, index])


def garble_raw(tmp_path, case):
    path = write_raw(tmp_path / "dc.raw", RAW_NAMES, RAW_VALUES)
    data = path.read_bytes()
    if case == "truncated":
        path.write_bytes(data[:-5])
    elif case == "no binary section":
        path.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    elif case == "random bytes":
        path.write_bytes(random.Random(11).randbytes(4000))
    elif case == "garbled variable line":
        lines = [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(RAW_NAMES)]
        lines[2] = "\t2 v(@m.x0_0"
        write_raw(path, RAW_NAMES, RAW_VALUES, variable_lines=lines)
    elif case == "garbled point count":
        path.write_bytes(data.replace(b"No. Points: 5", b"No. Points: five"))
    elif case == "missing":
        path.unlink()
    elif case == "complex plot":
        write_raw(path, RAW_NAMES, RAW_VALUES, flags="complex")
    return path


@pytest.mark.parametrize("case", ["truncated", "no binary section", "random bytes", "garbled variable line",
                                  "garbled point count", "missing", "complex plot"])
def test_bad_raw_file_fails(tmp_path, case):
    with pytest.raises(rawfile.RawFileError) as error:
        rawfile.read(garble_raw(tmp_path, case))
    print(f"{case}: {error.value}")


# lookup

def test_value_at_grid_points_is_stored(table):
    for index_length, index_bulk, index_drain, index_gate in ((0, 0, 0, 0), (1, 2, 3, 30), (2, 1, 4, 71)):
        for name in DC_ARRAYS + NOISE_ARRAYS:
            bulks, drains = (table.noise_vsb, table.noise_vds) if name in NOISE_ARRAYS else (table.vsb, table.vds)
            index_bulk_here = min(index_bulk, bulks.size - 1)
            index_drain_here = min(index_drain, drains.size - 1)
            found = table.value(name, table.lengths[index_length], table.vgs[index_gate],
                                drains[index_drain_here], bulks[index_bulk_here])
            stored = table.arrays[name][index_length, index_bulk_here, index_drain_here, index_gate]
            assert found == approx(stored, rel=EXACT), name


def test_value_between_lengths_and_bulks_is_exact(table):
    # on the vgs and vds grid only the linear steps over vsb and log length act, and the law is exact there
    for length, vsb in ((0.6, 0.3), (2.5, 0.55), (1.0, 0.7)):
        for name in DC_ARRAYS + NOISE_ARRAYS:
            expected = synthetic.law(name, length, 0.6, 0.05, vsb)
            assert table.value(name, length, 0.6, 0.05, vsb) == approx(expected, rel=EXACT), name


def test_value_between_grid_points_follows_law(table):
    vgs = np.linspace(0.03, 1.79, 177)
    for length, vds, vsb in ((0.6, 0.7, 0.3), (2.0, 0.13, 0.55)):
        for name in DC_ARRAYS + NOISE_ARRAYS:
            found = table.value(name, length, vgs, vds, vsb)
            expected = synthetic.law(name, length, vgs, vds, vsb)
            error = np.max(np.abs(found / expected - 1))
            tolerance = SPLINE if name in ("id", "gm", "gds", "gmb", "sid_white", "sid_flicker",
                                           "sid_flicker_10k") else EXACT
            print(f"L {length:g} vds {vds:g} vsb {vsb:g} {name}: worst error {error:.2g}")
            assert error < tolerance, name


def law_vgs_for_density(density, length, vds, vsb):
    thermal = synthetic.thermal_voltage(27.0)
    scale = (2 * synthetic.SLOPE_FACTOR * synthetic.MOBILITY_COX * (WIDTH / length) * thermal ** 2
             * math.exp(synthetic.LAMBDA * vds - synthetic.BODY * vsb))
    charge = math.sqrt(density * WIDTH / scale)
    return synthetic.VTH0 + 2 * synthetic.SLOPE_FACTOR * thermal * math.log(math.expm1(charge))


def law_vgs_for_gm_id(gm_id, length, vds, vsb):
    def ratio(vgs):
        return synthetic.law("gm", length, vgs, vds, vsb) / synthetic.law("id", length, vgs, vds, vsb) - gm_id
    return brentq(ratio, 0.025, 1.8, xtol=1e-9)


@pytest.mark.parametrize("density", [1e-8, 3e-7, 5e-6])
def test_vgs_for_density_round_trip(table, density):
    length, vds, vsb = 1.7, 0.65, 0.25
    vgs = table.vgs_for_density(length, density, vds, vsb)
    found = table.value("id", length, vgs, vds, vsb) / WIDTH
    expected_vgs = law_vgs_for_density(density, length, vds, vsb)
    print(f"{density:g} A/um: vgs {vgs:.6f} V, law {expected_vgs:.6f} V, gives {found:.6g} A/um")
    assert found == approx(density, rel=1e-3)
    assert vgs == approx(expected_vgs, abs=1e-4)


@pytest.mark.parametrize("gm_id", [25.0, 15.0, 6.0])
def test_vgs_for_gm_id_round_trip(table, gm_id):
    length, vds, vsb = 1.7, 0.65, 0.25
    vgs = table.vgs_for_gm_id(length, gm_id, vds, vsb)
    found = table.value("gm", length, vgs, vds, vsb) / table.value("id", length, vgs, vds, vsb)
    expected_vgs = law_vgs_for_gm_id(gm_id, length, vds, vsb)
    print(f"gm/ID {gm_id:g}: vgs {vgs:.6f} V, law {expected_vgs:.6f} V, gives {found:.6g} /V")
    assert found == approx(gm_id, rel=1e-3)
    assert vgs == approx(expected_vgs, abs=1e-3)


def test_point_scales_with_fingers(table):
    length, vds, vsb, vgs = 1.7, 0.65, 0.25, 0.7375
    one = table.point(length, vds, vsb, vgs=vgs)
    five = table.point(length, vds, vsb, vgs=vgs, fingers=5)
    print(f"1 finger: id {one.id:.4g} A, sigma {one.sigma_vth * 1e3:.4f} mV; "
          f"5 fingers: id {five.id:.4g} A, sigma {five.sigma_vth * 1e3:.4f} mV")
    for name in ("id", "gm", "gds", "gmb", "cgg", "cdd", "sid_white", "sid_flicker"):
        assert getattr(five, name) == approx(5 * getattr(one, name), rel=1e-12), name
    for name in CAPACITANCES:
        assert five.capacitance[name] == approx(5 * one.capacitance[name], rel=1e-12), name
    for name in ("vth", "vdsat", "gm_id", "id_w", "gamma", "flicker_slope"):
        assert getattr(five, name) == approx(getattr(one, name), rel=1e-12), name
    assert five.sigma_vth == approx(one.sigma_vth / math.sqrt(5), rel=1e-12)

    # drain capacitance holds the junction, sigma follows the matching constant
    drain = synthetic.law("cdd", length, vgs, vds, vsb) + synthetic.law("capbd", length, vgs, vds, vsb)
    assert five.cdd == approx(5 * drain, rel=EXACT)
    assert five.sigma_vth == approx(synthetic.MATCHING / math.sqrt(WIDTH * length * 5), rel=EXACT)


def test_gamma_hand_calculation(tmp_path):
    hot = Table(synthetic.write(tmp_path / "ss_hot" / "pfet_01v8_w4.npz", corner="ss_hot", process="ss",
                                temp=125.0), SS_HOT)
    point = hot.point(1.0, 0.9, 0.0, vgs=0.6)
    gm = synthetic.law("gm", 1.0, 0.6, 0.9, 0.0, temp=125.0)
    white = synthetic.law("sid_white", 1.0, 0.6, 0.9, 0.0, temp=125.0)
    gamma = white / (4 * BOLTZMANN * 398.15 * gm)
    print(f"gamma {point.gamma:.6f}, hand {gamma:.6f}")
    assert gamma == approx(synthetic.GAMMA, rel=EXACT)
    assert point.gamma == approx(gamma, rel=EXACT)


def test_flicker_slope_and_frequency(table):
    point = table.point(1.7, 0.65, 0.25, vgs=0.7375)
    print(f"flicker slope {point.flicker_slope:.6f}")
    assert point.flicker_slope == approx(synthetic.FLICKER_SLOPE, rel=1e-9)
    assert point.sid_flicker_at(1e3) == approx(point.sid_flicker * 0.1 ** synthetic.FLICKER_SLOPE, rel=1e-12)


# usable range

def test_usable_floor_above_bump():
    density = np.geomspace(1e-9, 1e-5, 9)
    gm_id = np.array([26.0, 25.5, 25.8, 26.2, 25.0, 22.0, 18.0, 12.0, 6.0])
    floor = sweep.usable_floor(gm_id, density)
    print(f"bump top at {density[3]:.3g} A/um, floor {floor:.3g} A/um")
    assert floor == density[3]


def test_usable_floor_of_monotonic_curve():
    density = np.geomspace(1e-9, 1e-5, 9)
    gm_id = np.array([28.0, 27.5, 27.0, 26.0, 25.0, 22.0, 18.0, 12.0, 6.0])
    assert sweep.usable_floor(gm_id, density) == density[0]


@pytest.mark.parametrize("ranges", [
    [(1e-9, 1e-5), (2e-9, 5e-6)],
    [(2e-9, 5e-6), (1e-9, 1e-5)],
    [(1e-9, 5e-6), (2e-9, 1e-5)],
    [(2e-9, 1e-5), (1e-9, 5e-6)],
])
def test_combine_ranges_takes_greatest_floor_least_ceiling(ranges):
    assert sweep.combine_ranges(ranges) == (2e-9, 5e-6)


@pytest.mark.parametrize("ranges", [
    [(1e-9, 2e-9), (3e-9, 1e-5)],
    [(3e-9, 1e-5), (1e-9, 2e-9)],
    [(1e-9, 3e-9), (3e-9, 1e-5)],
    [],
])
def test_combine_ranges_with_nothing_usable_fails(ranges):
    with pytest.raises(TableError) as error:
        sweep.combine_ranges(ranges)
    print(f"{ranges}: {error.value}")


def law_arrays(monkeypatch):
    # the sweep's bias grid is module-wide, so point it at the synthetic grid
    monkeypatch.setattr(sweep, "VSB", synthetic.VSB)
    monkeypatch.setattr(sweep, "VDS", synthetic.VDS)
    return synthetic.arrays(synthetic.header())


def test_usable_ranges_of_law_table(monkeypatch):
    found = sweep.usable_ranges(law_arrays(monkeypatch), WIDTH, synthetic.LENGTHS)
    for length, (floor, ceiling) in zip(synthetic.LENGTHS, found):
        # the highest floor is at the top drain and no bulk bias, the least saturated ceiling at 0.5 V and 0.8 V
        expected_floor = synthetic.law("id", length, synthetic.VGS[0], 1.8, 0.0) / WIDTH
        expected_ceiling = synthetic.law("id", length, synthetic.VGS[-1], 0.5, 0.8) / WIDTH
        print(f"L {length:g} um: {floor:.4g} to {ceiling:.4g} A/um")
        assert floor == approx(expected_floor, rel=1e-12)
        assert ceiling == approx(expected_ceiling, rel=1e-12)


def test_usable_ranges_start_above_nonpositive_current(monkeypatch):
    arrays = law_arrays(monkeypatch)
    arrays["id"][0, 0, 0, :3] = [-1e-12, 0.0, -1e-15]
    floor, _ = sweep.usable_ranges(arrays, WIDTH, synthetic.LENGTHS)[0]
    assert floor == approx(synthetic.law("id", synthetic.LENGTHS[0], synthetic.VGS[3], 0.05, 0.0) / WIDTH, rel=1e-12)

    arrays["id"][0, 0, 0, :] = 0.0
    with pytest.raises(TableError, match="no positive current at vds 0.05 V"):
        sweep.usable_ranges(arrays, WIDTH, synthetic.LENGTHS)


STEPPED_RANGES = [[1e-9, 1e-5], [2e-9, 2e-5], [1.5e-9, 1.5e-5]]


@pytest.mark.parametrize("length, expected", [
    (0.6, (2e-9, 1e-5)),    # floor from the longer length, ceiling from the shorter
    (2.0, (2e-9, 1.5e-5)),  # floor from the shorter length, ceiling from the longer
    (0.35, (1e-9, 1e-5)),
    (1.0, (2e-9, 2e-5)),
    (4.0, (1.5e-9, 1.5e-5)),
])
def test_usable_range_between_lengths_is_tighter(tmp_path, length, expected):
    stepped = Table(synthetic.write(tmp_path / "tt" / "pfet_01v8_w4.npz", ranges=STEPPED_RANGES))
    found = stepped.usable_range(length)
    print(f"L {length:g} um: {found}")
    assert found == expected


def test_density_at_range_edges(table):
    length, vds, vsb = 1.7, 0.65, 0.25
    floor, ceiling = table.usable_range(length)
    ranges = synthetic.law_ranges(synthetic.LENGTHS, 27.0, WIDTH)
    assert (floor, ceiling) == (max(ranges[1][0], ranges[2][0]), min(ranges[1][1], ranges[2][1]))
    print(f"L {length:g} um: usable {floor:.4g} to {ceiling:.4g} A/um")
    for density in (floor * 1.001, ceiling * 0.999):
        table.vgs_for_density(length, density, vds, vsb)
        table.point(length, vds, vsb, density=density)
    for density in (floor * 0.999, ceiling * 1.001):
        with pytest.raises(TableError, match="outside the usable density range"):
            table.vgs_for_density(length, density, vds, vsb)
        with pytest.raises(TableError, match="outside the usable density range"):
            table.point(length, vds, vsb, density=density)


def test_gm_id_outside_usable_range_fails(table):
    with pytest.raises(TableError, match="outside the usable"):
        table.point(1.7, 0.65, 0.25, gm_id=40.0)
    with pytest.raises(TableError, match="outside the usable"):
        table.point(1.7, 0.65, 0.25, gm_id=0.5)


def test_vgs_below_floor_fails(table):
    with pytest.raises(TableError, match="outside the usable density range"):
        table.point(1.0, 0.5, 0.0, vgs=0.1)


# bad inputs

def test_cli_lookup_reads_synthetic_table(capsys, folder):
    code, out, err = run_lookup(capsys, folder)
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    print(out)
    assert code == 0, err
    assert float(figures["id_a"]) == approx(synthetic.law("id", 1.0, 0.6, 0.5, 0.0), rel=1e-5)
    assert float(figures["gm_id_per_v"]) == approx(
        synthetic.law("gm", 1.0, 0.6, 0.5, 0.0) / synthetic.law("id", 1.0, 0.6, 0.5, 0.0), rel=1e-5)


def test_cli_lookup_at_crossing_corner(capsys, tmp_path):
    synthetic.write(tmp_path / "sf_m40c" / "pfet_01v8_w4.npz", corner="sf_m40c", process="sf", temp=-40.0)
    code, out, err = run_lookup(capsys, tmp_path, corner="sf_m40c")
    assert code == 0, err
    assert "at sf_m40c" in out


def test_missing_table_fails(capsys, tmp_path):
    with pytest.raises(TableError, match="no such table"):
        Table(tmp_path / "tt" / "pfet_01v8_w4.npz")
    with pytest.raises(TableError, match="no such table"):
        lookup.open_table(tmp_path, TT, "pfet_01v8", 4.0)
    code, _, err = run_lookup(capsys, tmp_path)
    assert code != 0 and "no such table" in err


def test_missing_table_error_names_its_file(folder):
    missing = folder / "tt" / "nfet_01v8_w4.npz"
    with pytest.raises(TableError) as refused:
        Table(missing, TT)
    assert str(refused.value) == f"{missing}: no such table; run 'arnsize tables' first"

    # a table whose file goes after it was opened, read again for its arrays
    table = Table(folder / "tt" / "pfet_01v8_w4.npz", TT)
    table.path.unlink()
    with pytest.raises(TableError) as refused:
        table.arrays
    assert str(refused.value) == f"{table.path}: no such table; run 'arnsize tables' first"


def garble_table(path, case):
    if case == "random bytes":
        path.parent.mkdir(parents=True)
        path.write_bytes(random.Random(5).randbytes(3000))
    elif case == "truncated":
        synthetic.write(path)
        path.write_bytes(path.read_bytes()[:2000])
    elif case == "missing array":
        synthetic.write(path, drop=("gds",))
    elif case == "header not JSON":
        synthetic.write(path)
        with np.load(path) as data:
            found = {name: data[name] for name in data.files}
        np.savez_compressed(path, **dict(found, header=np.array("{format: 1, kit: sky130A")))
    elif case == "header missing a key":
        synthetic.write(path, drop_keys=("noise_vsb",))
    elif case == "wrong format":
        synthetic.write(path, table_format=1)
    elif case == "wrong shape":
        synthetic.write(path)
        with np.load(path) as data:
            found = {name: data[name] for name in data.files}
        np.savez_compressed(path, **dict(found, gm=found["gm"][:, :, :, :-1]))
    return path


@pytest.mark.parametrize("case, message", [
    ("random bytes", "garbled table"),
    ("truncated", "garbled table"),
    ("missing array", "missing gds"),
    ("header not JSON", "garbled table"),
    ("header missing a key", "garbled table header"),
    ("wrong format", "table format 1"),
    ("wrong shape", "array gm has shape"),
])
def test_garbled_table_fails(capsys, tmp_path, case, message):
    path = garble_table(tmp_path / "tt" / "pfet_01v8_w4.npz", case)
    with pytest.raises(TableError, match=message):
        Table(path, TT)
    code, _, err = run_lookup(capsys, tmp_path)
    assert code != 0 and message in err


@pytest.mark.parametrize("name", ("header",) + DC_ARRAYS + NOISE_ARRAYS)
def test_table_lacking_one_array_is_refused_naming_it(tmp_path, name):
    path = tmp_path / "tt" / "pfet_01v8_w4.npz"
    if name == "header":
        found = synthetic.arrays(synthetic.header())
        path.parent.mkdir(parents=True)
        np.savez_compressed(path, **found)
    else:
        synthetic.write(path, drop=(name,))
    # any exception, so that a table read past the check fails on the message and not on its type
    with pytest.raises(Exception) as refused:
        Table(path, TT)
    assert (refused.type, str(refused.value)) == (TableError, f"{path}: garbled table, missing {name}")


@pytest.mark.parametrize("corner, process, temp", [("ss_hot", "ss", 125.0), ("tt_125c", "tt", 125.0),
                                                   ("ss_27c", "ss", 27.0)])
def test_table_of_another_corner_fails(tmp_path, corner, process, temp):
    path = synthetic.write(tmp_path / "pfet_01v8_w4.npz", corner=corner, process=process, temp=temp)
    with pytest.raises(TableError, match=rf"table of corner {corner} \({process}, {temp:g} C\), not of tt \(tt, 27 C\)"):
        Table(path, TT)


def test_table_in_another_corners_folder_fails(capsys, tmp_path):
    hot = synthetic.write(tmp_path / "ss_hot" / "pfet_01v8_w4.npz", corner="ss_hot", process="ss", temp=125.0)
    (tmp_path / "tt").mkdir()
    shutil.copy(hot, tmp_path / "tt" / hot.name)
    with pytest.raises(TableError, match="not of tt"):
        lookup.open_table(tmp_path, TT, "pfet_01v8", 4.0)
    code, _, err = run_lookup(capsys, tmp_path)
    assert code != 0 and "not of tt" in err


@pytest.mark.parametrize("length", [0.3, 0.15, 0.349])
def test_length_below_minimum_fails(capsys, tmp_path, length):
    # the table holds 0.15 um, so only the length limit can refuse
    short = Table(synthetic.write(tmp_path / "tt" / "pfet_01v8_w4.npz", lengths=(0.15, 0.35, 1.0)), TT)
    for call in (lambda: short.value("id", length, 0.6, 0.5, 0.0), lambda: short.point(length, 0.5, 0.0, vgs=0.6),
                 lambda: short.usable_range(length), lambda: short.sigma_vth(length)):
        with pytest.raises(TableError, match="below the 0.35 um"):
            call()
    code, _, err = run_lookup(capsys, tmp_path, length=length)
    assert code != 0 and "below the 0.35 um" in err


def test_length_at_minimum_passes(capsys, tmp_path):
    short = Table(synthetic.write(tmp_path / "tt" / "pfet_01v8_w4.npz", lengths=(0.15, 0.35, 1.0)), TT)
    assert short.point(0.35, 0.5, 0.0, vgs=0.6).id == approx(synthetic.law("id", 0.35, 0.6, 0.5, 0.0),
                                                                   rel=EXACT)
    code, _, err = run_lookup(capsys, tmp_path, length=0.35)
    assert code == 0, err


def test_tables_refuse_short_length(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sweep, "run_jobs", no_sweeps)
    code, _, err = run_cli(capsys, ["tables", "targets/az1.yaml", "--lengths", "0.3,1", "--out", str(tmp_path)])
    assert code != 0 and "length 0.3 um is below 0.35 um" in err


def test_unheld_finger_width_fails(capsys, tmp_path):
    for name in ("pfet_01v8_w4.npz", "pfet_01v8_w10.npz", "pfet_01v8_lvt_w2.npz"):
        synthetic.write(tmp_path / "tt" / name)
    with pytest.raises(TableError, match="no table holds finger width 2 um of pfet_01v8 at tt") as error:
        lookup.open_table(tmp_path, TT, "pfet_01v8", 2.0)
    print(error.value)
    assert "pfet_01v8_w4.npz" in str(error.value) and "pfet_01v8_w10.npz" in str(error.value)
    assert "lvt" not in str(error.value)
    code, _, err = run_lookup(capsys, tmp_path, finger_width=2)
    assert code != 0 and "pfet_01v8_w4.npz" in err and "pfet_01v8_w10.npz" in err


def no_sweeps(*args, **kwargs):
    raise AssertionError("a sweep was started")


def test_nokit_fails(capsys, monkeypatch, folder):
    with pytest.raises(kit.KitError, match="kit 'nokit' is not on this machine"):
        kit.check_kit("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        lookup.open_table(folder, TT, "pfet_01v8", 4.0, kit="nokit")
    code, _, err = run_lookup(capsys, folder, kit="nokit")
    assert code != 0 and "nokit" in err

    # a table that says it was swept in nokit
    synthetic.write(folder / "tt" / "pfet_01v8_w4.npz", kit="nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        Table(folder / "tt" / "pfet_01v8_w4.npz", TT)
    code, _, err = run_lookup(capsys, folder)
    assert code != 0 and "nokit" in err

    # a target in nokit stops before any sweep
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sweep, "run_jobs", no_sweeps)
    monkeypatch.setattr(sweep, "run_ngspice", no_sweeps)
    code, _, err = run_cli(capsys, ["tables", str(CASES / "nokit.yaml"), "--out", str(folder / "out")])
    assert code != 0 and "kit 'nokit' is not on this machine" in err
    assert not (folder / "out").exists()


@pytest.mark.parametrize("vds, vsb, message", [
    (1.85, 0.0, "vds 1.85 V is outside"),
    (0.04, 0.0, "vds 0.04 V is outside"),
    (0.5, 0.85, "vsb 0.85 is outside"),
    (0.5, -0.05, "vsb -0.05 is outside"),
])
def test_voltage_outside_table_fails(capsys, folder, table, vds, vsb, message):
    with pytest.raises(TableError, match=message):
        table.value("id", 1.0, 0.6, vds, vsb)
    with pytest.raises(TableError, match=message):
        table.point(1.0, vds, vsb, vgs=0.6)
    code, _, err = run_lookup(capsys, folder, vds=vds, vsb=vsb)
    assert code != 0 and message in err


def test_vgs_outside_table_fails(table):
    with pytest.raises(TableError, match="vgs outside"):
        table.value("id", 1.0, 1.85, 0.5, 0.0)


@pytest.mark.parametrize("levels", [{}, {"vgs": 0.6, "density": 1e-7}, {"density": 1e-7, "gm_id": 15.0},
                                    {"vgs": 0.6, "density": 1e-7, "gm_id": 15.0}])
def test_point_needs_exactly_one_level(capsys, folder, table, levels):
    with pytest.raises(TableError, match="give exactly one of vgs, density or gm_id"):
        table.point(1.0, 0.5, 0.0, **levels)
    code, _, err = run_lookup(capsys, folder, **dict({"vgs": None}, **levels))
    assert code != 0 and ("one of the arguments" in err or "not allowed with argument" in err)


@pytest.mark.parametrize("fingers", [0, 2.0, True])
def test_point_fingers_must_be_whole(table, fingers):
    with pytest.raises(TableError, match="fingers must be a whole number"):
        table.point(1.0, 0.5, 0.0, vgs=0.6, fingers=fingers)


# corners

def test_crossing_parses():
    assert kit.crossing("sf:-40") == kit.Corner("sf_m40c", "sf", -40.0)
    assert kit.crossing("fs:150") == kit.Corner("fs_150c", "fs", 150.0)
    assert kit.crossing("tt:-55") == kit.Corner("tt_m55c", "tt", -55.0)
    assert kit.crossing("ss:12.5") == kit.Corner("ss_12p5c", "ss", 12.5)


@pytest.mark.parametrize("text", ["xx:27", "sf", "sf:abc", "sf:300", "sf:151", "sf:-56"])
def test_bad_crossing_fails(text):
    with pytest.raises(kit.KitError) as error:
        kit.crossing(text)
    print(error.value)


def test_corners_of_limits_file():
    assert kit.corners(LIMITS) == [kit.Corner("tt", "tt", 27.0), kit.Corner("ss_hot", "ss", 125.0),
                                   kit.Corner("ff_cold", "ff", -40.0)]


@pytest.mark.parametrize("name, message", [
    ("absent.limits.toml", "no such limits file"),
    ("garbled.limits.toml", "not valid TOML"),
    ("unknown_process.limits.toml", "garbled corner"),
])
def test_bad_limits_file_fails(name, message):
    with pytest.raises(kit.KitError, match=message) as error:
        kit.corners(CASES / name)
    print(error.value)


# targets

def test_target_loads(monkeypatch):
    monkeypatch.chdir(ROOT)
    loaded = target.load("targets/az1.yaml")
    print(loaded.finger_widths())
    assert loaded.finger_widths() == {"sky130_fd_pr__nfet_01v8": [1.0, 4.0], "sky130_fd_pr__pfet_01v8": [1.0, 4.0],
                                      "sky130_fd_pr__pfet_01v8_lvt": [10.0]}


def test_finger_at_minimum_passes(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert target.load(CASES / "finger_at_minimum.yaml").finger_widths() == {"sky130_fd_pr__nfet_01v8": [0.42]}


@pytest.mark.parametrize("name, message", [
    ("garbled.yaml", "not valid YAML"),
    ("missing_limits.yaml", "limits file 'signoff/absent.limits.toml' does not exist"),
    ("unknown_model.yaml", "model 'nofet' has no tables"),
    ("finger_below_minimum.yaml", "below the kit's 0.42 um"),
    ("finger_off_grid.yaml", "off the 0.005 um grid"),
    ("nokit.yaml", "kit 'nokit' is not on this machine"),
    ("absent.yaml", "no such target file"),
])
def test_bad_target_fails(monkeypatch, name, message):
    monkeypatch.chdir(ROOT)
    with pytest.raises(target.TargetError, match=message) as error:
        target.load(CASES / name)
    print(error.value)


# threshold spread

@pytest.mark.parametrize("model, length, width, mult, expected", [
    ("sky130_fd_pr__pfet_01v8_lvt", 4.0, 10.0, 10, 10.89e-3 / math.sqrt(400.0)),
    ("sky130_fd_pr__pfet_01v8", 1.0, 4.0, 1, 5.856e-3 / 2),
    ("sky130_fd_pr__nfet_01v8", 1.0, 4.0, 1,
     3.356e-3 / 2 * (0.008 * 8 / 1 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 4 + 0.999)),
])
def test_sigma_vth_hand_calculation(model, length, width, mult, expected):
    found = mismatch.sigma_vth(model, length, width, mult)
    print(f"{kit.short_name(model)} {mult} x {width:g}/{length:g} um: {found * 1e3:.5f} mV, hand {expected * 1e3:.5f} mV")
    assert found == approx(expected, rel=1e-3)


def clear_kit_caches():
    mismatch.matching_constant.cache_clear()
    mismatch._subckt_expressions.cache_clear()


def test_sigma_vth_without_pdk_root_fails(monkeypatch):
    clear_kit_caches()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    try:
        with pytest.raises(TableError, match="PDK_ROOT is not set"):
            mismatch.sigma_vth("sky130_fd_pr__pfet_01v8", 1.0, 4.0)
    finally:
        clear_kit_caches()


def test_sigma_vth_with_kit_file_missing_fails(monkeypatch, tmp_path):
    clear_kit_caches()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    try:
        with pytest.raises(TableError, match="missing from the kit"):
            mismatch.sigma_vth("sky130_fd_pr__pfet_01v8", 1.0, 4.0)
    finally:
        clear_kit_caches()


# swept lengths from the command line
def test_lengths_are_sorted_for_the_lookup():
    from arnsize.cli import _lengths

    assert _lengths("4,0.35,12") == (0.35, 4.0, 12.0)
    assert _lengths("12,4,0.35") == (0.35, 4.0, 12.0)


@pytest.mark.parametrize("text", ["0.35,abc", "4,4", "4", "0.3,4", ""])
def test_bad_lengths_fail_before_any_sweep(text, capsys):
    code = cli.main(["tables", "targets/az1.yaml", "--lengths", text, "--out", "build/nowhere"])
    print(f"tables: --lengths {text!r} exits {code}")
    assert code == 2 and "arnsize:" in capsys.readouterr().err
