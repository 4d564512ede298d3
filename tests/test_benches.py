"""AZ1 testbench tests"""

import math
import os
import re
import resource
import shlex
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

from arnsize import kit
from arnsize import sizes as sizes_module
from arnsize import target as target_module
from arnsize.az1 import check
from arnsize.views import benches
from arnsize.views.benches import BenchError

ROOT = Path(__file__).resolve().parents[1]
DUT_NETLIST = Path(os.environ.get("AZ1_DUT_NETLIST", "build/az1/az1.spice"))
LIMITS = ROOT / "signoff" / "az1.limits.toml"

NGSPICE_LIMIT_S = 900
SEED = 1
CORNERS = {"tt": ("tt", 1.8, 27), "ss_hot": ("ss", 1.62, 125)}
VCMS = (0.3, 1.0)
NOMINAL_VCM = 0.65

FIGURE_TOLERANCE = 1e-3
VOLTAGE_TOLERANCE_MV = 1e-3
HAND_TOLERANCE = 0.10
SETTLED_V = 1e-3
READ_TOLERANCE_MV = 0.1
REFERENCE_UA = 0.4
LOAD_F = 2e-12
# the committed AZ1's bench conditions, read from its sizes file and target
AZ1 = benches.conditions_of(sizes_module.load(ROOT / "design" / "az1" / "az1.sizes.yaml"),
                            target_module.load(ROOT / "targets" / "az1.yaml"))

# A servo time constant of 1e4 s puts the servo loop's crossover below the OTA's dominant pole,
# and a start 20 mV off leaves the servo saturated for about 250 s before the output comes back.
SIGN_SERVO_C = "10u"
SIGN_START_V = {"op": 0.92, "ac": 0.88, "noise": 0.92, "offset": 0.88}
SIGN_REVERSED_START_V = 0.92
SIGN_STOP_S = 600
SIGN_REVERSED_MIN_V = 0.1

# forced offsets in series with inp, in mV, with the servo gain they run at
VALID_OFFSETS = {"forced 3.5": (3.5, 100), "forced 19.5": (19.5, 100), "forced 5 at k 20": (5.0, 20)}

PAIR_MODEL = "sky130_fd_pr__pfet_01v8_lvt"

# the bench's DUT line, with a probe on its supply pin and a source in series with inp
PROBED_DUT = """\
.param force=0
vsense vdd vdd_dut 0
vforce inp_dut inp {force}
xdut vdd_dut vss inp_dut inn out ibias az1
"""

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class NetlistError(Exception):
    pass


# netlist and runs

def dut_netlist(path=DUT_NETLIST):
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        pytest.fail(f"{path}: no AZ1 netlist; run 'make az1' or name one in AZ1_DUT_NETLIST")
    return path


@dataclass
class Run:
    folder: Path
    returncode: int
    log: str

    def figures(self):
        return parse_cases(self.log).get("", {})

    def check(self):
        if self.returncode != 0:
            pytest.fail(f"{self.folder}: ngspice exited {self.returncode}; see ngspice.log")
        for line in self.log.splitlines():
            if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
                pytest.fail(f"{self.folder}: ngspice reported {line.strip()!r}")
        return self


def run_ngspice(folder, text):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_LIMIT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        pytest.fail(f"{folder}: ngspice did not finish within {NGSPICE_LIMIT_S} s")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    print(f"  ngspice {folder.name}: exit {result.returncode}, {cpu:.1f} CPU-s", flush=True)
    return Run(folder, result.returncode, log)


def parse_cases(log):
    """Figures printed as 'name = number', grouped under the 'case:' lines before them."""
    cases = {"": {}}
    current = cases[""]
    for line in log.splitlines():
        if line.startswith("case: "):
            current = cases.setdefault(line.removeprefix("case: ").strip(), {})
        elif match := FIGURE.match(line):
            current[match[1]] = float(match[2])
    return cases


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return [f'.lib "{kit.library()}" {process}', f".param vdd={vdd:g}", f".temp {temp:g}", f".option seed={SEED}"]


def wrapped(text, corner="tt"):
    """A bench deck with models, supply and temperature, and its DUT line probed."""
    if text.count(benches.DUT + "\n") != 1:
        raise AssertionError("the deck must hold the DUT line once")
    title, body = text.split("\n", 1)
    return "\n".join([title, *header(corner), body.replace(benches.DUT + "\n", PROBED_DUT)])


def patched(text, old, new):
    if text.count(old) != 1:
        raise AssertionError(f"the patch needs {old!r} exactly once")
    return text.replace(old, new)


def circuit(bench):
    text = benches.code(bench, AZ1)
    return text[: text.index(".control\n")]


def control(bench):
    text = benches.code(bench, AZ1)
    return text[text.index(".control\n") + len(".control\n"): text.index(".endc\n")]


# input pair of the netlist

def _subcircuits(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        tokens = shlex.split(line)
        if tokens[0] == ".subckt":
            current = cells.setdefault(tokens[1], ([t for t in tokens[2:] if "=" not in t], []))
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current[1].append(tokens)
    return cells


def input_devices(text, top="az1", gate="inp"):
    """Paths of the pair's devices whose gate is the top cell's gate pin."""
    cells = _subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    found = []

    def walk(cell, nodes, path):
        for tokens in cells[cell][1]:
            positional = [token for token in tokens[1:] if "=" not in token]
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            model, pins = positional[-1], positional[:-1]
            pins = [nodes.get(pin, ".".join(path + [pin])) for pin in pins]
            if model == PAIR_MODEL:
                if len(pins) != 4:
                    raise NetlistError(f"{tokens[0]}: {len(pins)} pins on {model}")
                for key in ("m", "mult"):
                    if parameters.get(key, "1") not in ("1", "1.0"):
                        raise NetlistError(f"{tokens[0]}: {key}={parameters[key]}, which the sum does not scale")
                if pins[1] == gate:
                    found.append(".".join(path + [tokens[0]]))
            elif model in cells:
                walk(model, dict(zip(cells[model][0], pins)), path + [tokens[0]])

    walk(top, {port: port for port in cells[top][0]}, [])
    if not found:
        raise NetlistError(f"no {PAIR_MODEL} with its gate on {gate}")
    return found


# unit tests without ngspice

@pytest.mark.parametrize("bench", benches.BENCHES)
def test_bench_holds_defaults_servo_and_load(bench):
    lines = benches.code(bench, AZ1).splitlines()
    print(f"{bench}: {len(lines)} lines")
    assert ".param vcm=0.65" in lines
    assert ".nodeset v(inn)={vcm} v(out)=0.9" in lines
    assert "iref vdd ibias 0.4u" in lines
    assert "vvdd vdd 0 {vdd}" in lines
    assert "cload out 0 2p" in lines
    assert "eservo sense 0 out 0 1" in lines
    assert "rservo sense lp {servo_r} noisy=0" in lines
    assert "bservo inn 0 v = {vcm} + 0.3*tanh({servo_k}*(v(lp) - 0.9))" in lines
    assert lines[0] != "" and not lines[0].startswith("*")
    for line in lines:
        assert not line.lower().startswith((".lib", ".include", ".inc ", ".temp", ".option", ".end ", "xdut"))
    assert lines[-1] == ".endc" and ".end" not in lines
    assert '"' not in benches.code(bench, AZ1)


def test_benches_share_one_circuit_and_residual_check():
    for bench in benches.BENCHES:
        assert circuit(bench) == benches.circuit(AZ1)
        assert control(bench).startswith(benches.operating_point(AZ1).removeprefix(".control\n"))
    check = benches.operating_point(AZ1)
    assert "if residual_inn_mv > 20 | residual_out_mv > 1\n" in check
    assert "  quit 1\n" in check and "  echo Error: " in check


def test_servo_gain_and_low_pass():
    text = benches.code("ac", AZ1)
    values = {name: float(value) for name, value in re.findall(r"^\.param (servo_\w+)=(\S+)$", text, re.M)}
    start = float(re.search(r"^ac dec \d+ (\S+) \S+$", text, re.M)[1])
    corner = 1 / (2 * math.pi * values["servo_r"] * values["servo_c"])
    bound = start / (100 * 1e5 * 0.3 * values["servo_k"])
    print(f"servo: k {values['servo_k']:g}/V, corner {corner:.3g} Hz, bound {bound:.3g} Hz")
    assert values["servo_k"] >= 100
    assert corner < bound


def test_ac_grid():
    points, start, stop = re.search(r"^ac dec (\d+) (\S+) (\S+)$", benches.code("ac", AZ1), re.M).groups()
    assert 10 <= int(points) <= 20
    assert float(start) == 0.1 and float(stop) == 1e8
    assert f"at={start}" in benches.code("ac", AZ1)


def test_noise_grid_holds_100_khz():
    text = benches.code("noise", AZ1)
    points, start, stop = re.search(r"^noise v\(out\) vinp dec (\d+) (\S+) (\S+)$", text, re.M).groups()
    index = int(re.search(r"let white_nv = inoise_spectrum\[(\d+)\]", text)[1])
    frequency = float(start) * 10 ** (index / int(points))
    print(f"noise: point {index} at {frequency:.6g} Hz, sweep from {start} Hz")
    assert frequency == pytest.approx(1e5, rel=1e-9)
    assert float(stop) >= 1e5 and float(start) <= 10


def test_every_limit_figure_is_printed_by_its_bench():
    limits = tomllib.loads(LIMITS.read_text())
    wanted = {row["figure"] for row in limits["spec"] if not row["figure"].startswith("az1.")}
    printed = set()
    for bench in benches.BENCHES:
        text = benches.code(bench, AZ1)
        for name in benches.FIGURES[bench]:
            assert re.search(rf"^\s*(print {name}|meas \w+ {name} )", text, re.M), f"{bench}.{name}"
            printed.add(f"{bench}.{name}")
    print(f"limits name {len(wanted)} bench figures")
    assert wanted <= printed


def test_may_fail_names_are_measures_of_their_bench():
    for bench, names in benches.MAY_FAIL.items():
        for name in names:
            assert re.search(rf"^meas \w+ {name} ", benches.code(bench, AZ1), re.M)


def test_deck_has_title_code_dut_and_include():
    text = benches.deck("noise", AZ1, "build/az1/az1.spice")
    lines = text.splitlines()
    assert lines[0] == "* AZ1 noise testbench"
    assert lines.count(benches.DUT) == 1
    assert ".include build/az1/az1.spice" in lines and lines[-1] == ".end"
    assert benches.code("noise", AZ1) in text
    assert not any(line.startswith(".include") for line in benches.deck("noise", AZ1).splitlines())


@pytest.mark.parametrize("name", ["", "AC", "acc", "op ", "noise1", None])
def test_garbled_bench_name_fails(name):
    with pytest.raises(BenchError, match="no bench"):
        benches.code(name, AZ1)
    with pytest.raises(BenchError, match="no bench"):
        benches.deck(name, AZ1)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no AZ1 netlist"):
        dut_netlist(tmp_path / "nothing.spice")


def test_input_devices_follow_the_hierarchy():
    text = """* two levels
.subckt pair a b tail
xa_0 da a tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 mult=1
xb_0 db b tail tail sky130_fd_pr__pfet_01v8_lvt L=4 W=10 nf=1 mult=1
.ends
.subckt az1 vdd vss inp inn out ibias
xp inp inn tail pair
xc out inp
+ vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=10
.ends
"""
    assert input_devices(text) == ["xp.xa_0", "xc"]


@pytest.mark.parametrize("text, message", [
    ("* empty\n", "no subcircuit az1"),
    (".subckt az1 vdd vss inp inn out ibias\nx1 a inn t t sky130_fd_pr__pfet_01v8_lvt L=4 W=10\n.ends\n", "no sky130"),
    (".subckt az1 vdd vss inp inn out ibias\nx1 a inp t t sky130_fd_pr__pfet_01v8_lvt L=4 W=10 mult=2\n.ends\n", "mult=2"),
    (".subckt az1 vdd vss inp inn out ibias\nx1 a inp t t sky130_fd_pr__pfet_01v8_lvt L=4 W=10 m=4\n.ends\n", "m=4"),
    (".subckt az1 vdd vss inp inn out ibias\nx1 a inp t sky130_fd_pr__pfet_01v8_lvt L=4 W=10\n.ends\n", "3 pins"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(NetlistError, match=message):
        input_devices(text)


def test_parser_groups_figures_by_case():
    log = "a = 1\ncase: one\nx = 2.5e-3\nx_y =  -4\nnot a figure = 5 V\ncase: two\nx = .5\n"
    assert parse_cases(log) == {"": {"a": 1.0}, "one": {"x": 2.5e-3, "x_y": -4.0}, "two": {"x": 0.5}}


# sign of the servo

@pytest.fixture(scope="module")
def sign_run(tmp_path_factory):
    """Every bench's circuit in a subcircuit of its own, and one copy with the servo reversed."""
    netlist = dut_netlist()
    print(f"sign: transients from a perturbed output, DUT {netlist}", flush=True)
    copies = dict(SIGN_START_V)
    lines = ["* AZ1 servo sign", *header("tt"), ".option method=gear"]
    for name in (*benches.BENCHES, "reversed"):
        text = circuit("op" if name == "reversed" else name)
        text = patched(text, f".param servo_c={benches.SERVO_C:g}\n", f".param servo_c={SIGN_SERVO_C}\n")
        text = patched(text, ".nodeset v(inn)={vcm} v(out)=0.9\n", "")
        if name == "reversed":
            text = patched(text, "{vcm} + 0.3*tanh(", "{vcm} - 0.3*tanh(")
            copies[name] = SIGN_REVERSED_START_V
        lines += [f".subckt servo_{name}", text.rstrip("\n"), benches.DUT, ".ends", f"x{name} servo_{name}"]
    lines.append(".ic " + " ".join(f"v(x{name}.out)={start:g}" for name, start in copies.items()))
    lines += [f".include {netlist}", ".control", f"tran 5 {SIGN_STOP_S} 0 5", "let last = length(time) - 1"]
    for name in copies:
        lines += [f"let start_{name} = v(x{name}.out)[0]", f"let end_{name} = v(x{name}.out)[last]",
                  f"print start_{name} end_{name}"]
    lines += [".endc", ".end"]
    return run_ngspice(tmp_path_factory.mktemp("sign"), "\n".join(lines) + "\n").check().figures()


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_servo_returns_after_a_perturbation(sign_run, bench):
    start, end = sign_run[f"start_{bench}"], sign_run[f"end_{bench}"]
    print(f"{bench}: out from {start:.4f} V to {end:.6f} V after {SIGN_STOP_S} s")
    assert start == pytest.approx(SIGN_START_V[bench], abs=1e-6)
    assert abs(end - AZ1.output_v) <= SETTLED_V


def test_reversed_servo_does_not_return(sign_run):
    start, end = sign_run["start_reversed"], sign_run["end_reversed"]
    print(f"reversed: out from {start:.4f} V to {end:.6f} V after {SIGN_STOP_S} s")
    assert start == pytest.approx(SIGN_REVERSED_START_V, abs=1e-6)
    assert abs(end - AZ1.output_v) > SIGN_REVERSED_MIN_V


# cases at the corners: every bench at both vcm, one ngspice start for each corner and nodeset

@dataclass(frozen=True)
class Case:
    label: str
    bench: str
    vcm: float
    force_mv: float = 0.0
    servo_k: float = benches.SERVO_K
    extra: str = ""


def nominal_cases():
    return [Case(f"{bench} {vcm:g}", bench, vcm) for vcm in VCMS for bench in benches.BENCHES]


def pair_case(netlist):
    lines = ["let pair_gm_us = 0"]
    for path in input_devices(netlist.read_text()):
        lines.append(f"let pair_gm_us = pair_gm_us + @m.xdut.{path}.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6")
    lines += ["let dut_supply_ua = i(vsense)*1e6", "print pair_gm_us dut_supply_ua"]
    return Case(f"pair {VCMS[0]:g}", "op", VCMS[0], extra="\n".join(lines) + "\n")


def offset_cases():
    return [Case(label, "offset", NOMINAL_VCM, force, k) for label, (force, k) in VALID_OFFSETS.items()]


def case_deck(cases, corner, netlist, nodeset=True):
    text = circuit("op")
    if not nodeset:
        text = patched(text, ".nodeset v(inn)={vcm} v(out)=0.9\n", "")
    lines = [f"* AZ1 bench cases at {corner}", *header(corner), text.rstrip("\n"), PROBED_DUT.rstrip("\n"),
             f".include {netlist}", ".control"]
    for case in cases:
        lines += [f"alterparam vcm={case.vcm:g}", f"alterparam force={case.force_mv / 1e3:g}",
                  f"alterparam servo_k={case.servo_k:g}", "reset", f"echo case: {case.label}",
                  control(case.bench).rstrip("\n")]
        if case.extra:
            lines.append(case.extra.rstrip("\n"))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def corner_runs(tmp_path_factory):
    runs = {}

    def get(corner, nodeset):
        if (corner, nodeset) not in runs:
            netlist = dut_netlist()
            cases = nominal_cases()
            if corner == "tt" and nodeset:
                cases += [pair_case(netlist), *offset_cases()]
            state = "with" if nodeset else "without"
            print(f"{corner}: {len(cases)} cases {state} the nodeset, DUT {netlist}", flush=True)
            folder = tmp_path_factory.mktemp(f"{corner}_{state}_nodeset")
            run = run_ngspice(folder, case_deck(cases, corner, netlist, nodeset)).check()
            found = parse_cases(run.log)
            for case in cases:
                if case.label not in found:
                    pytest.fail(f"{folder}: case {case.label!r} printed nothing")
            runs[corner, nodeset] = found
        return runs[corner, nodeset]

    return get


def figure(cases, label, name):
    if name not in cases[label]:
        pytest.fail(f"case {label!r} printed no {name} (only {', '.join(cases[label])})")
    return cases[label][name]


@pytest.mark.parametrize("corner", CORNERS)
def test_figures_are_the_same_without_nodeset(corner_runs, corner):
    with_nodeset, without_nodeset = corner_runs(corner, True), corner_runs(corner, False)
    compared = 0
    for case in nominal_cases():
        names = ("residual_inn_mv", "residual_out_mv", *benches.FIGURES[case.bench])
        print(f"{corner} {case.label}: " + ", ".join(
            f"{name} {figure(with_nodeset, case.label, name):.6g}" for name in names))
        for name in names:
            first, second = figure(with_nodeset, case.label, name), figure(without_nodeset, case.label, name)
            if name.endswith("_mv"):
                assert first == pytest.approx(second, abs=VOLTAGE_TOLERANCE_MV), f"{case.label} {name}"
            else:
                assert first == pytest.approx(second, rel=FIGURE_TOLERANCE), f"{case.label} {name}"
            compared += 1
    print(f"{corner}: {compared} figures agree")


def test_supply_current_holds_the_reference(corner_runs):
    cases = corner_runs("tt", True)
    label = f"pair {VCMS[0]:g}"
    supply, dut = figure(cases, label, "supply_current_ua"), figure(cases, label, "dut_supply_ua")
    print(f"supply {supply:.4f} uA, into the DUT's vdd pin {dut:.4f} uA")
    assert supply - dut == pytest.approx(REFERENCE_UA, rel=1e-4)


@pytest.mark.parametrize("label", VALID_OFFSETS)
def test_forced_offset_stays_valid(corner_runs, label):
    cases = corner_runs("tt", True)
    force, _ = VALID_OFFSETS[label]
    inn, out = figure(cases, label, "residual_inn_mv"), figure(cases, label, "residual_out_mv")
    vos = figure(cases, label, "vos_mv")
    print(f"{label} mV: residuals {inn:.4f} mV at inn, {out:.4f} mV at out, vos_mv {vos:.4f}")
    assert inn <= benches.RESIDUAL_INN_MV and out <= benches.RESIDUAL_OUT_MV
    assert vos == pytest.approx(force, abs=READ_TOLERANCE_MV)


# a forced offset past a limit must void the run: (bench, offset in mV, servo gain, residuals past their limits)
VOID_CASES = {
    "bound": ("offset", 400.0, 100, {"residual_inn_mv", "residual_out_mv"}),
    "inn just past": ("op", 20.5, 100, {"residual_inn_mv"}),
    "out just past": ("ac", 7.0, 20, {"residual_out_mv"}),
}


@pytest.mark.parametrize("label", VOID_CASES)
def test_residual_past_its_limit_voids_the_run(tmp_path, label):
    bench, force, gain, past = VOID_CASES[label]
    text = wrapped(benches.deck(bench, AZ1, dut_netlist()))
    text = patched(text, ".param force=0\n", f".param force={force / 1e3:g}\n")
    text = patched(text, f".param servo_k={benches.SERVO_K}\n", f".param servo_k={gain}\n")
    run = run_ngspice(tmp_path / "void", text)
    printed = run.figures()
    limits = {"residual_inn_mv": benches.RESIDUAL_INN_MV, "residual_out_mv": benches.RESIDUAL_OUT_MV}
    print(f"{label}: {force:g} mV forced at k {gain}: exit {run.returncode}, "
          + ", ".join(f"{name} {value:.4g}" for name, value in printed.items()))
    assert run.returncode == 1
    assert "Error: servo residual out of range" in run.log
    for name, limit in limits.items():
        assert (printed[name] > limit) == (name in past), name
    assert not set(benches.FIGURES[bench]) & set(printed)


# bench figures against hand figures from the operating point

def hand_figures(corner_runs):
    cases = corner_runs("tt", True)
    gm = figure(cases, f"pair {VCMS[0]:g}", "pair_gm_us") * 1e-6
    label = f"ac {VCMS[0]:g}"
    return (gm, figure(cases, label, "ugb_mhz") * 1e6, figure(cases, label, "dc_gain_db"),
            figure(cases, label, "rout_mohm") * 1e6)


# Listed miss: with the junction areas in the cell netlist the bench's UGB at tt, vcm 0.3 V reads 3.674 MHz,
# 11.1 percent under gm/(2 pi 2 pF) = 4.132 MHz, because the poles and zeros near the UGB lower the gain there
# while the output node adds only about 9 fF. The linear circuit of the prediction holds the UGB within 3 percent.
@pytest.mark.xfail(strict=True, reason="listed miss: UGB 11.1 percent under gm over the load with junction areas")
def test_ugb_against_gm_over_load(corner_runs):
    # Take C as the 2 pF load alone; the output node's own device capacitance is small beside it.
    gm, ugb, _, _ = hand_figures(corner_runs)
    hand = gm / (2 * math.pi * LOAD_F)
    print(f"ugb {ugb / 1e6:.4f} MHz, gm {gm * 1e6:.3f} uS, gm/(2 pi 2 pF) {hand / 1e6:.4f} MHz, "
          f"ratio {ugb / hand:.3f}")
    assert ugb == pytest.approx(hand, rel=HAND_TOLERANCE)


def test_dc_gain_against_gm_times_rout(corner_runs):
    gm, _, gain_db, rout = hand_figures(corner_runs)
    gain, hand = 10 ** (gain_db / 20), gm * rout
    print(f"dc gain {gain:.1f} ({gain_db:.3f} dB), gm {gm * 1e6:.3f} uS times rout {rout / 1e6:.2f} MOhm "
          f"{hand:.1f}, ratio {gain / hand:.3f}")
    assert gain == pytest.approx(hand, rel=HAND_TOLERANCE)


# bench figures of a stand-in whose figures have a closed form

TRANSCONDUCTOR = ROOT / "tests" / "cases" / "benches" / "transconductor.spice"
TRANSCONDUCTOR_GM = 50e-6
TRANSCONDUCTOR_R = 2e9
EXACT = 1e-3


@pytest.fixture(scope="module")
def transconductor_ac(tmp_path_factory):
    print(f"ac bench on the stand-in {TRANSCONDUCTOR.name}", flush=True)
    text = wrapped(benches.deck("ac", AZ1, TRANSCONDUCTOR)).replace(".param vcm=0.65", ".param vcm=0.3")
    return run_ngspice(tmp_path_factory.mktemp("transconductor"), text).check().figures()


def test_output_resistance_is_not_loaded_by_the_servo(transconductor_ac):
    rout = transconductor_ac["rout_mohm"] * 1e6
    print(f"rout {rout / 1e6:.2f} MOhm against {TRANSCONDUCTOR_R / 1e6:.0f} MOhm drawn")
    assert rout == pytest.approx(TRANSCONDUCTOR_R, rel=EXACT)


def test_gain_ripple_and_ugb_of_the_stand_in(transconductor_ac):
    gain = TRANSCONDUCTOR_GM * TRANSCONDUCTOR_R
    ugb = TRANSCONDUCTOR_GM / (2 * math.pi * LOAD_F)
    figures = transconductor_ac
    print(f"gain {figures['dc_gain_db']:.3f} dB against {20 * math.log10(gain):.3f} dB, "
          f"ripple {figures['ripple_nv']:.3f} nV, ugb {figures['ugb_mhz']:.4f} MHz against {ugb / 1e6:.4f} MHz, "
          f"phase margin {figures['phase_margin_deg']:.2f} deg")
    assert 10 ** (figures["dc_gain_db"] / 20) == pytest.approx(gain, rel=EXACT)
    assert figures["ripple_nv"] * 1e-9 == pytest.approx(benches.RIPPLE_OFFSET_V / gain, rel=EXACT)
    assert figures["ugb_mhz"] * 1e6 == pytest.approx(ugb, rel=EXACT)
    assert figures["phase_margin_deg"] == pytest.approx(90, abs=0.1)


def test_stand_in_without_flicker_noise_prints_no_corner(tmp_path):
    """The stand-in's only noise is the thermal noise of its output resistor, so the input-referred
    density is flat at sqrt(4kT/R)/gm and never reaches the corner within the sweep."""
    print(f"noise bench on the stand-in {TRANSCONDUCTOR.name}", flush=True)
    text = wrapped(benches.deck("noise", AZ1, TRANSCONDUCTOR)).replace(".param vcm=0.65", ".param vcm=0.3")
    run = run_ngspice(tmp_path / "noise", text).check()
    figures = run.figures()
    hand = math.sqrt(4 * 1.380649e-23 * (27 + 273.15) / TRANSCONDUCTOR_R) / TRANSCONDUCTOR_GM
    print(f"white {figures['white_nv']:.5f} nV/rtHz against {hand * 1e9:.5f} nV/rtHz from sqrt(4kT/R)/gm")
    assert figures["white_nv"] * 1e-9 == pytest.approx(hand, rel=EXACT)
    assert "corner_khz" not in figures
    below = [line for line in run.log.splitlines() if "corner_khz not measured" in line]
    assert below == [f"noise: corner_khz not measured as the density stays below 1.414 times its 100 kHz "
                     f"value down to {benches.NOISE_START_HZ:g} Hz"]
    assert check.parse(run.log)["corner_below_hz"] == benches.NOISE_START_HZ
