"""Noise model beside the paper's measured densities"""

import math
from pathlib import Path

from arnsize.noise import bounds, model
from arnsize.noise.model import NoiseModelError

# The paper's en is not given, so it is taken from its plain auto-zero figure,
# and the first row agrees by construction.
PAPER_EN_NV = 31 / math.sqrt(5)
PAPER_NV = {("az", 0.5): 31.0, ("chop-phi3", 0.5): 25.0, ("chop-phi3", 0.75): 20.0}
ROWS = (("az", 0.5), ("chop", 0.5)) + tuple(("chop-phi3", duty) for duty in bounds.DUTIES)
LIMITS = (("sqrt(5)", math.sqrt(5)), ("sqrt(3)", math.sqrt(3)), ("sqrt(2)", math.sqrt(2)))


def run(seed=1, periods=model.DEFAULT_PERIODS, loop_speed=model.DEFAULT_LOOP_SPEED, progress=None):
    """Each row of the table, simulated with en = 31/sqrt(5) nV/rtHz for AZ1 and BUF."""
    results = []
    for mode, duty in ROWS:
        setting = model.Setting(mode, duty, PAPER_EN_NV, PAPER_EN_NV, loop_speed, periods, seed)
        results.append(model.run(setting, progress))
    return results


def text(results):
    setting = results[0].setting
    lines = [f"noise model: en = 31/sqrt(5) = {PAPER_EN_NV:.3f} nV/rtHz for AZ1 and BUF, loop speed "
             f"{setting.loop_speed:g}, {setting.periods} periods, seed {setting.seed}",
             "the paper's en is taken from its plain auto-zero figure, so the first row agrees by construction",
             f"{'mode':<10} {'duty %':>6} {'model nV':>9} {'model/en':>9} {'hand/en':>8} "
             f"{'phases/en':>9} {'paper nV':>9} {'paper/en':>9}"]
    for result in results:
        row = result.setting
        hand = bounds.hand_density(row.mode, row.duty, 1.0, 1.0, row.loop_speed)
        paper = PAPER_NV.get((row.mode, round(row.duty, 4)))
        paper_text = f"{paper:>9.1f} {paper / PAPER_EN_NV:>9.3f}" if paper else f"{'none':>9} {'none':>9}"
        lines.append(f"{row.mode:<10} {100 * row.duty:>6.1f} {result.density_nv:>9.2f} {result.ratio:>9.3f} "
                     f"{hand:>8.3f} {bounds.phase_power_average(row.duty):>9.3f} {paper_text}")
    lines.append("hand/en: the hand calculation; phases/en: sqrt(2d + 4(1 - d)), the paper's per-phase power average")
    return "\n".join(lines) + "\n"


def plot_path(path):
    """The plot's file, refused before any run when it cannot be a PNG file."""
    path = Path(path)
    if path.suffix != ".png" or path.is_dir():
        raise NoiseModelError(f"plot {path} must name a .png file")
    return path


def plot(results, path):
    """Density over en against the phase 1 duty cycle, with the limit lines and the paper's points."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    path = plot_path(path)
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)

    # limit lines and the two estimates
    for name, value in LIMITS:
        axes.axhline(value, color="0.6", linewidth=0.8, linestyle=":")
        axes.text(0.765, value + 0.01, f"{name} en", fontsize=8, color="0.35")

    # the trend's floor, and the range its 75 percent end must lie in
    axes.plot([0.5, 0.75], [bounds.TREND_FLOOR] * 2, color="tab:green", linewidth=0.8, linestyle="--",
              label="trend floor, 0.95 sqrt(2) en")
    axes.plot([0.75, 0.75], [bounds.TREND_FLOOR, bounds.TREND_CEILING], color="tab:green", linewidth=4,
              alpha=0.35, solid_capstyle="butt", label="trend end, 75 %")
    duties = [0.5 + 0.0025 * step for step in range(101)]
    axes.plot(duties, [bounds.hand_density("chop-phi3", duty, 1.0, 1.0, 1.0) for duty in duties],
              color="tab:blue", linewidth=1, label="hand calculation, chop-phi3")
    axes.plot(duties, [bounds.phase_power_average(duty) for duty in duties],
              color="tab:orange", linewidth=1, linestyle="--", label="per-phase power average")

    # model and paper
    for mode, marker in (("az", "s"), ("chop", "^"), ("chop-phi3", "o")):
        points = [(result.setting.duty, result.ratio) for result in results if result.setting.mode == mode]
        axes.plot([duty for duty, _ in points], [ratio for _, ratio in points], marker=marker,
                  linestyle="none", color="black", label=f"model, {mode}")
    axes.plot([duty for _, duty in PAPER_NV], [value / PAPER_EN_NV for value in PAPER_NV.values()], marker="x",
              markersize=9, linestyle="none", color="tab:red", label="paper, measured")

    axes.set_xlabel("phase 1 duty cycle")
    axes.set_ylabel("low-frequency density / en")
    axes.set_xlim(0.48, 0.8)
    axes.set_ylim(1.0, 2.4)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(path)
    except OSError as error:
        raise NoiseModelError(f"cannot write the plot {path}: {error}") from None
    finally:
        pyplot.close(figure)
    return path
