"""Arithmetic of the offset and input range runs"""

import importlib.util
import math
import sys
from pathlib import Path

import pytest

from arnsize import sizes
from arnsize.az1 import check, circuit, gate
from arnsize.az1.check import CheckError, Level
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
LEVEL = Level("ss_cold_low", "ss", -40, 1.62, 0.3)
HELD = "residual_inn_mv = 0.4\nresidual_out_mv = 0.01\n"


def script(name):
    spec = importlib.util.spec_from_file_location(f"runs_{name}", ROOT / "tests" / "runs" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


offset_means = script("offset_means")
crossing_sweep = script("crossing_sweep")


# offset means

def test_mean_and_sample_sigma():
    mean, sigma = offset_means.spread([1.0, 2.0, 3.0, 4.0])
    print(f"mean {mean}, sigma {sigma}")
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


def test_one_sample_has_no_sigma():
    with pytest.raises(CheckError, match="no standard deviation"):
        offset_means.spread([0.5])


@pytest.mark.parametrize("low, high, passed", [
    (0.0, 1.001, False), (1.001, 0.0, False), (0.0, 0.999, True), (0.999, 0.0, True),
    (-0.2, 0.801, False), (0.801, -0.2, False), (0.37, 0.37, True)])
def test_means_within_one_millivolt(low, high, passed):
    difference, verdict = offset_means.verdict(low, high)
    print(f"means {low} and {high}: difference {difference:+.4f} mV, pass {verdict}")
    assert difference == pytest.approx(high - low)
    assert verdict is passed


def test_offset_of_a_clean_run(tmp_path):
    log = HELD + "vos_mv = -0.944\n"
    assert offset_means.offset(0, log, "seed 1", tmp_path) == pytest.approx(-0.944)


@pytest.mark.parametrize("log", [HELD, HELD + "vos_mv = -0.9.44\n", HELD + "vos_mv = nan\n",
                                 "residual_inn_mv = 0.4\nvos_mv = 0.2\n", ""])
def test_offset_missing_or_garbled_fails(tmp_path, log):
    with pytest.raises(CheckError, match="printed no"):
        offset_means.offset(0, log, "seed 1", tmp_path)


@pytest.mark.parametrize("residuals", ["residual_inn_mv = 20.01\nresidual_out_mv = 0.01\n",
                                       "residual_inn_mv = 0.4\nresidual_out_mv = 1.001\n"])
def test_offset_with_the_servo_off_fails(tmp_path, residuals):
    with pytest.raises(CheckError, match="the servo left"):
        offset_means.offset(0, residuals + "vos_mv = 0.4\n", "seed 1", tmp_path)


def test_offset_of_a_void_run_fails(tmp_path):
    log = "residual_inn_mv = 300\nresidual_out_mv = 400\nError: servo residual out of range so the run is void\n"
    with pytest.raises(CheckError, match="exited 1"):
        offset_means.offset(1, log, "seed 1", tmp_path)


@pytest.mark.parametrize("first, repeat, other, fails", [
    (-0.944, -0.944, 0.214, False), (-0.944, -0.665, 0.214, True), (-0.944, -0.944, -0.944, True)])
def test_seed_proof(first, repeat, other, fails):
    assert (offset_means.seed_proof(first, repeat, other) is not None) is fails


def test_offset_deck_sets_seed_and_level():
    text = offset_means.deck(7, 1.0, "az1.spice", benches.Conditions(0.4, 2.0, 0.9))
    print(text)
    assert ".option seed=7" in text and " tt_mm" in text and ".param vcm=1\n" in text
    assert "vcm=0.65" not in text and text.startswith("* ")


# crossing sweep

def test_sweep_levels_end_at_1v3():
    levels = crossing_sweep.levels()
    assert levels[0] == 0.3 and levels[-1] == 1.3 and len(levels) == 21


@pytest.mark.parametrize("first, second, expected", [
    ((0.75, 77.0), (0.80, 72.0), 0.77), ((0.80, 72.0), (0.75, 77.0), 0.77),
    ((0.75, 72.0), (0.80, 77.0), 0.78), ((0.80, 77.0), (0.75, 72.0), 0.78)])
def test_crossing_interpolated_in_db(first, second, expected):
    found = crossing_sweep.crossing_vcm(*first, *second)
    print(f"{first} to {second}: {found:.4f} V")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("first_db, second_db", [(80.0, 76.0), (74.0, 70.0), (75.0, 75.0)])
def test_crossing_outside_the_bracket_fails(first_db, second_db):
    with pytest.raises(CheckError, match="do not bracket"):
        crossing_sweep.crossing_vcm(0.75, first_db, 0.80, second_db)


def steps(*gains):
    return [crossing_sweep.Step(round(0.3 + 0.05 * index, 2), gain) for index, gain in enumerate(gains)]


def test_range_top_and_crossing():
    top, crossing = crossing_sweep.range_top(steps(95.0, 78.0, 70.0))
    assert top == 0.35
    assert crossing == pytest.approx(0.35 + 3 / 8 * 0.05)


def test_first_step_already_below():
    assert crossing_sweep.range_top(steps(74.9)) == (None, None)


@pytest.mark.parametrize("gain, top", [(75.0, 0.35), (74.999, 0.3)])
def test_gain_just_below_75_db_ends_the_range(gain, top):
    found, _ = crossing_sweep.range_top(steps(90.0, gain, 60.0))
    assert found == top


def test_void_step_counts_as_below():
    swept = steps(90.0)
    swept.append(crossing_sweep.Step(0.35, void="servo residual out of range"))
    assert crossing_sweep.range_top(swept) == (0.3, None)


def test_sweep_that_never_falls_below():
    assert crossing_sweep.range_top(steps(90.0, 85.0)) == (0.35, None)


# steps read from a run

def outcome(figures=None, void=None):
    headroom = {role: gate.Headroom(role, gate.SATURATED, "MT1", 0.12) for role in crossing_sweep.ROLES}
    return gate.Outcome(LEVEL, True, figures=figures or {}, headroom=headroom, void=void)


def test_step_of_a_clean_run():
    step = crossing_sweep.step_of(outcome({"ac.dc_gain_db": 88.2, "op.supply_current_ua": 110.0}),
                                  check.parse(HELD))
    assert step.gain_db == 88.2 and step.ugb_mhz is None and step.headroom_mv["tail"] == pytest.approx(120)
    assert step.servo.startswith("held")


def test_step_of_a_run_the_servo_lost_is_void():
    found = check.parse("residual_inn_mv = 300\nresidual_out_mv = 2\n")
    step = crossing_sweep.step_of(outcome(void="ngspice exited 1"), found)
    assert step.below and step.void == "ngspice exited 1" and step.servo.startswith("lost")


@pytest.mark.parametrize("figures, log", [
    ({"op.supply_current_ua": 110.0}, HELD),
    ({"ac.dc_gain_db": 88.2, "op.supply_current_ua": 110.0}, "residual_inn_mv = 0.4\nresidual_out_mv = 0.0.1\n"),
    ({"ac.dc_gain_db": math.nan, "op.supply_current_ua": 110.0}, HELD)])
def test_step_with_missing_or_garbled_figure_fails(figures, log):
    with pytest.raises(CheckError):
        crossing_sweep.step_of(outcome(figures), check.parse(log))


def test_garbled_gain_in_a_log_fails(tmp_path):
    text, _ = check.gate_sources(circuit.spice(sizes.load(COMMITTED)))
    log = HELD + "supply_current_ua = 110\ndc_gain_db = 9o.2\n"
    result = gate.outcome(LEVEL, True, 0, log, text, None, tmp_path)
    print(result.void)
    with pytest.raises(CheckError):
        crossing_sweep.step_of(result, check.parse(log))
