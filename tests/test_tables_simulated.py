"""gm/ID tables against a second simulation"""

import cmath
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pytest

from arnsize import kit
from arnsize.tables import TableError
from arnsize.tables.lookup import BOLTZMANN, open_table
from arnsize.tables.rawfile import RawFileError, read as read_raw
from arnsize.tables.sweep import run_ngspice

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
LIMITS = ROOT / "signoff" / "az1.limits.toml"

NOISE_FREQUENCIES = (100.0, 1e3, 1e4, 1e5, 1e6, 1e7)
WHITE_HZ = 1e7
FLICKER_HZ = 100.0
MONTE_CARLO_COUNT = 200
MONTE_CARLO_SEED = 1

OP_TOLERANCE = 0.02
FINGERS_GDS_TOLERANCE = 0.05
NOISE_TOLERANCE = 0.05
FLICKER_SHARE_LIMIT = 0.05
SIGMA_TOLERANCE = 0.15

cpu_seconds = []


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    model: str
    finger_width_um: float
    length_um: float
    vds: float
    vsb: float
    fingers: int = 1
    gm_id: float = None
    density: float = None

    @property
    def sign(self):
        return -1 if kit.is_pmos(self.model) else 1

    @property
    def label(self):
        fingers = f"{self.fingers}x" if self.fingers > 1 else ""
        return f"{self.corner} {self.model} {fingers}{self.finger_width_um:g}/{self.length_um:g}"


# op points off the vgs and vds grid, vsb between two table rows
OP_CASES = (
    Case("na", "tt", "nfet_01v8", 4, 2, vds=0.6125, vsb=0.1, gm_id=12),
    Case("pa", "tt", "pfet_01v8", 4, 4, vds=0.6125, vsb=0.1, gm_id=12),
    Case("la", "tt", "pfet_01v8_lvt", 10, 8, vds=0.6125, vsb=0.1, density=5e-8),
)
SS_HOT_CASE = Case("ns", "ss_hot", "nfet_01v8", 4, 2, vds=0.6125, vsb=0.1, gm_id=12)

# one half of the input pair near its bias, 3.25 uA in 10 fingers of 10/4
PAIR_CASE = Case("lp", "tt", "pfet_01v8_lvt", 10, 4, vds=0.7125, vsb=0.0, fingers=10, density=3.25e-8)

# noise points on the noise grid in vds and vsb
NOISE_CASES = (
    Case("nn", "tt", "nfet_01v8", 4, 6, vds=0.9, vsb=0.0, fingers=2, density=5e-7),
    Case("pn", "tt", "pfet_01v8", 4, 4, vds=0.9, vsb=0.0, fingers=2, density=2.5e-7),
    Case("ln", "tt", "pfet_01v8_lvt", 10, 4, vds=0.9, vsb=0.0, fingers=10, density=3.25e-8),
)

MONTE_CARLO_CASES = (
    Case("mn", "tt", "nfet_01v8", 4, 1, vds=0.9, vsb=0.0),
    Case("ml", "tt", "pfet_01v8_lvt", 10, 4, vds=0.9, vsb=0.0),
)
MONTE_CARLO_VGS = 0.9


# tables and corners
def corner_named(name):
    try:
        corners = kit.corners(LIMITS)
    except kit.KitError as error:
        pytest.fail(f"corners: {error}")
    for corner in corners:
        if corner.name == name:
            return corner
    pytest.fail(f"corner {name} is not in {LIMITS}")


def table_of(case):
    if not TABLES.is_dir():
        pytest.fail(f"{TABLES} is missing: build the tables with 'make tables' before these tests run")
    try:
        return open_table(TABLES, corner_named(case.corner), case.model, case.finger_width_um)
    except (TableError, kit.KitError) as error:
        pytest.fail(f"table of {case.label}: {error}")


def lookup(case):
    try:
        return table_of(case).point(case.length_um, case.vds, case.vsb, gm_id=case.gm_id,
                                    density=case.density, fingers=case.fingers)
    except TableError as error:
        pytest.fail(f"lookup of {case.label}: {error}")


# deck parts
def library_line(section):
    try:
        path = kit.library()
    except kit.KitError as error:
        pytest.fail(str(error))
    return f'.lib "{path}" {section}'


def finger(instance, nodes, model, width, length, extra=""):
    # drain and source areas of one finger, as the kit's symbol gives them for nf=1
    return (f"{instance} {nodes} sky130_fd_pr__{model} l={length:g} w={width:g} nf=1 "
            f"ad={0.29 * width:.6g} as={0.29 * width:.6g} pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
            f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}{extra}")


def sources(prefix, sign, vgs, vds, vsb, noise_input=False):
    gate = f"dc {sign * vgs:.9g} ac 1" if noise_input else f"{sign * vgs:.9g}"
    return [
        f"vd{prefix} d{prefix} 0 {sign * vds:.9g}",
        f"vg{prefix} g{prefix} 0 {gate}",
        f"vb{prefix} b{prefix} 0 {-sign * vsb:.9g}",
        f"vs{prefix} s{prefix} 0 0",
    ]


def device_vector(instance, model, parameter):
    return f"@m.{instance}.msky130_fd_pr__{model}[{parameter}]"


def fingers_of(case, vgs, noise_input=False):
    """Sources and the fingers of one case, each finger its own instance."""
    prefix = case.name
    lines = sources(prefix, case.sign, vgs, case.vds, case.vsb, noise_input)
    nodes = f"d{prefix} g{prefix} s{prefix} b{prefix}"
    instances = [f"x{prefix}{index}" for index in range(case.fingers)]
    lines += [finger(instance, nodes, case.model, case.finger_width_um, case.length_um) for instance in instances]
    return lines, instances


def op_lets(case, instances):
    """Control lines that gather the device figures of one case after op."""
    lines = []
    for parameter in ("id", "gm", "gds"):
        terms = " + ".join(device_vector(instance, case.model, parameter) for instance in instances)
        lines.append(f"let {case.name}_{parameter} = {terms}")
    return lines


# runs
def simulate(folder, deck, name):
    try:
        cpu = run_ngspice(folder, deck, name)
    except TableError as error:
        pytest.fail(f"ngspice run {name}: {error}")
    cpu_seconds.append(cpu)
    print(f"tables: ngspice ran {name} in {cpu:.1f} s CPU")
    return cpu


def read_vectors(path, names):
    try:
        raw = read_raw(path)
    except RawFileError as error:
        pytest.fail(str(error))
    missing = [name for name in names if name not in raw]
    if missing:
        pytest.fail(f"{path.name}: vectors {', '.join(missing[:4])} are missing")
    vectors = {name: raw[name] for name in names}
    for name, vector in vectors.items():
        if vector.size == 0 or not np.all(np.isfinite(vector)):
            pytest.fail(f"{path.name}: vector {name} is empty or not finite")
    return vectors


def op_figures(folder, case):
    """ID from the drain source, gm and gds summed over the fingers."""
    names = [f"i(vd{case.name})"] + [f"{case.name}_{parameter}" for parameter in ("id", "gm", "gds")]
    vectors = read_vectors(folder / "op.raw", names)
    drain = vectors[f"i(vd{case.name})"][0]
    # the drain source sinks an nfet's current and sources a pfet's
    assert drain * case.sign < 0, f"{case.label}: drain source current {drain:.4g} A has the wrong sign"
    figures = {parameter: vectors[f"{case.name}_{parameter}"][0] for parameter in ("id", "gm", "gds")}
    # ngspice gives a pfet's id and gm as positive magnitudes
    for parameter in ("id", "gm", "gds"):
        assert figures[parameter] > 0, f"{case.label}: ngspice {parameter} {figures[parameter]:.4g} is not positive"
    assert figures["id"] == pytest.approx(abs(drain), rel=1e-3, abs=0), \
        f"{case.label}: device id {figures['id']:.4g} A against drain source {abs(drain):.4g} A"
    figures["id"] = abs(drain)
    return figures


def compare(case, quantity, table_value, simulated, unit):
    difference = table_value / simulated - 1
    print(f"tables: {case.label}: {quantity} table {table_value:.4g} {unit}, ngspice {simulated:.4g} {unit}, "
          f"{100 * difference:+.1f} %")
    return difference


@pytest.fixture(scope="module")
def cpu_total():
    yield cpu_seconds
    print(f"\ntables: {len(cpu_seconds)} ngspice runs, {sum(cpu_seconds):.1f} s CPU in all")


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory, cpu_total):
    """One tt deck: the op cases, the pair in two forms, then one noise run for each noise case."""
    corner = corner_named("tt")
    points = {case.name: lookup(case) for case in OP_CASES + (PAIR_CASE,) + NOISE_CASES}
    lines = ["* second simulation of the gm/ID tables at tt", library_line(corner.process),
             f".temp {corner.temp:g}"]
    control = [".control", "op"]

    # op cases, each finger its own instance
    for case in OP_CASES + (PAIR_CASE,):
        devices, instances = fingers_of(case, points[case.name].vgs)
        lines += devices
        control += op_lets(case, instances)

    # the pair as the schematic writes it, and as one instance of ten fingers
    pair = PAIR_CASE
    vgs = points[pair.name].vgs
    width = pair.finger_width_um
    schematic = replace(pair, name="ls")
    lines += sources("ls", pair.sign, vgs, pair.vds, pair.vsb)
    lines.append(finger("xls", "dls gls sls bls", pair.model, width, pair.length_um,
                        f" mult={pair.fingers} m={pair.fingers}"))
    control += op_lets(schematic, ["xls"])
    single = replace(pair, name="lw")
    total = width * pair.fingers
    drains, source_count = (pair.fingers + 1) // 2, (pair.fingers + 2) // 2
    lines += sources("lw", pair.sign, vgs, pair.vds, pair.vsb)
    lines.append(f"xlw dlw glw slw blw sky130_fd_pr__{pair.model} l={pair.length_um:g} w={total:g} "
                 f"nf={pair.fingers} ad={drains * width * 0.29:.6g} as={source_count * width * 0.29:.6g} "
                 f"pd={2 * drains * (width + 0.29):.6g} ps={2 * source_count * (width + 0.29):.6g} "
                 f"nrd={0.29 / total:.6g} nrs={0.29 / total:.6g}")
    control += op_lets(single, ["xlw"])
    control += ["write op.raw", "destroy all"]

    # noise cases, drain noise current read through the source as a voltage
    noise_instances = {}
    for case in NOISE_CASES:
        devices, instances = fingers_of(case, points[case.name].vgs, noise_input=True)
        lines += devices
        lines.append(f"h{case.name} h{case.name} 0 vs{case.name} 1")
        noise_instances[case.name] = instances
        control += [f"noise v(h{case.name}) vg{case.name} dec 1 {NOISE_FREQUENCIES[0]:g} "
                    f"{NOISE_FREQUENCIES[-1]:g} 1",
                    "setplot noise1", f"write noise_{case.name}.raw", "destroy all"]

    control += ["quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("tt_run")
    simulate(folder, "\n".join(lines + control) + "\n", "tt_run.sp")
    return {"folder": folder, "points": points, "noise_instances": noise_instances,
            "schematic": schematic, "single": single}


@pytest.fixture(scope="module")
def ss_hot_run(tmp_path_factory, cpu_total):
    case = SS_HOT_CASE
    corner = corner_named(case.corner)
    point = lookup(case)
    devices, instances = fingers_of(case, point.vgs)
    lines = ["* second simulation of the gm/ID tables at ss_hot", library_line(corner.process),
             f".temp {corner.temp:g}"] + devices
    control = [".control", "op"] + op_lets(case, instances) + ["write op.raw", "quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("ss_hot_run")
    simulate(folder, "\n".join(lines + control) + "\n", "ss_hot_run.sp")
    return folder, point


def check_op(case, point, figures):
    misses = []
    for quantity, unit in (("id", "A"), ("gm", "S"), ("gds", "S")):
        difference = compare(case, quantity, getattr(point, quantity), figures[quantity], unit)
        if abs(difference) > OP_TOLERANCE:
            misses.append(f"{quantity} {100 * difference:+.1f} %")
    assert not misses, f"{case.label} at vgs {point.vgs:.4f} V: {', '.join(misses)} against ngspice"


@pytest.mark.parametrize("case", OP_CASES, ids=lambda case: case.model)
def test_op_point_matches_ngspice(tt_run, case):
    point = tt_run["points"][case.name]
    print(f"tables: {case.label}: vgs {point.vgs:.4f} V from the table, vds {case.vds:g} V, vsb {case.vsb:g} V")
    check_op(case, point, op_figures(tt_run["folder"], case))


def test_op_point_matches_ngspice_at_ss_hot(ss_hot_run):
    folder, point = ss_hot_run
    case = SS_HOT_CASE
    print(f"tables: {case.label}: vgs {point.vgs:.4f} V from the table, vds {case.vds:g} V, vsb {case.vsb:g} V")
    check_op(case, point, op_figures(folder, case))


def test_ten_finger_pair_gds_matches_ngspice(tt_run):
    case = PAIR_CASE
    point = tt_run["points"][case.name]
    print(f"tables: {case.label}: vgs {point.vgs:.4f} V, id {point.id:.4g} A from the table")

    # each finger its own instance, then the schematic's mult=10
    fingers = op_figures(tt_run["folder"], case)
    compare(case, "gds (10 instances)", point.gds, fingers["gds"], "S")
    schematic = op_figures(tt_run["folder"], tt_run["schematic"])
    compare(case, "id (W=10 nf=1 mult=10)", point.id, schematic["id"], "A")
    difference = compare(case, "gds (W=10 nf=1 mult=10)", point.gds, schematic["gds"], "S")

    # the single instance W=100 nf=10 is printed only
    single = op_figures(tt_run["folder"], tt_run["single"])
    compare(case, "id (W=100 nf=10, not asserted)", point.id, single["id"], "A")
    compare(case, "gds (W=100 nf=10, not asserted)", point.gds, single["gds"], "S")

    assert abs(difference) <= FINGERS_GDS_TOLERANCE, \
        f"{case.label}: gds {100 * difference:+.1f} % against the mult=10 device"


def noise_densities(tt_run, case):
    """Total drain-noise density (A^2/Hz) through the sense, and the fingers' own flicker part."""
    instances = tt_run["noise_instances"][case.name]
    flicker_names = [f"onoise.m.{instance}.msky130_fd_pr__{case.model}.1overf" for instance in instances]
    vectors = read_vectors(tt_run["folder"] / f"noise_{case.name}.raw",
                           ["frequency", "onoise_spectrum"] + flicker_names)
    frequency = vectors["frequency"]
    if frequency.size != len(NOISE_FREQUENCIES) or not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
        pytest.fail(f"noise run of {case.label}: frequencies {frequency} are not {NOISE_FREQUENCIES}")
    # the H element turns the sensed current into volts at 1 V/A
    total = vectors["onoise_spectrum"] ** 2
    flicker = sum(vectors[name] ** 2 for name in flicker_names)
    return frequency, total, flicker


@pytest.mark.parametrize("case", NOISE_CASES, ids=lambda case: case.model)
def test_white_noise_matches_ngspice(tt_run, case):
    point = tt_run["points"][case.name]
    _, total, flicker = noise_densities(tt_run, case)
    at_white = list(NOISE_FREQUENCIES).index(WHITE_HZ)

    # subtract the fingers' own 1/f part, which must stay a small correction
    share = flicker[at_white] / total[at_white]
    white = total[at_white] - flicker[at_white]
    print(f"tables: {case.label}: {point.id:.4g} A, vgs {point.vgs:.4f} V; 1/f part at {WHITE_HZ:g} Hz "
          f"{100 * share:.2f} % of the total, subtracted")
    assert share < FLICKER_SHARE_LIMIT, f"{case.label}: 1/f part {100 * share:.2f} % at {WHITE_HZ:g} Hz"

    thermal = 4 * BOLTZMANN * (corner_named(case.corner).temp + 273.15) * point.gm
    print(f"tables: {case.label}: gamma {point.gamma:.2f} from the table (sid_white / 4kT gm), "
          f"ngspice {white / thermal:.2f} with the table's gm")
    compare(case, "white noise", math.sqrt(point.sid_white), math.sqrt(white), "A/rtHz")
    difference = compare(case, f"sid_white at {WHITE_HZ:g} Hz", point.sid_white, white, "A^2/Hz")
    assert abs(difference) <= NOISE_TOLERANCE, f"{case.label}: white drain noise {100 * difference:+.1f} %"
    if case.model == "nfet_01v8":
        assert point.gamma > 1.5, f"{case.label}: table gamma {point.gamma:.2f}, the kit gives about 2"


@pytest.mark.parametrize("case", NOISE_CASES, ids=lambda case: case.model)
def test_flicker_noise_matches_ngspice(tt_run, case):
    point = tt_run["points"][case.name]
    _, total, _ = noise_densities(tt_run, case)
    at_flicker = list(NOISE_FREQUENCIES).index(FLICKER_HZ)
    difference = compare(case, f"sid at {FLICKER_HZ:g} Hz", point.sid_white + point.sid_flicker,
                         total[at_flicker], "A^2/Hz")
    assert abs(difference) <= NOISE_TOLERANCE, f"{case.label}: drain noise at 100 Hz {100 * difference:+.1f} %"


@pytest.fixture(scope="module")
def monte_carlo_run(tmp_path_factory, cpu_total):
    """The threshold of every instance, one array for each case."""
    # ngspice draws the kit's mismatch while it reads the netlist, and in ngspice 45 only the seed
    # option fixed those draws (set rndseed in .spiceinit did not), so the seed is given as an option
    corner = corner_named("tt")
    lines = ["* threshold mismatch of single fingers, fixed seed", library_line(f"{corner.process}_mm"),
             f".temp {corner.temp:g}", f".option seed={MONTE_CARLO_SEED}"]
    control = [".control", "op"]
    names = {}
    for case in MONTE_CARLO_CASES:
        prefix = case.name
        sign = case.sign
        lines += [f"vd{prefix} d{prefix} 0 {sign * case.vds:g}", f"vg{prefix} g{prefix} 0 {sign * MONTE_CARLO_VGS:g}",
                  f"vb{prefix} b{prefix} 0 {-sign * case.vsb:g}"]
        names[prefix] = []
        for index in range(MONTE_CARLO_COUNT):
            # each instance draws its own mismatch, with its own source sense
            lines.append(f"vs{prefix}{index} s{prefix}{index} 0 0")
            lines.append(finger(f"x{prefix}{index}", f"d{prefix} g{prefix} s{prefix}{index} b{prefix}",
                                case.model, case.finger_width_um, case.length_um))
            control.append(f"let {prefix}_vth{index} = "
                           f"{device_vector(f'x{prefix}{index}', case.model, 'vth')}")
            names[prefix].append(f"{prefix}_vth{index}")
    control += ["write monte_carlo.raw", "quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("monte_carlo_run")
    simulate(folder, "\n".join(lines + control) + "\n", "monte_carlo.sp")
    vectors = read_vectors(folder / "monte_carlo.raw", [name for group in names.values() for name in group])
    return {prefix: np.array([vectors[name][0] for name in group]) for prefix, group in names.items()}


def check_independent(case, thresholds):
    count = np.unique(thresholds).size
    print(f"tables: {case.label}: {count} distinct thresholds of {thresholds.size} instances, "
          f"mean {thresholds.mean():.4f} V")
    assert count == thresholds.size, f"{case.label}: only {count} distinct thresholds, the draws are not independent"
    assert thresholds.std(ddof=1) > 0, f"{case.label}: the thresholds do not spread"


@pytest.mark.parametrize("case", MONTE_CARLO_CASES, ids=lambda case: case.model)
def test_sigma_vth_matches_monte_carlo(monte_carlo_run, case):
    thresholds = monte_carlo_run[case.name]
    assert thresholds.size == MONTE_CARLO_COUNT
    check_independent(case, thresholds)
    spread = thresholds.std(ddof=1)

    try:
        sigma = table_of(case).sigma_vth(case.length_um)
    except TableError as error:
        pytest.fail(f"sigma_vth of {case.label}: {error}")
    difference = compare(case, f"sigma_vth ({MONTE_CARLO_COUNT} draws)", sigma, spread, "V")
    assert abs(difference) <= SIGMA_TOLERANCE, f"{case.label}: sigma_vth {100 * difference:+.1f} %"


# failures of the comparison itself
def test_equal_draws_fail():
    with pytest.raises(AssertionError, match="not independent"):
        check_independent(MONTE_CARLO_CASES[0], np.full(MONTE_CARLO_COUNT, 0.595))


def test_missing_tables_fail(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "TABLES", tmp_path / "absent")
    with pytest.raises(pytest.fail.Exception, match="build the tables") as caught:
        table_of(OP_CASES[0])
    print(f"tables: without tables: {caught.value}")


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(pytest.fail.Exception, match="ngspice is not on PATH") as caught:
        simulate(tmp_path / "run", "* no ngspice\n.end\n", "none.sp")
    print(f"tables: without ngspice: {caught.value}")


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "op.raw"
    path.write_text("Title: garbled\nNo. Variables: 2\n")
    with pytest.raises(pytest.fail.Exception, match="not a binary ngspice raw file") as caught:
        read_vectors(path, ["na_gm"])
    print(f"tables: garbled raw file: {caught.value}")


# drain current against gate drive at 2.4 MHz, from the table's matrix and from an ac run

AC_HZ = 2.4e6
PHASE_TOLERANCE_DEG = 0.3
MAGNITUDE_TOLERANCE = 0.02
AC_CASES = (
    Case("fa", "tt", "nfet_01v8", 4, 4, vds=0.6125, vsb=0.1, density=1e-7),
    Case("fl", "tt", "pfet_01v8_lvt", 10, 6, vds=0.7125, vsb=0.0, density=2.125e-8),
)
AC_LINE = re.compile(r"^(\w+)_(real|imag)\s*=\s*([-+0-9.eE]+)\s*$")


def table_admittance(point):
    """gm with the drain row's gate entry as a transcapacitance, less the gate-drain overlap."""
    return point.gm + 2j * math.pi * AC_HZ * (point.capacitance["cdg"] - point.capacitance["cgdo"])


def table_gate_from_drain(point):
    """Gate current per volt on the drain: the gate row's drain entry less the overlap."""
    return 2j * math.pi * AC_HZ * (point.capacitance["cgd"] - point.capacitance["cgdo"])


def ac_admittances(log):
    """Drain current per volt of gate drive of each case, from the printed lines; a missing part fails."""
    parts = {}
    for line in log.splitlines():
        match = AC_LINE.match(line)
        if match:
            parts[(match[1], match[2])] = float(match[3])
    found = {}
    for case in AC_CASES:
        for name in (f"y{case.name}", f"w{case.name}"):
            missing = [part for part in ("real", "imag") if (name, part) not in parts]
            if missing:
                raise ValueError(f"the ac run printed no {' or '.join(f'{name}_{part}' for part in missing)}")
            found[name] = complex(parts[(name, "real")], parts[(name, "imag")])
    return found


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory, cpu_total):
    corner = corner_named("tt")
    points = {case.name: lookup(case) for case in AC_CASES}
    lines = ["* drain current of one finger against gate drive at tt", library_line(corner.process),
             f".temp {corner.temp:g}"]
    control = [".control", f"ac lin 1 {AC_HZ:g} {AC_HZ:g}"]
    for case in AC_CASES:
        devices, _ = fingers_of(case, points[case.name].vgs, noise_input=True)
        lines += devices
        # current into the drain is the negative of the drain source's current
        control += [f"let y{case.name}_real = -real(i(vd{case.name}))",
                    f"let y{case.name}_imag = -imag(i(vd{case.name}))",
                    f"print y{case.name}_real y{case.name}_imag"]

        # a copy of the finger driven at its drain, its gate current read
        copy = replace(case, name="w" + case.name)
        devices, _ = fingers_of(copy, points[case.name].vgs)
        driven = [line.replace(f"vdw{case.name} dw{case.name} 0 {copy.sign * copy.vds:.9g}",
                               f"vdw{case.name} dw{case.name} 0 dc {copy.sign * copy.vds:.9g} ac 1")
                  for line in devices]
        assert sum(line.endswith(" ac 1") for line in driven) == 1, "the drain source of the copy takes no ac"
        lines += driven
        control += [f"let w{case.name}_real = -real(i(vgw{case.name}))",
                    f"let w{case.name}_imag = -imag(i(vgw{case.name}))",
                    f"print w{case.name}_real w{case.name}_imag"]
    control += ["quit", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("ac_run")
    simulate(folder, "\n".join(lines + control) + "\n", "ac_run.sp")
    return points, ac_admittances((folder / "ngspice.log").read_text())


@pytest.mark.parametrize("case", AC_CASES, ids=lambda case: case.model)
def test_drain_current_phase_at_2_4_mhz_matches_ngspice(ac_run, case):
    points, simulated = ac_run
    table = table_admittance(points[case.name])
    ac = simulated["y" + case.name]
    lag = math.degrees(cmath.phase(table)) - math.degrees(cmath.phase(ac))
    ratio = abs(table) / abs(ac) - 1
    print(f"tables: {case.label}: drain current phase {math.degrees(cmath.phase(table)):.3f} deg from the table, "
          f"{math.degrees(cmath.phase(ac)):.3f} deg from ngspice ({lag:+.3f} deg), magnitude {ratio * 100:+.2f} %")
    assert abs(lag) <= PHASE_TOLERANCE_DEG
    assert abs(ratio) <= MAGNITUDE_TOLERANCE


@pytest.mark.parametrize("case", AC_CASES, ids=lambda case: case.model)
def test_gate_current_from_the_drain_holds_the_overlap(ac_run, case):
    points, simulated = ac_run
    table = table_gate_from_drain(points[case.name]).imag
    ac = simulated["w" + case.name].imag
    matrix_only = 2 * math.pi * AC_HZ * points[case.name].capacitance["cgd"]
    print(f"tables: {case.label}: gate current per volt on the drain {table:.4g} S from the table, {ac:.4g} S "
          f"from ngspice ({table / ac - 1:+.2%}), {matrix_only:.4g} S without the overlap")
    assert table == pytest.approx(ac, rel=MAGNITUDE_TOLERANCE)


def test_ac_log_without_a_case_fails():
    log = ("fa_real = 1e-6\nfa_imag = -1e-7\nyfa_real = 1e-6\nyfa_imag = -1e-7\nwfa_real = 0\nwfa_imag = -1e-8\n"
           "yfl_real = 2e-6\nyfl_imag = -1e-7\nwfl_real = 0\n")
    with pytest.raises(ValueError, match="printed no wfl_imag"):
        ac_admittances(log)
