"""AZ1 figures predicted from the tables"""

import dataclasses
import math
import time
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from arnsize import kit as kit_module
from arnsize.sizes import SizesError
from arnsize.az1 import circuit, linear
from arnsize.tables import TableError
from arnsize.tables.lookup import BOLTZMANN, OperatingPoint, open_table
from arnsize.tables.sweep import CAPACITANCES
from arnsize.views.benches import AC_START_HZ, RIPPLE_OFFSET_V

# CPU budget of one prediction at every corner and both input levels
BUDGET_MS = 20.0
# fixed points settle within these many passes
PASSES = 40
TOLERANCE_V = 1e-6
TAIL_PASSES = 4
TAIL_TOLERANCE = 1e-5
WHITE_HZ = 1e5
SATURATED = ("tail", "input_pair", "sink", "nmos_cascode", "pmos_cascode", "mirror")


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float
    vcm: float
    reference: float = 1.0


@dataclass
class Prediction:
    condition: Condition
    nodes: dict = field(default_factory=dict)
    points: dict = field(default_factory=dict)
    headroom: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    noise_shares: dict = field(default_factory=dict)
    poles: list = field(default_factory=list)
    zeros: list = field(default_factory=list)


class Tables:
    """Open tables of one corner, by model and finger width."""

    def __init__(self, folder, corner, kit):
        self.folder, self.corner, self.kit = folder, corner, kit
        self.open = {}

    def __call__(self, device):
        key = (device.model, device.finger_width_um)
        if key not in self.open:
            self.open[key] = open_table(self.folder, self.corner, device.model, device.finger_width_um, self.kit)
        return self.open[key]


def open_tables(folder, corners, sizes, kit):
    """Every table that the sizes use at every corner, opened once."""
    tables = {}
    for name, corner in corners.items():
        tables[name] = Tables(folder, corner, kit)
        for device in sizes.devices.values():
            tables[name](device)
    return tables


def predict_all(sizes, tables, conditions, output_v, load_f, timed_vcm=(0.3, 1.0)):
    """Predictions at every condition, the ones at the timed input levels first; returns them and the CPU
    seconds and count of those timed."""
    timed = [item for item in conditions if item.vcm in timed_vcm]
    found = {}
    started = time.process_time()
    for condition in timed:
        found[(condition.corner, condition.vcm)] = predict(sizes, tables[condition.corner], condition, output_v,
                                                           load_f)
    seconds = time.process_time() - started
    for condition in conditions:
        if (condition.corner, condition.vcm) not in found:
            found[(condition.corner, condition.vcm)] = predict(sizes, tables[condition.corner], condition,
                                                               output_v, load_f)
    ordered = {(item.corner, item.vcm): found[(item.corner, item.vcm)] for item in conditions}
    return ordered, (seconds, len(timed))


def benchmark_text(seconds, count):
    over = "over" if seconds * 1e3 > BUDGET_MS else "within"
    return (f"Prediction time: {seconds * 1e3:.0f} ms of CPU for {count} conditions after the tables were loaded, "
            f"{over} the budget of {BUDGET_MS:g} ms\n")


def _settle(update, start, what):
    value = start
    for _ in range(PASSES):
        new = update(value)
        if abs(new - value) < TOLERANCE_V:
            return new
        value = 0.5 * (value + new)
    raise TableError(f"{what} did not settle in {PASSES} passes")


def _gate(table, length, current, vds, vsb):
    """Gate-source voltage of one finger carrying a current."""
    return table.vgs_for_density(length, current / table.finger_width_um, vds, vsb)


def _diode(table, length, current, vsb, what):
    return _settle(lambda v: _gate(table, length, current, v, vsb), 0.7, what)


def _unit(tables, sizes, current):
    """Gate and degeneration drop of one sink finger over its degeneration finger."""
    sink, degeneration = sizes.devices["sink"], sizes.devices["degeneration"]
    sink_table, degeneration_table = tables(sink), tables(degeneration)

    def error(drop):
        gate = drop + _diode(sink_table, sink.length_um, current, drop, "reference diode")
        flowing = degeneration_table.value("id", degeneration.length_um, gate, drop, 0.0)
        return math.log(flowing / current)

    drop = brentq(error, 0.03, 0.6, xtol=1e-7)
    gate = drop + _diode(sink_table, sink.length_um, current, drop, "reference diode")
    return gate, drop


def _stack(table, device, current, drop, what):
    """Gate of a diode-connected stack of equal fingers in series, above a source at drop, and the inner
    nodes from the drain side down; the lower fingers sit in triode, each at the drain voltage that
    carries the current."""
    length = device.length_um

    def chain(gate):
        source, inner = drop, []
        for _ in range(device.series - 1):
            def error(vds):
                return math.log(table.value("id", length, gate - source, vds, source) / current)
            low, high = table.vds[0], gate - source
            if high <= low or error(low) > 0 or error(high) < 0:
                raise TableError(f"{what}: a lower finger cannot carry {current:.3g} A at a gate of {gate:.3f} V")
            source += brentq(error, low, high, xtol=1e-7)
            inner.append(source)
        return source, inner[::-1]

    def gate_from(gate):
        source, _ = chain(gate)
        return source + _diode(table, length, current, source, what)

    start = drop + _diode(table, length * device.series, current, drop, what)
    if device.series == 1:
        return start, []
    gate = _settle(gate_from, start, what)
    return gate, chain(gate)[1]


def solve(sizes, tables, condition, output_v):
    """Node voltages of the sized OTA at one condition. The tail's current is read at the tail's own drain
    voltage, because the tail nears triode at the top of the input range; the other mirrors are taken as
    ideal."""
    devices = sizes.devices
    if sizes.reference_ua is None:
        raise SizesError(f"{sizes.path}: no reference_ua, which the prediction needs")
    unit = sizes.reference_ua * 1e-6 * condition.reference
    vdd = condition.vdd
    nodes = {"vdd": vdd, "vss": 0.0, "inp": condition.vcm, "inn": condition.vcm, "out": output_v}

    # bias voltages
    nodes["ibias"], drop = _unit(tables, sizes, unit)
    for name in ("rref", "rpb", "rpc", "rnc", "sa", "sb"):
        nodes[name] = drop
    tail = devices["tail"]
    nodes["pbias"] = vdd - _diode(tables(tail), tail.length_um, unit, 0.0, "pbias diode")
    pcas = devices["pcas_bias"]
    gate, inner = _stack(tables(pcas), pcas, unit, 0.0, "pcas diode")
    nodes["pcas"] = vdd - gate
    nodes.update({circuit.stack_net("MCP", step): vdd - value for step, value in enumerate(inner, 1)})
    ncas = devices["ncas_bias"]
    nodes["ncas"], inner = _stack(tables(ncas), ncas, unit, drop, "ncas diode")
    nodes.update({circuit.stack_net("MNN", step): value for step, value in enumerate(inner, 1)})

    # the pair's current, half of what the tail passes at its drain voltage
    tail_table = tables(tail)

    def excess(current):
        _signal_nodes(sizes, tables, condition, nodes, unit, current)
        flowing = tail.fingers * tail_table.value("id", tail.length_um, vdd - nodes["pbias"],
                                                  max(vdd - nodes["tail"], tail_table.vds[0]), 0.0) / 2
        return flowing / current - 1

    # Plain passes settle in two or three while the tail is saturated; a tail in triode feeds back
    # harder than that, so the current is then bracketed.
    ideal = unit * tail.fingers / 2
    pair_current = ideal
    for _ in range(TAIL_PASSES):
        error = excess(pair_current)
        if abs(error) < TAIL_TOLERANCE:
            break
        pair_current *= 1 + error
    else:
        if excess(0.5 * ideal) <= 0 or excess(ideal) >= 0:
            raise TableError("the tail current is not bracketed between half and all of its ideal value")
        pair_current = brentq(excess, 0.5 * ideal, ideal, rtol=TAIL_TOLERANCE)
        excess(pair_current)
    return nodes, unit, pair_current, unit * devices["sink"].fingers - pair_current


def _signal_nodes(sizes, tables, condition, nodes, unit, pair_current):
    """Nodes of the signal path for a given current in each input device; returns each cascode
    branch's current."""
    devices = sizes.devices
    vdd, output_v = condition.vdd, nodes["out"]
    cascode_current = unit * devices["sink"].fingers - pair_current
    if cascode_current <= 0:
        raise TableError("the sinks carry no more than the input pair, so the cascodes starve")

    # folding nodes under the nmos cascodes
    cascode = devices["nmos_cascode"]
    per_cascode = cascode_current / cascode.fingers
    mirror, upper = devices["mirror"], devices["pmos_cascode"]

    def mirror_gate():
        return vdd - _gate(tables(mirror), mirror.length_um, cascode_current / mirror.fingers,
                           vdd - nodes["xa"], 0.0)

    def upper_source(x, drain):
        return nodes["pcas"] + _gate(tables(upper), upper.length_um, cascode_current / upper.fingers,
                                     max(x - drain, 0.05), vdd - x)

    nodes["d1"] = vdd - 0.7
    for _ in range(PASSES):
        before = nodes["d1"]
        nodes["xa"] = _settle(lambda x: upper_source(x, nodes["d1"]), vdd - 0.25, "pmos cascode source")
        nodes["d1"] = mirror_gate()
        if abs(nodes["d1"] - before) < TOLERANCE_V:
            break
    else:
        raise TableError(f"mirror gate did not settle in {PASSES} passes")
    nodes["xb"] = _settle(lambda x: upper_source(x, output_v), vdd - 0.25, "output cascode source")
    for fold, drain in (("fp", "d1"), ("fn", "out")):
        nodes[fold] = _settle(
            lambda v: nodes["ncas"] - _gate(tables(cascode), cascode.length_um, per_cascode,
                                            max(nodes[drain] - v, 0.05), v),
            0.3, f"folding node {fold}")

    # common source of the pair
    pair = devices["input_pair"]
    nodes["tail"] = _settle(
        lambda s: condition.vcm + _gate(tables(pair), pair.length_um, pair_current / pair.fingers,
                                        max(s - nodes["fn"], 0.05), 0.0),
        condition.vcm + 0.5, "pair source")
    return cascode_current


def _point(tables, device, fingers, vgs, vds, vsb, checked=True):
    """Operating point of a device; a device pushed below the table's first drain voltage is read there,
    and keeps its own drain voltage, so that its headroom shows the shortfall."""
    table = tables(device)
    point = table.point(device.length_um, max(vds, table.vds[0], table.noise_vds[0]), vsb, vgs=vgs, fingers=fingers,
                        checked=checked)
    return dataclasses.replace(point, vds=vds)


def bias_points(sizes, tables, nodes):
    """Operating points of the bias fingers, keyed apart from the signal roles; a series stack is left out."""
    devices, vdd = sizes.devices, nodes["vdd"]
    sink, degeneration, tail, pcas = (devices["sink"], devices["degeneration"], devices["tail"],
                                      devices["pcas_bias"])
    drop, gate = nodes["rref"], nodes["ibias"]
    points = {}
    for key, drain in (("bias_reference_sink", "ibias"), ("bias_pbias_sink", "pbias"), ("bias_pcas_sink", "pcas")):
        points[key] = _point(tables, sink, 1, gate - drop, nodes[drain] - drop, drop)
    points["bias_degeneration"] = _triode(tables(degeneration), degeneration, 1, gate, drop)
    points["bias_pbias_diode"] = _point(tables, tail, 1, vdd - nodes["pbias"], vdd - nodes["pbias"], 0.0)
    points["bias_ncas_source"] = _point(tables, tail, 1, vdd - nodes["pbias"], vdd - nodes["ncas"], 0.0)
    if pcas.series == 1:
        points["bias_pcas_diode"] = _point(tables, pcas, 1, vdd - nodes["pcas"], vdd - nodes["pcas"], 0.0)
    return points


def worst_headroom(points, role):
    """Least drain-source voltage above saturation among a role's operating points (both sides of a pair)."""
    sides = [key for key in points if key == role or key.startswith(role + "_")]
    if not sides:
        raise TableError(f"no operating point of role {role}")
    return min(points[key].vds - points[key].vdsat for key in sides)


def predict(sizes, tables, condition, output_v, load_f):
    """Every figure at one condition; a bias that does not settle or a circuit that cannot be solved is a
    failed prediction (TableError), never a crash."""
    try:
        return _predict(sizes, tables, condition, output_v, load_f)
    except (linear.SolveError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise TableError(f"no prediction at {condition.corner}, vcm {condition.vcm:g} V: {error}") from None


def _predict(sizes, tables, condition, output_v, load_f):
    devices = sizes.devices
    nodes, unit, pair_current, cascode_current = solve(sizes, tables, condition, output_v)
    vdd, n = condition.vdd, nodes
    result = Prediction(condition, nodes)

    # operating points of one side of every signal device
    pair, sink, degeneration = devices["input_pair"], devices["sink"], devices["degeneration"]
    cascode, upper, mirror, tail = (devices["nmos_cascode"], devices["pmos_cascode"], devices["mirror"],
                                    devices["tail"])
    p = {}
    p["input_pair"] = _point(tables, pair, pair.fingers, n["tail"] - n["inp"], n["tail"] - n["fn"], 0.0)
    p["sink"] = _point(tables, sink, sink.fingers, n["ibias"] - n["sa"], n["fn"] - n["sa"], n["sa"])
    deg_table = tables(degeneration)
    p["degeneration"] = _triode(deg_table, degeneration, sink.fingers, n["ibias"], n["sa"])
    p["nmos_cascode"] = _point(tables, cascode, cascode.fingers, n["ncas"] - n["fn"], n["out"] - n["fn"], n["fn"])
    p["nmos_cascode_diode_side"] = _point(tables, cascode, cascode.fingers, n["ncas"] - n["fp"],
                                          n["d1"] - n["fp"], n["fp"])
    p["pmos_cascode"] = _point(tables, upper, upper.fingers, n["xb"] - n["pcas"], n["xb"] - n["out"], vdd - n["xb"])
    p["pmos_cascode_diode_side"] = _point(tables, upper, upper.fingers, n["xa"] - n["pcas"], n["xa"] - n["d1"],
                                          vdd - n["xa"])
    p["mirror"] = _point(tables, mirror, mirror.fingers, vdd - n["d1"], vdd - n["xb"], 0.0)
    p["mirror_diode_side"] = _point(tables, mirror, mirror.fingers, vdd - n["d1"], vdd - n["xa"], 0.0)
    p["tail"] = _point(tables, tail, tail.fingers, vdd - n["pbias"], vdd - n["tail"], 0.0)
    p.update(bias_points(sizes, tables, n))
    result.points = p

    # headroom by role, the worse side of each
    for role in SATURATED:
        result.headroom[role] = worst_headroom(p, role)
    result.headroom["degeneration"] = p["degeneration"].vds - p["degeneration"].vdsat

    # the linear circuit of every finger group at its own bias
    linear_circuit = small_signal(sizes, tables, n, load_f)
    response = linear.loop_figures(linear_circuit, "out", low_hz=AC_START_HZ)
    gain = response.dc_gain
    r_out = abs(linear_circuit.solve([AC_START_HZ], inject="out", driven=False)[1]
                [0, linear_circuit.free().index("out")])
    result.poles, result.zeros = roots(linear_circuit, response.ugb_hz)

    # drain noise of every group referred to the input
    frequencies = np.logspace(0, math.log10(WHITE_HZ), 51)
    gain_squared = np.abs(linear_circuit.transfer(frequencies, "out")) ** 2
    referred = {name: density / gain_squared
                for name, density in linear_circuit.output_noise(frequencies, "out").items()}
    total = np.sum(list(referred.values()), axis=0)
    white = float(total[-1])
    result.noise_shares = noise_shares(linear_circuit, {name: float(value[-1]) for name, value in referred.items()},
                                       white)
    corner_hz = noise_corner(frequencies, total)

    # offset: each pair's threshold spread times its transconductance, referred to the input
    gm_pair, s, m = p["input_pair"].gm, p["sink"], p["mirror"]
    degenerated = (s.gm + s.gmb) / p["degeneration"].gds
    gm_sink = s.gm / (1 + degenerated)
    gm_deg = p["degeneration"].gm * degenerated / (1 + degenerated)
    sigma = math.sqrt(2 * p["input_pair"].sigma_vth ** 2
                      + 2 * (gm_sink / gm_pair * s.sigma_vth) ** 2
                      + 2 * (gm_deg / gm_pair * p["degeneration"].sigma_vth) ** 2
                      + 2 * (m.gm / gm_pair * m.sigma_vth) ** 2)

    supply = unit * 4 + 2 * pair_current + 2 * cascode_current
    result.figures = {
        "op.supply_current_ua": supply * 1e6,
        "ac.dc_gain_db": 20 * math.log10(gain),
        "ac.rout_mohm": r_out / 1e6,
        "ac.ripple_nv": RIPPLE_OFFSET_V / gain * 1e9,
        "ac.ugb_mhz": response.ugb_hz / 1e6,
        "ac.phase_margin_deg": response.phase_margin_deg,
        "noise.white_nv": math.sqrt(white) * 1e9,
        "noise.corner_khz": corner_hz / 1e3,
        "offset.vos_mv": 3 * sigma * 1e3,
        "offset.sigma_mv": sigma * 1e3,
        "gm_pair_us": gm_pair * 1e6,
        "fold_v": n["fn"],
    }
    return result


def _triode(table, device, fingers, gate, drop):
    """The degeneration finger, which sits in triode below its sink."""
    length = device.length_um
    values = {name: table.value(name, length, gate, drop, 0.0) for name in
              ("id", "gm", "gds", "gmb", "vdsat") + CAPACITANCES}
    noise = {name: table.value(name, length, gate, max(drop, table.noise_vds[0]), 0.0)
             for name in ("sid_white", "sid_flicker", "sid_flicker_10k")}
    slope = math.log(noise["sid_flicker"] / noise["sid_flicker_10k"]) / math.log(100.0)
    kelvin = table.temp + 273.15
    return OperatingPoint(
        model=table.model, corner=table.corner, length_um=length, finger_width_um=table.finger_width_um,
        fingers=fingers, vgs=gate, vds=drop, vsb=0.0,
        id=fingers * values["id"], gm=fingers * values["gm"], gds=fingers * values["gds"],
        gmb=fingers * values["gmb"], vth=table.value("vth", length, gate, drop, 0.0), vdsat=values["vdsat"],
        capacitance={name: fingers * values[name] for name in CAPACITANCES},
        sid_white=fingers * noise["sid_white"], sid_flicker=fingers * noise["sid_flicker"],
        flicker_slope=slope, gamma=noise["sid_white"] / (4 * BOLTZMANN * kelvin * values["gm"]),
        sigma_vth=table.sigma_vth(length, fingers))


# the linear circuit

# groups that bias the OTA, as against its signal path
BIAS_GROUPS = ("MRS", "MRD", "MBS", "MBD", "MBP", "MCS", "MCD", "MCP", "MNP", "MNN", "MND")


def group_bias(model, nodes, drain, gate, source, bulk):
    """vgs, vds and vsb of a finger, as magnitudes for a pfet."""
    sign = -1.0 if kit_module.is_pmos(model) else 1.0
    vgs, vds, vsb = (sign * (nodes[gate] - nodes[source]), sign * (nodes[drain] - nodes[source]),
                     sign * (nodes[source] - nodes[bulk]))
    if vsb < -1e-3:
        raise TableError(f"a finger from {source} to {drain} has its source-bulk junction forward at {vsb:.3f} V")
    return vgs, vds, max(vsb, 0.0)


def group_points(sizes, tables, nodes):
    """One operating point for each finger group and step of a series stack, with its nets."""
    found = []
    for group, role, count, drain, gate, source, bulk in circuit.GROUPS:
        device = sizes.devices[role]
        fingers = circuit.finger_count(sizes, count, role)
        nets = [drain] + [circuit.stack_net(group, step) for step in range(1, device.series)] + [source]
        for step in range(device.series):
            upper, lower = nets[step], nets[step + 1]
            missing = [net for net in (upper, gate, lower, bulk) if net not in nodes]
            if missing:
                raise TableError(f"the bias solve gives no voltage for {', '.join(missing)} of {group}")
            vgs, vds, vsb = group_bias(device.model, nodes, upper, gate, lower, bulk)
            name = group if device.series == 1 else f"{group}S{step + 1}"
            if role == "degeneration":
                point = _triode(tables(device), device, fingers, vgs, vds)
                point = dataclasses.replace(point, vsb=vsb)
            else:
                point = _point(tables, device, fingers, vgs, vds, vsb, checked=False)
            found.append((name, group, role, upper, gate, lower, bulk, point))
    return found


def small_signal(sizes, tables, nodes, load_f):
    """The OTA as a linear circuit: inp driven, inn held at its bias as the servo holds it, the rails
    grounded and the load on out."""
    held = {"vdd": 0.0, "vss": 0.0, "inp": 1.0, "inn": 0.0}
    network = linear.Circuit(held)
    for name, group, role, drain, gate, source, bulk, point in group_points(sizes, tables, nodes):
        network.transistor(name, group, drain, gate, source, bulk, point.gm, point.gds, point.gmb,
                           point.capacitance, noise=point.drain_noise)
    network.admittance("out", "vss", capacitance=load_f)
    return network


def roots(network, ugb_hz):
    """Poles and zeros below ten times the UGB, in Hz as complex numbers (negative real part: left half)."""
    if not math.isfinite(ugb_hz):
        ugb_hz = 1e9
    limit = 10 * ugb_hz * 2 * math.pi
    try:
        poles, zeros = network.poles(), network.zeros("out")
    except (ValueError, np.linalg.LinAlgError) as error:
        raise TableError(f"poles and zeros not found: {error}") from None
    return ([complex(value) / (2 * math.pi) for value in poles if abs(value) < limit],
            [complex(value) / (2 * math.pi) for value in zeros if abs(value) < limit])


def noise_shares(network, referred, white):
    """Each role's share of the input-referred white noise, the bias groups together."""
    roles = {row[0]: row[1] for row in circuit.GROUPS}
    shares = {}
    for source in network.noise:
        key = "bias" if source.group in BIAS_GROUPS else roles[source.group]
        shares[key] = shares.get(key, 0.0) + referred[source.name] / white
    return shares


def noise_corner(frequencies, density):
    """Frequency where the density falls to twice its value at the top of the grid, walking down from
    the top and interpolating on log scales; NaN where it stays below that."""
    target = 2 * density[-1]
    for upper in range(len(frequencies) - 1, 0, -1):
        lower = upper - 1
        if density[lower] >= target:
            rise = math.log(density[lower] / target) / math.log(density[lower] / density[upper])
            return float(frequencies[lower] * (frequencies[upper] / frequencies[lower]) ** rise)
    return math.nan
