"""Prediction check tests"""

import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from arnsize import cli, sizes, target
from arnsize.az1 import check, circuit
from arnsize.az1.check import CheckError, Comparison, Level
from arnsize.tables import mismatch
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures" / "check"
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
SIGNOFF_LOGS = [FIXTURES / f"signoff_sim_{bench}.txt" for bench in ("op", "ac", "noise", "offset")]
# the committed AZ1's bench conditions, read from its sizes file and target
AZ1 = benches.conditions_of(sizes.load(COMMITTED), target.load(ROOT / "targets" / "az1.yaml"))
LEVEL = Level("tt", "tt", 27, 1.8, 0.3)


def run_cli(capsys, argv):
    code = cli.main(argv)
    out, err = capsys.readouterr()
    print(out, err)
    return code, out, err


def netlist_text():
    loaded = sizes.load(COMMITTED)
    return circuit.spice(loaded).replace(" mult=1", "")


# tolerances

@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_relative_tolerance_on_both_sides(ratio, passed):
    item = Comparison("tt vcm 0.30", "ac.rout_mohm", "MOhm", 1000.0 * ratio, 1000.0)
    print(f"ratio {ratio}: error {item.error:+.4f}, passed {item.passed}")
    assert item.passed is passed


@pytest.mark.parametrize("offset_mv, passed", [(14.9, True), (15.1, False), (-14.9, True), (-15.1, False)])
def test_folding_node_tolerance_on_both_sides(offset_mv, passed):
    item = Comparison("tt vcm 0.30", "node fn", "V", 0.300 + offset_mv / 1e3, 0.300, absolute=0.015)
    assert item.passed is passed


@pytest.mark.parametrize("predicted, simulated", [(math.nan, 1.0), (1.0, math.nan), (1.0, 0.0), (math.inf, 1.0)])
def test_value_that_is_not_a_number_fails(predicted, simulated):
    assert not Comparison("tt vcm 0.30", "ac.ugb_mhz", "MHz", predicted, simulated).passed


def test_worst_picks_the_larger_error_in_both_orders():
    small = Comparison("tt vcm 0.30", "gm MPA", "uS", 10.5, 10.0)
    large = Comparison("ss_hot vcm 0.30", "gm MLB", "uS", 8.8, 10.0)
    for order in ([small, large], [large, small]):
        picked = check.worst(order)
        print(f"order {[item.figure for item in order]}: picked {picked['gm'].figure}")
        assert picked["gm"] is large


# miss lists

def result(predicted, simulated, signoff=None):
    return check.Result([Comparison("tt vcm 0.30", "ac.ugb_mhz", "MHz", 3.4, 3.6)], predicted, simulated, signoff)


MISSES = [("phase_margin", "ss_hot", 0.3), ("phase_margin", "tt", 0.3)]


def test_equal_miss_lists_pass():
    assert result(MISSES, list(MISSES), ["phase_margin"]).passed


@pytest.mark.parametrize("simulated", [MISSES[:1], MISSES + [("dc_gain", "ss_hot", 0.3)],
                                       [MISSES[0], ("phase_margin", "ff_cold", 0.3)]])
def test_miss_list_one_row_apart_fails(simulated):
    assert not result(MISSES, simulated).passed


@pytest.mark.parametrize("signoff", [[], ["dc_gain", "phase_margin"], ["dc_gain"]])
def test_signoff_rows_one_apart_fail(signoff):
    assert not result(MISSES, list(MISSES), signoff).passed


def test_missing_prediction_fails():
    missing = check.Result([], None, MISSES, unpredicted={("tt", 0.3): "no prediction: table"})
    assert not missing.passed and missing.lists_differ


# signoff sim logs

def test_signoff_logs_give_every_row():
    rows = check.signoff_rows(SIGNOFF_LOGS)
    print(rows)
    assert rows["phase_margin"] is True and rows["dc_gain"] is False and rows["offset"] is False
    assert {"supply_current", "white_noise", "flicker_corner", "dc_gain_range_edges"} <= set(rows)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row dc_gain, met", "row dc_gain, passed"), "unread row line"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("row ")), "no row lines"),
    (lambda text: text + "row dc_gain, met on the schematic: 90 dB\n", "given twice"),
])
def test_garbled_signoff_log_fails(tmp_path, change, message):
    path = tmp_path / "signoff_sim_ac.txt"
    path.write_text(change((FIXTURES / "signoff_sim_ac.txt").read_text()))
    with pytest.raises(CheckError, match=message):
        check.signoff_rows([path])


def test_missing_signoff_log_fails(tmp_path):
    with pytest.raises(CheckError, match="no signoff sim log"):
        check.signoff_rows([tmp_path / "absent.txt"])


# netlist with gate sources

def test_gate_sources_on_every_matched_side():
    text, found = check.gate_sources(netlist_text())
    print(f"groups {found}")
    for group in check.MATCHED:
        assert f"V{group}G {group.lower()}_gate " in text
    assert "XMPA1 fp mpa_gate tail tail " in text and "VMPAG mpa_gate inp dc 0" in text
    assert "XMLB1 xb mlb_gate vdd vdd " in text and "VMLBG mlb_gate d1 dc 0" in text
    assert found["MPA"] == 16 and found["MNN"] == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("XMPA3 ", "XQPA3 "), "unknown instance"),
    (lambda text: text.replace("XMPA3 fp inp ", "XMPA3 fp inn "), "has its gate on inn"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("XMLA")), "no instance of MLA"),
    (lambda text: text.replace(".ends", ".ends\nXMPA99 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt"), "outside"),
    (lambda text: "* empty\n", "no az1 subcircuit"),
])
def test_garbled_netlist_fails(change, message):
    with pytest.raises(CheckError, match=message):
        check.gate_sources(change(netlist_text()))


def test_deck_holds_noise_before_ac_and_a_source_alter_for_each_side():
    text, _ = check.gate_sources(netlist_text())
    deck = check.deck(LEVEL, text, Path("/x/az1.spice"), AZ1)
    assert deck.splitlines()[0] == "* AZ1 prediction check at tt, vcm 0.3 V"
    assert ".param vcm=0.3" in deck and ".param vcm=0.65" not in deck
    assert deck.index("\nnoise v(out) vinp") < deck.index("\nac dec ")
    for group in check.MATCHED:
        assert f"alter @v.xdut.v{group.lower()}g[dc] = 0.001" in deck
    assert deck.count("\nop\n") == 2 + len(check.MATCHED)


# parsed runs

def test_simulated_figures_of_a_committed_log():
    text, _ = check.gate_sources(netlist_text())
    found = check.simulated(check.parse((FIXTURES / "ngspice_tt_vcm0.3.txt").read_text()), LEVEL,
                            check.instance_names(text))
    print(found.figures)
    assert found.figures["ac.rout_mohm"] == pytest.approx(1100.4, rel=1e-3)
    assert found.sensitivity["MPA"] == pytest.approx(1.0, abs=0.01)
    assert found.sensitivity["MPB"] == pytest.approx(-1.0, abs=0.01)
    assert 0 < found.probes["xmnn1s2"]["vds"] < found.probes["xmnn1s1"]["vds"]


@pytest.mark.parametrize("name", ["white_nv", "node_fn", "gm_mla", "vos_mnb_mv", "probe_xmpa1_vds", "vos_base_mv"])
def test_log_missing_a_figure_fails(name):
    text, _ = check.gate_sources(netlist_text())
    lines = [line for line in (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text().splitlines()
             if not line.startswith(f"{name} ")]
    with pytest.raises(CheckError, match=f"printed no {name}"):
        check.simulated(check.parse("\n".join(lines)), LEVEL, check.instance_names(text))


def test_servo_that_leaves_the_output_off_fails():
    text, _ = check.gate_sources(netlist_text())
    log = (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text()
    log = "\n".join("out_msa_mv = 1.2" if line.startswith("out_msa_mv ") else line for line in log.splitlines())
    with pytest.raises(CheckError, match="servo left 1.2 mV"):
        check.simulated(check.parse(log), LEVEL, check.instance_names(text))


def below_sweep_line():
    """The line that the noise bench echoes when the density never reaches the corner within its sweep."""
    echoed = [line.strip().removeprefix("echo ") for line in benches.ANALYSES["noise"].splitlines()
              if "corner_khz not measured" in line]
    assert len(echoed) == 1
    return echoed[0]


def test_corner_below_the_noise_sweep_stops_as_undecided():
    text, _ = check.gate_sources(netlist_text())
    log = (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text()
    log = "\n".join(below_sweep_line() if line.startswith("corner_khz ") else line for line in log.splitlines())
    found = check.parse(log)
    assert "corner_khz" not in found and found["corner_below_hz"] == benches.NOISE_START_HZ
    with pytest.raises(CheckError, match=f"undecided, .* no 1/f corner above {benches.NOISE_START_HZ:g} Hz"):
        check.simulated(found, LEVEL, check.instance_names(text))


def test_garbled_below_sweep_line_is_a_missing_corner():
    text, _ = check.gate_sources(netlist_text())
    log = (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text()
    garbled = below_sweep_line().replace(" Hz", "")
    log = "\n".join(garbled if line.startswith("corner_khz ") else line for line in log.splitlines())
    with pytest.raises(CheckError, match="printed no corner_khz"):
        check.simulated(check.parse(log), LEVEL, check.instance_names(text))


def test_offset_sensitivity_is_per_millivolt_at_any_step(monkeypatch):
    """At the product's 1 mV step the step cancels out of the sensitivity, so hold it at a 2 mV step."""
    text, _ = check.gate_sources(netlist_text())
    log = (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text()
    base = check.parse(log)["vos_base_mv"]
    moved = {"vos_mpa_mv": base + 2.0, "vos_mpb_mv": base - 2.0, "vos_msa_mv": base + 0.5}
    log = "\n".join(f"{line.split()[0]} = {moved[line.split()[0]]!r}" if line.split()[:1] and
                    line.split()[0] in moved else line for line in log.splitlines())
    monkeypatch.setattr(check, "GATE_SOURCE_V", 2e-3)
    found = check.simulated(check.parse(log), LEVEL, check.instance_names(text))
    print({group: found.sensitivity[group] for group in ("MPA", "MPB", "MSA")})
    assert found.sensitivity["MPA"] == pytest.approx(1.0, rel=1e-9)
    assert found.sensitivity["MPB"] == pytest.approx(-1.0, rel=1e-9)
    assert found.sensitivity["MSA"] == pytest.approx(0.25, rel=1e-9)


# offset sum against a hand calculation

def test_offset_sum_of_the_pair_alone():
    loaded = sizes.load(COMMITTED)
    pair = loaded.devices["input_pair"]
    sensitivity = {group: 0.0 for group in check.MATCHED}
    sensitivity.update(MPA=1.0, MPB=-1.0)
    side = mismatch.sigma_vth(pair.model, pair.length_um, pair.finger_width_um) / math.sqrt(pair.fingers)
    hand = math.sqrt(2) * side * 1e3
    print(f"pair alone: {check.offset_sigma(loaded, sensitivity):.4f} mV, hand {hand:.4f} mV")
    assert check.offset_sigma(loaded, sensitivity) == pytest.approx(hand, rel=1e-9)


def test_offset_sum_weights_each_side_by_its_own_spread():
    loaded = sizes.load(COMMITTED)
    sensitivity = {group: 0.0 for group in check.MATCHED}
    sensitivity["MLA"] = 0.25
    mirror = loaded.devices["mirror"]
    hand = 0.25 * mismatch.sigma_vth(mirror.model, mirror.length_um, mirror.finger_width_um) \
        / math.sqrt(mirror.fingers) * 1e3
    assert check.offset_sigma(loaded, sensitivity) == pytest.approx(hand, rel=1e-9)


# command line

def test_garbled_sizes_file_fails(capsys, tmp_path):
    path = tmp_path / "az1.sizes.yaml"
    path.write_text("devices: [input_pair: {fingers: 10\n")
    code, _, err = run_cli(capsys, ["check", str(path)])
    assert code == 2 and "not valid YAML" in err


def test_missing_table_fails_before_any_run(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    code, _, err = run_cli(capsys, ["check", str(COMMITTED), "--tables", str(tmp_path / "no_tables"),
                                    "--folder", str(tmp_path / "runs")])
    assert code == 2 and "arnsize:" in err
    assert not list((tmp_path / "runs").glob("*/check.sp"))


def test_missing_netlist_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    code, _, err = run_cli(capsys, ["check", str(COMMITTED), "--netlist", str(tmp_path / "absent.spice"),
                                    "--folder", str(tmp_path / "runs")])
    assert code == 2 and "no schematic netlist" in err


def test_sizes_without_target_fails(capsys, tmp_path):
    path = tmp_path / "az1.sizes.yaml"
    path.write_text("\n".join(line for line in COMMITTED.read_text().splitlines() if not line.startswith("target:")))
    code, _, err = run_cli(capsys, ["check", str(path)])
    assert code == 2 and "names no target" in err


def test_run_without_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    text, _ = check.gate_sources(netlist_text())
    with pytest.raises(CheckError, match="ngspice is not on PATH"):
        check.run(LEVEL, text, tmp_path / "az1.spice", tmp_path / "run", AZ1)


def test_gain_that_never_crosses_leaves_ugb_out():
    text, _ = check.gate_sources(netlist_text())
    lines = [line for line in (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text().splitlines()
             if not line.startswith(("ugb_mhz ", "phase_margin_deg "))]
    found = check.simulated(check.parse("\n".join(lines)), LEVEL, check.instance_names(text))
    assert "ac.ugb_mhz" not in found.figures and "ac.phase_margin_deg" not in found.figures
    assert "ac.dc_gain_db" in found.figures


# phase margin

@pytest.mark.parametrize("offset_deg, passed", [(5.1, False), (-5.1, False), (4.9, True), (-4.9, True)])
def test_phase_margin_tolerance_on_both_sides(offset_deg, passed):
    item = Comparison("tt vcm 0.30", "ac.phase_margin_deg", "deg", 31.5 + offset_deg, 31.5,
                      absolute=check.PHASE_TOLERANCE_DEG)
    print(f"{offset_deg:+g} deg: error {item.shown()}, passed {item.passed}")
    assert item.passed is passed


def fixture_run(drop=(), change=None):
    """The committed log's figures, with some lines left out or rewritten."""
    text, _ = check.gate_sources(netlist_text())
    lines = []
    for line in (FIXTURES / "ngspice_tt_vcm0.3.txt").read_text().splitlines():
        if line.startswith(tuple(f"{name} " for name in drop)):
            continue
        if change and line.startswith(change[0] + " "):
            line = change[1]
        lines.append(line)
    return check.simulated(check.parse("\n".join(lines)), LEVEL, check.instance_names(text))


def predicted_like(found, phase_margin):
    """A prediction that agrees with a run in every held figure but the phase margin."""
    figures = dict(found.figures)
    figures["ac.phase_margin_deg"] = phase_margin
    figures["offset.sigma_mv"] = check.offset_sigma(sizes.load(COMMITTED), found.sensitivity)
    return SimpleNamespace(points={}, figures=figures, nodes=dict(found.nodes))


@pytest.mark.parametrize("offset_deg, passed", [(5.1, False), (-5.1, False), (4.9, True), (-4.9, True)])
def test_compare_holds_the_phase_margin_to_the_ac_run(offset_deg, passed):
    found = fixture_run()
    simulated_margin = found.figures["ac.phase_margin_deg"]
    items = check.compare(LEVEL, predicted_like(found, simulated_margin + offset_deg), found, sizes.load(COMMITTED))
    margin = [item for item in items if item.figure == "ac.phase_margin_deg"]
    print(f"simulated {simulated_margin:.3f} deg, predicted {margin[0].predicted:.3f}: {margin[0].shown()}")
    assert len(margin) == 1 and margin[0].absolute == 5.0
    assert margin[0].passed is passed
    assert all(item.passed for item in items if item is not margin[0])


def test_gain_that_never_crosses_stops_as_undecided():
    found = fixture_run(drop=("ugb_mhz", "phase_margin_deg"))
    with pytest.raises(CheckError, match="undecided"):
        check.compare(LEVEL, predicted_like(found, 30.0), found, sizes.load(COMMITTED))


@pytest.mark.parametrize("drop, change, message", [
    (("phase_margin_deg",), None, "printed ugb_mhz without phase_margin_deg"),
    ((), ("phase_margin_deg", "phase_margin_deg = 2.8x57e+01"), "printed ugb_mhz without phase_margin_deg"),
    (("ugb_mhz",), None, "printed phase_margin_deg without ugb_mhz"),
    (("dc_gain_db",), None, "printed no dc_gain_db"),
    (("rout_mohm",), None, "printed no rout_mohm"),
    ((), ("dc_gain_db", "dc_gain_db          =  nan"), "printed no dc_gain_db"),
])
def test_garbled_or_missing_ac_result_stops(drop, change, message):
    with pytest.raises(CheckError, match=message):
        fixture_run(drop=drop, change=change)


def test_continuation_lines_are_read_as_one_instance():
    flat = netlist_text()
    wrapped = flat.replace(" ad=", "\n+ ad=").replace(" mult=", "\n+ mult=")
    print(wrapped.splitlines()[1:4])
    assert wrapped.count("\n+ ") > 100
    assert check.gate_sources(wrapped)[1] == check.gate_sources(flat)[1]
    assert check.instance_names(wrapped) == check.instance_names(flat)
    with pytest.raises(CheckError, match="continuation line with nothing to continue"):
        check.gate_sources("+ ad=1\n" + flat)
