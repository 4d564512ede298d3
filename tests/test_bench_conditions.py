"""Bench conditions: each sizing is simulated at its own reference current, load and output level"""

import math
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arnsize import cli, kit, sizes, target
from arnsize.az1 import check, circuit, gate
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
AZ1_TARGET = ROOT / "targets" / "az1.yaml"
CASES = ROOT / "tests" / "cases" / "conditions"
HALF_SIZES = CASES / "half_reference.sizes.yaml"
OTHER_TARGET = CASES / "other.yaml"
LEVEL = check.Level("tt", "tt", 27.0, 1.8, 0.3)

# AZ1's values as the committed files carry them, and the case's values in the same places
AZ1_LINES = ("iref vdd ibias 0.4u", "cload out 0 2p", "v(lp) - 0.9))", "v(out)=0.9", "abs(v(out) - 0.9)*1e3")
CASE_LINES = ("iref vdd ibias 0.2u", "cload out 0 5p", "v(lp) - 0.8))", "v(out)=0.8", "abs(v(out) - 0.8)*1e3")

# hand calculation: every branch is a mirror of the reference, and the UGB is gm over the load
SUPPLY_TOLERANCE = 0.03
UGB_TOLERANCE = 0.10
NGSPICE_LIMIT_S = 900


def committed():
    return benches.conditions_of(sizes.load(COMMITTED), target.load(AZ1_TARGET))


def other():
    return benches.conditions_of(sizes.load(HALF_SIZES), target.load(OTHER_TARGET))


def moved(text):
    """AZ1's deck text with the case's values put where AZ1's stand."""
    for old, new in zip(AZ1_LINES, CASE_LINES):
        assert old in text, f"AZ1's {old!r} is not in the text"
        text = text.replace(old, new)
    return text


def test_conditions_come_from_the_sizes_and_the_target():
    assert committed() == benches.Conditions(0.4, 2.0, 0.9)
    assert other() == benches.Conditions(0.2, 5.0, 0.8)


@pytest.mark.parametrize("bench", benches.BENCHES)
def test_testbench_code_carries_the_case_values_everywhere(bench):
    case = benches.code(bench, other())
    print(f"{bench}: {sum(case.count(line) for line in CASE_LINES)} places hold the case's values")
    assert case == moved(benches.code(bench, committed()))
    for old in AZ1_LINES:
        assert old not in case


def test_written_testbenches_carry_the_case_values(tmp_path):
    code = cli.main(["views", str(HALF_SIZES), "--out", str(tmp_path)])
    assert code == 0
    for bench in benches.BENCHES:
        case = (tmp_path / f"tb_az1_{bench}.sch").read_text()
        built = (ROOT / "design" / "az1" / f"tb_az1_{bench}.sch").read_text()
        assert case.replace(HALF_SIZES.as_posix(), "SIZES") == \
            moved(built).replace(COMMITTED.relative_to(ROOT).as_posix(), "SIZES"), bench


@pytest.mark.parametrize("offset", [True, False], ids=["check", "gate"])
def test_check_and_gate_decks_carry_the_case_values(offset):
    text, _ = check.gate_sources(circuit.spice(sizes.load(COMMITTED)))
    case = check.deck(LEVEL, text, Path("az1.spice"), other(), offset=offset)
    assert case == moved(check.deck(LEVEL, text, Path("az1.spice"), committed(), offset=offset))
    if offset:
        assert case.count("abs(v(out) - 0.8)*1e3") == 1 + len(check.MATCHED)


@pytest.mark.parametrize("reference, line", [(1.2, "iref vdd ibias 0.24u"), (0.8, "iref vdd ibias 0.16u"),
                                             (1.0, "iref vdd ibias 0.2u")])
def test_crossing_scales_the_sizes_reference(reference, line):
    level = check.Level("ss_ref", "ss", 27.0, 1.8, 0.3, reference)
    text, _ = check.gate_sources(circuit.spice(sizes.load(HALF_SIZES)))
    deck = check.deck(level, text, Path("az1.spice"), other(), offset=False)
    assert line in deck.splitlines()
    assert sum(row.startswith("iref ") for row in deck.splitlines()) == 1


def test_gate_levels_of_the_case_keep_their_reference_factors():
    found = gate.levels(target.load(OTHER_TARGET))
    assert {level.reference for level, _ in found} == {0.8, 1.0, 1.2}


# a missing or non-positive condition stops with exit 2 and names its key

def _case(tmp_path, sizes_change=None, target_change=None):
    target_text = OTHER_TARGET.read_text()
    if target_change:
        old, new = target_change
        assert old in target_text
        target_text = target_text.replace(old, new)
    target_path = tmp_path / "case.yaml"
    target_path.write_text(target_text)
    sizes_text = HALF_SIZES.read_text().replace(OTHER_TARGET.relative_to(ROOT).as_posix(), target_path.as_posix())
    if sizes_change:
        old, new = sizes_change
        assert old in sizes_text
        sizes_text = sizes_text.replace(old, new)
    sizes_path = tmp_path / "case.sizes.yaml"
    sizes_path.write_text(sizes_text)
    return sizes_path


@pytest.mark.parametrize("sizes_change, target_change, message", [
    (("reference_ua: 0.2\n", ""), None, "no reference_ua"),
    (("reference_ua: 0.2\n", "reference_ua: 0\n"), None, "reference_ua must be above 0"),
    (("reference_ua: 0.2\n", "reference_ua: -0.2\n"), None, "reference_ua must be above 0"),
    (None, ("load_pf: 5.0\n", ""), "no load_pf"),
    (None, ("load_pf: 5.0\n", "load_pf: 0\n"), "load_pf 0 must be above 0"),
    (None, ("load_pf: 5.0\n", "load_pf: -5\n"), "load_pf -5 must be above 0"),
    (None, ("output_v: 0.8\n", ""), "no output_v"),
    (None, ("output_v: 0.8\n", "output_v: 0\n"), "output_v 0 must be above 0"),
    (None, ("output_v: 0.8\n", "output_v: -0.8\n"), "output_v -0.8 must be above 0"),
], ids=["reference missing", "reference zero", "reference negative", "load missing", "load zero", "load negative",
        "output missing", "output zero", "output negative"])
def test_missing_or_non_positive_condition_stops(tmp_path, capsys, sizes_change, target_change, message):
    path = _case(tmp_path, sizes_change, target_change)
    code = cli.main(["views", str(path), "--out", str(tmp_path / "views")])
    error = capsys.readouterr().err
    print(error)
    assert code == 2
    assert message in error
    assert not (tmp_path / "views" / "tb_az1_op.sch").exists()


def test_conditions_of_refuses_a_value_that_is_not_a_number():
    loaded = sizes.load(HALF_SIZES)
    for value in (math.nan, math.inf, True, "0.2"):
        fake = type("Case", (), {"path": Path("case.yaml"), "load_pf": value, "output_v": 0.8})()
        with pytest.raises(benches.BenchError, match="load_pf .* must be a number above 0"):
            benches.conditions_of(loaded, fake)


def test_gate_run_without_a_load_stops_before_any_run(tmp_path):
    loaded = sizes.load(_case(tmp_path, None, ("load_pf: 5.0\n", "")))
    with pytest.raises(benches.BenchError, match="no load_pf"):
        gate.run(loaded, target.load(tmp_path / "case.yaml"), tmp_path / "runs", jobs=1)
    assert not (tmp_path / "runs" / "tt_vcm0.3").exists()


# ngspice: the committed AZ1 at half its reference current, and into twice its load

def _netlist(folder):
    path = folder / "az1.spice"
    path.write_text(circuit.spice(sizes.load(COMMITTED)))
    return path


def _deck(bench, conditions, netlist):
    title, body = benches.deck(bench, conditions, netlist).split("\n", 1)
    header = [f'.lib "{kit.library()}" tt', ".param vdd=1.8", ".temp 27"]
    return "\n".join([title, *header, body.replace(".param vcm=0.65", ".param vcm=0.3")])


@pytest.fixture(scope="module")
def scaled_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("conditions")
    netlist = _netlist(folder)
    az1 = committed()
    runs = {"op az1": ("op", az1), "op half reference": ("op", benches.Conditions(az1.reference_ua / 2,
                                                                                    az1.load_pf, az1.output_v)),
            "ac az1": ("ac", az1), "ac twice the load": ("ac", benches.Conditions(az1.reference_ua, 2 * az1.load_pf,
                                                                                   az1.output_v))}

    def work(item):
        name, (bench, conditions) = item
        where = folder / name.replace(" ", "_")
        code, log = check.ngspice(where, _deck(bench, conditions, netlist), name)
        reason = check.failure(code, log, name, where)
        assert reason is None, reason
        print(f"ngspice {name}: exit {code}", flush=True)
        return name, check.parse(log)

    with ThreadPoolExecutor(max_workers=min(4, len(os.sched_getaffinity(0)))) as pool:
        return dict(pool.map(work, runs.items()))


def test_half_reference_halves_the_supply(scaled_runs):
    full = scaled_runs["op az1"]["supply_current_ua"]
    half = scaled_runs["op half reference"]["supply_current_ua"]
    print(f"supply: {full:.4f} uA at the committed reference, {half:.4f} uA at half of it, "
          f"ratio {half / full:.4f}")
    assert half == pytest.approx(full / 2, rel=SUPPLY_TOLERANCE)


def test_twice_the_load_halves_the_ugb(scaled_runs):
    full = scaled_runs["ac az1"]["ugb_mhz"]
    half = scaled_runs["ac twice the load"]["ugb_mhz"]
    print(f"UGB: {full:.4f} MHz into the committed load, {half:.4f} MHz into twice it, ratio {half / full:.4f}")
    assert half == pytest.approx(full / 2, rel=UGB_TOLERANCE)
