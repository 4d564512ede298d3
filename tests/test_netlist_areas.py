"""Drain and source areas of the cell netlists"""

import re
from pathlib import Path

import pytest

from arnsize import sizes
from arnsize.az1 import circuit
from arnsize.az1.circuit import AREA_KEYS, NetlistError

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
CELL_NETLIST = ROOT / "build" / "az1" / "az1.spice"
PAIR_NETLIST = ROOT / "build" / "az1" / "az1_input_pair.spice"

# one finger as xschem writes it from the kit's symbol outside LVS mode, and as circuit.spice writes it
XSCHEM_FINGER = ("XMPA1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt L=6 W=10 nf=1 "
                 "ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
                 "pd='2*int((nf+1)/2) * (W/nf + 0.29)'\n"
                 "+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
PLAIN_FINGER = ("XMPA1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt L=6 W=10 nf=1 "
                "ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=1")
FINGERS = {"xschem": XSCHEM_FINGER, "plain": PLAIN_FINGER}


def subcircuit(*lines, name="az1"):
    return "\n".join([f".subckt {name} vdd vss inp inn out ibias", *lines, ".ends"]) + "\n"


def without(line, key):
    """The instance line with one parameter taken out."""
    changed = re.sub(rf"\s{key}=('[^']*'|\S+)", "", line)
    assert changed != line
    return changed


def read_built(path, target):
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run 'make {target}'")
    return path.read_text()


# built netlists

def test_cell_netlist_carries_the_kit_areas():
    text = read_built(CELL_NETLIST, "netlists")
    found = circuit.netlist_instances(text)
    expected = circuit.instances(sizes.load(COMMITTED))
    print(f"{CELL_NETLIST.relative_to(ROOT)}: {len(found)} instances, {len(expected)} in the committed sizes")
    assert sorted(item.name.upper() for item in found) == sorted(f"X{item.name}" for item in expected)
    widths = {f"X{item.name}": item.width_um for item in expected}
    for item in found:
        assert item.parameters.get("nf") == "1", f"{item.name} is not a single finger"
        assert float(item.parameters["w"]) == widths[item.name.upper()], f"{item.name} has another width"
    misses = circuit.area_misses(text)
    assert not misses, "\n".join(misses)


def test_pair_netlist_carries_the_kit_areas():
    text = read_built(PAIR_NETLIST, "pair")
    found = circuit.netlist_instances(text, "az1_input_pair")
    print(f"{PAIR_NETLIST.relative_to(ROOT)}: {', '.join(item.name for item in found)}")
    misses = circuit.area_misses(text, "az1_input_pair")
    assert not misses, "\n".join(misses)


def test_plain_netlist_carries_the_kit_areas():
    loaded = sizes.load(COMMITTED)
    text = circuit.spice(loaded)
    found = circuit.netlist_instances(text)
    print(f"circuit.spice: {len(found)} instances")
    assert len(found) == len(circuit.instances(loaded))
    assert circuit.area_misses(text) == []
    first_input = next(line for line in text.splitlines() if line.startswith("XMPA1 "))
    assert " W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 mult=1" in first_input


# kit formulas

@pytest.mark.parametrize("width, expected", [
    (4.0, {"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58, "nrd": 0.0725, "nrs": 0.0725}),
    (1.0, {"ad": 0.29, "as": 0.29, "pd": 2.58, "ps": 2.58, "nrd": 0.29, "nrs": 0.29})])
def test_single_finger_areas(width, expected):
    found = circuit.finger_areas(width)
    print(f"W={width:g}: {found}")
    assert found == pytest.approx(expected, rel=1e-12)


def test_two_finger_expressions_match_the_formulas():
    line = XSCHEM_FINGER.replace("W=10 nf=1", "W=10 nf=2")
    assert circuit.area_misses(subcircuit(line)) == []
    assert circuit.finger_areas(10.0, 2) == pytest.approx(
        {"ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16, "nrd": 0.029, "nrs": 0.029}, rel=1e-12)


# misses

@pytest.mark.parametrize("form", FINGERS)
def test_whole_finger_passes(form):
    assert circuit.area_misses(subcircuit(FINGERS[form])) == []


@pytest.mark.parametrize("key", AREA_KEYS)
@pytest.mark.parametrize("form", FINGERS)
def test_finger_without_one_area_is_missed(form, key):
    misses = circuit.area_misses(subcircuit(without(FINGERS[form], key)))
    print(misses)
    assert misses == [f"netlist line 2: XMPA1 has no {key}"]


@pytest.mark.parametrize("form, value", [("xschem", "'int((nf+1)/2) * W/nf * 0.30'"), ("plain", "3.0")])
def test_wrong_drain_area_is_missed(form, value):
    line = re.sub(r"\sad=('[^']*'|\S+)", f" ad={value}", FINGERS[form])
    misses = circuit.area_misses(subcircuit(line))
    print(misses)
    assert len(misses) == 1 and "XMPA1 has ad=3, the kit gives 2.9 for W=10" in misses[0]


@pytest.mark.parametrize("ratio, passed", [(1 + 2e-5, False), (1 - 2e-5, False), (1 + 5e-6, True), (1 - 5e-6, True)])
def test_area_tolerance_on_both_sides(ratio, passed):
    line = PLAIN_FINGER.replace("ad=2.9 ", f"ad={2.9 * ratio!r} ")
    misses = circuit.area_misses(subcircuit(line))
    print(f"ratio {ratio!r}: {misses}")
    assert (misses == []) is passed


def test_lvs_mode_netlist_misses_every_area():
    line = "XMPA1 fp inp tail tail sky130_fd_pr__pfet_01v8_lvt L=6 W=10 nf=1 m=1"
    assert circuit.area_misses(subcircuit(line)) == [f"netlist line 2: XMPA1 has no {key}" for key in AREA_KEYS]


# unreadable netlists

@pytest.mark.parametrize("text, message", [
    ("", "no subcircuit az1"),
    (subcircuit(PLAIN_FINGER, name="az2"), "no subcircuit az1"),
    (subcircuit(PLAIN_FINGER).replace(".ends\n", ""), "has no .ends"),
    (subcircuit("* empty"), "has no instances"),
    (subcircuit(PLAIN_FINGER.replace(" fp inp", " inp")), "needs four nets and a model"),
    (subcircuit(PLAIN_FINGER.replace(" W=10", "")), "has no W"),
    (subcircuit(PLAIN_FINGER.replace(" nf=1", "")), "has no nf"),
    (subcircuit(PLAIN_FINGER.replace("W=10", "W=0")), "is no device"),
    (subcircuit(PLAIN_FINGER.replace("ad=2.9", "ad=2.9p")), "cannot"),
    (subcircuit(PLAIN_FINGER.replace("ad=2.9", "ad=2.9 2.9")), "cannot read"),
    (subcircuit(XSCHEM_FINGER.replace("* W/nf * 0.29' as", "* Wd/nf * 0.29' as")), "cannot evaluate"),
    (subcircuit(XSCHEM_FINGER.replace("'0.29 / W' nrs", "'0.29 / (W - 10)' nrs")), "division by zero"),
    (subcircuit(PLAIN_FINGER + " as=2.9"), "gives as twice"),
    (subcircuit("R1 out vss 1k"), "is not a transistor"),
    ("+ ad=1\n" + subcircuit(PLAIN_FINGER), "nothing to continue")])
def test_garbled_netlist_stops(text, message):
    with pytest.raises(NetlistError, match=message) as caught:
        circuit.area_misses(text)
    print(caught.value)
