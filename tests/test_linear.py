"""Linear circuit solver tests against hand calculations"""

import math

import numpy as np
import pytest

from arnsize.az1 import linear
from arnsize.tables.sweep import CAPACITANCES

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
