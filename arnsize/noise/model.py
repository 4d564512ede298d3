"""Sampled-noise model of the auto-zero stabilized buffer"""

import math
import numbers
from dataclasses import dataclass

import numpy as np
from scipy import signal

MODES = ("az", "chop", "chop-phi3")
AZ_FREQUENCY_HZ = 15e3
DEFAULT_PERIODS = 2_000_000
DEFAULT_LOOP_SPEED = 0.7
BLOCK_PERIODS = 1 << 19
# The band ends at k fAZ / 40, half the widest edge allowed, because the loop's own
# response inside the band biases the estimate low: for plain auto-zeroing at
# k = 0.1 by 0.5 percent here, against 1.8 percent with the edge at k fAZ / 20.
BAND_DIVISOR = 40
BAND_BINS = 16
MIN_SEGMENTS = 16


class NoiseModelError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    mode: str
    duty: float
    en_az1_nv: float
    en_buf_nv: float
    loop_speed: float = DEFAULT_LOOP_SPEED
    periods: int = DEFAULT_PERIODS
    seed: int = 1

    @property
    def chopped(self):
        return self.mode != "az"

    @property
    def label(self):
        return f"{self.mode}, duty {100 * self.duty:.1f} %, k {self.loop_speed:g}, seed {self.seed}"


@dataclass(frozen=True)
class Noise:
    """Averages of AZ1's (a) and BUF's (b) input noise over phase 1 and phase 2 of each period, in nV."""
    a1: np.ndarray
    a2: np.ndarray
    b1: np.ndarray
    b2: np.ndarray


@dataclass(frozen=True)
class Result:
    setting: Setting
    density_nv: float
    band_hz: tuple
    bins: int
    segments: int

    @property
    def ratio(self):
        """Density over AZ1's white noise density."""
        if self.setting.en_az1_nv == 0:
            raise NoiseModelError("the ratio is taken over AZ1's noise density, which is 0 here")
        return self.density_nv / self.setting.en_az1_nv


@dataclass
class Nodes:
    """Held correction voltages, referred to the buffer's input, carried from one block to the next."""
    gh: float = 0.0
    ef: float = 0.0


def check(setting):
    """Refuse a setting that the model cannot run, naming the offending value."""
    if setting.mode not in MODES:
        raise NoiseModelError(f"mode {setting.mode!r} is not one of {', '.join(MODES)}")
    if not (math.isfinite(setting.duty) and 0 < setting.duty < 1):
        raise NoiseModelError(f"duty cycle {setting.duty!r} must lie strictly between 0 and 1")
    for name, value in (("AZ1", setting.en_az1_nv), ("BUF", setting.en_buf_nv)):
        if not (math.isfinite(value) and value >= 0):
            raise NoiseModelError(f"{name} noise density {value!r} nV/rtHz must be a finite number, 0 or more")
    if setting.en_az1_nv == 0 and setting.en_buf_nv == 0:
        raise NoiseModelError("AZ1 and BUF noise densities are both 0")
    if not (math.isfinite(setting.loop_speed) and 0 < setting.loop_speed <= 1):
        raise NoiseModelError(f"loop speed {setting.loop_speed!r} must lie in (0, 1]")
    if not _whole(setting.seed) or setting.seed < 0:
        raise NoiseModelError(f"seed {setting.seed!r} must be a whole number, 0 or more")
    if not _whole(setting.periods):
        raise NoiseModelError(f"period count {setting.periods!r} must be a whole number")
    needed = min_periods(setting)
    if setting.periods < needed:
        raise NoiseModelError(f"{setting.periods} periods are too few for the band of {setting.label}: "
                              f"at least {needed} are needed")
    if setting.chopped and setting.periods % 2:
        raise NoiseModelError(f"{setting.periods} periods do not make whole chopping periods; give an even count")


def _whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def sample_rate_hz(setting):
    """Rate of the error sequence whose density is estimated, once a chopping period where chopped."""
    return AZ_FREQUENCY_HZ / 2 if setting.chopped else AZ_FREQUENCY_HZ


def band_high_hz(setting):
    return setting.loop_speed * AZ_FREQUENCY_HZ / BAND_DIVISOR


def segment_length(rate_hz, high_hz):
    """Welch segment long enough to put BAND_BINS bins below the band's upper edge."""
    ratio = BAND_BINS * rate_hz / high_hz
    if not math.isfinite(ratio):
        raise NoiseModelError(f"a band edge of {high_hz!r} Hz is too low to resolve at {rate_hz!r} Hz")
    return 1 << math.ceil(math.log2(ratio))


def min_periods(setting):
    samples = MIN_SEGMENTS * segment_length(sample_rate_hz(setting), band_high_hz(setting))
    return samples * 2 if setting.chopped else samples


def streams(seed):
    """One generator for each of a1, a2, b1 and b2, so that the draws do not depend on the block size."""
    return tuple(np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4))


def draw(generators, count, setting):
    """Phase averages of white noise: an average over a time t has the variance en^2 / (2 t)."""
    period = 1 / AZ_FREQUENCY_HZ
    phase1 = setting.duty * period
    phase2 = (1 - setting.duty) * period
    a1, a2, b1, b2 = (generator.standard_normal(count) for generator in generators)
    return Noise(a1=a1 * setting.en_az1_nv / math.sqrt(2 * phase1),
                 a2=a2 * setting.en_az1_nv / math.sqrt(2 * phase2),
                 b1=b1 * setting.en_buf_nv / math.sqrt(2 * phase1),
                 b2=b2 * setting.en_buf_nv / math.sqrt(2 * phase2))


def correct(drive, loop_speed, start):
    """A loop's held node, stepped once a period: node -= k (node + drive).

    Returns the node after each step and after the last one.
    """
    if len(drive) == 0:
        return drive, start
    held = (1 - loop_speed) * start
    after, _ = signal.lfilter([-loop_speed], [1, loop_speed - 1], drive, zi=[held])
    return after, after[-1]


def step(setting, noise, nodes, first):
    """BUF's error averaged over each period of one block, whose first period has the index first."""
    count = len(noise.a1)
    index = first + np.arange(count)

    # invert AZ1's contribution to GH every period when chopped
    sign = np.where(index % 2 == 0, 1.0, -1.0) if setting.chopped else np.ones(count)

    # step EF in phase 2, except where phase 3 holds it through a chopping period
    updated = index % 2 == 1 if setting.mode == "chop-phi3" else np.ones(count, dtype=bool)
    ef_after, nodes.ef = _ef_steps(noise.a2[updated], setting.loop_speed, nodes.ef)
    ef_seen = ef_after[np.cumsum(updated) - updated]

    # step GH in phase 1 from what AZ1 sees
    gh, nodes.gh = correct(noise.b1 + sign * (noise.a1 + ef_seen), setting.loop_speed, nodes.gh)

    # weigh BUF's error in phase 1 and with GH held after it
    error1 = noise.b1 + gh
    error2 = noise.b2 + gh
    return setting.duty * error1 + (1 - setting.duty) * error2


def _ef_steps(a2, loop_speed, ef):
    """EF before the first update of the block, then after each update."""
    after, last = correct(a2, loop_speed, ef)
    return np.concatenate(([ef], after)), last


def simulate(setting, progress=None, block=BLOCK_PERIODS):
    """BUF's error sequence, averaged over each chopping period where chopped, and its sample rate."""
    check(setting)
    generators = streams(setting.seed)
    nodes = Nodes()
    parts = []
    done = 0
    while done < setting.periods:
        count = min(block, setting.periods - done)
        parts.append(step(setting, draw(generators, count, setting), nodes, done))
        done += count
        if progress:
            progress(f"noise-model: {setting.label}: {done} of {setting.periods} periods")
    error = np.concatenate(parts)

    # average over each chopping period before the estimate
    if setting.chopped:
        error = error[: len(error) // 2 * 2].reshape(-1, 2).mean(axis=1)
    return error, sample_rate_hz(setting)


def estimate(error, rate_hz, high_hz):
    """Low-frequency density of a sequence, in its unit per rtHz, from Welch's method over (0, high_hz].

    Returns the density, the band's bin count and the number of whole segments.
    """
    if not (math.isfinite(rate_hz) and math.isfinite(high_hz) and 0 < high_hz <= rate_hz / 2):
        raise NoiseModelError(f"band edge {high_hz!r} Hz does not lie in (0, {rate_hz / 2!r}] Hz")
    error = np.asarray(error, dtype=float)
    length = segment_length(rate_hz, high_hz)
    segments = len(error) // length
    if segments < MIN_SEGMENTS:
        raise NoiseModelError(f"{len(error)} samples hold {segments} segments of {length}, "
                              f"fewer than the {MIN_SEGMENTS} that the band needs")
    if not np.all(np.isfinite(error)):
        raise NoiseModelError("the error sequence holds a value that is not finite")
    with np.errstate(over="ignore"):
        frequency, power = signal.welch(error, fs=rate_hz, window="hann", nperseg=length, detrend=False,
                                        scaling="density")
    band = (frequency > 0) & (frequency <= high_hz)
    density = math.sqrt(power[band].mean())
    if not math.isfinite(density):
        raise NoiseModelError("the density overflows; give noise densities of a sane size")
    return density, int(band.sum()), segments


def run(setting, progress=None, block=BLOCK_PERIODS):
    error, rate = simulate(setting, progress, block)
    high = band_high_hz(setting)
    density, bins, segments = estimate(error, rate, high)
    return Result(setting, density, (rate / segment_length(rate, high), high), bins, segments)
