"""Sizes file reader tests"""

from pathlib import Path

import pytest

from arnsize import sizes

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"

GOOD = """\
circuit: az1
kit: sky130A
origin: starting point
devices:
  input_pair:
    model: sky130_fd_pr__pfet_01v8_lvt
    fingers: 10
    finger_width_um: 10
    length_um: 4
    rows: 2
"""


def write(tmp_path, text):
    path = tmp_path / "case.sizes.yaml"
    path.write_text(text)
    return path


def test_committed_sizes_read():
    loaded = sizes.load(COMMITTED)
    print(f"read {COMMITTED.name}: {loaded.pair}")
    assert loaded.origin == "arnsize size"
    assert loaded.pair.fingers == 16
    assert loaded.pair.finger_width_um == 10.0
    assert loaded.pair.device_area_um2 == pytest.approx(960.0)


def test_good_case_reads(tmp_path):
    assert sizes.load(write(tmp_path, GOOD)).pair.length_um == 4.0


def test_length_at_the_minimum_passes(tmp_path):
    text = GOOD.replace("length_um: 4", "length_um: 0.35")
    assert sizes.load(write(tmp_path, text)).pair.length_um == 0.35


@pytest.mark.parametrize("old, new, message", [
    ("length_um: 4", "length_um: 0.345", "below the kit's 0.35"),
    ("finger_width_um: 10", "finger_width_um: 0.415", "below the kit's 0.42"),
    ("finger_width_um: 10", "finger_width_um: 10.002", "off the 0.005 um grid"),
    ("fingers: 10", "fingers: 9", "do not split evenly"),
    ("fingers: 10", "fingers: 10.5", "whole number"),
    ("rows: 2", "rows: 4", "2 mirrored rows"),
    ("kit: sky130A", "kit: nokit", "not on this machine"),
    ("model: sky130_fd_pr__pfet_01v8_lvt", "model: sky130_fd_pr__nfet_01v8", "is not one of"),
    ("length_um: 4", "length_um: four", "must be a number"),
])
def test_bad_value_fails(tmp_path, old, new, message):
    with pytest.raises(sizes.SizesError, match=message):
        sizes.load(write(tmp_path, GOOD.replace(old, new)))


def test_missing_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="no such sizes file"):
        sizes.load(tmp_path / "absent.yaml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="not valid YAML"):
        sizes.load(write(tmp_path, "devices: [input_pair: {fingers: 10\n"))


def test_list_instead_of_mapping_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="not a mapping"):
        sizes.load(write(tmp_path, "- 1\n- 2\n"))


def test_missing_pair_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="input_pair"):
        sizes.load(write(tmp_path, GOOD.split("devices:")[0] + "devices: {}\n"))


CASCODE = "  nmos_cascode: {model: sky130_fd_pr__nfet_01v8, fingers: 2, finger_width_um: 4, length_um: LENGTH}\n"


def test_nfet_at_the_kit_minimum_passes(tmp_path):
    loaded = sizes.load(write(tmp_path, GOOD + CASCODE.replace("LENGTH", "0.15")))
    assert loaded.devices["nmos_cascode"].length_um == 0.15


def test_nfet_below_the_kit_minimum_fails(tmp_path):
    with pytest.raises(sizes.SizesError, match="below the kit's 0.15"):
        sizes.load(write(tmp_path, GOOD + CASCODE.replace("LENGTH", "0.145")))
