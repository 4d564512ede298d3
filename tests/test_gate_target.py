"""The gate block of a target file"""

import math
from pathlib import Path

import pytest

from arnsize import cli, target

ROOT = Path(__file__).resolve().parents[1]
AZ1_TARGET = ROOT / "targets" / "az1.yaml"
LIMITS = ROOT / "signoff" / "az1.limits.toml"
OTHER = ROOT / "tests" / "cases" / "conditions" / "other.yaml"
LINES = {
    "dc_gain": "  dc_gain: {min: 88, unit: dB}\n",
    "unity_gain_bandwidth": "  unity_gain_bandwidth: {min: 2.4, unit: MHz}\n",
    "white_noise": "  white_noise: {max: 45, unit: nV/rtHz}\n",
    "offset_sigma": "  offset_sigma: {max: 1.0, unit: mV}\n",
    "headroom": "  headroom: {min: 50, unit: mV}\n",
}
# the gain that a 2 mV integrator offset needs to leave 100 nV at the input
RIPPLE_GAIN_DB = 20 * math.log10(2e-3 / 100e-9)


def target_text(limits=LIMITS, **lines):
    """AZ1's target with some gate lines replaced (None drops a line), naming a limits file by its whole path."""
    text = AZ1_TARGET.read_text().replace("limits: signoff/az1.limits.toml", f"limits: {limits}")
    for name, line in lines.items():
        assert LINES[name] in text, name
        text = text.replace(LINES[name], "" if line is None else f"  {name}: {line}\n")
    return text


def limits_with(tmp_path, old=None, new=None, extra=""):
    """A copy of AZ1's limits with one line changed or rows added, as a test input."""
    text = LIMITS.read_text()
    if old is not None:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.limits.toml"
    path.write_text(text + extra)
    return path


def load(tmp_path, text):
    path = tmp_path / "case.yaml"
    path.write_text(text)
    return target.load(path)


def refused(tmp_path, capsys, text):
    """The message with which `arnsize size` refuses a target, after checking its exit code and outputs."""
    path = tmp_path / "case.yaml"
    path.write_text(text)
    code = cli.main(["size", str(path), "--out", str(tmp_path / "out"), "--folder", str(tmp_path / "runs"),
                     "--tables", str(tmp_path / "no_tables")])
    err = capsys.readouterr().err
    print(err)
    assert code == 2
    assert not (tmp_path / "out").exists()
    return err


# AZ1's gate and another target's

def whole(tmp_path, path):
    """A target of the repository, loaded from a copy that names the limits file by its whole path."""
    copy = tmp_path / path.name
    copy.write_text(path.read_text().replace("limits: signoff/az1.limits.toml", f"limits: {LIMITS}"))
    return target.load(copy)


def test_az1_gate_is_read_from_its_target(tmp_path):
    loaded = whole(tmp_path, AZ1_TARGET)
    print(loaded.gate.text)
    assert [(figure.name, figure.low, figure.high, figure.unit) for figure in loaded.gate.figures] == [
        ("dc_gain", 88.0, None, "dB"), ("unity_gain_bandwidth", 2.4, None, "MHz"),
        ("white_noise", None, 45.0, "nV/rtHz"), ("offset_sigma", None, 1.0, "mV")]
    assert loaded.gate.headroom_mv == 50.0 and loaded.gate.headroom_v == pytest.approx(0.050)
    assert loaded.gate.text == ("dc_gain >= 88 dB, unity_gain_bandwidth >= 2.4 MHz, white_noise <= 45 nV/rtHz, "
                                "offset_sigma <= 1 mV, headroom >= 50 mV")


def test_other_target_reads_back_its_own_gate(tmp_path):
    loaded = whole(tmp_path, OTHER)
    print(f"{OTHER.name}: {loaded.gate.text}")
    assert loaded.gate.text == ("dc_gain >= 86.5 dB, unity_gain_bandwidth >= 2.05 MHz, white_noise <= 49 nV/rtHz, "
                                "offset_sigma <= 1.08 mV, headroom >= 40 mV")
    assert loaded.gate.headroom_v == pytest.approx(0.040)


# a block that cannot be read

@pytest.mark.parametrize("change, message", [
    ("drop", "no gate block"),
    ("gate: 88\n", "gate must be a mapping of figures"),
    ("missing", "gate has no white_noise"),
    ("unknown", "gate has unknown figure phase_margin"),
    ("dc_gain: 88", "gate.dc_gain must be a mapping such as {min: 1, unit: dB}"),
    ("dc_gain: {max: 88, unit: dB}", "gate.dc_gain takes min and unit, not max"),
    ("dc_gain: {unit: dB}", "gate.dc_gain has no min"),
    ("unity_gain_bandwidth: {min: 2400, unit: kHz}", "gate.unity_gain_bandwidth must be in MHz, not 'kHz'"),
    ("white_noise: {max: 45}", "gate.white_noise must be in nV/rtHz, not None"),
    ("dc_gain: {min: 88 dB, unit: dB}", "gate.dc_gain: min must be a number, not '88 dB'"),
    ("offset_sigma: {max: .nan, unit: mV}", "gate.offset_sigma: max must be a number, not nan"),
    ("headroom: {min: true, unit: mV}", "gate.headroom: min must be a number, not True"),
    ("headroom: {min: 0, unit: mV}", "gate.headroom: min 0 mV must be above 0"),
    ("headroom: {min: -50, unit: mV}", "gate.headroom: min -50 mV must be above 0"),
    ("white_noise: {max: -45, unit: nV/rtHz}", "gate.white_noise: max -45 nV/rtHz must be above 0"),
])
def test_unreadable_gate_is_refused(tmp_path, capsys, change, message):
    text = target_text()
    block = text[text.index("gate:\n"):text.index("\n\n", text.index("gate:\n")) + 1]
    if change == "drop":
        text = text.replace(block, "")
    elif change == "missing":
        text = text.replace(LINES["white_noise"], "")
    elif change == "unknown":
        text = text.replace(block, block + "  phase_margin: {min: 45, unit: deg}\n")
    elif change.startswith("gate:"):
        text = text.replace(block, change)
    else:
        name = change.split(":")[0]
        text = text.replace(LINES[name], f"  {change}\n")
    err = refused(tmp_path, capsys, text)
    assert message in err and "case.yaml" in err


def test_positive_headroom_just_inside_is_read(tmp_path):
    assert load(tmp_path, target_text(headroom="{min: 0.1, unit: mV}")).gate.headroom_mv == 0.1


# each figure strictly tighter than the binding rows it stands for

@pytest.mark.parametrize("name, past, inside, row", [
    ("dc_gain", 86.02, 86.03, "integrator_ripple"),
    ("unity_gain_bandwidth", 2.0, 2.001, "unity_gain_bandwidth"),
    ("white_noise", 50.0, 49.99, "white_noise"),
    ("offset_sigma", 1.0811, 1.081, "offset"),
])
def test_figure_must_be_tighter_than_its_row(tmp_path, capsys, name, past, inside, row):
    unit = {"dc_gain": "dB", "unity_gain_bandwidth": "MHz", "white_noise": "nV/rtHz", "offset_sigma": "mV"}[name]
    sense = "max" if name in ("white_noise", "offset_sigma") else "min"
    loaded = load(tmp_path, target_text(**{name: f"{{{sense}: {inside}, unit: {unit}}}"}))
    figure = next(item for item in loaded.gate.figures if item.name == name)
    assert (figure.low if sense == "min" else figure.high) == inside
    err = refused(tmp_path, capsys, target_text(**{name: f"{{{sense}: {past}, unit: {unit}}}"}))
    assert f"gate.{name} {past:g} {unit} is not tighter than the bound that the {row} row asks" in err


def test_ripple_row_gain_is_20_log10_of_the_offset_over_the_limit(tmp_path, capsys):
    print(f"ripple row gain {RIPPLE_GAIN_DB:.4f} dB")
    assert RIPPLE_GAIN_DB == pytest.approx(86.0206, abs=1e-4)
    err = refused(tmp_path, capsys, target_text(dc_gain="{min: 80, unit: dB}"))
    assert "86.02 dB, the gain at which a 2 mV integrator offset leaves 100 nV" in err
    load(tmp_path, target_text(dc_gain=f"{{min: {RIPPLE_GAIN_DB + 0.001:.4f}, unit: dB}}"))


def test_gain_is_held_to_the_gain_row_where_it_binds(tmp_path, capsys):
    # a looser ripple row (1000 nV asks 66.02 dB) leaves the 75 dB gain row binding
    limits = limits_with(tmp_path, 'figure = "ac.ripple_nv"\nmax = 100', 'figure = "ac.ripple_nv"\nmax = 1000')
    load(tmp_path, target_text(limits, dc_gain="{min: 75.01, unit: dB}"))
    err = refused(tmp_path, capsys, target_text(limits, dc_gain="{min: 75, unit: dB}"))
    assert "gate.dc_gain 75 dB is not tighter than the bound that the dc_gain row asks" in err


NOISE_HOT = """
[[spec]]
name = "white_noise_hot"
figure = "noise.white_nv"
max = 44
unit = "nV/rtHz"
corners = ["ss_hot"]
at = {vcm = [0.3, 1.0]}
"""


@pytest.mark.parametrize("hot_first", [True, False])
def test_row_at_one_corner_binds_in_either_order(tmp_path, capsys, hot_first):
    # a tighter row judged at ss_hot alone, before or after the row of every corner
    text = LIMITS.read_text()
    start = text.index('[[spec]]\nname = "white_noise"\n')
    noise = text[start:text.index("\n\n", start) + 2]
    rows = NOISE_HOT + "\n" + noise if hot_first else noise + NOISE_HOT
    path = tmp_path / "hot.limits.toml"
    path.write_text(text.replace(noise, "") + "\n" + rows)
    load(tmp_path, target_text(path, white_noise="{max: 43.9, unit: nV/rtHz}"))
    err = refused(tmp_path, capsys, target_text(path, white_noise="{max: 45, unit: nV/rtHz}"))
    assert "gate.white_noise 45 nV/rtHz is not tighter than the bound that the white_noise_hot row asks at " \
           "ss_hot: 44 nV/rtHz" in err


def test_stretch_row_does_not_bind_the_gate(tmp_path):
    limits = limits_with(tmp_path, extra=NOISE_HOT.replace('corners = ["ss_hot"]', "stretch = true"))
    assert load(tmp_path, target_text(limits)).gate.figures[2].high == 45.0


@pytest.mark.parametrize("low, high", [(-2, 4), (-4, 2)])
def test_offset_room_is_the_nearer_bound_in_either_order(tmp_path, capsys, low, high):
    # the 2 mV side sets the room, 0.5405 mV of sigma
    limits = limits_with(tmp_path, "min = -4\nmax = 4", f"min = {low}\nmax = {high}")
    load(tmp_path, target_text(limits, offset_sigma="{max: 0.54, unit: mV}"))
    err = refused(tmp_path, capsys, target_text(limits, offset_sigma="{max: 0.541, unit: mV}"))
    assert "0.5405 mV, its 2 mV over 3.7" in err


def test_offset_row_that_excludes_zero_refuses_any_sigma(tmp_path, capsys):
    limits = limits_with(tmp_path, "min = -4\nmax = 4", "min = 1\nmax = 4")
    err = refused(tmp_path, capsys, target_text(limits, offset_sigma="{max: 0.01, unit: mV}"))
    assert "0 mV, its 0 mV over 3.7" in err


def test_garbled_limits_are_refused_with_the_gate(tmp_path, capsys):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text("[[spec]]\nfigure = 3\n")
    err = refused(tmp_path, capsys, target_text(limits))
    assert "garbled [[spec]] entry" in err
