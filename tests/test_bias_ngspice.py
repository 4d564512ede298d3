"""AZ1 bias solve against ngspice"""

import math
import shutil
from pathlib import Path

import pytest

import built_az1
from arnsize import sizes
from arnsize.az1 import check, circuit, predict, report
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "az1" / "az1.spice"
THREE_STACK = ROOT / "tests" / "cases" / "bias" / "ncas_three.sizes.yaml"
NODES = ("ibias", "pbias", "pcas", "ncas", "fn", "fp", "d1", "tail")
# At tt, vcm 0.3 V the committed bias solve lands within 1.7 mV of ngspice on every node (d1 is the
# worst). The ncas stack solved as one diode of the stack's whole length puts ncas 9.2 mV and fn and
# fp 8.8 mV low, so 5 mV sits between the two.
TOLERANCE_V = 5e-3


def misses(predicted, simulated, tolerance=TOLERANCE_V):
    """Every node further than the tolerance from ngspice, with its difference; a node that either side
    lacks, or that is not a number, is a miss."""
    found = {}
    for node in NODES:
        if node not in predicted or node not in simulated:
            found[node] = math.nan
            continue
        difference = predicted[node] - simulated[node]
        if not math.isfinite(difference) or abs(difference) > tolerance:
            found[node] = difference
    return found


def compare_at_tt(tmp_path, sized, netlist):
    """Every bias node of a sizing's prediction against ngspice's operating point of a netlist at tt,
    vcm 0.3 V: the nodes that miss."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; install it and run 'make netlists'")
    goal, _, _, tables = built_az1.load()
    supplies, _ = report.levels(goal.limits, goal.vcm_v)

    # predict the bias
    condition = predict.Condition("tt", supplies["tt"], 0.3)
    predicted = predict.predict(sized, tables["tt"], condition, goal.output_v, goal.load_pf * 1e-12).nodes

    # take ngspice's operating point from the check's deck
    text, _ = check.gate_sources(netlist.read_text())
    level = check.Level("tt", "tt", 27.0, supplies["tt"], 0.3)
    print(f"running ngspice at {level.label} in {tmp_path}")
    simulated = check.run(level, text, netlist, tmp_path / level.folder, benches.conditions_of(sized, goal),
                          offset=False).nodes

    # compare node by node
    for node in NODES:
        print(f"{node:<6} predicted {predicted[node]:.4f} V, ngspice {simulated[node]:.4f} V, "
              f"difference {(predicted[node] - simulated[node]) * 1e3:+.2f} mV")
    return level, misses(predicted, simulated)


def test_bias_nodes_within_5_mv_of_ngspice_at_tt(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; run 'make netlists' before the tests")
    level, found = compare_at_tt(tmp_path, sizes.load(built_az1.COMMITTED), NETLIST)
    assert not found, (
        f"bias nodes more than {TOLERANCE_V * 1e3:g} mV from ngspice at {level.label}: "
        + ", ".join(f"{node} {value * 1e3:+.1f} mV" for node, value in found.items())
        + " (when the tolerance was set, the committed solve was within 1.7 mV and the ncas stack solved as "
          "one long diode was 9.2 mV low on ncas)")


def test_three_finger_ncas_stack_within_5_mv_of_ngspice_at_tt(tmp_path):
    # the cell netlist of the case's sizes, as the gate simulates it
    sized = sizes.load(THREE_STACK)
    assert sized.devices["ncas_bias"].series == 3
    netlist = tmp_path / "az1.spice"
    netlist.write_text(circuit.spice(sized))
    level, found = compare_at_tt(tmp_path, sized, netlist)
    assert not found, (
        f"bias nodes of the three-finger ncas stack more than {TOLERANCE_V * 1e3:g} mV from ngspice at "
        f"{level.label}: " + ", ".join(f"{node} {value * 1e3:+.1f} mV" for node, value in found.items()))


# the comparison itself

@pytest.mark.parametrize("offset_mv, missed", [(4.9, False), (5.1, True), (-4.9, False), (-5.1, True)])
def test_tolerance_on_both_sides(offset_mv, missed):
    simulated = {node: 0.5 for node in NODES}
    predicted = dict(simulated, ncas=0.5 + offset_mv / 1e3)
    found = misses(predicted, simulated)
    print(f"{offset_mv:+} mV on ncas: {found}")
    assert (found.keys() == {"ncas"}) is missed and bool(found) is missed


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_missing_or_garbled_node_is_a_miss(side):
    good = {node: 0.5 for node in NODES}
    for broken in ({node: 0.5 for node in NODES if node != "fp"}, dict(good, fp=math.nan)):
        predicted, simulated = (broken, good) if side == "predicted" else (good, broken)
        found = misses(predicted, simulated)
        assert list(found) == ["fp"] and math.isnan(found["fp"])


def test_every_node_past_the_tolerance_is_named():
    simulated = {node: 0.5 for node in NODES}
    predicted = dict(simulated, ncas=0.49, fn=0.509)
    assert misses(predicted, simulated) == pytest.approx({"ncas": -0.01, "fn": 0.009})
