"""AZ1 gate before layout"""

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

from arnsize import kit as kit_module
from arnsize.az1 import check, circuit, report
from arnsize.az1.check import CheckError
from arnsize.views import benches

SATURATED, TRIODE, STACK = "saturated", "triode", "stack"


# Role of each group in the headroom table. A series stack's top finger is its diode, and the
# fingers below it sit in triode by design, so they are printed as a stack and not judged.
ROLES = (
    ("tail", ("MT",), SATURATED),
    ("input_pair", ("MPA", "MPB"), SATURATED),
    ("sink", ("MSA", "MSB"), SATURATED),
    ("degeneration", ("MDA", "MDB"), TRIODE),
    ("nmos_cascode", ("MNA", "MNB"), SATURATED),
    ("pmos_cascode", ("MQA", "MQB"), SATURATED),
    ("mirror", ("MLA", "MLB"), SATURATED),
    ("bias_reference_sink", ("MRS",), SATURATED),
    ("bias_pbias_sink", ("MBS",), SATURATED),
    ("bias_pcas_sink", ("MCS",), SATURATED),
    ("bias_degeneration", ("MRD", "MBD", "MCD", "MND"), TRIODE),
    ("bias_pbias_diode", ("MBP",), SATURATED),
    ("bias_ncas_source", ("MNP",), SATURATED),
    ("bias_pcas_diode", ("MCP",), SATURATED),
    ("bias_ncas_diode", ("MNN",), SATURATED),
)


# headroom by role

@dataclass(frozen=True)
class Headroom:
    role: str
    kind: str
    device: str
    value: float

    def missed(self, least_v):
        """A saturated device below the gate's headroom, or a degeneration device out of triode."""
        if self.kind == SATURATED:
            return not self.value >= least_v
        if self.kind == TRIODE:
            return not self.value < 0
        return False

    def text(self, least_v):
        if self.kind == TRIODE:
            return f"{self.role} ({self.device}) is not in triode: {self.value * 1e3:+.0f} mV"
        return f"{self.role} ({self.device}) has {self.value * 1e3:.0f} mV, below {least_v * 1e3:g} mV"


def role_of(name):
    """Role and kind of one probed finger, such as xmnn1s2."""
    match = check.INSTANCE.match(name.upper())
    if not match:
        raise CheckError(f"probe {name!r} is not an instance of AZ1")
    group, step = match[1], match[3]
    for role, groups, kind in ROLES:
        if group in groups:
            if step and step != "S1":
                return role.replace("_diode", "_stack"), STACK
            return role, kind
    raise CheckError(f"instance {name!r} has no role in the headroom table")


def headroom(points):
    """The worst finger of each role: least headroom where it must saturate, least deep in triode elsewhere."""
    worst = {}
    for name, point in points.items():
        role, kind = role_of(name)
        value = abs(point["vds"]) - abs(point["vdsat"])
        held = worst.get(role)
        if held is None or (value < held.value if kind == SATURATED else value > held.value):
            worst[role] = Headroom(role, kind, name.upper().removeprefix("X"), value)
    return worst


# runs

@dataclass
class Outcome:
    level: check.Level
    crossing: bool
    figures: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    void: str = None
    folder: Path = None


def levels(target):
    """The three corners and every crossing of the target, at each of its input levels."""
    supplies, _ = report.rows(target.limits)
    found = []
    for corner in kit_module.corners(target.limits):
        found += [(check.Level(corner.name, corner.process, corner.temp, supplies[corner.name], vcm), False)
                  for vcm in target.vcm_v]
    for crossing in target.crossings:
        if crossing.name in supplies:
            raise CheckError(f"crossing {crossing.name!r} has the name of a corner of {target.limits}")
        found += [(check.Level(crossing.name, crossing.process, crossing.temp, crossing.vdd, vcm,
                               crossing.reference), True) for vcm in target.vcm_v]
    return found


def outcome(level, crossing, code, log, text, sizes, folder):
    """Figures and headroom of one run. A void run keeps the operating point it printed, and a run
    that printed too little is void with its reason."""
    result = Outcome(level, crossing, folder=Path(folder))
    found = check.parse(log)
    names = check.instance_names(text)
    try:
        result.points = check.operating_points(found, level, names)
        result.headroom = headroom(result.points)
    except CheckError as error:
        result.void = str(error)
    reason = check.failure(code, log, level.label, folder)
    if reason:
        result.void = reason
        return result
    try:
        simulated = check.simulated(found, level, names, offset=not crossing)
    except CheckError as error:
        result.void = str(error)
        return result
    result.figures = dict(simulated.figures)
    if not crossing:
        result.figures.update(check.simulated_figures(simulated, sizes).figures)
    return result


def run(sizes, target, folder, jobs=None, progress=print):
    """One ngspice run a level, spread over the cores; crossings skip the offset sensitivities."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = check.gate_sources(circuit.spice(sizes))
    conditions = benches.conditions_of(sizes, target)
    netlist = folder / "az1_gate_sources.spice"
    netlist.write_text(text)
    wanted = levels(target)
    done = iter(range(1, len(wanted) + 1))

    def work(item):
        level, crossing = item
        where = folder / level.folder
        code, log = check.ngspice(where, check.deck(level, text, netlist.resolve(), conditions,
                                                 offset=not crossing), level.label)
        result = outcome(level, crossing, code, log, text, sizes, where)
        state = f"void ({result.void})" if result.void else "simulated"
        progress(f"gate: {level.label}{reference_label(level)} {state} ({next(done)} of {len(wanted)})")
        return result

    with ThreadPoolExecutor(max_workers=jobs or len(os.sched_getaffinity(0))) as pool:
        return list(pool.map(work, wanted))


def reference_label(level):
    return "" if level.reference == 1.0 else f", reference x{level.reference:g}"


# verdict

@dataclass
class Verdict:
    stops: list = field(default_factory=list)
    excused: list = field(default_factory=list)
    crossing_misses: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.stops


def binding_rows(limits):
    _, spec = report.rows(limits)
    return [row for row in spec if not row.stretch]


def judge(outcomes, limits, rules, records=()):
    """Stops at the three corners, the one recorded figure out of reach, and the crossings' misses, against the
    target's gate (rules)."""
    verdict = Verdict()
    least = rules.headroom_v
    corners = [item for item in outcomes if not item.crossing]
    if not corners:
        verdict.stops.append("no corner was simulated")
        return verdict

    # void runs and headroom at the corners, never excused
    for item in corners:
        where = f"{item.level.label}"
        if item.void:
            verdict.stops.append(f"{where}: void run in {item.folder}: {item.void}")
        verdict.stops += [f"{where}: headroom: {entry.text(least)}" for entry in item.headroom.values()
                          if entry.missed(least)]
    void = any(item.void for item in corners)

    # binding rows of the specification on the schematic
    rows_missed = False
    if void:
        verdict.stops.append("binding rows not judged, since a corner run is void")
    else:
        found = {(item.level.corner, item.level.vcm): SimpleNamespace(figures=item.figures) for item in corners}
        try:
            lines, _ = report.judge(limits, found, stretch=False)
        except (kit_module.KitError, KeyError) as error:
            verdict.stops.append(f"binding rows not judged: no figure {error}")
            lines = []
            rows_missed = True
        for line in lines:
            if line.missed:
                rows_missed = True
                verdict.stops.append(f"{line.corner} vcm {line.vcm:.2f}: binding row {line.row.name} missed: "
                                     f"{line.value:.4g} {line.row.unit}")

    # gate figures, one of which a record may show out of reach
    misses = []
    for item in corners:
        if item.void:
            continue
        for figure in rules.figures:
            if figure.figure not in item.figures:
                verdict.stops.append(f"{item.level.label}: no simulated {figure.figure}")
            elif figure.missed(item.figures[figure.figure]):
                misses.append((figure, item.level, item.figures[figure.figure]))
    headroom_missed = any(entry.missed(least) for item in corners for entry in item.headroom.values())
    for figure, level, value in misses:
        where = f"{level.label}: gate {figure.name} {value:.4g} {figure.unit}, limit {figure.limit}"
        record = next((entry for entry in records if (entry.figure, entry.corner, entry.vcm)
                       == (figure.name, level.corner, level.vcm)), None)
        if record is None:
            verdict.stops.append(f"{where}, and no record shows it out of reach")
        elif rows_missed or void or headroom_missed:
            verdict.stops.append(f"{where}; a record stands, but the sizing misses a binding row or headroom")
        elif len(misses) > 1:
            verdict.stops.append(f"{where}; a record stands, but {len(misses)} gate figures are missed "
                                 f"and only one may be out of reach")
        elif not figure.no_worse(value, record.best):
            verdict.stops.append(f"{where}, worse than the recorded best {record.best:g} {figure.unit} "
                                 f"({record.record})")
        else:
            verdict.excused.append(f"{where}, no worse than the recorded best {record.best:g} {figure.unit} "
                                   f"({record.record})")

    # crossings: a run that could not be judged stops, a miss is listed
    binding = binding_rows(limits)
    for item in outcomes:
        if not item.crossing:
            continue
        where = f"{item.level.label}{reference_label(item.level)}"
        if item.void:
            verdict.stops.append(f"{where}: void crossing run in {item.folder}: {item.void}")
        verdict.crossing_misses += [f"{where}: headroom: {entry.text(least)}" for entry in item.headroom.values()
                                    if entry.missed(least)]
        for figure in rules.figures:
            if figure.figure in item.figures and figure.missed(item.figures[figure.figure]):
                verdict.crossing_misses.append(f"{where}: gate {figure.name} {item.figures[figure.figure]:.4g} "
                                               f"{figure.unit}, limit {figure.limit}")
        for row in binding:
            value = item.figures.get(row.figure)
            if value is None:
                continue
            line = report.Line(row, item.level.corner, item.level.vcm, value)
            if line.missed:
                verdict.crossing_misses.append(f"{where}: binding row {row.name} missed: {value:.4g} {row.unit}")
    return verdict


# report

def headroom_table(outcomes, title, least_v):
    order = [name for role, _, _ in ROLES for name in (role, role.replace("_diode", "_stack"))]
    roles = sorted({role for item in outcomes for role in item.headroom}, key=order.index)
    labels = [item.level.corner for item in outcomes]
    width = max([8] + [len(label) + 1 for label in labels])
    out = [title, f"{'role':<22}" + "".join(f"{label:>{width}}" for label in labels)]
    for role in roles:
        cells = []
        for item in outcomes:
            entry = item.headroom.get(role)
            cells.append("-" if entry is None else f"{entry.value * 1e3:.0f}{'*' if entry.missed(least_v) else ''}")
        out.append(f"{role:<22}" + "".join(f"{cell:>{width}}" for cell in cells))
    return out


def text(outcomes, verdict, rules, predictions=None):
    predictions = predictions or {}
    least = rules.headroom_v
    out = ["Gate before layout: ngspice on the sized schematic", f"gate of the target: {rules.text}", "",
           f"Headroom by role, drain-source minus saturation voltage in mV; a saturated device needs "
           f"{rules.headroom_mv:g} mV, a degeneration device must be negative (triode), a stack's lower "
           f"fingers are not judged, * marks a miss"]
    corners = [item for item in outcomes if not item.crossing]
    crossings = [item for item in outcomes if item.crossing]
    for vcm in sorted({item.level.vcm for item in outcomes}):
        out += [""] + headroom_table([item for item in corners if item.level.vcm == vcm],
                                      f"corners, vcm {vcm:g} V", least)
        if crossings:
            out += [""] + headroom_table([item for item in crossings if item.level.vcm == vcm],
                                          f"crossings, vcm {vcm:g} V", least)

    # figures, simulated beside predicted
    names = ("op.supply_current_ua", "ac.dc_gain_db", "ac.ugb_mhz", "ac.phase_margin_deg", "noise.white_nv",
             "offset.sigma_mv")
    out += ["", "Simulated figures (predicted in brackets); gate: " + ", ".join(
        f"{figure.name} {figure.limit} {figure.unit}" for figure in rules.figures),
            f"{'level':<36}" + "".join(f"{name.split('.')[1]:>20}" for name in names)]
    for item in outcomes:
        label = f"{item.level.label}{reference_label(item.level)}"
        if item.void:
            out.append(f"{label:<36}  void")
            continue
        cells = []
        for name in names:
            value = item.figures.get(name)
            predicted = predictions.get((item.level.corner, item.level.vcm))
            cell = "-" if value is None else f"{value:.4g}"
            if predicted is not None and name in predicted.figures and value is not None:
                cell += f" ({predicted.figures[name]:.4g})"
            cells.append(cell)
        out.append(f"{label:<36}" + "".join(f"{cell:>20}" for cell in cells))

    # verdict
    out += [""] + [f"stop: {line}" for line in verdict.stops]
    out += [f"out of reach: {line}" for line in verdict.excused]
    out += [f"crossing miss: {line}" for line in verdict.crossing_misses]
    if verdict.stops:
        out.append(f"gate: STOPPED, {len(verdict.stops)} reason{'s' if len(verdict.stops) > 1 else ''}")
    elif verdict.excused:
        out.append("gate: PASSED with one figure out of reach")
    else:
        out.append("gate: PASSED")
    out.append(f"crossings: {len(verdict.crossing_misses)} misses, each to be mended or listed as pending")
    return "\n".join(out) + "\n"
