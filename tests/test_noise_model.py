"""Sampled-noise model tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from arnsize import cli
from arnsize.noise import bounds, model, table
from arnsize.noise.model import NoiseModelError, Setting

ROOT = Path(__file__).resolve().parents[1]
# fewest periods that the band allows at loop speeds of 0.7 and above
SHORT = 16384


def run_cli(capsys, argv):
    code = cli.main(argv)
    out, err = capsys.readouterr()
    print(out, err)
    return code, out, err


def reference(setting, noise):
    """The phases stepped one period at a time with plain floats, as a second model."""
    k, duty = setting.loop_speed, setting.duty
    gh = ef = 0.0
    errors = []
    for n in range(len(noise.a1)):
        sign = -1.0 if setting.chopped and n % 2 else 1.0

        # phase 1: the first loop moves GH by k times what AZ1 sees
        seen = noise.b1[n] + gh + sign * (noise.a1[n] + ef)
        gh -= k * seen
        error1 = noise.b1[n] + gh

        # phase 2 auto-zeroes AZ1 on EF; phase 3 (even periods of chop-phi3) holds it
        error2 = noise.b2[n] + gh
        if setting.mode != "chop-phi3" or n % 2:
            ef -= k * (noise.a2[n] + ef)
        errors.append(duty * error1 + (1 - duty) * error2)
    errors = np.array(errors)
    return errors.reshape(-1, 2).mean(axis=1) if setting.chopped else errors


def whole_draw(setting):
    return model.draw(model.streams(setting.seed), setting.periods, setting)


# limit ratios at each loop speed (findings 17 and 18)

@pytest.mark.parametrize("mode, limit", [("az", math.sqrt(5)), ("chop-phi3", math.sqrt(3))])
@pytest.mark.parametrize("loop_speed", bounds.LOOP_SPEEDS)
def test_limit_ratio_at_each_loop_speed(mode, limit, loop_speed):
    bound, result = bounds.ratio_bound(Setting(mode, 0.5, 1.0, 1.0, loop_speed))
    print(bound.text)
    assert bound.met
    assert abs(result.ratio / limit - 1) <= 0.05


def test_chop_without_phase_3_follows_its_formula_at_k_07():
    assert bounds.hand_density("chop", 0.5, 1.0, 1.0, 0.7) == pytest.approx(1.8921, abs=1e-4)
    bound, result = bounds.ratio_bound(Setting("chop", 0.5, 1.0, 1.0, bounds.CHOP_LOOP_SPEED))
    print(bound.text)
    assert bound.met
    assert math.sqrt(3) < result.ratio < math.sqrt(5)


# separate densities and seeds (finding 19)

@pytest.mark.parametrize("mode, expected", [("az", 2.0), ("chop-phi3", math.sqrt(2))])
def test_buffer_without_noise_leaves_az1_alone(mode, expected):
    result = model.run(Setting(mode, 0.5, 10.0, 0.0, 0.7))
    print(f"{mode}, enB = 0: {result.ratio:.4f} enA against {expected:.4f}")
    assert bounds.within(result.ratio, expected)


@pytest.mark.parametrize("mode", ["az", "chop-phi3"])
def test_az1_without_noise_leaves_the_buffer_alone(mode):
    result = model.run(Setting(mode, 0.5, 0.0, 10.0, 0.7))
    ratio = result.density_nv / 10.0
    print(f"{mode}, enA = 0: {ratio:.4f} enB against 1.0")
    assert bounds.within(ratio, 1.0)
    with pytest.raises(NoiseModelError, match="AZ1's noise density"):
        result.ratio


def test_same_seed_repeats_and_another_differs():
    first, _ = model.simulate(Setting("chop-phi3", 0.6, 5.0, 5.0, 0.7, SHORT, seed=7))
    again, _ = model.simulate(Setting("chop-phi3", 0.6, 5.0, 5.0, 0.7, SHORT, seed=7))
    other, _ = model.simulate(Setting("chop-phi3", 0.6, 5.0, 5.0, 0.7, SHORT, seed=8))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_block_size_does_not_change_the_sequence():
    setting = Setting("chop-phi3", 0.6, 5.0, 5.0, 0.7, SHORT, seed=3)
    whole, _ = model.simulate(setting, block=SHORT)
    pieces, _ = model.simulate(setting, block=999)
    assert np.allclose(whole, pieces, rtol=1e-12, atol=1e-12)


# chopped error averaged over the chopping period (finding 20)

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_chop_phi3_at_62_5_percent_on_three_seeds(seed):
    expected = (2 - 0.625) / 0.625
    bound, result = bounds.ratio_bound(Setting("chop-phi3", 0.625, 1.0, 1.0, 0.7, seed=seed))
    print(bound.text)
    assert result.ratio ** 2 == pytest.approx(expected, rel=0.1)
    assert bounds.within(result.ratio, math.sqrt(expected))


# duty-cycle trend (finding 16)

@pytest.mark.xfail(strict=True, reason="listed miss arnsize:noise_model:duty_trend: the model of ideal phases "
                                       "gives 1.29 en at 75 percent, below 0.95 sqrt(2) en")
def test_duty_sweep_meets_the_two_sided_trend():
    bound, points = bounds.trend_bound(1, model.DEFAULT_PERIODS, model.DEFAULT_LOOP_SPEED)
    print(bound.text)
    assert bound.met


def test_duty_sweep_follows_the_hand_calculation_and_its_miss_is_listed():
    bound, points = bounds.trend_bound(1, model.DEFAULT_PERIODS, model.DEFAULT_LOOP_SPEED)
    print(bound.text)
    for duty, ratio in points:
        assert bounds.within(ratio, math.sqrt((2 - duty) / duty))
    pending = (ROOT / "signoff" / "pending").read_text().splitlines()
    rows = [line for line in pending if line.startswith("arnsize:noise_model:duty_trend ")]
    assert not bound.met and len(rows) == 1
    assert f"{points[-1][1]:.2f} en" in rows[0]


# the hand calculation against the model, period by period

def test_plain_auto_zero_at_k_1_is_the_hand_calculation():
    setting = Setting("az", 0.5, 3.0, 2.0, 1.0, SHORT, seed=11)
    error, _ = model.simulate(setting)
    noise = whole_draw(setting)
    held = np.concatenate(([0.0], noise.a2[:-1]))
    hand = -noise.a1 + held + (noise.b2 - noise.b1) / 2
    assert np.allclose(error, hand, rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("duty", [0.5, 0.75])
def test_chop_phi3_at_k_1_is_the_hand_calculation(duty):
    setting = Setting("chop-phi3", duty, 3.0, 2.0, 1.0, SHORT, seed=12)
    error, _ = model.simulate(setting)
    noise = whole_draw(setting)

    # EF holds -a2 of the last period that closed a chopping period
    index = np.arange(SHORT)
    last_update = np.where(index % 2 == 1, index - 2, index - 1)
    ef = np.where(last_update >= 0, -noise.a2[np.maximum(last_update, 0)], 0.0)
    sign = np.where(index % 2 == 0, 1.0, -1.0)
    hand = -sign * (noise.a1 + ef) + (1 - duty) * (noise.b2 - noise.b1)
    assert np.allclose(error, hand.reshape(-1, 2).mean(axis=1), rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("mode", model.MODES)
def test_model_matches_a_period_by_period_reference(mode):
    setting = Setting(mode, 0.625, 3.0, 2.0, 0.3, 65536, seed=5)
    error, _ = model.simulate(setting, block=4097)
    second = reference(setting, whole_draw(setting))
    assert np.allclose(error, second, rtol=1e-9, atol=1e-9)


@pytest.mark.parametrize("mode, duty, en_az1, en_buf, loop_speed, expected", [
    ("az", 0.5, 1.0, 1.0, 1.0, math.sqrt(5)),
    ("az", 0.5, 1.0, 0.0, 0.3, 2.0),
    ("az", 0.5, 0.0, 1.0, 0.3, 1.0),
    ("chop-phi3", 0.5, 1.0, 1.0, 0.1, math.sqrt(3)),
    ("chop-phi3", 0.75, 1.0, 1.0, 1.0, math.sqrt(5 / 3)),
    ("chop-phi3", 2 / 3, 1.0, 1.0, 1.0, math.sqrt(2)),
    ("chop", 0.5, 1.0, 1.0, 1.0, math.sqrt(5)),
    ("chop", 0.5, 1.0, 1.0, 0.7, 1.8921),
])
def test_hand_calculation_values(mode, duty, en_az1, en_buf, loop_speed, expected):
    assert bounds.hand_density(mode, duty, en_az1, en_buf, loop_speed) == pytest.approx(expected, abs=1e-4)


def test_per_phase_power_average():
    assert bounds.phase_power_average(0.5) == pytest.approx(math.sqrt(3))
    assert bounds.phase_power_average(0.75) == pytest.approx(1.5811, abs=1e-4)


@pytest.mark.parametrize("loop_speed, low", [(0.1, -0.005), (0.7, -0.002)])
def test_band_bias_of_plain_auto_zero_from_its_transfer_functions(loop_speed, low):
    """GH and EF both follow H(z) = -k / (1 - (1 - k) z^-1), so the error is
    (H + d) b1 + (1 - d) b2 + H a1 + H^2 z^-1 a2, whose density at DC is 5 en^2."""
    setting = Setting("az", 0.5, 1.0, 1.0, loop_speed)
    rate, high = model.sample_rate_hz(setting), model.band_high_hz(setting)
    step = rate / model.segment_length(rate, high)
    frequency = step * np.arange(1, int(high / step) + 1)
    delay = np.exp(-2j * np.pi * frequency / rate)
    h = -loop_speed / (1 - (1 - loop_speed) * delay)
    power = 2 * (abs(h + 0.5) ** 2 + 0.25 + abs(h) ** 2 + abs(h * h) ** 2)
    bias = math.sqrt(power.mean() / 5) - 1
    print(f"k {loop_speed}: band of {len(frequency)} bins to {high} Hz, density bias {100 * bias:+.3f} %")
    assert low < bias < 0


def test_band_holds_its_bins_where_its_edge_falls_on_a_bin():
    result = model.run(Setting("az", 0.5, 1.0, 1.0, 0.625, SHORT))
    assert result.band_hz[1] == pytest.approx(234.375)
    assert result.bins == model.BAND_BINS


def test_chopped_run_needs_two_periods_a_sample_and_whole_chopping_periods():
    with pytest.raises(NoiseModelError, match=f"at least {SHORT} are needed"):
        model.check(Setting("chop-phi3", 0.5, 1.0, 1.0, 0.7, SHORT // 2))
    with pytest.raises(NoiseModelError, match="whole chopping periods"):
        model.check(Setting("chop", 0.5, 1.0, 1.0, 0.7, SHORT + 1))
    model.check(Setting("az", 0.5, 1.0, 1.0, 0.7, SHORT + 1))


@pytest.mark.parametrize("change, message", [
    ({"seed": 1.5}, "seed"), ({"seed": True}, "seed"), ({"periods": float(SHORT)}, "whole number"),
    ({"loop_speed": 1e-323}, "too low to resolve"), ({"en_az1_nv": 1e200}, "overflows"),
])
def test_setting_that_cannot_run_is_refused(change, message):
    values = dict(mode="az", duty=0.5, en_az1_nv=1.0, en_buf_nv=1.0, loop_speed=0.7, periods=SHORT, seed=1)
    values.update(change)
    with pytest.raises(NoiseModelError, match=message):
        model.run(Setting(**values))


# the estimator alone

@pytest.mark.parametrize("density", [1.0, 40.0])
def test_estimator_reads_white_noise_of_known_density(density):
    rate = 15e3
    rng = np.random.default_rng(21)
    samples = rng.standard_normal(400000) * density * math.sqrt(rate / 2)
    found, bins, segments = model.estimate(samples, rate, 375.0)
    print(f"white noise of {density} per rtHz read as {found:.4f}, {bins} bins, {segments} segments")
    assert abs(found / density - 1) <= 0.03


def test_period_averages_of_white_noise_keep_its_density():
    setting = Setting("az", 0.5, 7.0, 7.0, 1.0, SHORT)
    noise = model.draw(model.streams(4), 400000, setting)
    whole_period = (noise.a1 + noise.a2) / 2
    found, _, _ = model.estimate(whole_period, model.AZ_FREQUENCY_HZ, 375.0)
    print(f"period averages of 7 nV/rtHz read as {found:.4f} nV/rtHz")
    assert abs(found / 7.0 - 1) <= 0.03


@pytest.mark.parametrize("samples, rate, high, message", [
    (np.zeros(1000), 15e3, 375.0, "fewer than"),
    (np.full(40000, np.nan), 15e3, 375.0, "not finite"),
    (np.zeros(40000), 15e3, 0.0, "band edge"),
    (np.zeros(40000), 15e3, 9e3, "band edge"),
])
def test_estimator_refuses_what_it_cannot_read(samples, rate, high, message):
    with pytest.raises(NoiseModelError, match=message):
        model.estimate(samples, rate, high)


# the ratio check

@pytest.mark.parametrize("ratio, met", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_ratio_just_past_5_percent_on_each_side(ratio, met):
    expected = math.sqrt(3)
    assert bounds.within(ratio * expected, expected) is met


def test_ratio_on_the_tolerance_is_within():
    assert bounds.within(1.25, 1.0, tolerance=0.25) and bounds.within(0.75, 1.0, tolerance=0.25)


@pytest.mark.parametrize("measured, expected", [(math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0), (1.0, 0.0),
                                                (-1.0, 1.0), ("1.7", 1.7), (None, 1.7), (True, 1.0)])
def test_ratio_check_refuses_what_is_not_a_ratio(measured, expected):
    with pytest.raises(NoiseModelError):
        bounds.within(measured, expected)


# the trend check

def test_trend_met_by_a_fall_inside_the_bounds():
    assert bounds.duty_trend([(0.5, 1.70), (0.625, 1.55), (0.75, 1.45)]) == []


def test_trend_compares_neighbours_in_both_orders():
    falling = bounds.duty_trend([(0.5, 1.70), (0.625, 1.55), (0.75, 1.45)])
    rising = bounds.duty_trend([(0.5, 1.55), (0.625, 1.70), (0.75, 1.45)])
    print(falling, rising)
    assert falling == []
    assert rising == ["no fall from 50.0 to 62.5 percent (1.5500 to 1.7000 en)"]


def test_trend_misses_equal_neighbours():
    assert bounds.duty_trend([(0.5, 1.5), (0.75, 1.5)])[0].startswith("no fall from 50.0 to 75.0")


def test_trend_misses_a_point_below_the_floor():
    misses = bounds.duty_trend([(0.5, 1.70), (0.625, 1.34), (0.75, 1.30)])
    print(misses)
    assert any("62.5 percent is below 0.95 sqrt(2) en" in miss for miss in misses)


def test_trend_names_a_first_point_below_the_floor():
    misses = bounds.duty_trend([(0.5, 1.30), (0.75, 1.20)])
    print(misses)
    assert any("1.3000 en at 50.0 percent is below" in miss for miss in misses)


@pytest.mark.parametrize("end", [bounds.TREND_FLOOR, bounds.TREND_CEILING])
def test_trend_end_on_either_bound_is_met(end):
    assert bounds.duty_trend([(0.5, 1.7), (0.75, end)]) == []


@pytest.mark.parametrize("end, met", [
    (bounds.TREND_FLOOR * 1.0001, True), (bounds.TREND_FLOOR * 0.9999, False),
    (bounds.TREND_CEILING * 0.9999, True), (bounds.TREND_CEILING * 1.0001, False),
])
def test_trend_end_just_past_each_side(end, met):
    misses = bounds.duty_trend([(0.5, 1.70), (0.625, 1.60), (0.75, end)])
    print(end, misses)
    assert (misses == []) is met


def test_trend_bounds_are_the_plans_figures():
    assert bounds.TREND_FLOOR == pytest.approx(1.3435, abs=1e-4)
    assert bounds.TREND_CEILING == pytest.approx(1.5731, abs=1e-4)


@pytest.mark.parametrize("points, message", [
    ([(0.5, 1.7)], "two points"),
    ([(0.5, math.nan), (0.75, 1.4)], "not a pair"),
    ([(0.75, 1.4), (0.5, 1.7)], "do not rise"),
    ([(0.5, 1.7), (0.5, 1.6), (0.75, 1.4)], "do not rise"),
    ([(0.5, 1.7), (0.7, 1.4)], "from 50 to 75 percent"),
    ([(0.5, "1.7"), (0.75, 1.4)], "not a pair"),
    ([(0.5, 1.7, 2.0), (0.75, 1.4)], "not a pair"),
])
def test_trend_refuses_a_garbled_sweep(points, message):
    with pytest.raises(NoiseModelError, match=message):
        bounds.duty_trend(points)


# command line

def test_one_run_prints_density_and_ratio(capsys):
    code, out, _ = run_cli(capsys, ["noise-model", "--mode", "az", "--duty", "0.5", "--en", "8", "--en-buf", "4",
                                    "--loop-speed", "1", "--seed", "3", "--periods", str(SHORT)])
    assert code == 0
    assert f"{SHORT} of {SHORT} periods" in out
    values = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    density, ratio = float(values["density_nv"]), float(values["ratio"])
    assert ratio == pytest.approx(density / 8, abs=1e-4)
    assert bounds.within(density, math.sqrt(4 * 64 + 16))


@pytest.mark.parametrize("change, message", [
    (["--en", "0"], "--en"), (["--en", "-3"], "--en"), (["--en", "nan"], "--en"), (["--en", "inf"], "--en"),
    (["--en-buf", "-1"], "BUF noise density"), (["--en-buf", "nan"], "BUF noise density"),
    (["--duty", "0"], "duty cycle"), (["--duty", "1"], "duty cycle"), (["--duty", "1.5"], "duty cycle"),
    (["--duty", "-0.25"], "duty cycle"),
    (["--loop-speed", "0"], "loop speed"), (["--loop-speed", "1.01"], "loop speed"),
    (["--loop-speed", "-0.5"], "loop speed"),
    (["--periods", "1000"], "too few for the band"), (["--seed", "-1"], "seed"),
])
def test_bad_input_stops_with_a_message(capsys, change, message):
    argv = ["noise-model", "--mode", "chop-phi3", "--duty", "0.5", "--en", "10", "--seed", "1",
            "--periods", str(SHORT)]
    for option, value in zip(change[::2], change[1::2]):
        if option in argv:
            argv[argv.index(option) + 1] = value
        else:
            argv += [option, value]
    code, _, err = run_cli(capsys, argv)
    assert code == 2
    assert message in err


@pytest.mark.parametrize("argv", [
    ["noise-model", "--mode", "ripple", "--duty", "0.5", "--en", "10", "--seed", "1"],
    ["noise-model", "--mode", "az", "--duty", "half", "--en", "10", "--seed", "1"],
    ["noise-model", "--mode", "az", "--duty", "0.5", "--en", "10", "--seed", "1", "--periods", "1e6"],
    ["noise-model", "--mode", "az", "--duty", "0.5", "--en", "10", "--seed", "1", "--loop-speeds", "0.3"],
    ["noise-model", "--table", "--check"],
])
def test_garbled_option_stops(capsys, argv):
    with pytest.raises(SystemExit) as stop:
        cli.main(argv)
    print(capsys.readouterr().err)
    assert stop.value.code == 2


@pytest.mark.parametrize("argv, message", [
    (["noise-model", "--table", "--mode", "az"], "--table takes no --mode"),
    (["noise-model", "--check", "--loop-speed", "0.3"], "--check takes no --loop-speed"),
    (["noise-model", "--mode", "az", "--duty", "0.5", "--en", "3", "--seed", "1", "--plot", "duty.png"],
     "one run takes no --plot"),
])
def test_option_that_the_task_would_ignore_stops(capsys, argv, message):
    code, _, err = run_cli(capsys, argv)
    assert code == 2
    assert message in err


def test_one_run_takes_the_default_loop_speed(capsys):
    code, out, _ = run_cli(capsys, ["noise-model", "--mode", "az", "--duty", "0.5", "--en", "8", "--seed", "3",
                                    "--periods", str(SHORT)])
    assert code == 0
    assert "k 0.7, seed 3" in out and "to 262.5 Hz" in out


@pytest.mark.parametrize("plot, message", [("duty.txt", "must name a .png file"), ("", "must name a .png file"),
                                           ("taken/duty.png", "cannot write the plot")])
def test_table_refuses_a_plot_it_cannot_write(capsys, tmp_path, plot, message):
    (tmp_path / "taken").write_text("a file where the plot's folder would go\n")
    code, _, err = run_cli(capsys, ["noise-model", "--table", "--periods", str(SHORT), "--plot",
                                    str(tmp_path / plot)])
    assert code == 2
    assert message in err


def test_table_takes_its_seed_and_loop_speed(capsys, tmp_path):
    code, out, _ = run_cli(capsys, ["noise-model", "--table", "--seed", "0", "--loop-speed", "1",
                                    "--periods", str(SHORT), "--plot", str(tmp_path / "duty.png")])
    assert code == 0
    assert "loop speed 1, 16384 periods, seed 0" in out
    assert ", seed 1" not in out


def test_table_column_of_the_paper_over_en():
    results = [model.Result(Setting(mode, duty, table.PAPER_EN_NV, table.PAPER_EN_NV, 0.7, SHORT), 20.0,
                            (1.0, 2.0), 16, 16) for mode, duty in table.ROWS]
    rows = {tuple(line.split()[:2]): line.split() for line in table.text(results).splitlines()
            if line.split()[:1] and line.split()[0] in model.MODES}
    assert rows[("az", "50.0")][7] == "2.236" and rows[("chop-phi3", "50.0")][7] == "1.803"
    assert rows[("chop-phi3", "75.0")][7] == "1.443"
    assert rows[("chop-phi3", "75.0")][3] == f"{20.0 / table.PAPER_EN_NV:.3f}"


def test_one_run_needs_its_options(capsys):
    code, _, err = run_cli(capsys, ["noise-model", "--mode", "az", "--duty", "0.5", "--en", "10"])
    assert code == 2
    assert "--seed" in err


def test_table_prints_the_model_beside_the_paper(capsys, tmp_path):
    plot = tmp_path / "duty.png"
    code, out, _ = run_cli(capsys, ["noise-model", "--table", "--periods", str(SHORT), "--plot", str(plot)])
    assert code == 0
    rows = {tuple(line.split()[:2]): line.split() for line in out.splitlines()
            if line.split()[:1] and line.split()[0] in model.MODES}
    assert set(rows) == {("az", "50.0"), ("chop", "50.0"), ("chop-phi3", "50.0"), ("chop-phi3", "62.5"),
                         ("chop-phi3", "66.7"), ("chop-phi3", "75.0")}
    assert rows[("az", "50.0")][6] == "31.0" and rows[("chop-phi3", "50.0")][6] == "25.0"
    assert rows[("chop-phi3", "75.0")][6] == "20.0" and rows[("chop", "50.0")][6] == "none"
    assert rows[("chop-phi3", "75.0")][5] == "1.581"
    assert "agrees by construction" in out
    assert abs(float(rows[("az", "50.0")][2]) / 31.0 - 1) <= 0.05
    assert plot.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_check_lists_every_bound_and_misses_only_the_trend(capsys):
    code, out, _ = run_cli(capsys, ["noise-model", "--check"])
    lines = [line for line in out.splitlines() if line.startswith("bound ")]
    assert len(lines) == 8
    missed = [line.split(":")[0].removeprefix("bound ") for line in lines if ": MISSED:" in line]
    assert missed == ["duty_trend"]
    assert code == 1
    assert out.rstrip().endswith("7 of 8 bounds met; missed: duty_trend")
