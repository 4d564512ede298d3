"""AZ1 figures predicted from the tables"""

import dataclasses
import functools
import math
import time
from dataclasses import dataclass, field

import numpy as np

from arnsize import kit as kit_module
from arnsize.az1 import bias, circuit, linear
from arnsize.tables import TableError
from arnsize.tables.lookup import BOLTZMANN, DC_ARRAYS, LOGARITHMIC, NOISE_ARRAYS, Bank, OperatingPoint, open_table
from arnsize.tables.sweep import CAPACITANCES
from arnsize.views.benches import AC_START_HZ, NOISE_START_HZ, RIPPLE_OFFSET_V

# CPU budget of one prediction at every corner and both input levels, and the candidates it is timed on
BUDGET_MS = 20.0
BENCHMARK_CANDIDATES = 50
WHITE_HZ = 1e5
# ten points a decade over the noise bench's sweep
NOISE_FREQUENCIES = np.logspace(math.log10(NOISE_START_HZ), math.log10(WHITE_HZ),
                                round(10 * math.log10(WHITE_HZ / NOISE_START_HZ)) + 1)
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
    # poles and zeros are found on first reading, as only the report needs them
    find_roots: object = field(default=None, repr=False, compare=False)

    @functools.cached_property
    def _roots(self):
        return self.find_roots() if self.find_roots is not None else ([], [])

    @property
    def poles(self):
        return self._roots[0]

    @property
    def zeros(self):
        return self._roots[1]


class Tables:
    """Open tables of one corner, by model and finger width."""

    def __init__(self, folder, corner, kit):
        self.folder, self.corner, self.kit = folder, corner, kit
        self.open = {}
        self.bank = None

    def __call__(self, device):
        key = (device.model, device.finger_width_um)
        if key not in self.open:
            self.open[key] = open_table(self.folder, self.corner, device.model, device.finger_width_um, self.kit)
        return self.open[key]

    def bank_for(self, tables):
        """A bank that holds the given tables, kept for the next call."""
        if self.bank is None or not self.bank.covers(tables):
            self.bank = Bank(list(self.open.values()) + list(tables))
        return self.bank


def open_tables(folder, corners, sizes, kit):
    """Every table that the sizes use at every corner, opened once and stacked in one bank."""
    tables = {}
    for name, corner in corners.items():
        tables[name] = Tables(folder, corner, kit)
        for device in sizes.devices.values():
            tables[name](device)
    bank = Bank([table for found in tables.values() for table in found.open.values()])
    for found in tables.values():
        found.bank = bank
    return tables


def predict_all(sizes, tables, conditions, output_v, load_f, timed_vcm=(0.3, 1.0)):
    """Predictions at every condition, the ones at the timed input levels first and together; returns them
    and the CPU seconds and count of those timed."""
    timed = [item for item in conditions if item.vcm in timed_vcm]
    started = time.process_time()
    found = dict(zip(((item.corner, item.vcm) for item in timed),
                     predict_cases(sizes, [(tables[item.corner], item) for item in timed], output_v, load_f)))
    seconds = time.process_time() - started
    rest = [item for item in conditions if (item.corner, item.vcm) not in found]
    if rest:
        found.update(zip(((item.corner, item.vcm) for item in rest),
                         predict_cases(sizes, [(tables[item.corner], item) for item in rest], output_v, load_f)))
    ordered = {(item.corner, item.vcm): found[(item.corner, item.vcm)] for item in conditions}
    return ordered, (seconds, len(timed))


@dataclass
class Benchmark:
    seconds: list
    tried: int
    conditions: int

    @property
    def median_s(self):
        return float(np.median(self.seconds)) if self.seconds else math.nan


def candidates(sizes, tables):
    """The sizes with one role's length stepped over the lengths of its table, role by role."""
    for role, device in sizes.devices.items():
        for length in tables(device).lengths:
            length = float(length)
            if length != device.length_um:
                changed = dataclasses.replace(device, length_um=length)
                yield role, length, dataclasses.replace(sizes, devices={**sizes.devices, role: changed})


def benchmark(sizes, tables, conditions, output_v, load_f, least=BENCHMARK_CANDIDATES):
    """CPU time of each candidate predicted at the conditions, over at least least candidates that predict;
    a candidate whose prediction fails is counted as tried."""
    cases_of = [(tables[item.corner], item) for item in conditions]
    seconds, tried = [], 0
    for _, _, candidate in candidates(sizes, cases_of[0][0]):
        if len(seconds) >= least:
            break
        tried += 1
        started = time.process_time()
        try:
            predict_cases(candidate, cases_of, output_v, load_f)
        except TableError:
            continue
        seconds.append(time.process_time() - started)
    return Benchmark(seconds, tried, len(conditions))


def benchmark_text(found, open_seconds):
    median = found.median_s
    over = "over" if not median * 1e3 <= BUDGET_MS else "within"
    return (f"Tables opened in {open_seconds * 1e3:.0f} ms of CPU\n"
            f"Prediction time: median {median * 1e3:.1f} ms of CPU for one candidate at {found.conditions} "
            f"conditions, over {len(found.seconds)} candidates predicted of {found.tried} tried (the sizes with one "
            f"role's length stepped over its table's lengths), {over} the budget of {BUDGET_MS:g} ms\n")


def solve(sizes, tables, condition, output_v):
    """Node voltages of the sized OTA at one condition, with the reference unit, the pair's current and each
    cascode branch's current."""
    found = bias.solve(sizes, [(tables, condition)], output_v)[0]
    return found.nodes, found.unit, found.pair_current, found.cascode_current


class Points:
    """Operating points asked for one by one and read from the tables together."""

    def __init__(self):
        self.asked = []
        self.found = None

    def saturated(self, tables, device, fingers, vgs, vds, vsb, checked=True):
        """A device read at its bias; a device pushed below the table's first drain voltage is read there,
        and keeps its own drain voltage, so that its headroom shows the shortfall."""
        return self._ask(tables(device), device, fingers, vgs, vds, vsb, checked, False, vsb)

    def triode(self, tables, device, fingers, gate, drop, shown_vsb=0.0):
        """The degeneration finger, which sits in triode below its sink; it is read without body bias and
        shows shown_vsb as its own."""
        return self._ask(tables(device), device, fingers, gate, drop, 0.0, False, True, shown_vsb)

    def _ask(self, table, device, fingers, vgs, vds, vsb, checked, triode, shown_vsb):
        self.asked.append((table, device, fingers, float(vgs), float(vds), float(vsb), checked, triode,
                           float(shown_vsb)))
        return len(self.asked) - 1

    def read(self, bank):
        """Every operating point asked for, in the order asked."""
        tables = [item[0] for item in self.asked]
        lengths = np.array([item[1].length_um for item in self.asked])
        vgs = np.array([item[3] for item in self.asked])
        vds = np.array([item[4] for item in self.asked])
        vsb = np.array([item[5] for item in self.asked])
        triode = np.array([item[7] for item in self.asked])
        first_dc = np.array([table.vds[0] for table in tables])
        first_noise = np.array([table.noise_vds[0] for table in tables])
        dc_vds = np.where(triode, vds, np.maximum(np.maximum(vds, first_dc), first_noise))
        noise_vds = np.where(triode, np.maximum(vds, first_noise), dc_vds)

        # each distinct bias read once
        keys = {}
        rows = np.array([keys.setdefault((id(table), length, gate, drain, noise_drain, bulk), len(keys))
                         for table, length, gate, drain, noise_drain, bulk
                         in zip(tables, lengths, vgs, dc_vds, noise_vds, vsb)])
        first = np.unique(rows, return_index=True)[1]
        picked = [tables[row] for row in first]
        dc, _ = bank.read("dc", DC_ARRAYS, picked, lengths[first], vgs[first], dc_vds[first], vsb[first])
        noise, _ = bank.read("noise", NOISE_ARRAYS, picked, lengths[first], vgs[first], noise_vds[first], vsb[first])
        dc, noise = dc[rows], noise[rows]
        rows = rows.tolist()
        for values, names in ((dc, DC_ARRAYS), (noise, NOISE_ARRAYS)):
            for column, name in enumerate(names):
                if name in LOGARITHMIC:
                    values[:, column] = np.exp(values[:, column])
        dc, noise = dc.tolist(), noise.tolist()
        spreads, made = {}, {}
        self.found = []
        for row, (table, device, fingers, gate, drain, _, checked, _, shown) in enumerate(self.asked):
            values, (white, flicker, flicker_10k) = dc[row], noise[row]
            same = (rows[row], fingers, drain, shown)
            length = device.length_um
            key = (id(table), length)
            if checked:
                table._check_density(length, values[0] / table.finger_width_um)
            if same in made:
                self.found.append(made[same])
                continue
            if (key, fingers) not in spreads:
                spreads[(key, fingers)] = table.sigma_vth(length, fingers)
            made[same] = OperatingPoint(
                model=table.model, corner=table.corner, length_um=length, finger_width_um=table.finger_width_um,
                fingers=fingers, vgs=gate, vds=drain, vsb=shown,
                id=fingers * values[0], gm=fingers * values[1], gds=fingers * values[2], gmb=fingers * values[3],
                vth=values[4], vdsat=values[5],
                capacitance={name: fingers * value for name, value in zip(CAPACITANCES, values[6:])},
                sid_white=fingers * white, sid_flicker=fingers * flicker,
                flicker_slope=math.log(flicker / flicker_10k) / math.log(100.0),
                gamma=white / (4 * BOLTZMANN * (table.temp + 273.15) * values[1]),
                sigma_vth=spreads[(key, fingers)])
            self.found.append(made[same])
        return self.found


def bias_points(sizes, tables, nodes, asked):
    """Operating points of the bias fingers, keyed apart from the signal roles; a series stack is left out."""
    devices, vdd = sizes.devices, nodes["vdd"]
    sink, degeneration, tail, pcas = (devices["sink"], devices["degeneration"], devices["tail"],
                                      devices["pcas_bias"])
    drop, gate = nodes["rref"], nodes["ibias"]
    points = {}
    for key, drain in (("bias_reference_sink", "ibias"), ("bias_pbias_sink", "pbias"), ("bias_pcas_sink", "pcas")):
        points[key] = asked.saturated(tables, sink, 1, gate - drop, nodes[drain] - drop, drop)
    points["bias_degeneration"] = asked.triode(tables, degeneration, 1, gate, drop)
    points["bias_pbias_diode"] = asked.saturated(tables, tail, 1, vdd - nodes["pbias"], vdd - nodes["pbias"], 0.0)
    points["bias_ncas_source"] = asked.saturated(tables, tail, 1, vdd - nodes["pbias"], vdd - nodes["ncas"], 0.0)
    if pcas.series == 1:
        points["bias_pcas_diode"] = asked.saturated(tables, pcas, 1, vdd - nodes["pcas"], vdd - nodes["pcas"],
                                                    0.0)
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
    return predict_cases(sizes, [(tables, condition)], output_v, load_f)[0]


def predict_cases(sizes, cases, output_v, load_f):
    """Every figure at each case (tables, condition), the bias and the operating points of all cases solved
    and read together."""
    try:
        return _predict_cases(sizes, cases, output_v, load_f)
    except (linear.SolveError, ValueError, ZeroDivisionError, OverflowError) as error:
        where = ", ".join(f"{condition.corner}, vcm {condition.vcm:g} V" for _, condition in cases)
        raise TableError(f"no prediction at {where}: {error}") from None


def _predict_cases(sizes, cases, output_v, load_f):
    solved = bias.solve(sizes, cases, output_v)
    asked = Points()
    wanted = [_ask_points(sizes, tables, found.nodes, asked) for (tables, _), found in zip(cases, solved)]
    found = asked.read(cases[0][0].bank_for([item[0] for item in asked.asked]))

    # the linear circuits of every finger group at its own bias, solved together
    circuits = [_network([_grouped(entry, found) for entry in groups], load_f) for _, groups in wanted]
    responses = linear.loop_figures_many(circuits, "out", low_hz=AC_START_HZ)
    linear.solve_rows_many(circuits, NOISE_FREQUENCIES, "out")
    results = []
    for (_, condition), state, (keys, _), circuit, response in zip(cases, solved, wanted, circuits, responses):
        points = {key: found[index] for key, index in keys.items()}
        results.append(_figures(condition, state, points, circuit, response))
    return results


def _ask_points(sizes, tables, n, asked):
    """The operating points that the figures of one case need: one side of every signal device, the bias
    fingers and every finger group of the linear circuit."""
    devices, vdd = sizes.devices, n["vdd"]
    pair, sink, degeneration = devices["input_pair"], devices["sink"], devices["degeneration"]
    cascode, upper, mirror, tail = (devices["nmos_cascode"], devices["pmos_cascode"], devices["mirror"],
                                    devices["tail"])
    p = {}
    p["input_pair"] = asked.saturated(tables, pair, pair.fingers, n["tail"] - n["inp"], n["tail"] - n["fn"], 0.0)
    p["sink"] = asked.saturated(tables, sink, sink.fingers, n["ibias"] - n["sa"], n["fn"] - n["sa"], n["sa"])
    p["degeneration"] = asked.triode(tables, degeneration, sink.fingers, n["ibias"], n["sa"])
    p["nmos_cascode"] = asked.saturated(tables, cascode, cascode.fingers, n["ncas"] - n["fn"], n["out"] - n["fn"],
                                        n["fn"])
    p["nmos_cascode_diode_side"] = asked.saturated(tables, cascode, cascode.fingers, n["ncas"] - n["fp"],
                                                   n["d1"] - n["fp"], n["fp"])
    p["pmos_cascode"] = asked.saturated(tables, upper, upper.fingers, n["xb"] - n["pcas"], n["xb"] - n["out"],
                                        vdd - n["xb"])
    p["pmos_cascode_diode_side"] = asked.saturated(tables, upper, upper.fingers, n["xa"] - n["pcas"],
                                                   n["xa"] - n["d1"], vdd - n["xa"])
    p["mirror"] = asked.saturated(tables, mirror, mirror.fingers, vdd - n["d1"], vdd - n["xb"], 0.0)
    p["mirror_diode_side"] = asked.saturated(tables, mirror, mirror.fingers, vdd - n["d1"], vdd - n["xa"], 0.0)
    p["tail"] = asked.saturated(tables, tail, tail.fingers, vdd - n["pbias"], vdd - n["tail"], 0.0)
    p.update(bias_points(sizes, tables, n, asked))
    return p, _ask_groups(sizes, tables, n, asked)


def _figures(condition, state, p, linear_circuit, response):
    n, unit, pair_current, cascode_current = state.nodes, state.unit, state.pair_current, state.cascode_current
    result = Prediction(condition, n)
    result.points = p

    # headroom by role, the worse side of each
    for role in SATURATED:
        result.headroom[role] = worst_headroom(p, role)
    result.headroom["degeneration"] = p["degeneration"].vds - p["degeneration"].vdsat

    # loop figures of the linear circuit
    gain = response.dc_gain
    r_out = abs(linear_circuit.solve([AC_START_HZ], inject="out", driven=False)[1]
                [0, linear_circuit.free().index("out")])
    result.find_roots = functools.partial(roots, linear_circuit, response.ugb_hz)

    # drain noise of every group referred to the input
    frequencies = NOISE_FREQUENCIES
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


def _ask_groups(sizes, tables, nodes, asked):
    """One operating point for each finger group and step of a series stack, with its nets, asked for."""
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
                index = asked.triode(tables, device, fingers, vgs, vds, vsb)
            else:
                index = asked.saturated(tables, device, fingers, vgs, vds, vsb, checked=False)
            found.append((name, group, role, upper, gate, lower, bulk, index))
    return found


def group_points(sizes, tables, nodes):
    """One operating point for each finger group and step of a series stack, with its nets."""
    asked = Points()
    groups = _ask_groups(sizes, tables, nodes, asked)
    found = asked.read(tables.bank_for([item[0] for item in asked.asked]))
    return [_grouped(entry, found) for entry in groups]


def _grouped(entry, found):
    return (*entry[:-1], found[entry[-1]])


def small_signal(sizes, tables, nodes, load_f):
    """The OTA as a linear circuit: inp driven, inn held at its bias as the servo holds it, the rails
    grounded and the load on out."""
    return _network(group_points(sizes, tables, nodes), load_f)


def _network(grouped, load_f):
    held = {"vdd": 0.0, "vss": 0.0, "inp": 1.0, "inn": 0.0}
    network = linear.Circuit(held)
    for name, group, role, drain, gate, source, bulk, point in grouped:
        network.transistor(name, group, drain, gate, source, bulk, point.gm, point.gds, point.gmb,
                           point.capacitance, noise=point.drain_noise,
                           noise_law=(point.sid_white, point.sid_flicker, point.flicker_slope))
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
