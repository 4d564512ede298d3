"""Gate before layout, judged on parsed runs"""

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from arnsize import cli, sizes, target
from arnsize.az1 import check, circuit, gate
from arnsize.az1.check import CheckError
from arnsize.target import GATE_FIGURES, OutOfReach
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
LIMITS = ROOT / "signoff" / "az1.limits.toml"
LOG = ROOT / "tests" / "fixtures" / "check" / "ngspice_tt_vcm0.3.txt"
CORNERS = (("tt", "tt", 27.0, 1.8), ("ss_hot", "ss", 125.0, 1.62), ("ff_cold", "ff", -40.0, 1.98))
# the committed AZ1's bench conditions, read from its sizes file and target
AZ1_TARGET = target.load(ROOT / "targets" / "az1.yaml")
AZ1 = benches.conditions_of(sizes.load(COMMITTED), AZ1_TARGET)
GATE = AZ1_TARGET.gate
NOISE_RECORD = OutOfReach("white_noise", "ss_hot", 1.0, 45.69, "Sizing AZ1, section Gate attempts")


def netlist():
    text, _ = check.gate_sources(circuit.spice(sizes.load(COMMITTED)))
    return text


def set_line(log, name, value):
    """The log with one printed figure replaced."""
    changed, count = re.subn(rf"^{name} = .*$", f"{name} = {value}", log, flags=re.M)
    assert count == 1, name
    return changed


def parsed(log=None, level=None, crossing=False, code=0):
    level = level or check.Level("tt", "tt", 27.0, 1.8, 0.3)
    return gate.outcome(level, crossing, code, log if log is not None else LOG.read_text(), netlist(),
                        sizes.load(COMMITTED), Path("runs"))


def corner_runs(log=None):
    """Six corner outcomes, each the committed tt run at vcm 0.3 V relabelled."""
    base = parsed(log)
    return [dataclasses.replace(base, level=check.Level(name, process, temp, vdd, vcm), figures=dict(base.figures),
                                headroom=dict(base.headroom))
            for name, process, temp, vdd in CORNERS for vcm in (0.3, 1.0)]


def at(runs, corner, vcm):
    return next(item for item in runs if (item.level.corner, item.level.vcm) == (corner, vcm))


def judge(runs, records=()):
    verdict = gate.judge(runs, LIMITS, GATE, records)
    print(gate.text(runs, verdict, GATE))
    return verdict


# the committed run

def test_committed_run_passes_the_gate():
    runs = corner_runs()
    verdict = judge(runs)
    assert verdict.passed and not verdict.excused
    item = runs[0]
    assert item.figures["ac.dc_gain_db"] == pytest.approx(94.99, abs=0.01)
    assert item.figures["offset.sigma_mv"] == pytest.approx(0.647, abs=0.001)
    found = check.parse(LOG.read_text())

    def side(name):
        return abs(found[f"probe_{name}_vds"]) - abs(found[f"probe_{name}_vdsat"])

    assert item.headroom["sink"].value == pytest.approx(min(side("xmsa1"), side("xmsb1")), abs=1e-9)
    assert item.headroom["degeneration"].value == pytest.approx(max(side("xmda1"), side("xmdb1")), abs=1e-9)


def test_gate_figures_match_the_target_reader():
    assert tuple(figure.name for figure in GATE.figures) == tuple(GATE_FIGURES)


# a case just past each gate figure, in both directions

@pytest.mark.parametrize("figure, value, stops", [
    ("ac.dc_gain_db", 87.99, True), ("ac.dc_gain_db", 88.01, False),
    ("ac.ugb_mhz", 2.399, True), ("ac.ugb_mhz", 2.401, False),
    ("noise.white_nv", 45.01, True), ("noise.white_nv", 44.99, False),
    ("offset.sigma_mv", 1.001, True), ("offset.sigma_mv", 0.999, False),
])
def test_just_past_each_gate_figure(figure, value, stops):
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures[figure] = value
    verdict = judge(runs)
    name = next(item.name for item in GATE.figures if item.figure == figure)
    assert verdict.passed is not stops
    assert any(f"ss_hot vcm 0.30: gate {name} " in line for line in verdict.stops) is stops


def test_predicted_88_simulated_85_5_stops():
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures["ac.dc_gain_db"] = 85.5
    predictions = {(item.level.corner, item.level.vcm): SimpleNamespace(figures={"ac.dc_gain_db": 88.0})
                   for item in runs}
    verdict = gate.judge(runs, LIMITS, GATE)
    report = gate.text(runs, verdict, GATE, predictions)
    print(report)
    assert not verdict.passed
    assert "85.5 (88)" in report
    assert any("ss_hot vcm 0.30: gate dc_gain 85.5 dB" in line for line in verdict.stops)


# headroom

def test_sink_pushed_into_triode_stops():
    log = set_line(LOG.read_text(), "probe_xmsa1_vds", "7.0e-02")
    verdict = judge(corner_runs(log))
    assert not verdict.passed
    assert any("headroom: sink (MSA1) has -10 mV" in line for line in verdict.stops)


@pytest.mark.parametrize("vds, stops", [(0.080405 + 0.049, True), (0.080405 + 0.051, False)])
def test_sink_just_past_50_mv(vds, stops):
    log = set_line(LOG.read_text(), "probe_xmsa1_vds", f"{vds:.6f}")
    assert judge(corner_runs(log)).passed is not stops


@pytest.mark.parametrize("vds, stops", [(0.207382 + 0.001, True), (0.207382 - 0.001, False)])
def test_degeneration_out_of_triode_stops(vds, stops):
    log = set_line(LOG.read_text(), "probe_xmda1_vds", f"{vds:.6f}")
    verdict = judge(corner_runs(log))
    assert verdict.passed is not stops
    assert any("degeneration (MDA1) is not in triode" in line for line in verdict.stops) is stops


@pytest.mark.parametrize("first, second", [(0.060, 0.040), (0.040, 0.060)])
def test_saturated_role_takes_its_worse_side_in_either_order(first, second):
    points = {"xmsa1": {"vds": first, "vdsat": 0.0}, "xmsb1": {"vds": second, "vdsat": 0.0}}
    entry = gate.headroom(points)["sink"]
    assert entry.value == pytest.approx(0.040)
    assert entry.device == ("MSB1" if second < first else "MSA1")
    assert entry.missed(GATE.headroom_v)


@pytest.mark.parametrize("first, second", [(0.10, 0.05), (0.05, 0.10)])
def test_degeneration_takes_its_shallower_side_in_either_order(first, second):
    # vds below vdsat is triode; the side nearer saturation is the worse
    points = {"xmda1": {"vds": first, "vdsat": 0.2}, "xmdb1": {"vds": second, "vdsat": 0.2}}
    entry = gate.headroom(points)["degeneration"]
    assert entry.value == pytest.approx(-0.10)
    assert entry.device == ("MDA1" if first > second else "MDB1")
    assert not entry.missed(GATE.headroom_v)


def test_pmos_headroom_uses_magnitudes():
    entry = gate.headroom({"xmla1": {"vds": -0.30, "vdsat": -0.10}})["mirror"]
    assert entry.value == pytest.approx(0.20)


def test_lower_finger_of_a_stack_is_listed_not_judged():
    assert gate.role_of("xmnn1s1") == ("bias_ncas_diode", gate.SATURATED)
    assert gate.role_of("xmnn1s2") == ("bias_ncas_stack", gate.STACK)
    entry = gate.headroom({"xmnn1s2": {"vds": 0.01, "vdsat": 0.2}})["bias_ncas_stack"]
    assert not entry.missed(GATE.headroom_v)


@pytest.mark.parametrize("name", ["xmzz1", "vmpag", "xmpa"])
def test_unknown_instance_fails(name):
    with pytest.raises(CheckError):
        gate.role_of(name)


# a binding row missed on the schematic stops whatever else stands

def test_binding_row_miss_stops_with_records_and_pending_rows(tmp_path, monkeypatch):
    # a pending list that names every row, in the folder the gate runs from; the gate reads no pending list
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("az1:spec:*  every row listed\narnsize:sizing:gate  listed\n")
    monkeypatch.chdir(tmp_path)
    runs = corner_runs()
    at(runs, "ff_cold", 0.3).figures["ac.rout_mohm"] = 149.0
    at(runs, "ss_hot", 1.0).figures["noise.white_nv"] = 45.5
    verdict = judge(runs, (NOISE_RECORD,))
    assert not verdict.passed and not verdict.excused
    assert any("binding row output_resistance missed: 149" in line for line in verdict.stops)
    assert any("a record stands, but the sizing misses a binding row" in line for line in verdict.stops)


def test_supply_current_row_is_judged():
    runs = corner_runs()
    at(runs, "tt", 1.0).figures["op.supply_current_ua"] = 12.01
    assert any("binding row supply_current" in line for line in judge(runs).stops)


def test_offset_row_is_judged_at_tt_only():
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures["offset.vos_mv"] = 4.5
    assert judge(runs).passed
    at(runs, "tt", 0.3).figures["offset.vos_mv"] = 4.01
    assert any("binding row offset" in line for line in judge(runs).stops)


# a figure out of reach

@pytest.mark.parametrize("value, passes", [(45.5, True), (45.69, True), (45.70, False)])
def test_recorded_figure_is_accepted_no_worse_than_its_best(value, passes):
    runs = corner_runs()
    at(runs, "ss_hot", 1.0).figures["noise.white_nv"] = value
    verdict = judge(runs, (NOISE_RECORD,))
    assert verdict.passed is passes
    assert bool(verdict.excused) is passes


def test_record_at_another_level_does_not_excuse():
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures["noise.white_nv"] = 45.5
    assert not judge(runs, (NOISE_RECORD,)).passed


def test_two_gate_misses_stop_even_with_two_records():
    runs = corner_runs()
    at(runs, "ss_hot", 1.0).figures["noise.white_nv"] = 45.5
    at(runs, "ss_hot", 0.3).figures["noise.white_nv"] = 45.5
    records = (NOISE_RECORD, dataclasses.replace(NOISE_RECORD, vcm=0.3))
    verdict = judge(runs, records)
    assert not verdict.passed and not verdict.excused
    assert sum("only one may be out of reach" in line for line in verdict.stops) == 2


def test_record_never_excuses_headroom():
    log = set_line(LOG.read_text(), "probe_xmsa1_vds", "9.0e-02")
    runs = corner_runs(log)
    at(runs, "ss_hot", 1.0).figures["noise.white_nv"] = 45.5
    verdict = judge(runs, (NOISE_RECORD,))
    assert not verdict.passed and not verdict.excused


@pytest.mark.parametrize("figure, low, value, best, passes", [
    ("dc_gain", True, 87.0, 86.5, True), ("dc_gain", True, 86.0, 86.5, False),
])
def test_recorded_lower_bound_keeps_its_sense(figure, low, value, best, passes):
    runs = corner_runs()
    at(runs, "tt", 0.3).figures["ac.dc_gain_db"] = value
    record = OutOfReach(figure, "tt", 0.3, best, "Sizing AZ1, section Gate attempts")
    assert judge(runs, (record,)).passed is passes


# missing or garbled results

@pytest.mark.parametrize("name, message", [
    ("white_nv", "void run"), ("dc_gain_db", "void run"), ("vos_base_mv", "void run"),
    ("probe_xmsa1_vdsat", "void run"),
    # a UGB without its phase margin, or the reverse, is a garbled ac result
    ("ugb_mhz", "printed phase_margin_deg without ugb_mhz"),
    ("phase_margin_deg", "printed ugb_mhz without phase_margin_deg"),
    # both are printed only where the gain crosses 0 dB, so their absence is a missing gate figure
    ("ugb_mhz phase_margin_deg", "ss_hot vcm 0.30: no simulated ac.ugb_mhz"),
])
def test_run_missing_a_figure_stops(name, message):
    names = tuple(f"{part} " for part in name.split())
    log = "\n".join(line for line in LOG.read_text().splitlines() if not line.startswith(names))
    runs = corner_runs()
    runs[2] = parsed(log, runs[2].level)
    verdict = judge(runs)
    assert not verdict.passed
    assert any(message in line for line in verdict.stops)


def test_garbled_run_stops():
    runs = corner_runs()
    runs[0] = parsed("Circuit: az1\nwhite_nv = 4x5\nugb_mhz 3\n", runs[0].level)
    verdict = judge(runs)
    assert not verdict.passed
    assert "binding rows not judged, since a corner run is void" in verdict.stops


def test_failed_ngspice_run_stops():
    runs = corner_runs()
    runs[1] = parsed(LOG.read_text(), runs[1].level, code=1)
    assert any("ngspice exited 1" in line for line in judge(runs).stops)


def test_figure_absent_from_a_clean_run_stops():
    runs = corner_runs()
    del at(runs, "ff_cold", 1.0).figures["ac.ugb_mhz"]
    verdict = judge(runs)
    assert not verdict.passed


def test_no_corner_run_stops():
    assert not gate.judge([], LIMITS, GATE).passed


# crossings: a miss is listed, a run that cannot be judged stops

STORED = ROOT / "tests" / "fixtures" / "gate"
FS_HOT_LOW = check.Level("fs_hot_low", "fs", 125.0, 1.62, 0.3)
# the crossing built with its name and process swapped, which no kit section matches
SWAPPED = check.Level("fs", "fs_hot_low", 125.0, 1.62, 0.3)


def stored(name, level, log=None, code=None):
    """The outcome of a stored run folder, or of its log changed."""
    folder = STORED / name
    code = int((folder / "exit_code").read_text()) if code is None else code
    log = (folder / "ngspice.txt").read_text() if log is None else log
    return gate.outcome(level, True, code, log, netlist(), sizes.load(COMMITTED), folder)


def test_crossing_that_ran_and_missed_is_listed():
    runs = corner_runs() + [stored("fs_hot_low_vcm0.3", FS_HOT_LOW)]
    verdict = judge(runs)
    assert verdict.passed
    assert any("fs_hot_low vcm 0.30: headroom: input_pair (MP" in line for line in verdict.crossing_misses)
    assert "fs_hot_low vcm 0.30: gate dc_gain 60.15 dB, limit >= 88" in verdict.crossing_misses
    assert "fs_hot_low vcm 0.30: binding row dc_gain missed: 60.15 dB" in verdict.crossing_misses


def test_void_crossing_run_stops_naming_its_folder():
    runs = corner_runs() + [stored("swapped_vcm0.3", SWAPPED)]
    verdict = judge(runs)
    folder = STORED / "swapped_vcm0.3"
    assert not verdict.passed and not verdict.crossing_misses
    assert verdict.stops == [f"fs vcm 0.30: void crossing run in {folder}: fs vcm 0.30: ngspice exited 1; "
                             f"see {folder / 'ngspice.log'}"]
    assert gate.text(runs, verdict, GATE).splitlines()[-2] == "gate: STOPPED, 1 reason"


def cut_at_residuals(log, residual_out_mv):
    """The stored log as the servo check leaves it when the output's residual is out of range."""
    end = log.index("\n", log.index("residual_out_mv = ")) + 1
    head = re.sub(r"^residual_out_mv = .*$", f"residual_out_mv = {residual_out_mv}", log[:end], flags=re.M)
    return head + "Error: servo residual out of range so the run is void\n"


@pytest.mark.parametrize("change, reason", [
    ("no dc_gain_db", "ngspice printed no dc_gain_db"),
    ("no white_nv", "ngspice printed no white_nv"),
    ("residual", "ngspice exited 1; see"),
    ("residual, exit 0", "ngspice reported 'Error: servo residual out of range so the run is void'"),
    ("garbled", "ngspice printed no supply_current_ua"),
    ("unparsed", "ngspice printed no white_nv"),
])
def test_crossing_run_that_cannot_be_judged_stops(change, reason):
    log = (STORED / "fs_hot_low_vcm0.3" / "ngspice.txt").read_text()
    code = 0
    if change.startswith("no "):
        log = "\n".join(line for line in log.splitlines() if not line.startswith(change[3:]))
    elif change.startswith("residual"):
        log, code = cut_at_residuals(log, "5.000000e+00"), 0 if "exit 0" in change else 1
    elif change == "garbled":
        log = "garbled\n"
    else:
        log = log.replace("white_nv = 5.870772e+01", "white_nv = 5.87x")
    runs = corner_runs() + [stored("fs_hot_low_vcm0.3", FS_HOT_LOW, log, code)]
    verdict = judge(runs)
    assert not verdict.passed
    assert any(line.startswith(f"fs_hot_low vcm 0.30: void crossing run in {STORED / 'fs_hot_low_vcm0.3'}: ")
               and reason in line for line in verdict.stops)


@pytest.mark.parametrize("name, code", [("fs_hot_low_vcm0.3", 0), ("swapped_vcm0.3", 1)])
def test_size_stops_on_a_void_crossing_and_names_its_folder(monkeypatch, capsys, tmp_path, name, code):
    tables = ROOT / "build" / "tables"
    if not tables.exists():
        pytest.fail(f"{tables} is missing; run 'make tables' before the tests")
    runs = corner_runs() + [stored(name, FS_HOT_LOW if code == 0 else SWAPPED)]
    monkeypatch.setattr(gate, "run", lambda *args, **kwargs: runs)
    monkeypatch.chdir(ROOT)
    result = cli.main(["size", "targets/az1.yaml", "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "runs"),
                       "--tables", str(tables)])
    out, err = capsys.readouterr()
    print(out[-1500:], err)
    assert result == code
    assert (tmp_path / "out" / "az1.sizes.yaml").exists() is (code == 0)
    if code:
        assert f"arnsize size: fs vcm 0.30: void crossing run in {STORED / name}: " in err
        assert "no sizes were written" in err
    else:
        assert "crossing miss: fs_hot_low vcm 0.30: gate dc_gain 60.15 dB, limit >= 88" in out


# levels and decks

def test_levels_are_corners_and_crossings_at_both_inputs(monkeypatch):
    from arnsize import target

    monkeypatch.chdir(ROOT)
    loaded = target.load("targets/az1.yaml")
    found = gate.levels(loaded)
    corners = [level for level, crossing in found if not crossing]
    assert [(level.corner, level.vcm) for level in corners] == [(name, vcm) for name, *_ in CORNERS
                                                                for vcm in (0.3, 1.0)]
    assert len(found) == 2 * (3 + len(loaded.crossings))
    assert {level.reference for level, _ in found} == {0.8, 1.0, 1.2}


def test_crossing_level_carries_its_own_name_and_process(monkeypatch):
    monkeypatch.chdir(ROOT)
    loaded = target.load("targets/az1.yaml")
    found = [level for level, crossing in gate.levels(loaded) if crossing]
    wanted = [(item.name, item.process, item.temp, item.vdd, vcm, item.reference)
              for item in loaded.crossings for vcm in loaded.vcm_v]
    print(found[:2])
    assert [(level.corner, level.process, level.temp, level.vdd, level.vcm, level.reference)
            for level in found] == wanted
    assert ("fs_hot_low", "fs", 125.0, 1.62, 0.3, 1.0) in wanted


@pytest.mark.parametrize("reference, line", [(1.2, "iref vdd ibias 0.48u"), (0.8, "iref vdd ibias 0.32u"),
                                             (1.0, "iref vdd ibias 0.4u")])
def test_deck_scales_the_reference(reference, line):
    level = check.Level("ss_ref", "ss", 27.0, 1.8, 0.3, reference)
    deck = check.deck(level, netlist(), Path("az1.spice"), AZ1, offset=False)
    assert line in deck.splitlines()
    assert "alter @v.xdut.vmpag[dc]" not in deck


def test_deck_prints_the_operating_point_before_the_servo_check():
    deck = check.deck(check.Level("tt", "tt", 27.0, 1.8, 0.3), netlist(), Path("az1.spice"), AZ1)
    assert deck.index("print probe_xmsa1_gm") < deck.index("if residual_inn_mv")
    assert "probe_xmsa1_vdsat" in deck


# target records

@pytest.mark.parametrize("entry, message", [
    ("{figure: phase_margin, corner: ss_hot, vcm: 1.0, best: 40, record: x}", "is not a gate figure"),
    ("{figure: white_noise, corner: nokit_corner, vcm: 1.0, best: 45.69, record: x}", "is not a corner"),
    ("{figure: white_noise, corner: ss_hot, vcm: 1.0, best: 45.69}", "no record"),
    ("{figure: white_noise, corner: ss_hot, vcm: 1.0, best: .nan, record: x}", "best must be a finite number"),
    ("{figure: white_noise, corner: ss_hot, vcm: 1.0, best: 45.69, record: x, note: y}", "unknown keys note"),
    ("{figure: white_noise, corner: ss_hot, vcm: 1.0, best: 45.69, record: '  '}", "record must name"),
])
def test_bad_record_stops_the_sizing(monkeypatch, capsys, tmp_path, entry, message):
    monkeypatch.chdir(ROOT)
    path = tmp_path / "az1.yaml"
    path.write_text((ROOT / "targets" / "az1.yaml").read_text() + f"\nout_of_reach:\n  - {entry}\n")
    code = cli.main(["size", str(path), "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "runs"),
                     "--tables", str(tmp_path / "no_tables")])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and message in err and "out_of_reach[0]" in err
    assert not (tmp_path / "out").exists()


def test_record_list_must_be_a_list(monkeypatch, tmp_path):
    from arnsize import target

    monkeypatch.chdir(ROOT)
    path = tmp_path / "az1.yaml"
    path.write_text((ROOT / "targets" / "az1.yaml").read_text() + "\nout_of_reach: white_noise\n")
    with pytest.raises(target.TargetError, match="out_of_reach must be a list"):
        target.load(path)


def test_figure_sense():
    gain, noise = GATE.figures[0], GATE.figures[2]
    assert gain.missed(87.9) and not gain.missed(88.0) and gain.missed(math.nan)
    assert noise.missed(45.1) and not noise.missed(45.0) and noise.missed(math.inf)
    assert gain.no_worse(86.0, 85.0) and not gain.no_worse(84.0, 85.0)
    assert noise.no_worse(45.0, 45.69) and not noise.no_worse(46.0, 45.69)


def test_crossing_names_stay_apart(monkeypatch, tmp_path):
    from arnsize import target

    monkeypatch.chdir(ROOT)
    text = (ROOT / "targets" / "az1.yaml").read_text()
    path = tmp_path / "az1.yaml"
    path.write_text(text.replace("{name: ff_hot_low,", "{name: ss_cold_low,"))
    with pytest.raises(target.TargetError, match="crossings name ss_cold_low more than once"):
        target.load(path)
    path.write_text(text.replace("{name: ff_hot_low,", "{name: ss_hot,"))
    with pytest.raises(CheckError, match="has the name of a corner"):
        gate.levels(target.load(path))


# the tool writes sizes only past the gate

@pytest.mark.parametrize("noise, code", [(45.5, 1), (44.5, 0)])
def test_size_writes_sizes_only_past_the_gate(monkeypatch, capsys, tmp_path, noise, code):
    # the gate's runs are replaced by the committed run relabelled, so no ngspice starts
    tables = ROOT / "build" / "tables"
    if not tables.exists():
        pytest.fail(f"{tables} is missing; run 'make tables' before the tests")
    runs = corner_runs()
    at(runs, "ss_hot", 1.0).figures["noise.white_nv"] = noise
    monkeypatch.setattr(gate, "run", lambda *args, **kwargs: runs)
    monkeypatch.chdir(ROOT)
    report = tmp_path / "report.txt"
    result = cli.main(["size", "targets/az1.yaml", "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "runs"),
                       "--tables", str(tables), "--report", str(report)])
    out, err = capsys.readouterr()
    print(out[-3000:], err)
    assert result == code
    written = tmp_path / "out" / "az1.sizes.yaml"
    assert written.exists() is (code == 0)
    assert ("gate: STOPPED" in report.read_text()) is (code == 1)
    assert "gate of the target: dc_gain >= 88 dB, unity_gain_bandwidth >= 2.4 MHz, white_noise <= 45 nV/rtHz, " \
           "offset_sigma <= 1 mV, headroom >= 50 mV" in report.read_text().splitlines()
    if code == 0:
        assert written.read_text() == COMMITTED.read_text()
    else:
        assert "no sizes were written" in err


def test_headroom_table_orders_roles_and_marks_misses():
    log = set_line(LOG.read_text(), "probe_xmsa1_vds", "7.0e-02")
    report = gate.text(corner_runs(log), judge(corner_runs(log)), GATE)
    lines = report.splitlines()
    roles = [line.split()[0] for line in lines[lines.index("corners, vcm 0.3 V") + 2:] if line.strip()][:4]
    assert roles == ["tail", "input_pair", "sink", "degeneration"]
    assert any(line.startswith("sink") and line.split()[1] == "-10*" for line in lines)


# limit text in the report

def test_limit_text_of_a_lower_and_an_upper_limit():
    lower = target.GateFigure("dc_gain", "ac.dc_gain_db", low=88.0, unit="dB")
    upper = target.GateFigure("white_noise", "noise.white_nv", high=45.0, unit="nV/rtHz")
    print(f"lower {lower.limit!r}, upper {upper.limit!r}")
    assert lower.limit == ">= 88" and upper.limit == "<= 45"
    assert target.GateFigure("unity_gain_bandwidth", "ac.ugb_mhz", low=2.4, unit="MHz").limit == ">= 2.4"


def test_report_prints_each_gate_limit_in_its_header_and_stop_lines():
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures["ac.dc_gain_db"] = 87.5
    at(runs, "ff_cold", 1.0).figures["noise.white_nv"] = 45.5
    report = gate.text(runs, gate.judge(runs, LIMITS, GATE), GATE)
    print(report)
    lines = report.splitlines()
    header = next(line for line in lines if line.startswith("Simulated figures"))
    assert header.endswith("gate: dc_gain >= 88 dB, unity_gain_bandwidth >= 2.4 MHz, "
                           "white_noise <= 45 nV/rtHz, offset_sigma <= 1 mV")
    assert "stop: ss_hot vcm 0.30: gate dc_gain 87.5 dB, limit >= 88, and no record shows it out of reach" in lines
    assert "stop: ff_cold vcm 1.00: gate white_noise 45.5 nV/rtHz, limit <= 45, and no record shows it out of reach" \
        in lines
    assert "None" not in report


def test_crossing_miss_prints_its_limit():
    runs = corner_runs()
    crossing = dataclasses.replace(runs[0], level=check.Level("fs_hot_low", "fs", 125.0, 1.62, 0.3),
                                   crossing=True, figures=dict(runs[0].figures))
    crossing.figures["ac.ugb_mhz"] = 2.3
    runs.append(crossing)
    verdict = gate.judge(runs, LIMITS, GATE)
    print(verdict.crossing_misses)
    assert verdict.passed
    assert "fs_hot_low vcm 0.30: gate unity_gain_bandwidth 2.3 MHz, limit >= 2.4" in verdict.crossing_misses


# every figure of the gate comes from the target

GATE_LINES = {
    "dc_gain": ("  dc_gain: {min: 88, unit: dB}", "min", "dB", "ac.dc_gain_db"),
    "unity_gain_bandwidth": ("  unity_gain_bandwidth: {min: 2.4, unit: MHz}", "min", "MHz", "ac.ugb_mhz"),
    "white_noise": ("  white_noise: {max: 45, unit: nV/rtHz}", "max", "nV/rtHz", "noise.white_nv"),
    "offset_sigma": ("  offset_sigma: {max: 1.0, unit: mV}", "max", "mV", "offset.sigma_mv"),
    "headroom": ("  headroom: {min: 50, unit: mV}", "min", "mV", None),
}


def gate_with(tmp_path, name, value):
    """The gate of a copy of AZ1's target with one value changed."""
    line, sense, unit, _ = GATE_LINES[name]
    text = (ROOT / "targets" / "az1.yaml").read_text().replace("limits: signoff/", f"limits: {ROOT}/signoff/")
    assert line in text
    path = tmp_path / f"{name}.yaml"
    path.write_text(text.replace(line, f"  {name}: {{{sense}: {value}, unit: {unit}}}"))
    return target.load(path).gate


# the committed tt run gives 94.989 dB, 3.7834 MHz, 34.657 nV/rtHz, 0.6473 mV and 85.95 mV on the sink
@pytest.mark.parametrize("name, past, inside", [
    ("dc_gain", 94.99, 94.98), ("unity_gain_bandwidth", 3.784, 3.783), ("white_noise", 34.65, 34.66),
    ("offset_sigma", 0.647, 0.648), ("headroom", 86.0, 85.9),
])
def test_verdict_follows_each_gate_value_of_the_target(tmp_path, name, past, inside):
    runs = corner_runs()
    crossing = dataclasses.replace(runs[0], level=check.Level("fs_hot_low", "fs", 125.0, 1.62, 0.3), crossing=True)
    runs.append(crossing)
    assert gate.judge(runs, LIMITS, gate_with(tmp_path, name, inside)).passed
    rules = gate_with(tmp_path, name, past)
    verdict = gate.judge(runs, LIMITS, rules)
    report = gate.text(runs, verdict, rules)
    print(report)
    assert not verdict.passed
    assert f"gate of the target: {rules.text}" in report.splitlines()
    if name == "headroom":
        assert any(f"headroom: sink (MSA1) has 86 mV, below {past:g} mV" in line for line in verdict.stops)
        assert any(f"fs_hot_low vcm 0.30: headroom: sink (MSA1) has 86 mV, below {past:g} mV" in line
                   for line in verdict.crossing_misses)
        assert any(line.startswith("sink") and line.split()[1] == "86*" for line in report.splitlines())
        return
    figure = next(item for item in rules.figures if item.name == name)
    assert all(item.figures[figure.figure] == runs[0].figures[figure.figure] for item in runs)
    assert any(f"tt vcm 0.30: gate {name} " in line and f"limit {figure.limit}" in line for line in verdict.stops)
    assert f"fs_hot_low vcm 0.30: gate {name} {runs[0].figures[figure.figure]:.4g} {figure.unit}, " \
           f"limit {figure.limit}" in verdict.crossing_misses


def test_another_targets_gate_passes_what_its_rows_allow(tmp_path):
    # a gain of 87 dB at ss_hot stops AZ1's gate and passes the 86.5 dB of the other case
    other = (ROOT / "tests" / "cases" / "conditions" / "other.yaml").read_text()
    path = tmp_path / "other.yaml"
    path.write_text(other.replace("limits: signoff/", f"limits: {ROOT}/signoff/"))
    rules = target.load(path).gate
    runs = corner_runs()
    at(runs, "ss_hot", 0.3).figures["ac.dc_gain_db"] = 87.0
    verdict = gate.judge(runs, LIMITS, rules)
    print(gate.text(runs, verdict, rules))
    assert verdict.passed
    assert any("ss_hot vcm 0.30: gate dc_gain 87 dB, limit >= 88" in line for line in judge(runs).stops)
