"""AZ1 predictions against ngspice"""

import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from arnsize import kit as kit_module
from arnsize.az1 import circuit, predict, report
from arnsize.tables import TableError, mismatch
from arnsize.views import benches

TOLERANCE = 0.15
FOLD_TOLERANCE_V = 0.015
PHASE_TOLERANCE_DEG = 5.0
GATE_SOURCE_V = 1e-3
NGSPICE_LIMIT_S = 900
# the figures held to the tolerance are judged at these levels; the others only feed the miss lists
HELD_VCM = (0.3, 1.0)

# instance group of the netlist and the predicted operating point it is held to
GM_POINTS = {
    "MPA": "input_pair", "MPB": "input_pair", "MSA": "sink", "MSB": "sink",
    "MDA": "degeneration", "MDB": "degeneration", "MNA": "nmos_cascode_diode_side", "MNB": "nmos_cascode",
    "MQA": "pmos_cascode_diode_side", "MQB": "pmos_cascode", "MLA": "mirror_diode_side", "MLB": "mirror",
    "MT": "tail", "MRS": "bias_reference_sink", "MBS": "bias_pbias_sink", "MCS": "bias_pcas_sink",
    "MRD": "bias_degeneration", "MBD": "bias_degeneration", "MCD": "bias_degeneration",
    "MND": "bias_degeneration", "MBP": "bias_pbias_diode", "MNP": "bias_ncas_source", "MCP": "bias_pcas_diode",
}
# both sides of every matched pair, each with a gate source for the offset sensitivity
MATCHED = ("MPA", "MPB", "MSA", "MSB", "MDA", "MDB", "MNA", "MNB", "MQA", "MQB", "MLA", "MLB")
FOLD_NODES = ("fn", "fp")
# printed only where the gain crosses 0 dB
UNCROSSED = ("ugb_mhz", "phase_margin_deg")
NODES = ("fn", "fp", "ibias", "pbias", "pcas", "ncas", "d1", "tail")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INSTANCE = re.compile(r"^X(M[A-Z]+)(\d+)(S\d+)?$")
# the noise bench's line where the density stays below the corner over its sweep
BELOW_SWEEP = re.compile(rf"^{re.escape(benches.BELOW_SWEEP_TEXT)} (\S+) Hz$")
# bias of one finger of each group, as ngspice gives it
PROBED = ("gm", "vgs", "vds", "vbs", "vdsat")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Level:
    corner: str
    process: str
    temp: float
    vdd: float
    vcm: float
    reference: float = 1.0

    @property
    def label(self):
        return f"{self.corner} vcm {self.vcm:.2f}"

    @property
    def folder(self):
        return f"{self.corner}_vcm{self.vcm:g}"


@dataclass(frozen=True)
class Comparison:
    level: str
    figure: str
    unit: str
    predicted: float
    simulated: float
    absolute: float = None
    note: str = ""

    @property
    def error(self):
        """Relative error, or the difference where the tolerance is absolute."""
        if self.absolute is not None:
            return self.predicted - self.simulated
        if self.simulated == 0:
            return math.inf
        return self.predicted / self.simulated - 1

    def shown(self):
        """The error and its limit as the report prints them."""
        if self.absolute is None:
            return f"{self.error * 100:+.1f}%", f"{TOLERANCE * 100:g}%"
        if self.unit == "V":
            return f"{self.error * 1e3:+.1f} mV", f"{self.absolute * 1e3:g} mV"
        return f"{self.error:+.1f} {self.unit}", f"{self.absolute:g} {self.unit}"

    @property
    def passed(self):
        if not (math.isfinite(self.predicted) and math.isfinite(self.simulated)):
            return False
        limit = self.absolute if self.absolute is not None else TOLERANCE
        return abs(self.error) <= limit


@dataclass
class Simulated:
    figures: dict = field(default_factory=dict)
    gm: dict = field(default_factory=dict)
    nodes: dict = field(default_factory=dict)
    sensitivity: dict = field(default_factory=dict)
    probes: dict = field(default_factory=dict)


# netlist with a gate source on each side of every matched pair

def spice_lines(text):
    """The netlist's lines with each continuation line joined to the line it continues."""
    try:
        return [line for _, line in circuit.joined_lines(text)]
    except circuit.NetlistError as error:
        raise CheckError(str(error)) from None


def gate_sources(text):
    """The schematic netlist with a zero-volt source in series with the gate of each matched side."""
    out, inside, found, gates = [], False, {}, {}
    for number, line in enumerate(spice_lines(text), 1):
        tokens = line.split()
        if not tokens or line.startswith("*"):
            out.append(line)
            continue
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1] == "az1"
        elif head == ".ends":
            if inside:
                for group in MATCHED:
                    if group not in gates:
                        raise CheckError(f"netlist: no instance of {group}")
                    out.append(f"V{group}G {group.lower()}_gate {gates[group]} dc 0")
            inside = False
        elif inside:
            match = INSTANCE.match(tokens[0])
            if not match or match[1] not in circuit_groups():
                raise CheckError(f"netlist line {number}: unknown instance {tokens[0]!r}")
            group = match[1]
            found[group] = found.get(group, 0) + 1
            if group in MATCHED:
                gate = tokens[2]
                if gates.setdefault(group, gate) != gate:
                    raise CheckError(f"netlist line {number}: {tokens[0]} has its gate on {gate}, "
                                     f"not on {gates[group]} like the rest of {group}")
                tokens[2] = f"{group.lower()}_gate"
                line = " ".join(tokens)
        elif head.startswith(("x", "m", "v", "r", "c")):
            raise CheckError(f"netlist line {number}: {tokens[0]} lies outside the az1 subcircuit")
        out.append(line)
    if not found:
        raise CheckError("netlist: no az1 subcircuit with instances")
    return "\n".join(out) + "\n", found


def circuit_groups():
    return {row[0] for row in circuit.GROUPS}


def instance_names(text):
    """Instance names of the az1 subcircuit with their models, by group."""
    names = {}
    for line in spice_lines(text):
        match = INSTANCE.match(line.split()[0]) if line.strip() else None
        if match:
            names.setdefault(match[1], []).append((line.split()[0].lower(), line.split()[5]))
    return names


def probes(names):
    """The first finger of every group, each finger of it where it is a series stack."""
    found = []
    for group, members in names.items():
        first = [(name, model) for name, model in members if INSTANCE.match(name.upper())[2] == "1"]
        found += first
    return found


# deck

def deck(level, netlist_text, netlist_path, conditions, offset=True):
    """One deck for one corner and vcm at the bench conditions, with the reference current moved by
    the level's factor: operating point, noise, ac and, with offset, the offset sensitivities. The operating
    point of every group is printed before the servo's residuals are judged, so that a void run still shows
    where each device sits."""
    names = instance_names(netlist_text)
    conditions = conditions.scaled(level.reference)
    circuit_text = benches.circuit(conditions).replace(".param vcm=0.65", f".param vcm={level.vcm:g}")
    lines = [f"* AZ1 prediction check at {level.corner}, vcm {level.vcm:g} V",
             f'.lib "{kit_module.library()}" {level.process}', f".temp {level.temp:g}", f".param vdd={level.vdd:g}",
             circuit_text.rstrip("\n"), benches.DUT, f".include {netlist_path}", ".control", "op"]

    # operating point: nodes and the bias of one finger of each group
    ports = {port for port, _ in circuit.PORTS}
    lines += [f"let node_{node} = v({node if node in ports else 'xdut.' + node})" for node in NODES]
    lines.append("print " + " ".join(f"node_{node}" for node in NODES))
    for name, model in probes(names):
        for quantity in PROBED:
            lines.append(f"let probe_{name}_{quantity} = @m.xdut.{name}.m{model}[{quantity}]")
        lines.append("print " + " ".join(f"probe_{name}_{quantity}" for quantity in PROBED))
    lines += [benches.residual_check(conditions).rstrip("\n"), benches.ANALYSES["op"].rstrip("\n")]

    # gm of every group
    for group in GM_POINTS:
        if group not in names:
            raise CheckError(f"netlist: no instance of {group}")
        lines.append(f"let gm_{group.lower()} = 0")
        for name, model in names[group]:
            lines.append(f"let gm_{group.lower()} = gm_{group.lower()} + @m.xdut.{name}.m{model}[gm]")
        lines.append(f"print gm_{group.lower()}")

    # noise first, since the ac bench turns the input source's ac off
    lines += [benches.ANALYSES["noise"].rstrip("\n"), benches.ANALYSES["ac"].rstrip("\n")]

    # offset sensitivities at a tight tolerance
    if offset:
        lines += ["option reltol=1e-6 vntol=1e-10", "op", "let vos_base_mv = (v(inn) - v(inp))*1e3",
                  "print vos_base_mv"]
        for group in MATCHED:
            source = f"@v.xdut.v{group.lower()}g[dc]"
            lines += [f"alter {source} = {GATE_SOURCE_V:g}", "op",
                      f"let vos_{group.lower()}_mv = (v(inn) - v(inp))*1e3",
                      f"let out_{group.lower()}_mv = abs(v(out) - {conditions.output_v:g})*1e3",
                      f"print vos_{group.lower()}_mv out_{group.lower()}_mv", f"alter {source} = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Printed figures by name, and the start of the noise sweep where the 1/f corner lies below it."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
        elif match := BELOW_SWEEP.match(line.strip()):
            found["corner_below_hz"] = float(match[1])
    return found


def simulated(found, level, names, offset=True):
    """Figures of one deck's log; a figure that the deck must print and did not fails the check."""
    def take(name):
        if name not in found:
            raise CheckError(f"{level.label}: ngspice printed no {name}")
        return found[name]

    if "corner_khz" not in found and "corner_below_hz" in found:
        raise CheckError(f"{level.label}: undecided, since the noise run finds no 1/f corner above "
                         f"{found['corner_below_hz']:g} Hz, the start of its sweep, so the corner has no figure")

    result = Simulated()
    for bench in ("op", "ac", "noise"):
        for name in benches.FIGURES[bench]:
            if name in found or name not in UNCROSSED:
                result.figures[f"{bench}.{name}"] = take(name)
    printed = [name for name in UNCROSSED if name in found]
    if printed and len(printed) != len(UNCROSSED):
        raise CheckError(f"{level.label}: the ac run printed {printed[0]} without "
                         f"{' and '.join(name for name in UNCROSSED if name not in found)}")
    result.nodes = {node: take(f"node_{node}") for node in NODES}
    result.gm = {group: take(f"gm_{group.lower()}") for group in GM_POINTS}
    result.probes = operating_points(found, level, names)
    if not offset:
        return result
    base = take("vos_base_mv")
    for group in MATCHED:
        if take(f"out_{group.lower()}_mv") > benches.RESIDUAL_OUT_MV:
            raise CheckError(f"{level.label}: the servo left {found[f'out_{group.lower()}_mv']:.3g} mV at the output "
                             f"with the gate source on {group}")
        result.sensitivity[group] = (take(f"vos_{group.lower()}_mv") - base) / (GATE_SOURCE_V * 1e3)
    result.figures["offset.mean_mv"] = base
    return result


def operating_points(found, level, names):
    """Bias of the probed finger of every group; one that ngspice did not print fails."""
    points = {}
    for name, _ in probes(names):
        missing = [quantity for quantity in PROBED if f"probe_{name}_{quantity}" not in found]
        if missing:
            raise CheckError(f"{level.label}: ngspice printed no {', '.join(f'probe_{name}_{q}' for q in missing)}")
        points[name] = {quantity: found[f"probe_{name}_{quantity}"] for quantity in PROBED}
    return points


def ngspice(folder, deck_text, label):
    """One ngspice run in its own folder, one thread: its exit code and log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "check.sp").write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=NGSPICE_LIMIT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise CheckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise CheckError(f"{label}: ngspice did not finish within {NGSPICE_LIMIT_S} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    return done.returncode, log


def failure(code, log, label, folder):
    """Why a run is void, or None for a clean run."""
    if code != 0:
        return f"{label}: ngspice exited {code}; see {folder / 'ngspice.log'}"
    for line in log.splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
            return f"{label}: ngspice reported {line.strip()!r}"
    return None


def run(level, netlist_text, netlist_path, folder, conditions, offset=True):
    """One deck of one level; a void or failed run stops the check."""
    code, log = ngspice(folder, deck(level, netlist_text, netlist_path, conditions, offset), level.label)
    reason = failure(code, log, level.label, folder)
    if reason:
        raise CheckError(reason)
    return simulated(parse(log), level, instance_names(netlist_text), offset)


# offset sum of the second simulation

def offset_sigma(sizes, sensitivity):
    """Each side's sensitivity times the kit's threshold spread of that side, summed as a root sum of squares."""
    roles = {row[0]: (row[1], row[2]) for row in circuit.GROUPS}
    total = 0.0
    for group in MATCHED:
        role, count = roles[group]
        device = sizes.devices[role]
        fingers = circuit.finger_count(sizes, count, role)
        spread = mismatch.sigma_vth(device.model, device.length_um, device.finger_width_um) / math.sqrt(fingers)
        total += (sensitivity[group] * spread) ** 2
    return math.sqrt(total) * 1e3


# comparisons

def compare(level, prediction, found, sizes):
    """Every held figure of one level: gm of each group, output resistance, UGB, white noise, folding node, offset."""
    out = []
    label = level.label
    for group, key in GM_POINTS.items():
        if key in prediction.points:
            out.append(Comparison(label, f"gm {group}", "uS", prediction.points[key].gm * 1e6, found.gm[group] * 1e6))
    if "ac.ugb_mhz" not in found.figures:
        raise CheckError(f"{label}: undecided, since the simulated gain never falls through 0 dB, so the UGB and "
                         f"the phase margin have nothing to be held to")
    for figure, unit in (("ac.rout_mohm", "MOhm"), ("ac.ugb_mhz", "MHz"), ("noise.white_nv", "nV/rtHz")):
        if figure not in found.figures:
            raise CheckError(f"{label}: no simulated {figure}")
        out.append(Comparison(label, figure, unit, prediction.figures[figure], found.figures[figure]))
    out.append(Comparison(label, "ac.phase_margin_deg", "deg", prediction.figures["ac.phase_margin_deg"],
                          found.figures["ac.phase_margin_deg"], absolute=PHASE_TOLERANCE_DEG))
    for node in FOLD_NODES:
        out.append(Comparison(label, f"node {node}", "V", prediction.nodes[node], found.nodes[node],
                              absolute=FOLD_TOLERANCE_V))
    out.append(Comparison(label, "offset sigma", "mV", prediction.figures["offset.sigma_mv"],
                          offset_sigma(sizes, found.sensitivity)))
    return out


def compare_lookup(level, sizes, tables, found):
    """gm of one finger of every group, looked up at its simulated bias, against ngspice's."""
    roles = {row[0]: row[1] for row in circuit.GROUPS}
    out = []
    for name, values in found.probes.items():
        device = sizes.devices[roles[INSTANCE.match(name.upper())[1]]]
        figure = f"lookup gm {name.upper()}"
        simulated_gm = abs(values["gm"]) * 1e6
        try:
            looked_up = tables(device).value("gm", device.length_um, abs(values["vgs"]), abs(values["vds"]),
                                             abs(values["vbs"])) * 1e6
        except TableError as error:
            out.append(Comparison(level.label, figure, "uS", math.nan, simulated_gm, note=str(error)))
            continue
        out.append(Comparison(level.label, figure, "uS", looked_up, simulated_gm))
    return out


def worst(comparisons):
    """The comparison of largest error for each figure."""
    picked = {}
    for item in comparisons:
        kind = item.figure.rsplit(" ", 1)[0] if item.figure.startswith(("gm ", "node ", "lookup gm ")) \
            else item.figure
        if kind not in picked or abs(item.error) > abs(picked[kind].error):
            picked[kind] = item
    return picked


def simulated_figures(found, sizes):
    """The rows' figures from simulation, with the offset row as the mean plus three sigma of the second simulation."""
    figures = dict(found.figures)
    sigma = offset_sigma(sizes, found.sensitivity)
    figures["offset.sigma_mv"] = sigma
    figures["offset.vos_mv"] = abs(found.figures["offset.mean_mv"]) + 3 * sigma
    return SimpleNamespace(figures=figures)


def misses(lines):
    return sorted({(line.row.name, line.corner, line.vcm) for line in lines if line.missed})


# rows that signoff sim misses

SIGNOFF_ROW = re.compile(r"^row (\w+), (met|missed) on the schematic: ")


def signoff_rows(paths):
    """Rows of 'signoff sim ... --schematic' logs, each met or missed; a garbled or repeated row fails."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"{path}: no signoff sim log")
        rows = 0
        for line in path.read_text().splitlines():
            if not line.startswith("row "):
                continue
            match = SIGNOFF_ROW.match(line)
            if not match:
                raise CheckError(f"{path}: unread row line {line!r}")
            if match[1] in found:
                raise CheckError(f"{path}: row {match[1]} is given twice")
            found[match[1]] = match[2] == "missed"
            rows += 1
        if rows == 0:
            raise CheckError(f"{path}: no row lines")
    return found


# the whole check

def levels(limits, target):
    corners = {corner.name: corner for corner in kit_module.corners(limits)}
    supplies, wanted = report.levels(limits, target.vcm_v)
    return [Level(name, corners[name].process, corners[name].temp, supplies[name], vcm) for name, vcm in wanted]


@dataclass
class Result:
    comparisons: list
    predicted_misses: list
    simulated_misses: list
    signoff_misses: list = None
    unpredicted: dict = field(default_factory=dict)

    @property
    def failed(self):
        return [item for item in self.comparisons if not item.passed]

    @property
    def lists_differ(self):
        if self.predicted_misses is None:
            return True
        differ = self.predicted_misses != self.simulated_misses
        if self.signoff_misses is not None:
            differ = differ or sorted({name for name, _, _ in self.predicted_misses}) != self.signoff_misses
        return differ

    @property
    def passed(self):
        return not self.failed and not self.lists_differ and not self.unpredicted


def judge(target, sizes, predictions, simulations, tables, signoff=None, unpredicted=None):
    """Comparisons at the held levels and the miss lists at every level; a level with no prediction
    fails its comparisons and leaves no predicted miss list."""
    unpredicted = unpredicted or {}
    comparisons = []
    for key, (level, found) in simulations.items():
        if level.vcm not in HELD_VCM:
            continue
        comparisons += compare_lookup(level, sizes, tables[level.corner], found)
        if key in unpredicted:
            comparisons.append(Comparison(level.label, "prediction", "", math.nan, math.nan, note=unpredicted[key]))
        else:
            comparisons += compare(level, predictions[key], found, sizes)
    found = {key: simulated_figures(value[1], sizes) for key, value in simulations.items()}
    lines_simulated, _ = report.judge(target.limits, found)
    predicted_misses, judged = None, None
    if not unpredicted:
        lines_predicted, _ = report.judge(target.limits, predictions)
        predicted_misses = misses(lines_predicted)
        judged = {line.row.name for line in lines_predicted}
    result = Result(comparisons, predicted_misses, misses(lines_simulated), unpredicted=unpredicted)
    if signoff is not None:
        judged = judged or {line.row.name for line in lines_simulated}
        absent = judged - set(signoff)
        if absent:
            raise CheckError(f"the signoff sim logs give no row {', '.join(sorted(absent))}")
        result.signoff_misses = sorted(name for name, missed in signoff.items() if missed and name in judged)
    return result


def check(sizes, target, tables_folder, netlist, folder, jobs=None, signoff_logs=None, progress=print):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no schematic netlist; run 'make netlists'")
    text, _ = gate_sources(netlist.read_text())
    conditions = benches.conditions_of(sizes, target)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    checked = folder / "az1_gate_sources.spice"
    checked.write_text(text)
    wanted = levels(target.limits, target)
    corners = {corner.name: corner for corner in kit_module.corners(target.limits)}
    signoff = signoff_rows(signoff_logs) if signoff_logs else None

    # open every table first, so that a missing one stops the check before any run
    tables = predict.open_tables(tables_folder, corners, sizes, target.kit)

    # predictions; one that cannot be made fails its level's comparisons
    predictions, unpredicted = {}, {}
    for level in wanted:
        condition = predict.Condition(level.corner, level.vdd, level.vcm)
        try:
            predictions[(level.corner, level.vcm)] = predict.predict(sizes, tables[level.corner], condition,
                                                                     target.output_v, target.load_pf * 1e-12)
        except TableError as error:
            unpredicted[(level.corner, level.vcm)] = f"no prediction: {error}"

    # one deck a level, spread over the cores
    jobs = jobs or len(os.sched_getaffinity(0))
    simulations = {}
    done = iter(range(1, len(wanted) + 1))

    def work(level):
        found = run(level, text, checked.resolve(), folder / level.folder, conditions)
        progress(f"check: {level.label} simulated ({next(done)} of {len(wanted)})")
        return level, found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for level, found in pool.map(work, wanted):
            simulations[(level.corner, level.vcm)] = (level, found)
    result = judge(target, sizes, predictions, simulations, tables, signoff, unpredicted)
    return result, predictions, simulations


# report

def text(result, sizes_path):
    out = [f"Prediction check of {sizes_path} against ngspice", "",
           f"{'level':<16} {'figure':<18} {'predicted':>11} {'simulated':>11} {'error':>10} {'limit':>8}"]
    for item in result.comparisons:
        error, limit = item.shown()
        flag = "" if item.passed else "  outside"
        if item.note:
            flag += f"  ({item.note})"
        out.append(f"{item.level:<16} {item.figure:<18} {item.predicted:>11.5g} {item.simulated:>11.5g} "
                   f"{error:>10} {limit:>8}{flag}")
    out += ["", "Largest error of each figure"]
    for kind, item in worst(result.comparisons).items():
        out.append(f"{kind:<18} {item.shown()[0]:>10} at {item.level} ({item.figure})")
    out += ["", "Miss list, predicted (row, corner, vcm)"]
    if result.predicted_misses is None:
        count = len(result.unpredicted)
        out.append(f"  not made: no prediction at {count} level{'' if count == 1 else 's'}")
    else:
        out += [f"  {name} at {corner}, vcm {vcm:g} V" for name, corner, vcm in result.predicted_misses] or ["  none"]
    out += ["Miss list, simulated by the check's own decks"]
    out += [f"  {name} at {corner}, vcm {vcm:g} V" for name, corner, vcm in result.simulated_misses] or ["  none"]
    if result.signoff_misses is not None:
        out += ["Rows that signoff sim misses on the schematic"]
        out += [f"  {name}" for name in result.signoff_misses] or ["  none"]
    failed = result.failed
    verdict = "PASS" if result.passed else "FAIL"
    summary = f"{len(result.comparisons) - len(failed)} of {len(result.comparisons)} comparisons within tolerance"
    if failed:
        summary += f", {len(failed)} outside their tolerance"
    summary += "; miss lists differ" if result.lists_differ else "; miss lists equal"
    out += ["", f"arnsize check: {verdict}, {summary}"]
    return "\n".join(out) + "\n"
