"""Noise model against the limit ratios of the hand calculation"""

import math
import numbers
from dataclasses import dataclass

from arnsize.noise import model
from arnsize.noise.model import NoiseModelError

TOLERANCE = 0.05
LOOP_SPEEDS = (0.1, 0.3, 1.0)
CHOP_LOOP_SPEED = 0.7
DUTIES = (0.5, 0.625, 2 / 3, 0.75)
TREND_FLOOR = 0.95 * math.sqrt(2)
TREND_CEILING = (math.sqrt(2) + math.sqrt(3)) / 2


@dataclass(frozen=True)
class Bound:
    key: str
    text: str
    met: bool


def hand_density(mode, duty, en_az1_nv, en_buf_nv, loop_speed):
    """Low-frequency density from phase averages, with the loops settled inside the band.

    AZ1's average over phase 1 (and over phase 2, where its sample on EF is not
    chopped away) adds en^2 / d (and en^2 / (1 - d)), and BUF's two phases add
    (1 - d)^2 times their own. Without phase 3 the part of EF that moves within
    a chopping period is left, k^2 / (2 - k)^2 of AZ1's phase 2 term.
    """
    if not (0 < duty < 1 and 0 < loop_speed <= 1):
        raise NoiseModelError(f"hand calculation needs 0 < duty < 1 and 0 < k <= 1, not {duty!r} and {loop_speed!r}")
    buffer = en_buf_nv ** 2 * (1 - duty) / duty
    phase1 = en_az1_nv ** 2 / duty
    phase2 = en_az1_nv ** 2 / (1 - duty)
    if mode == "az":
        return math.sqrt(phase1 + phase2 + buffer)
    if mode == "chop-phi3":
        return math.sqrt(phase1 + buffer)
    if mode == "chop":
        return math.sqrt(phase1 + phase2 * loop_speed ** 2 / (2 - loop_speed) ** 2 + buffer)
    raise NoiseModelError(f"mode {mode!r} is not one of {', '.join(model.MODES)}")


def phase_power_average(duty):
    """The paper's per-phase estimate over en: sqrt(2) en in phase 1 and 2 en in phase 2, power-averaged."""
    return math.sqrt(2 * duty + 4 * (1 - duty))


def within(measured, expected, tolerance=TOLERANCE):
    """Whether a ratio lies within the tolerance of its expected value; a value that is not a number raises."""
    if not (_number(measured) and _number(expected)):
        raise NoiseModelError(f"ratio {measured!r} against {expected!r} is not a pair of numbers")
    if expected <= 0:
        raise NoiseModelError(f"expected ratio {expected!r} must be above 0")
    if measured < 0:
        raise NoiseModelError(f"measured ratio {measured!r} must not be negative")
    return abs(measured / expected - 1) <= tolerance


def _number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def duty_trend(points):
    """Misses of the duty-cycle trend, none when it is met.

    From 50 to 75 percent the density must fall at every step, stay at or above
    0.95 sqrt(2) en, and end between that and the midpoint of sqrt(2) en and
    sqrt(3) en. points holds (duty, density over en) in rising duty.
    """
    points = list(points)
    if len(points) < 2:
        raise NoiseModelError(f"the duty-cycle trend needs two points or more, not {len(points)}")
    for point in points:
        if not (isinstance(point, tuple) and len(point) == 2 and _number(point[0]) and _number(point[1])):
            raise NoiseModelError(f"point {point!r} is not a pair of a duty cycle and a ratio")
    duties = [duty for duty, _ in points]
    if any(later <= earlier for earlier, later in zip(duties, duties[1:])):
        raise NoiseModelError(f"duty cycles {duties} do not rise")
    if not (math.isclose(duties[0], 0.5) and math.isclose(duties[-1], 0.75)):
        raise NoiseModelError(f"the trend is held from 50 to 75 percent, not from {_percent(duties[0])} "
                              f"to {_percent(duties[-1])}")

    misses = []
    for (duty0, ratio0), (duty1, ratio1) in zip(points, points[1:]):
        if not ratio1 < ratio0:
            misses.append(f"no fall from {_percent(duty0)} to {_percent(duty1)} percent "
                          f"({ratio0:.4f} to {ratio1:.4f} en)")
    for duty, ratio in points[:-1]:
        if ratio < TREND_FLOOR:
            misses.append(f"{ratio:.4f} en at {_percent(duty)} percent is below 0.95 sqrt(2) en "
                          f"({TREND_FLOOR:.4f} en)")
    duty, ratio = points[-1]
    if not TREND_FLOOR <= ratio <= TREND_CEILING:
        misses.append(f"{ratio:.4f} en at {_percent(duty)} percent is outside {TREND_FLOOR:.4f} to "
                      f"{TREND_CEILING:.4f} en (0.95 sqrt(2) en to the midpoint of sqrt(2) en and sqrt(3) en)")
    return misses


def _percent(duty):
    return f"{100 * duty:.1f}"


def ratio_bound(setting, progress=None):
    """One run held within the tolerance of its hand calculation."""
    result = model.run(setting, progress)
    expected = hand_density(setting.mode, setting.duty, setting.en_az1_nv, setting.en_buf_nv,
                            setting.loop_speed) / setting.en_az1_nv
    met = within(result.ratio, expected)
    key = f"{setting.mode}_k{setting.loop_speed:g}"
    text = (f"{setting.label}: {result.ratio:.4f} en against {expected:.4f} en "
            f"({100 * (result.ratio / expected - 1):+.2f} %, at most {100 * TOLERANCE:g} %)")
    return Bound(key, text, met), result


def trend_bound(seed, periods, loop_speed, progress=None):
    """Chopping with phase 3 over the duty sweep, held to the two-sided trend."""
    points = []
    for duty in DUTIES:
        setting = model.Setting("chop-phi3", duty, 1.0, 1.0, loop_speed, periods, seed)
        points.append((duty, model.run(setting, progress).ratio))
    misses = duty_trend(points)
    figures = ", ".join(f"{ratio:.4f} en at {_percent(duty)} %" for duty, ratio in points)
    text = f"chop-phi3, k {loop_speed:g}, seed {seed}: {figures}"
    if misses:
        text += "; " + "; ".join(misses)
    return Bound("duty_trend", text, not misses), points


def bounds(seed=1, periods=model.DEFAULT_PERIODS, progress=None):
    """Every bound of the model, plain and chopped with phase 3 at each loop speed first."""
    found = []
    for mode in ("az", "chop-phi3"):
        for loop_speed in LOOP_SPEEDS:
            bound, _ = ratio_bound(model.Setting(mode, 0.5, 1.0, 1.0, loop_speed, periods, seed), progress)
            found.append(bound)
    bound, _ = ratio_bound(model.Setting("chop", 0.5, 1.0, 1.0, CHOP_LOOP_SPEED, periods, seed), progress)
    found.append(bound)
    bound, _ = trend_bound(seed, periods, model.DEFAULT_LOOP_SPEED, progress)
    found.append(bound)
    return found
