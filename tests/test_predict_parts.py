"""Parts of the AZ1 prediction against hand values"""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from arnsize.az1 import linear, predict
from arnsize.tables.lookup import LOGARITHMIC
from arnsize.tables.sweep import CAPACITANCES


HELD = {"vdd": 0.0, "vss": 0.0, "inp": 1.0}


def quiet(**entries):
    found = {name: 0.0 for name in CAPACITANCES}
    found.update(entries)
    return found


# poles and zeros

# One node: gm from inp to out, R to vdd, C to vss and a bridge capacitor from inp to out. The transfer is
# (s Cb - gm) / (1/R + s (C + Cb)), so the pole is at 1 / (2 pi R (C + Cb)) and the right-half-plane zero at
# gm / (2 pi Cb), exactly.
GM, RESISTANCE, LOAD, BRIDGE = 100e-6, 100e3, 9e-12, 1e-12
POLE_HZ = -1 / (2 * math.pi * RESISTANCE * (LOAD + BRIDGE))
ZERO_HZ = GM / (2 * math.pi * BRIDGE)


def miller_stage():
    network = linear.Circuit(HELD)
    network.transistor("m_out", "M", "out", "inp", "vss", "vss", GM, 0.0, 0.0, quiet())
    network.admittance("out", "vdd", conductance=1 / RESISTANCE)
    network.admittance("out", "vss", capacitance=LOAD)
    network.admittance("inp", "out", capacitance=BRIDGE)
    return network


@pytest.mark.parametrize("reach_hz, poles, zeros", [
    (0.99 * abs(POLE_HZ), [], []),
    (1.01 * abs(POLE_HZ), [POLE_HZ], []),
    (0.99 * ZERO_HZ, [POLE_HZ], []),
    (1.01 * ZERO_HZ, [POLE_HZ], [ZERO_HZ]),
], ids=["below the pole", "above the pole", "below the zero", "above the zero"])
def test_roots_keep_what_lies_below_ten_times_the_ugb(reach_hz, poles, zeros):
    found_poles, found_zeros = predict.roots(miller_stage(), reach_hz / 10)
    print(f"ten times the UGB {reach_hz / 1e3:.2f} kHz: poles {found_poles}, zeros {found_zeros} Hz "
          f"(hand: pole {POLE_HZ / 1e3:.3f} kHz, zero {ZERO_HZ / 1e6:.4f} MHz)")
    assert len(found_poles) == len(poles) and len(found_zeros) == len(zeros)
    for found, hand in zip(found_poles + found_zeros, poles + zeros):
        assert found.real == pytest.approx(hand, rel=1e-6) and abs(found.imag) <= 1e-9 * abs(hand)


def test_roots_without_a_crossing_keep_everything_below_10_ghz():
    found_poles, found_zeros = predict.roots(miller_stage(), math.nan)
    print(f"no UGB: poles {found_poles}, zeros {found_zeros} Hz")
    assert [value.real for value in found_poles] == pytest.approx([POLE_HZ], rel=1e-6)
    assert [value.real for value in found_zeros] == pytest.approx([ZERO_HZ], rel=1e-6)


# the 1/f corner

# White plus 1/f, n(f) = w (1 + fc / f), on 1 Hz to 100 kHz at three points a decade. Twice the top value is
# reached at fc / (1 + 2 fc / 100 kHz), 980.39 Hz for fc = 1 kHz. Interpolating on log scales across the
# one step from 464 Hz to 1 kHz gives 983.38 Hz (0.3 percent high), and across the two steps from 464 Hz
# to 2.15 kHz gives 1131.9 Hz (15 percent high), so 1 percent tells them apart.
COARSE = np.logspace(0, 5, 16)
FLICKER_CORNER_HZ = 1e3
WHITE = 1e-16


def test_noise_corner_of_white_plus_flicker_on_a_coarse_grid():
    density = WHITE * (1 + FLICKER_CORNER_HZ / COARSE)
    hand = FLICKER_CORNER_HZ / (1 + 2 * FLICKER_CORNER_HZ / COARSE[-1])
    found = predict.noise_corner(COARSE, density)
    print(f"corner {found:.2f} Hz, hand {hand:.2f} Hz")
    assert found == pytest.approx(hand, rel=0.01)


def test_noise_corner_of_a_power_law_is_exact():
    # a straight line on log scales, so twice the top value lies exactly a quarter of the way up: 25 kHz
    density = WHITE * (COARSE[-1] / COARSE) ** 0.5
    hand = COARSE[-1] / 4
    found = predict.noise_corner(COARSE, density)
    print(f"corner {found:.2f} Hz, hand {hand:.2f} Hz")
    assert found == pytest.approx(hand, rel=1e-9)


def test_noise_corner_of_white_noise_is_not_a_number():
    found = predict.noise_corner(COARSE, np.full(COARSE.size, WHITE))
    print(f"white noise alone: corner {found}")
    assert math.isnan(found)


# offset

def point(**values):
    """A stub operating point: saturated with room to spare, and no spread or gain unless given."""
    found = dict(vds=0.5, vdsat=0.1, gm=0.0, gmb=0.0, gds=1e-6, sigma_vth=0.0)
    found.update(values)
    return SimpleNamespace(**found)


def stub_figures(points):
    """_figures of a one-node circuit with the given operating points."""
    network = linear.Circuit(HELD)
    network.transistor("MPA", "MPA", "out", "inp", "vss", "vss", 40e-6, 0.0, 0.0, quiet(),
                       noise=lambda frequency: 1e-24 + 1e-22 * 100.0 / frequency, noise_law=(1e-24, 1e-22, 1.0))
    network.admittance("out", "vdd", conductance=1e-7)
    network.admittance("out", "vss", capacitance=1e-12)
    response = linear.loop_figures(network, "out")
    state = SimpleNamespace(nodes={"fn": 0.6}, unit=1e-6, pair_current=2e-6, cascode_current=1e-6)
    condition = predict.Condition("tt", 1.8, 0.3)
    return predict._figures(condition, state, points, network, response).figures


def test_offset_refers_the_degenerated_sink_to_the_input():
    # (gm + gmb) / gds of the degeneration is (30 + 6) / 12 = 3, so the sink's 30 uS falls to 30 / 4 = 7.5 uS
    # and the degeneration's 8 uS to 8 * 3 / 4 = 6 uS. Referred through the pair's 30 uS the spreads are
    # 0.5 mV (pair), 7.5 / 30 * 4 = 1.0 mV (sink), 6 / 30 * 3 = 0.6 mV (degeneration) and
    # 6 / 30 * 4 = 0.8 mV (mirror), each pair of devices twice: sigma = sqrt(2 * 2.25) = 2.1213 mV.
    points = {role: point() for role in predict.SATURATED}
    points["input_pair"] = point(gm=30e-6, sigma_vth=0.5e-3)
    points["sink"] = point(gm=30e-6, gmb=6e-6, sigma_vth=4e-3)
    points["degeneration"] = point(gm=8e-6, gds=12e-6, sigma_vth=3e-3)
    points["mirror"] = point(gm=6e-6, sigma_vth=4e-3)
    figures = stub_figures(points)
    hand_mv = math.sqrt(2 * (0.5 ** 2 + 1.0 ** 2 + 0.6 ** 2 + 0.8 ** 2))
    print(f"offset sigma {figures['offset.sigma_mv']:.4f} mV, hand {hand_mv:.4f} mV; "
          f"offset {figures['offset.vos_mv']:.4f} mV")
    assert figures["offset.sigma_mv"] == pytest.approx(hand_mv, rel=1e-9)
    assert figures["offset.vos_mv"] == pytest.approx(3 * hand_mv, rel=1e-9)


# finger count of the operating-point reader

PER_FINGER = {"id": 1e-6, "gm": 20e-6, "gds": 0.2e-6, "gmb": 4e-6, "vth": 0.45, "vdsat": 0.12,
              **{name: 1e-15 for name in CAPACITANCES},
              "sid_white": 2e-24, "sid_flicker": 2e-22, "sid_flicker_10k": 2e-24}


class StubTable:
    model, corner, finger_width_um, temp = "nfet", "tt", 1.0, 27.0
    vds = noise_vds = np.array([0.05])

    def sigma_vth(self, length, fingers=1):
        return 4e-3 / math.sqrt(fingers)

    def _check_density(self, length, density):
        pass


class StubBank:
    """Every bias reads PER_FINGER, stored as the tables store it (logarithms where they are)."""

    def read(self, kind, names, tables, lengths, vgs, vds, vsb):
        row = [math.log(PER_FINGER[name]) if name in LOGARITHMIC else PER_FINGER[name] for name in names]
        return np.array([row] * len(tables)), None


def test_reader_scales_currents_noise_and_capacitance_by_the_fingers():
    table = StubTable()
    device = SimpleNamespace(length_um=1.0)
    asked = predict.Points()
    for fingers in (1, 3):
        asked.saturated(lambda _: table, device, fingers, 0.8, 0.6, 0.0)
    one, three = asked.read(StubBank())
    print(f"white noise {one.sid_white:.3g} and {three.sid_white:.3g} A^2/Hz, flicker {one.sid_flicker:.3g} "
          f"and {three.sid_flicker:.3g} A^2/Hz, gm {one.gm:.3g} and {three.gm:.3g} S at 1 and 3 fingers")

    # summed over the fingers; abs=0, as approx would otherwise pass anything below 1e-12
    assert three.sid_white == pytest.approx(3 * 2e-24, rel=1e-12, abs=0)
    assert three.sid_flicker == pytest.approx(3 * 2e-22, rel=1e-12, abs=0)
    for name in ("id", "gm", "gds", "gmb"):
        assert getattr(three, name) == pytest.approx(3 * PER_FINGER[name], rel=1e-12, abs=0), name
    assert three.capacitance == pytest.approx({name: 3e-15 for name in CAPACITANCES}, rel=1e-12, abs=0)

    # the same for one finger as for three
    for name in ("vth", "vdsat", "flicker_slope", "gamma"):
        assert getattr(three, name) == pytest.approx(getattr(one, name), rel=1e-12, abs=0), name
    assert one.sid_white == pytest.approx(2e-24, rel=1e-12, abs=0)
    assert one.flicker_slope == pytest.approx(1.0, rel=1e-12)
    assert three.sigma_vth == pytest.approx(4e-3 / math.sqrt(3), rel=1e-12, abs=0)
