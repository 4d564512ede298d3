"""Prediction check report, miss lists and units"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from arnsize import sizes
from arnsize.az1 import check
from arnsize.az1.check import Comparison, Level
from arnsize.tables import TableError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
LEVEL = Level("tt", "tt", 27, 1.8, 0.3)
PREDICTED = "Miss list, predicted (row, corner, vcm)"
SIMULATED = "Miss list, simulated by the check's own decks"
SIGNOFF = "Rows that signoff sim misses on the schematic"
# six phase margin misses, one at each corner and input level
MARGIN_MISSES = [("phase_margin", corner, vcm) for corner in ("ff_cold", "ss_hot", "tt") for vcm in (0.3, 1.0)]


def held():
    return [Comparison("tt vcm 0.30", "ac.ugb_mhz", "MHz", 3.4, 3.6)]


def section(report, heading):
    """The entry lines printed under one heading of the report."""
    lines = report.splitlines()
    assert lines.count(heading) == 1, f"no single heading {heading!r} in the report"
    found = []
    for line in lines[lines.index(heading) + 1:]:
        if not line.startswith("  "):
            break
        found.append(line)
    return found


def entry(name, corner, vcm):
    return f"  {name} at {corner}, vcm {vcm:g} V"


def line(name, corner, vcm, missed):
    """A judged line as report.judge gives it, reduced to what the miss list reads."""
    return SimpleNamespace(row=SimpleNamespace(name=name), corner=corner, vcm=vcm, missed=missed)


# miss lists in the report

@pytest.mark.parametrize("simulated, ending", [
    (list(MARGIN_MISSES), "miss lists equal"),
    (sorted(MARGIN_MISSES[1:] + [("dc_gain", "ss_hot", 1.0)]), "miss lists differ"),
])
def test_report_lists_every_miss(simulated, ending):
    result = check.Result(held(), list(MARGIN_MISSES), simulated, ["phase_margin"])
    report = check.text(result, "az1.sizes.yaml")
    print(report)
    predicted_lines = section(report, PREDICTED)
    simulated_lines = section(report, SIMULATED)
    print(f"predicted {len(predicted_lines)} lines, simulated {len(simulated_lines)} lines")
    assert predicted_lines == [entry(*miss) for miss in MARGIN_MISSES]
    assert simulated_lines == [entry(*miss) for miss in simulated]
    assert "  phase_margin at ss_hot, vcm 0.3 V" in predicted_lines
    assert "  none" not in predicted_lines + simulated_lines
    assert section(report, SIGNOFF) == ["  phase_margin"]
    assert report.rstrip("\n").splitlines()[-1].endswith(ending)


@pytest.mark.parametrize("predicted, simulated", [([], []), (list(MARGIN_MISSES), []), ([], list(MARGIN_MISSES))])
def test_report_prints_none_under_an_empty_list(predicted, simulated):
    result = check.Result(held(), predicted, simulated, [])
    report = check.text(result, "az1.sizes.yaml")
    print(report)
    for heading, misses in ((PREDICTED, predicted), (SIMULATED, simulated)):
        assert section(report, heading) == ([entry(*miss) for miss in misses] or ["  none"])
    assert section(report, SIGNOFF) == ["  none"]
    last = report.rstrip("\n").splitlines()[-1]
    if predicted == simulated:
        assert last == "arnsize check: PASS, 1 of 1 comparisons within tolerance; miss lists equal"
    else:
        assert last == "arnsize check: FAIL, 1 of 1 comparisons within tolerance; miss lists differ"


def test_report_without_a_prediction_says_so():
    result = check.Result(held(), None, list(MARGIN_MISSES), unpredicted={("tt", 0.3): "no prediction: table"})
    report = check.text(result, "az1.sizes.yaml")
    assert section(report, PREDICTED) == ["  not made: no prediction at 1 level"]
    assert report.rstrip("\n").endswith("arnsize check: FAIL, 1 of 1 comparisons within tolerance; miss lists differ")


# miss lists from judged lines

def test_misses_are_sorted_and_unique_in_either_order():
    lines = [line("phase_margin", "tt", 1.0, True), line("dc_gain", "ss_hot", 0.3, True),
             line("phase_margin", "ss_hot", 0.3, True), line("phase_margin", "ff_cold", 1.0, False),
             line("dc_gain", "ss_hot", 0.3, True)]
    wanted = [("dc_gain", "ss_hot", 0.3), ("phase_margin", "ss_hot", 0.3), ("phase_margin", "tt", 1.0)]
    for order in (lines, lines[::-1]):
        found = check.misses(order)
        print(f"order {[(item.row.name, item.corner) for item in order]}: {found}")
        assert found == wanted


def test_no_miss_gives_an_empty_list():
    lines = [line("phase_margin", "tt", 0.3, False), line("dc_gain", "ss_hot", 1.0, False)]
    found = check.misses(lines)
    assert isinstance(found, list) and found == []
    assert check.misses([]) == []


@pytest.mark.parametrize("predicted, simulated, passed", [
    # equal misses given in opposite orders
    ([line("phase_margin", "ss_hot", 0.3, True), line("phase_margin", "tt", 0.3, True)],
     [line("phase_margin", "tt", 0.3, True), line("phase_margin", "ss_hot", 0.3, True)], True),
    # one row apart, in both orders
    ([line("phase_margin", "ss_hot", 0.3, True)],
     [line("phase_margin", "ss_hot", 0.3, True), line("dc_gain", "ss_hot", 0.3, True)], False),
    ([line("phase_margin", "ss_hot", 0.3, True), line("dc_gain", "ss_hot", 0.3, True)],
     [line("phase_margin", "ss_hot", 0.3, True)], False),
    # a level apart
    ([line("phase_margin", "ss_hot", 0.3, True)], [line("phase_margin", "ss_hot", 1.0, True)], False),
    # no miss on either side
    ([line("phase_margin", "tt", 0.3, False)], [line("phase_margin", "tt", 0.3, False)], True),
])
def test_verdict_on_the_miss_lists(predicted, simulated, passed):
    result = check.Result(held(), check.misses(predicted), check.misses(simulated))
    report = check.text(result, "az1.sizes.yaml")
    print(report.splitlines()[-1])
    assert result.passed is passed and result.lists_differ is not passed
    assert report.rstrip("\n").endswith("miss lists equal" if passed else "miss lists differ")


# units of the comparisons, against hand values in siemens

def hand_run():
    """A prediction and a run with a known gm on every group, in siemens, and zero offset sensitivity."""
    groups = list(check.GM_POINTS)
    found = SimpleNamespace(gm={group: (10.0 + index) * 1e-6 for index, group in enumerate(groups)},
                            figures={"ac.rout_mohm": 1100.0, "ac.ugb_mhz": 3.6, "noise.white_nv": 40.0,
                                     "ac.phase_margin_deg": 62.0},
                            nodes={"fn": 0.30, "fp": 0.31}, sensitivity={group: 0.0 for group in check.MATCHED})
    found.gm["MPA"], found.gm["MSB"] = 12.0e-6, 3.2e-6
    points = {"input_pair": SimpleNamespace(gm=12.5e-6), "sink": SimpleNamespace(gm=3.0e-6)}
    prediction = SimpleNamespace(points=points, nodes={"fn": 0.30, "fp": 0.31},
                                 figures={"ac.rout_mohm": 1000.0, "ac.ugb_mhz": 3.4, "noise.white_nv": 41.0,
                                          "ac.phase_margin_deg": 60.0, "offset.sigma_mv": 0.0})
    return prediction, found


def test_gm_is_compared_in_microsiemens():
    prediction, found = hand_run()
    items = {item.figure: item for item in check.compare(LEVEL, prediction, found, sizes.load(COMMITTED))}
    for figure in ("gm MPA", "gm MSB"):
        print(f"{figure}: predicted {items[figure].predicted:.6g} {items[figure].unit}, "
              f"simulated {items[figure].simulated:.6g}")
    pair, sink = items["gm MPA"], items["gm MSB"]
    assert pair.unit == "uS" and sink.unit == "uS"
    assert pair.predicted == pytest.approx(12.5, rel=1e-9) and pair.simulated == pytest.approx(12.0, rel=1e-9)
    assert sink.predicted == pytest.approx(3.0, rel=1e-9) and sink.simulated == pytest.approx(3.2, rel=1e-9)
    assert pair.passed and sink.passed
    assert items["gm MPB"].simulated == pytest.approx(1e6 * found.gm["MPB"], rel=1e-9)
    # groups with no predicted point are not compared
    assert "gm MLA" not in items and "gm MT" not in items


class StubTables:
    """Tables whose every device has the same gm in siemens, with each lookup recorded."""

    def __init__(self, gm, error=None):
        self.gm, self.error, self.asked = gm, error, []

    def __call__(self, device):
        self.device = device
        return self

    def value(self, quantity, length, vgs, vds, vbs):
        self.asked.append((self.device.length_um, quantity, length, vgs, vds, vbs))
        if self.error:
            raise TableError(self.error)
        return self.gm


def test_looked_up_gm_is_compared_in_microsiemens():
    loaded = sizes.load(COMMITTED)
    found = SimpleNamespace(probes={"xmpa1": {"gm": 12.0e-6, "vgs": -0.42, "vds": -0.35, "vbs": 0.05, "vdsat": -0.1}})
    tables = StubTables(12.5e-6)
    items = check.compare_lookup(LEVEL, loaded, tables, found)
    print(f"{items[0].figure}: looked up {items[0].predicted:.6g} {items[0].unit}, simulated {items[0].simulated:.6g}")
    assert len(items) == 1
    item = items[0]
    assert item.figure == "lookup gm XMPA1" and item.unit == "uS"
    assert item.predicted == pytest.approx(12.5, rel=1e-9) and item.simulated == pytest.approx(12.0, rel=1e-9)
    assert item.passed
    length = loaded.devices["input_pair"].length_um
    assert tables.asked == [(length, "gm", length, 0.42, 0.35, 0.05)]


def test_lookup_gm_of_either_sign_is_its_magnitude():
    loaded = sizes.load(COMMITTED)
    found = SimpleNamespace(probes={"xmla1": {"gm": -3.2e-6, "vgs": -0.6, "vds": -0.5, "vbs": 0.0, "vdsat": -0.1}})
    item = check.compare_lookup(LEVEL, loaded, StubTables(3.0e-6), found)[0]
    assert item.simulated == pytest.approx(3.2, rel=1e-9) and item.predicted == pytest.approx(3.0, rel=1e-9)


def test_lookup_outside_the_table_fails_its_comparison():
    loaded = sizes.load(COMMITTED)
    found = SimpleNamespace(probes={"xmpa1": {"gm": 12.0e-6, "vgs": -0.42, "vds": -0.35, "vbs": 0.05, "vdsat": -0.1}})
    item = check.compare_lookup(LEVEL, loaded, StubTables(12.5e-6, "vgs 0.42 V outside the table"), found)[0]
    assert math.isnan(item.predicted) and item.simulated == pytest.approx(12.0, rel=1e-9)
    assert not item.passed and "outside the table" in item.note
