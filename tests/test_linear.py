"""Linear circuit solver tests against hand calculations and a slow reference"""

import math
import time

import numpy as np
import pytest
import scipy.linalg
from scipy.optimize import brentq

import built_az1
from arnsize.az1 import linear, predict, report
from arnsize.tables.sweep import CAPACITANCES
from arnsize.views.benches import AC_START_HZ


HELD = {"vdd": 0.0, "vss": 0.0, "inp": 1.0}


def quiet(**entries):
    """A capacitance matrix of zeros but the given entries."""
    found = {name: 0.0 for name in CAPACITANCES}
    found.update(entries)
    return found


def common_source(network, gate, drain, gm, resistance, capacitance):
    """An inverting stage: gm from gate to drain, a resistor and a capacitor from drain to ground."""
    network.transistor(f"m_{drain}", "M", drain, gate, "vss", "vss", gm, 0.0, 0.0, quiet())
    network.admittance(drain, "vdd", conductance=1 / resistance)
    network.admittance(drain, "vss", capacitance=capacitance)


# one stage

def test_common_source_gain_and_pole_against_hand_values():
    gm, resistance, capacitance = 40e-6, 2.5e6, 1.5e-12
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", gm, resistance, capacitance)
    pole_hz = 1 / (2 * math.pi * resistance * capacitance)

    gain = network.transfer([0.1], "out")[0]
    poles = network.poles() / (2 * math.pi)
    at_pole = abs(network.transfer([pole_hz], "out")[0])
    print(f"gain {gain.real:.4f} (hand {-gm * resistance:.4f}), pole {poles[0].real:.2f} Hz "
          f"(hand {-pole_hz:.2f} Hz), gain at the pole {at_pole:.4f}")
    assert gain.real == pytest.approx(-gm * resistance, rel=0.01)
    assert len(poles) == 1 and poles[0].real == pytest.approx(-pole_hz, rel=0.01)
    assert at_pole == pytest.approx(gm * resistance / math.sqrt(2), rel=0.01)


def test_miller_capacitance_gives_its_right_half_plane_zero():
    gm, resistance, load, bridge = 40e-6, 2.5e6, 1.5e-12, 10e-15
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", gm, resistance, load)
    network.admittance("inp", "out", capacitance=bridge)
    zeros = network.zeros("out") / (2 * math.pi)
    hand = gm / (2 * math.pi * bridge)
    print(f"zero {zeros[0].real / 1e6:.4f} MHz, hand {hand / 1e6:.4f} MHz")
    assert len(zeros) == 1 and zeros[0].real == pytest.approx(hand, rel=0.01)


# two stages

def test_two_pole_phase_margin_against_closed_form():
    first_hz, second_hz = 1e3, 1e6
    stage_gain = math.sqrt(1000.0)
    network = linear.Circuit(HELD)
    for gate, drain, pole_hz in (("inp", "mid", first_hz), ("mid", "out", second_hz)):
        resistance = 1e6
        common_source(network, gate, drain, stage_gain / resistance, resistance,
                      1 / (2 * math.pi * resistance * pole_hz))
    response = linear.loop_figures(network, "out")

    # closed form: the gain of two real poles falls through 1 where this is zero
    def excess(frequency):
        return math.log(1000.0) - 0.5 * math.log((1 + (frequency / first_hz) ** 2) * (1 + (frequency / second_hz) ** 2))

    from scipy.optimize import brentq
    ugb = brentq(excess, first_hz, 1e9)
    margin = 180 - math.degrees(math.atan(ugb / first_hz) + math.atan(ugb / second_hz))
    print(f"ugb {response.ugb_hz / 1e6:.4f} MHz (hand {ugb / 1e6:.4f}), phase margin "
          f"{response.phase_margin_deg:.3f} deg (hand {margin:.3f})")
    assert response.dc_gain == pytest.approx(1000.0, rel=1e-6)
    assert response.ugb_hz == pytest.approx(ugb, rel=1e-3)
    assert response.phase_margin_deg == pytest.approx(margin, abs=0.5)


def test_gain_below_one_has_no_crossing():
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 1e-6, 0.5e6, 1e-12)
    response = linear.loop_figures(network, "out")
    print(response)
    assert math.isnan(response.ugb_hz) and math.isnan(response.phase_margin_deg)


# the device's stamp

def test_transcapacitance_gives_the_drain_current_its_lag():
    gm, cdg, frequency = 3e-6, -15e-15, 2.4e6
    network = linear.Circuit({"g": 1.0, "d": 0.0, "s": 0.0, "b": 0.0, "x": 0.0})
    network.transistor("m", "M", "d", "g", "s", "b", gm, 1e-8, 1e-6, quiet(cdg=cdg, cgg=100e-15, csg=-20e-15))
    # a 1 ohm sense resistor from drain to ground reads the drain current as a voltage
    held = dict(network.held)
    del held["d"]
    network.held = held
    network.admittance("d", "x", conductance=1.0)
    current = -network.transfer([frequency], "d")[0]
    hand = gm + 2j * math.pi * frequency * cdg
    print(f"drain current {current:.6g}, hand {hand:.6g}, lag {math.degrees(np.angle(current)):.3f} deg")
    assert current == pytest.approx(hand, rel=1e-4)
    assert math.degrees(np.angle(current)) == pytest.approx(math.degrees(np.angle(hand)), abs=0.01)


def test_gate_overlap_couples_gate_and_drain_both_ways():
    overlap, frequency = 1e-15, 3.7e6
    network = linear.Circuit({"g": 0.0, "s": 0.0, "b": 0.0})
    network.transistor("m", "M", "d", "g", "s", "b", 0.0, 0.0, 0.0, quiet(cgdo=overlap))
    network.admittance("d", "s", conductance=1.0)
    network.held["g"] = 1.0
    drain = network.transfer([frequency], "d")[0]
    hand = 2j * math.pi * frequency * overlap
    print(f"drain {drain:.6g} V over 1 ohm, hand {hand:.6g}")
    assert drain == pytest.approx(hand, rel=1e-6)


def test_charge_is_conserved_by_the_bulk_row():
    matrix = quiet(cgg=90e-15, cgs=-40e-15, cgd=-1e-18, cgb=-50e-15, cdg=-15e-15, cdd=1e-17, cds=20e-15,
                   cdb=-5e-15, csg=-22e-15, csd=3e-18, css=30e-15, csb=-8e-15, capbd=4e-15, capbs=6e-15,
                   cgso=1e-15, cgdo=1e-15, cgbo=1e-18)
    network = linear.Circuit({})
    network.transistor("m", "M", "d", "g", "s", "b", 0.0, 0.0, 0.0, matrix)
    _, _, g, c, _, _ = network._matrices()
    print(c)
    assert np.allclose(c.sum(axis=0), 0.0, atol=1e-12 * np.abs(c).max())


def test_value_that_is_not_finite_fails():
    network = linear.Circuit(HELD)
    with pytest.raises(linear.SolveError, match="not finite"):
        network.admittance("out", "vss", conductance=math.nan)


def test_floating_net_is_singular():
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 1e-5, 1e6, 1e-12)
    network.admittance("island", "lonely", capacitance=1e-15)
    with pytest.raises(linear.SolveError, match="singular"):
        network.transfer([0.0], "out")


# a slow reference: dense matrices stamped an entry at a time, one solve a frequency

class Reference:
    """The node equations as a dictionary of entries, a net joining at its first stamp that is not zero."""

    def __init__(self, held):
        self.held = dict(held)
        self.nets = []
        self.entries = {"g": {}, "c": {}}
        self.noise = []

    def add(self, kind, row, column, value):
        if value == 0:
            return
        for net in (row, column):
            if net not in self.nets:
                self.nets.append(net)
        table = self.entries[kind]
        table[(row, column)] = table.get((row, column), 0.0) + value

    def admittance(self, a, b, conductance=0.0, capacitance=0.0):
        for kind, value in (("g", conductance), ("c", capacitance)):
            for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                self.add(kind, row, column, sign * value)

    def transconductance(self, plus, minus, control_plus, control_minus, gm):
        for row, column, sign in ((plus, control_plus, 1), (plus, control_minus, -1), (minus, control_plus, -1),
                                  (minus, control_minus, 1)):
            self.add("g", row, column, sign * gm)

    def transistor(self, name, group, drain, gate, source, bulk, gm, gds, gmb, capacitance, noise=None):
        nets = {"d": drain, "g": gate, "s": source}
        self.transconductance(drain, source, gate, source, gm)
        self.admittance(drain, source, conductance=gds)
        self.transconductance(drain, source, bulk, source, gmb)
        for x in "dgs":
            for y in "dgs":
                self.add("c", nets[x], nets[y], capacitance[f"c{x}{y}"])
                self.add("c", bulk, nets[y], -capacitance[f"c{x}{y}"])
            self.add("c", nets[x], bulk, capacitance[f"c{x}b"])
            self.add("c", bulk, bulk, -capacitance[f"c{x}b"])
        for entry, a, b in (("capbd", drain, bulk), ("capbs", source, bulk), ("cgdo", gate, drain),
                            ("cgso", gate, source), ("cgbo", gate, bulk)):
            self.admittance(a, b, capacitance=capacitance[entry])
        if noise is not None:
            self.noise.append((name, drain, source, noise))

    def free(self):
        return [net for net in self.nets if net not in self.held]

    def matrices(self):
        free = self.free()
        found = {}
        for kind, table in self.entries.items():
            inner, drive = np.zeros((len(free), len(free))), np.zeros(len(free))
            for (row, column), value in table.items():
                if row in self.held:
                    continue
                if column in self.held:
                    drive[free.index(row)] += value * self.held[column]
                else:
                    inner[free.index(row), free.index(column)] += value
            found[kind] = inner, drive
        return free, found["g"][0], found["c"][0], found["g"][1], found["c"][1]

    def response(self, frequency, output):
        free, g, c, g_drive, c_drive = self.matrices()
        s = 2j * math.pi * frequency
        return np.linalg.solve(g + s * c, -(g_drive + s * c_drive))[free.index(output)]

    def sweep(self, frequencies, output):
        free, g, c, g_drive, c_drive = self.matrices()
        found = []
        for frequency in frequencies:
            s = 2j * math.pi * frequency
            found.append(np.linalg.solve(g + s * c, -(g_drive + s * c_drive))[free.index(output)])
        return np.array(found)

    def output_noise(self, frequencies, output):
        free, g, c, _, _ = self.matrices()
        found = {name: [] for name, *_ in self.noise}
        for frequency in frequencies:
            unit = np.zeros(len(free))
            unit[free.index(output)] = 1.0
            row = np.linalg.solve((g + 2j * math.pi * frequency * c).T, unit)
            for name, plus, minus, density in self.noise:
                through = sum(sign * row[free.index(net)] for net, sign in ((plus, 1), (minus, -1)) if net in free)
                found[name].append(abs(through) ** 2 * density(frequency))
        return {name: np.array(values) for name, values in found.items()}

    def loop_figures(self, output, low_hz=0.1, high_hz=1e9, per_decade=400):
        """The figures on a grid ten times finer than the product's, the crossing refined by brentq."""
        decades = math.log10(high_hz / low_hz)
        grid = np.logspace(math.log10(low_hz), math.log10(high_hz), int(round(decades * per_decade)) + 1)
        response = self.sweep(grid, output)
        magnitude, phase = np.abs(response), np.unwrap(np.angle(response))
        below = np.nonzero(magnitude <= 1)[0]
        if magnitude[0] <= 1 or below.size == 0:
            return linear.Response(float(magnitude[0]), math.nan, math.nan)
        lower = int(below[0]) - 1
        log_ugb = brentq(lambda log_f: math.log(abs(self.response(10 ** log_f, output))),
                         math.log10(grid[lower]), math.log10(grid[lower + 1]), xtol=1e-13)
        at_ugb = self.response(10 ** log_ugb, output)
        step = math.remainder(float(np.angle(at_ugb)) - float(phase[lower]), 2 * math.pi)
        return linear.Response(float(magnitude[0]), 10 ** log_ugb, 180.0 + math.degrees(float(phase[lower]) + step))


def both(held, build):
    """The product's circuit and the reference, built by the same calls."""
    network, reference = linear.Circuit(held), Reference(held)
    build(network)
    build(reference)
    return network, reference


def assert_same_matrices(network, reference):
    free, _, g, c, g_drive, c_drive = network._matrices()
    reference_free, *wanted = reference.matrices()
    assert free == reference_free
    for name, found, expected in zip(("G", "C", "G drive", "C drive"), (g, c, g_drive, c_drive), wanted):
        np.testing.assert_allclose(found, expected, rtol=1e-12, atol=1e-12 * np.abs(expected).max(), err_msg=name)


def assert_same_figures(network, reference, output="out", low_hz=0.1):
    found = linear.loop_figures(network, output, low_hz=low_hz)
    return assert_figures_match(found, reference.loop_figures(output, low_hz=low_hz))


def assert_figures_match(found, wanted):
    print(f"product {found}\nreference {wanted}")
    assert found.dc_gain == pytest.approx(wanted.dc_gain, rel=1e-9)
    if math.isnan(wanted.ugb_hz):
        assert math.isnan(found.ugb_hz) and math.isnan(found.phase_margin_deg)
        return found
    assert found.ugb_hz == pytest.approx(wanted.ugb_hz, rel=1e-6)
    assert found.phase_margin_deg == pytest.approx(wanted.phase_margin_deg, abs=1e-4)
    return found


def assert_same_noise(found, wanted):
    """Each source's output noise within 1e-9 of the reference's, or 1e-12 of the total at that frequency."""
    assert list(found) == list(wanted)
    total = np.sum(list(wanted.values()), axis=0)
    for name in wanted:
        error = np.abs(found[name] - wanted[name]) / (1e-9 * wanted[name] + 1e-12 * total)
        assert np.all(error <= 1), f"{name}: off by {error.max():.3g} times the tolerance"


def two_stages(network):
    for gate, drain, pole_hz in (("inp", "mid", 1e3), ("mid", "out", 1e6)):
        common_source(network, gate, drain, math.sqrt(1000.0) / 1e6, 1e6, 1 / (2 * math.pi * 1e6 * pole_hz))


def miller(network):
    common_source(network, "inp", "out", 40e-6, 2.5e6, 1.5e-12)
    network.admittance("inp", "out", capacitance=10e-15)


def weak(network):
    common_source(network, "inp", "out", 1e-6, 0.5e6, 1e-12)


def two_crossings(network):
    """A gain of 10 falling through 1 near 10 kHz, lifted above 1 again by two leads near 3 MHz, falling
    through 1 a second time near 7.5 MHz."""
    common_source(network, "inp", "a0", 1e-5, 1e6, 1 / (2 * math.pi * 1e6 * 1e3))
    source = "a0"
    for k in (1, 2):
        # a wide buffer, then a lead with its zero at 100 kHz and its pole at 3 MHz
        common_source(network, source, f"buffer{k}", 30e-3, 1e3, 1e-15)
        network.admittance(f"buffer{k}", f"lead{k}", conductance=1e-6, capacitance=1 / (2 * math.pi * 1e6 * 1e5))
        network.admittance(f"lead{k}", "vss", conductance=29e-6)
        source = f"lead{k}"
    common_source(network, source, "out", 1e-3, 1e3, 1 / (2 * math.pi * 1e3 * 1e8))


def random_circuit(network):
    """Three gain stages with random device values and full capacitance matrices, stray devices between
    random nets, feedback from the output to the first stage, and a noise source on every device."""
    rng = np.random.default_rng(1)
    inner = ["n1", "n2", "out", "x1", "x2", "x3"]

    def capacitance(size):
        found = {name: -rng.uniform(0.0, 0.3) * size for name in CAPACITANCES}
        for name in ("cgg", "cdd", "css", "capbd", "capbs", "cgso", "cgdo", "cgbo"):
            found[name] = rng.uniform(0.2, 1.0) * size
        return found

    def density(white, flicker, slope):
        return lambda frequency: white + flicker * (100.0 / frequency) ** slope

    devices = [(f"ms{k}", drain, gate, "vss", "vss", 10 ** rng.uniform(-5, -4))
               for k, (gate, drain) in enumerate((("inp", "n1"), ("n1", "n2"), ("n2", "out")))]
    for k in range(5):
        drain, gate, source = rng.choice(inner + ["vdd"], size=3)
        devices.append((f"mx{k}", drain, gate, source, "vss", 10 ** rng.uniform(-7, -6)))
    for name, drain, gate, source, bulk, gm in devices:
        network.transistor(name, "M", drain, gate, source, bulk, gm, gm * rng.uniform(1e-3, 1e-2),
                           gm * rng.uniform(0.1, 0.3), capacitance(10 ** rng.uniform(-15, -13)),
                           noise=density(10 ** rng.uniform(-25, -23), 10 ** rng.uniform(-23, -21),
                                         rng.uniform(0.8, 1.2)))
    for net in inner:
        network.admittance(net, "vdd", conductance=10 ** rng.uniform(-6, -5))
        network.admittance(net, "vss", capacitance=10 ** rng.uniform(-14, -12))
    network.transconductance("n1", "vss", "out", "vss", 10 ** rng.uniform(-7, -6))


CASES = {"one stage": lambda network: common_source(network, "inp", "out", 40e-6, 2.5e6, 1.5e-12),
         "miller": miller, "two stages": two_stages, "gain below one": weak, "two crossings": two_crossings,
         "random": random_circuit}


@pytest.mark.parametrize("case", list(CASES))
def test_build_and_figures_match_the_reference(case):
    network, reference = both(HELD, CASES[case])
    assert_same_matrices(network, reference)
    assert_same_figures(network, reference)


def test_first_of_two_crossings_is_taken():
    network, reference = both(HELD, two_crossings)
    grid = np.logspace(5, 7, 21)
    lifted = np.abs(reference.sweep(grid, "out"))
    found = assert_same_figures(network, reference)
    print(f"gain between the crossings {lifted.max():.3f} at {grid[lifted.argmax()]:.3g} Hz")
    assert lifted.max() > 1.2 and 5e3 < found.ugb_hz < 2e4


def test_random_circuit_is_a_fair_case():
    network, _ = both(HELD, random_circuit)
    poles = network.poles()
    found = linear.loop_figures(network, "out")
    print(f"{len(network.free())} free nets, poles {np.round(poles / (2 * math.pi), 1)} Hz, {found}")
    assert math.isfinite(found.ugb_hz) and found.dc_gain > 10
    assert np.any(np.abs(poles.imag) > 1e-3 * np.abs(poles)), "no complex pair of poles"


@pytest.mark.parametrize("case", ["random", "miller", "two stages", "two crossings"])
def test_sweeps_noise_and_roots_match_the_reference(case):
    network, reference = both(HELD, CASES[case])
    frequencies = np.logspace(0, 5, 51)
    transfer = network.transfer(frequencies, "out")
    np.testing.assert_allclose(transfer, reference.sweep(frequencies, "out"), rtol=1e-9)

    # each source's share, against the total at that frequency
    found, wanted = network.output_noise(frequencies, "out"), reference.output_noise(frequencies, "out")
    assert_same_noise(found, wanted)

    # poles and zeros come from the same matrices by the same routine
    _, g, c, _, _ = reference.matrices()
    poles = linear._finite(scipy.linalg.eig(g, -c, right=False))
    np.testing.assert_allclose(network.poles(), poles, rtol=1e-12)
    print(f"{case}: {len(poles)} poles, {len(network.zeros('out'))} zeros, noise sources {len(found)}")


def test_fast_sweep_matches_the_reference_on_the_grid():
    network, reference = both(HELD, random_circuit)
    grid = np.logspace(-1, 9, 401)
    found, wanted = linear._sweep_many(linear._stacked([network], "out"), grid, "out")[0], reference.sweep(grid, "out")
    error = np.abs(found / wanted - 1)
    print(f"worst relative error {error.max():.2e} at {grid[error.argmax()]:.3g} Hz")
    assert error.max() < 1e-9


def test_figures_take_no_value_from_the_fast_sweep(monkeypatch):
    network, reference = both(HELD, random_circuit)
    sweep = linear._sweep_many
    monkeypatch.setattr(linear, "_sweep_many", lambda *args: sweep(*args) * (1 + 1e-3j))
    assert_same_figures(network, reference)


def test_transimpedances_and_solve_agree():
    network, _ = both(HELD, random_circuit)
    frequencies = np.logspace(0, 8, 9)
    rows = network.transimpedances(frequencies, "out")
    free, voltages = network.solve(frequencies, inject="n2", driven=False)
    np.testing.assert_allclose(rows["n2"], voltages[:, free.index("out")], rtol=1e-9)
    free, driven = network.solve(frequencies)
    np.testing.assert_allclose(network.transfer(frequencies, "out"), driven[:, free.index("out")], rtol=1e-9)


def test_terminal_with_only_zero_stamps_joins_no_circuit():
    def build(network):
        common_source(network, "inp", "out", 40e-6, 2.5e6, 1.5e-12)
        network.transistor("m_idle", "M", "out", "inp", "vss", "nowhere", 1e-6, 0.0, 0.0, quiet())

    network, reference = both(HELD, build)
    print(network.nets)
    assert "nowhere" not in network.nets and network.nets == reference.nets
    assert_same_matrices(network, reference)
    assert_same_figures(network, reference)


# the matrices are kept until the circuit changes

def test_matrices_are_kept_and_rebuilt_after_a_change():
    network, reference = both(HELD, two_stages)
    first = network.transfer([1e4], "out")[0]
    assert network._matrices() is network._matrices()

    # one more stamp
    for item in (network, reference):
        item.admittance("out", "vss", capacitance=5e-12)
    after = network.transfer([1e4], "out")[0]
    print(f"before {first:.4g}, after a load {after:.4g}, reference {reference.response(1e4, 'out'):.4g}")
    assert after == pytest.approx(reference.response(1e4, "out"), rel=1e-9) and abs(after) < abs(first)

    # a held net driven harder, changed in place
    network.held["inp"] = 2.0
    reference.held["inp"] = 2.0
    assert network.transfer([1e4], "out")[0] == pytest.approx(2 * after, rel=1e-9)
    assert_same_matrices(network, reference)


# failures

@pytest.mark.parametrize("entry, value", [("gm", math.nan), ("cgd", math.inf), ("capbs", -math.inf)])
def test_transistor_value_that_is_not_finite_fails_naming_it(entry, value):
    network = linear.Circuit(HELD)
    values = {"gm": 1e-5, "gds": 1e-7, "gmb": 1e-6}
    matrix = quiet(cgg=1e-14)
    if entry in values:
        values[entry] = value
    else:
        matrix[entry] = value
    with pytest.raises(linear.SolveError, match=f"{entry} of m1 is not finite"):
        network.transistor("m1", "M", "out", "inp", "vss", "vss", values["gm"], values["gds"], values["gmb"], matrix)


def test_transconductance_that_is_not_finite_fails():
    network = linear.Circuit(HELD)
    with pytest.raises(linear.SolveError, match="between out and inp is not finite"):
        network.transconductance("out", "vss", "inp", "vss", math.inf)


def test_node_rows_that_are_not_finite_fail_and_finite_ones_are_returned():
    # every stamp finite, but a subnormal conductance, so that the solve overflows
    network = linear.Circuit(HELD)
    network.admittance("out", "vss", conductance=1e-310)
    with pytest.raises(linear.SolveError) as refused:
        network.transimpedances([1.0], "out")
    assert str(refused.value) == "the node equations gave values that are not finite"

    # out draws gm v(mid): a unit current into out gives 1 / (g + sC) there, into mid -gm / (g_mid (g + sC))
    network = linear.Circuit(HELD)
    network.admittance("mid", "vss", conductance=1e-4)
    network.admittance("out", "vss", conductance=1e-6, capacitance=1e-12)
    network.transconductance("out", "vss", "mid", "vss", 1e-3)
    frequencies = np.array([1.0, 1e3, 1e6])
    rows = network.transimpedances(frequencies, "out")
    at_out = 1 / (1e-6 + 2j * np.pi * frequencies * 1e-12)
    np.testing.assert_allclose(rows["out"], at_out, rtol=1e-12)
    np.testing.assert_allclose(rows["mid"], -1e-3 / 1e-4 * at_out, rtol=1e-12)


@pytest.mark.parametrize("density", [lambda frequency: 1e-24, lambda frequency: np.ones(frequency.size + 1),
                                     lambda frequency: np.ones((frequency.size, 1))],
                         ids=["scalar", "one too many", "column"])
def test_density_of_the_wrong_shape_fails(density):
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 40e-6, 2.5e6, 1.5e-12)
    network.noise.append(linear.NoiseSource("bad", "M", "out", "vss", density))
    with pytest.raises(linear.SolveError, match="noise density of bad has shape"):
        network.output_noise(np.logspace(0, 5, 51), "out")


def test_density_is_called_once_with_every_frequency():
    calls = []

    def density(frequency):
        calls.append(np.shape(frequency))
        return 1e-24 + 1e-22 * (100.0 / frequency)

    network = linear.Circuit(HELD)
    network.transistor("m", "M", "out", "inp", "vss", "vss", 40e-6, 4e-7, 0.0, quiet(cdd=1e-12), noise=density)
    network.output_noise(np.logspace(0, 5, 51), "out")
    print(calls)
    assert calls == [(51,)]


def test_floating_net_is_singular_in_every_sweep():
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 1e-5, 1e6, 1e-12)
    network.admittance("island", "lonely", capacitance=1e-15)
    for sweep in (lambda: linear.loop_figures(network, "out"),
                  lambda: network.output_noise(np.logspace(0, 5, 51), "out"),
                  lambda: network.transfer(np.logspace(0, 5, 51), "out")):
        with pytest.raises(linear.SolveError, match="singular"):
            sweep()


def test_net_held_at_dc_only_through_capacitance_is_singular_at_zero_alone():
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 1e-5, 1e6, 1e-12)
    network.admittance("out", "tap", capacitance=1e-13)
    network.admittance("tap", "vss", capacitance=1e-13)
    with pytest.raises(linear.SolveError, match="singular"):
        network.transfer([0.0, 1.0], "out")
    print(network.transfer([1.0, 1e3], "out"))
    assert np.all(np.isfinite(network.transfer([1.0, 1e3], "out")))


def test_output_that_is_not_a_free_net_fails():
    network = linear.Circuit(HELD)
    common_source(network, "inp", "out", 1e-5, 1e6, 1e-12)
    with pytest.raises(linear.SolveError, match="vdd is not a free net"):
        network.transfer([1.0], "vdd")


def test_crossing_that_does_not_settle_fails(monkeypatch):
    network, _ = both(HELD, two_stages)
    monkeypatch.setattr(linear, "CROSSING_STEPS", 1)
    with pytest.raises(linear.SolveError, match="did not settle in 1 steps"):
        linear.loop_figures(network, "out")


# work by count, and the CPU time printed

@pytest.mark.parametrize("case", ["one stage", "miller", "two stages", "random"])
def test_crossing_takes_few_single_solves(case, monkeypatch):
    network, _ = both(HELD, CASES[case])
    count = []
    solve = linear._at_many

    def counted(stacked, frequencies, output):
        # a solve of the one circuit at one frequency; the sweep's check solves many frequencies at once
        if np.size(frequencies) == 1:
            count.append(frequencies)
        return solve(stacked, frequencies, output)

    monkeypatch.setattr(linear, "_at_many", counted)
    linear.loop_figures(network, "out")
    print(f"{case}: {len(count)} single solves")
    assert len(count) <= 8


def test_cpu_time_of_the_random_circuit():
    frequencies = np.logspace(0, 5, 51)
    started = time.process_time()
    for _ in range(20):
        network, reference = both(HELD, random_circuit)
    building = (time.process_time() - started) / 20

    started = time.process_time()
    linear.loop_figures(network, "out")
    network.output_noise(frequencies, "out")
    product = time.process_time() - started

    started = time.process_time()
    reference.loop_figures("out")
    reference.output_noise(frequencies, "out")
    slow = time.process_time() - started
    print(f"both circuits built in {building * 1e3:.2f} ms; figures and noise in {product * 1e3:.2f} ms, "
          f"the reference's in {slow * 1e3:.1f} ms of CPU")


def test_poles_and_zeros_of_a_prediction_are_found_once_when_read():
    calls = []
    found = predict.Prediction(predict.Condition("tt", 1.8, 0.3))
    assert found.poles == [] and found.zeros == []
    found = predict.Prediction(predict.Condition("tt", 1.8, 0.3),
                               find_roots=lambda: calls.append(1) or ([-1e3 + 0j], [2e6 + 0j]))
    assert calls == []
    assert found.poles == [-1e3 + 0j] and found.zeros == [2e6 + 0j] and found.poles == [-1e3 + 0j]
    assert calls == [1]


# AZ1 on the built tables

AZ1_HELD = {"vdd": 0.0, "vss": 0.0, "inp": 1.0, "inn": 0.0}


@pytest.fixture(scope="module")
def az1_builds():
    """AZ1's linear circuit at each corner and input level of its target, as (level, build) with build
    making the circuit, the product's or the reference's, by the same calls."""
    goal, sized, _, tables = built_az1.load()
    supplies, wanted = report.levels(goal.limits, goal.vcm_v)
    builds = []
    for corner, vcm in wanted:
        if vcm not in goal.vcm_v:
            continue
        condition = predict.Condition(corner, supplies[corner], vcm)
        nodes, *_ = predict.solve(sized, tables[corner], condition, goal.output_v)
        points = predict.group_points(sized, tables[corner], nodes)

        def build(network, points=points):
            for name, group, _, drain, gate, source, bulk, point in points:
                network.transistor(name, group, drain, gate, source, bulk, point.gm, point.gds, point.gmb,
                                   point.capacitance, noise=point.drain_noise)
            network.admittance("out", "vss", capacitance=goal.load_pf * 1e-12)

        builds.append((f"{corner} at {vcm:g} V", build))
    return builds


def test_az1_circuits_match_the_reference(az1_builds):
    for level, build in az1_builds:
        network, reference = both(AZ1_HELD, build)
        print(level)
        assert_same_matrices(network, reference)
        found = assert_same_figures(network, reference, low_hz=AC_START_HZ)
        assert math.isfinite(found.ugb_hz)
        frequencies = np.logspace(0, math.log10(predict.WHITE_HZ), 51)
        np.testing.assert_allclose(network.transfer(frequencies, "out"), reference.sweep(frequencies, "out"),
                                   rtol=1e-9)
        grid = np.logspace(math.log10(AC_START_HZ), 9, 401)
        np.testing.assert_allclose(linear._sweep_many(linear._stacked([network], "out"), grid, "out")[0],
                                   reference.sweep(grid, "out"), rtol=1e-8)
        assert_same_noise(network.output_noise(frequencies, "out"), reference.output_noise(frequencies, "out"))


# circuits of one topology, solved together

def scaled_copies(build, factors):
    """Copies of one circuit with every conductance and capacitance scaled, so that their roots differ."""
    copies = []
    for factor in factors:
        network = linear.Circuit(HELD)

        class Scaled:
            def transistor(self, name, group, drain, gate, source, bulk, gm, gds, gmb, capacitance, noise=None):
                network.transistor(name, group, drain, gate, source, bulk, gm, gds * factor, gmb,
                                   {key: value / factor for key, value in capacitance.items()}, noise=noise)

            def admittance(self, a, b, conductance=0.0, capacitance=0.0):
                network.admittance(a, b, conductance=conductance * factor, capacitance=capacitance / factor)

            def transconductance(self, *arguments):
                network.transconductance(*arguments)

        build(Scaled())
        copies.append(network)
    return copies


@pytest.mark.parametrize("case", ["random", "miller", "two stages", "two crossings", "gain below one"])
def test_circuits_together_give_each_circuit_own_figures(case):
    together = linear.loop_figures_many(scaled_copies(CASES[case], (1.0, 1.7, 0.6)), "out")
    alone = [linear.loop_figures(network, "out") for network in scaled_copies(CASES[case], (1.0, 1.7, 0.6))]
    for found, wanted in zip(together, alone):
        print(f"together {found}\nalone    {wanted}")
        assert found.dc_gain == pytest.approx(wanted.dc_gain, rel=1e-12)
        if math.isnan(wanted.ugb_hz):
            assert math.isnan(found.ugb_hz) and math.isnan(found.phase_margin_deg)
            continue
        assert found.ugb_hz == pytest.approx(wanted.ugb_hz, rel=1e-9)
        assert found.phase_margin_deg == pytest.approx(wanted.phase_margin_deg, abs=1e-6)


def test_circuits_together_in_both_orders():
    copies = scaled_copies(random_circuit, (1.0, 2.5))
    forward = linear.loop_figures_many(copies, "out")
    backward = linear.loop_figures_many(copies[::-1], "out")[::-1]
    assert forward == backward
    assert forward[0].ugb_hz != forward[1].ugb_hz


def test_circuits_of_other_topologies_are_solved_alone():
    copies = [scaled_copies(miller, (1.0,))[0], scaled_copies(two_stages, (1.0,))[0]]
    together = linear.loop_figures_many(copies, "out")
    assert together == [linear.loop_figures(network, "out") for network in copies]
    frequencies = np.logspace(0, 5, 11)
    linear.solve_rows_many(copies, frequencies, "out")
    assert all(network._last_rows is None for network in copies)


def test_rows_solved_together_match_each_circuit_alone():
    frequencies = np.logspace(0, 5, 11)
    copies = scaled_copies(random_circuit, (1.0, 1.3, 0.8))
    linear.solve_rows_many(copies, frequencies, "out")
    for network, alone in zip(copies, scaled_copies(random_circuit, (1.0, 1.3, 0.8))):
        assert network._last_rows is not None
        np.testing.assert_allclose(network.transfer(frequencies, "out"), alone.transfer(frequencies, "out"),
                                   rtol=1e-12)
        assert_same_noise(network.output_noise(frequencies, "out"), alone.output_noise(frequencies, "out"))


def test_singular_circuit_among_others_fails():
    copies = scaled_copies(miller, (1.0, 2.0))
    copies[1].admittance("float_a", "float_b", capacitance=1e-15)
    copies[0].admittance("float_a", "float_b", capacitance=1e-15)
    with pytest.raises(linear.SolveError, match="singular"):
        linear.loop_figures_many(copies, "out")


def test_sweep_that_disagrees_with_direct_solves_is_replaced(monkeypatch):
    copies = scaled_copies(random_circuit, (1.0, 1.4))
    wanted = [linear.loop_figures(network, "out") for network in scaled_copies(random_circuit, (1.0, 1.4))]
    used = []
    eigen = linear._sweep_eigen

    def skewed(*arguments):
        used.append("eigen")
        return eigen(*arguments) * 1.01

    schur = linear._sweep_schur

    def counted(*arguments):
        used.append("schur")
        return schur(*arguments)

    monkeypatch.setattr(linear, "_sweep_eigen", skewed)
    monkeypatch.setattr(linear, "_sweep_schur", counted)
    assert linear.loop_figures_many(copies, "out") == wanted
    assert used == ["eigen", "schur"]


def test_eigen_sweep_agrees_with_the_schur_sweep():
    copies = scaled_copies(random_circuit, (1.0, 0.7, 1.9))
    stacked = linear._stacked(copies, "out")
    grid = np.logspace(-1, 9, 401)
    eigen, schur = linear._sweep_eigen(stacked, grid, "out"), linear._sweep_schur(stacked, grid, "out")
    print(f"largest difference {np.max(np.abs(eigen / schur - 1)):.2e}")
    np.testing.assert_allclose(eigen, schur, rtol=1e-6)


def test_rows_that_disagree_with_direct_solves_are_replaced(monkeypatch):
    frequencies = np.logspace(0, 5, 11)
    copies = scaled_copies(random_circuit, (1.0, 1.3))
    eigen = linear._rows_eigen
    monkeypatch.setattr(linear, "_rows_eigen", lambda *arguments: eigen(*arguments) * 1.001)
    linear.solve_rows_many(copies, frequencies, "out")
    for network, alone in zip(copies, scaled_copies(random_circuit, (1.0, 1.3))):
        np.testing.assert_allclose(network.transfer(frequencies, "out"), alone.transfer(frequencies, "out"),
                                   rtol=1e-12)


def test_az1_circuits_together_keep_their_own_sweep_and_rows(az1_builds, monkeypatch):
    """AZ1's six circuits swept and solved together, as the prediction does: the eigenvalue sweep and rows
    pass their checks and are kept, so that direct solves are made at the check points alone, and the
    figures and the noise from them are the reference's."""
    pairs = [both(AZ1_HELD, build) for _, build in az1_builds]
    circuits = [network for network, _ in pairs]
    assert len(circuits) == 6
    frequencies = predict.NOISE_FREQUENCIES
    made = {"eigen sweep": [], "sweep": [], "schur sweep": [], "checks": [], "eigen rows": [], "direct rows": []}

    def recorded(name, function, keep):
        def wrapper(*arguments):
            found = function(*arguments)
            made[name].append(keep(arguments, found))
            return found
        return wrapper

    def result(arguments, found):
        return None if found is None else found.copy()

    monkeypatch.setattr(linear, "_sweep_eigen", recorded("eigen sweep", linear._sweep_eigen, result))
    monkeypatch.setattr(linear, "_sweep_many", recorded("sweep", linear._sweep_many, result))
    monkeypatch.setattr(linear, "_sweep_schur", recorded("schur sweep", linear._sweep_schur, result))
    monkeypatch.setattr(linear, "_at_many", recorded("checks", linear._at_many, lambda arguments, _: arguments[1]))
    monkeypatch.setattr(linear, "_rows_eigen", recorded("eigen rows", linear._rows_eigen, result))
    monkeypatch.setattr(linear, "_rows_direct", recorded("direct rows", linear._rows_direct,
                                                         lambda arguments, _: arguments[1]))
    figures = linear.loop_figures_many(circuits, "out", low_hz=AC_START_HZ)
    linear.solve_rows_many(circuits, frequencies, "out")
    noise = [network.output_noise(frequencies, "out") for network in circuits]
    print({name: len(calls) for name, calls in made.items()})

    # the sweep: the eigenvalues' own, checked by direct solves at every SWEEP_CHECK-th grid frequency
    grid = np.logspace(math.log10(AC_START_HZ), 9, 401)
    assert made["schur sweep"] == [] and len(made["sweep"]) == len(made["eigen sweep"]) == 1
    assert np.array_equal(made["sweep"][0], made["eigen sweep"][0])
    np.testing.assert_array_equal(made["checks"][0], np.tile(grid[::linear.SWEEP_CHECK], 6))
    assert all(np.size(checked) <= 6 for checked in made["checks"][1:])

    # the rows: the eigenvalues' own, checked by one direct solve at the first, middle and last frequency
    assert len(made["eigen rows"]) == 1 and np.all(np.isfinite(made["eigen rows"][0]))
    assert len(made["direct rows"]) == 1
    np.testing.assert_array_equal(made["direct rows"][0], frequencies[[0, frequencies.size // 2, -1]])
    for network, kept in zip(circuits, made["eigen rows"][0]):
        assert np.array_equal(network._last_rows[1], kept)

    for (_, reference), found, level_noise in zip(pairs, figures, noise):
        assert_figures_match(found, reference.loop_figures("out", low_hz=AC_START_HZ))
        assert_same_noise(level_noise, reference.output_noise(frequencies, "out"))
