"""AZ1 figures predicted from the tables"""

import dataclasses
import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from arnsize.tables import TableError
from arnsize.tables.lookup import BOLTZMANN, OperatingPoint, open_table
from arnsize.views.benches import RIPPLE_OFFSET_V

# fixed points settle within these many passes
PASSES = 40
TOLERANCE_V = 1e-6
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
    """Gate of a diode-connected stack of equal fingers in series, above a source at drop; the lower
    fingers sit in triode, each at the drain voltage that carries the current."""
    length = device.length_um

    def gate_from(gate):
        source = drop
        for _ in range(device.series - 1):
            def error(vds):
                return math.log(table.value("id", length, gate - source, vds, source) / current)
            low, high = table.vds[0], gate - source
            if high <= low or error(low) > 0 or error(high) < 0:
                raise TableError(f"{what}: a lower finger cannot carry {current:.3g} A at a gate of {gate:.3f} V")
            source += brentq(error, low, high, xtol=1e-7)
        return source + _diode(table, length, current, source, what)

    start = drop + _diode(table, length * device.series, current, drop, what)
    return _settle(gate_from, start, what) if device.series > 1 else start


def solve(sizes, tables, condition, output_v):
    """Node voltages of the sized OTA at one condition, mirrors taken as ideal."""
    devices = sizes.devices
    unit = sizes.reference_ua * 1e-6 * condition.reference
    vdd = condition.vdd
    pair_current = unit * devices["tail"].fingers / 2
    cascode_current = unit * devices["sink"].fingers - pair_current
    if cascode_current <= 0:
        raise TableError("the sinks carry no more than the input pair, so the cascodes starve")
    nodes = {"vdd": vdd, "inp": condition.vcm, "inn": condition.vcm, "out": output_v}

    # bias voltages
    nodes["ibias"], drop = _unit(tables, sizes, unit)
    for name in ("rref", "rpb", "rpc", "rnc", "sa", "sb"):
        nodes[name] = drop
    tail = devices["tail"]
    nodes["pbias"] = vdd - _diode(tables(tail), tail.length_um, unit, 0.0, "pbias diode")
    pcas = devices["pcas_bias"]
    nodes["pcas"] = vdd - _stack(tables(pcas), pcas, unit, 0.0, "pcas diode")
    ncas = devices["ncas_bias"]
    nodes["ncas"] = _stack(tables(ncas), ncas, unit, drop, "ncas diode")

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
    return nodes, unit, pair_current, cascode_current


def _point(tables, device, fingers, vgs, vds, vsb):
    """Operating point of a device; a device pushed below the table's first drain voltage is read there,
    and keeps its own drain voltage, so that its headroom shows the shortfall."""
    table = tables(device)
    point = table.point(device.length_um, max(vds, table.vds[0], table.noise_vds[0]), vsb, vgs=vgs, fingers=fingers)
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

    # small-signal resistances at the folding node and the output
    gm_pair = p["input_pair"].gm
    r_degeneration = 1 / p["degeneration"].gds
    s = p["sink"]
    r_sink = (1 + (s.gm + s.gmb) * r_degeneration) / s.gds + r_degeneration
    # Half the pair's drain conductance loads the folding node, since its source sees the partner's
    # 1/gm, and the partner returns the other half through the mirror, so the output sees gds once.
    r_fold = 1 / (p["input_pair"].gds + 1 / r_sink)
    c = p["nmos_cascode"]
    r_down = (1 + (c.gm + c.gmb) * r_fold) / c.gds + r_fold
    u, m = p["pmos_cascode"], p["mirror"]
    r_up = (1 + (u.gm + u.gmb) / m.gds) / u.gds + 1 / m.gds
    r_out = 1 / (1 / r_down + 1 / r_up)
    gain = gm_pair * r_out

    # poles: folding node, mirror gate (a doublet with its zero at twice the pole)
    c_fold = p["input_pair"].cdd + s.cdd + c.cgg
    pole_fold = (c.gm + c.gmb) / (2 * math.pi * c_fold)
    c_mirror = 2 * p["mirror"].cgg + p["pmos_cascode_diode_side"].cdd + p["nmos_cascode_diode_side"].cdd
    pole_mirror = p["mirror_diode_side"].gm / (2 * math.pi * c_mirror)
    c_out = load_f + c.cdd + u.cdd

    def magnitude(frequency):
        dominant = gm_pair / (2 * math.pi * frequency * c_out)
        fold = 1 / math.hypot(1, frequency / pole_fold)
        doublet = math.hypot(1, frequency / (2 * pole_mirror)) / math.hypot(1, frequency / pole_mirror)
        return dominant * fold * doublet

    ugb = brentq(lambda f: math.log(magnitude(f)), 1e3, 1e10)
    phase_margin = 90 - math.degrees(math.atan(ugb / pole_fold) + math.atan(ugb / pole_mirror)
                                     - math.atan(ugb / (2 * pole_mirror)))

    # noise at the input, each device's drain noise through its gain to the output current
    def drain_noise(point, frequency):
        return point.sid_white + point.sid_flicker_at(frequency)

    degenerated = (s.gm + s.gmb) * r_degeneration

    def shares(frequency):
        sink_noise = drain_noise(s, frequency) / (1 + degenerated) ** 2
        deg_noise = drain_noise(p["degeneration"], frequency) * (degenerated / (1 + degenerated)) ** 2
        return {
            "input_pair": 2 * drain_noise(p["input_pair"], frequency),
            "sink": 2 * sink_noise,
            "degeneration": 2 * deg_noise,
            "mirror": 2 * drain_noise(p["mirror"], frequency),
        }

    def density(frequency):
        return math.fsum(shares(frequency).values()) / gm_pair ** 2

    white = density(WHITE_HZ)
    result.noise_shares = {role: value / gm_pair ** 2 / white for role, value in shares(WHITE_HZ).items()}
    try:
        corner_hz = brentq(lambda f: math.log(density(f) / (2 * white)), 1.0, WHITE_HZ)
    except ValueError:
        corner_hz = float("nan")

    # offset: each pair's threshold spread times its transconductance, referred to the input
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
        "ac.ugb_mhz": ugb / 1e6,
        "ac.phase_margin_deg": phase_margin,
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
              ("id", "gm", "gds", "gmb", "vdsat", "cgg", "cgd", "cdd", "cjd")}
    noise = {name: table.value(name, length, gate, max(drop, table.noise_vds[0]), 0.0)
             for name in ("sid_white", "sid_flicker", "sid_flicker_10k")}
    slope = math.log(noise["sid_flicker"] / noise["sid_flicker_10k"]) / math.log(100.0)
    kelvin = table.temp + 273.15
    return OperatingPoint(
        model=table.model, corner=table.corner, length_um=length, finger_width_um=table.finger_width_um,
        fingers=fingers, vgs=gate, vds=drop, vsb=0.0,
        id=fingers * values["id"], gm=fingers * values["gm"], gds=fingers * values["gds"],
        gmb=fingers * values["gmb"], vth=table.value("vth", length, gate, drop, 0.0), vdsat=values["vdsat"],
        cgg=fingers * values["cgg"], cgd=fingers * values["cgd"], cdd=fingers * (values["cdd"] + values["cjd"]),
        sid_white=fingers * noise["sid_white"], sid_flicker=fingers * noise["sid_flicker"],
        flicker_slope=slope, gamma=noise["sid_white"] / (4 * BOLTZMANN * kelvin * values["gm"]),
        sigma_vth=table.sigma_vth(length, fingers))
