"""Gate runs of the committed AZ1 for the design review's findings"""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from arnsize import kit, sizes, target
from arnsize.az1 import check, circuit, gate, predict
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
LIMITS = ROOT / "signoff" / "az1.limits.toml"
HEADROOM_TOLERANCE_V = 0.025
SUPPLY_TOLERANCE = 0.01
SUPPLY_LIMIT_UA = 12.0
# hot crossings at the low supply, where the input pair has the least headroom at vcm 0.3 V
HOT = ("ff_hot_low", "fs_hot_low")
REFERENCE_HIGH = ("ss_ref_high", "ff_ref_high")
FS_PAIR_MISS = ("the input pair is left near 2 mV above saturation at fs, 1.62 V, 125 C, vcm 0.3 V "
                "(gate runs of the committed sizing); listed in signoff/pending")


GATE = target.load(ROOT / "targets" / "az1.yaml").gate


def levels():
    loaded = target.load(ROOT / "targets" / "az1.yaml")
    wanted = {"tt": 0.3, "ss_hot": 0.3, **{name: 0.3 for name in HOT + REFERENCE_HIGH}}
    return {level.corner: level for level, _ in gate.levels(loaded) if wanted.get(level.corner) == level.vcm}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    if not TABLES.exists():
        pytest.fail(f"{TABLES} is missing; run 'make tables' before the tests")
    loaded = sizes.load(COMMITTED)
    folder = tmp_path_factory.mktemp("gate")
    text, _ = check.gate_sources(circuit.spice(loaded))
    netlist = folder / "az1_gate_sources.spice"
    netlist.write_text(text)
    conditions = benches.conditions_of(loaded, target.load(ROOT / "targets" / "az1.yaml"))

    def work(level):
        where = folder / level.corner
        code, log = check.ngspice(where, check.deck(level, text, netlist, conditions, offset=False), level.label)
        print(f"ngspice: {level.label}, reference x{level.reference:g}, exit {code}", flush=True)
        return level.corner, gate.outcome(level, True, code, log, text, loaded, where)

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        found = dict(pool.map(work, levels().values()))
    for name, item in found.items():
        assert not item.void, f"{name}: {item.void}"
    print("\n".join(gate.headroom_table(list(found.values()), "headroom in mV, vcm 0.3 V", GATE.headroom_v)))
    return found


def judged(item):
    return {role: entry for role, entry in item.headroom.items() if entry.kind != gate.STACK}


# the gate's headroom against the prediction from the tables

@pytest.mark.parametrize("role", predict.SATURATED + ("degeneration",))
def test_headroom_against_prediction_at_tt(runs, role):
    corner = next(corner for corner in kit.corners(LIMITS) if corner.name == "tt")
    tables = predict.Tables(TABLES, corner, "sky130A")
    predicted = predict.predict(sizes.load(COMMITTED), tables, predict.Condition("tt", 1.8, 0.3), 0.9, 2e-12)
    simulated = runs["tt"].headroom[role]
    print(f"{role}: gate {simulated.value * 1e3:.1f} mV ({simulated.device}), "
          f"predicted {predicted.headroom[role] * 1e3:.1f} mV")
    assert abs(simulated.value - predicted.headroom[role]) <= HEADROOM_TOLERANCE_V


# finding 7: operating point at ss_hot and both hot crossings at vcm 0.3 V

@pytest.mark.parametrize("name", ["ss_hot", pytest.param("ff_hot_low"),
                                  pytest.param("fs_hot_low", marks=pytest.mark.xfail(strict=True,
                                                                                     reason=FS_PAIR_MISS))])
def test_headroom_at_the_hot_levels(runs, name):
    missed = [entry.text(GATE.headroom_v) for entry in judged(runs[name]).values() if entry.missed(GATE.headroom_v)]
    print(f"{name}: " + ("; ".join(missed) or "every saturated device above 50 mV, every degeneration in triode"))
    assert not missed


# finding 23: the pair's source-gate and drain-source voltages at the hot crossings

@pytest.mark.parametrize("name", ["ff_hot_low", pytest.param("fs_hot_low", marks=pytest.mark.xfail(
    strict=True, reason=FS_PAIR_MISS))])
def test_pair_saturated_at_the_hot_crossings(runs, name):
    for side in ("xmpa1", "xmpb1"):
        point = runs[name].points[side]
        # ngspice gives the kit's pfet its voltages as magnitudes
        print(f"{name}: {side.upper()} source-gate {abs(point['vgs']):.3f} V, "
              f"source-drain {abs(point['vds']):.3f} V, saturation voltage {abs(point['vdsat']):.3f} V")
    entry = runs[name].headroom["input_pair"]
    print(f"{name}: input pair {entry.device}, vds - vdsat {entry.value * 1e3:.0f} mV")
    assert entry.value >= GATE.headroom_v


# finding 9: the reference 20 percent high at ss and ff, 27 C, 1.8 V

@pytest.mark.parametrize("name", REFERENCE_HIGH)
def test_supply_with_the_reference_high(runs, name):
    loaded = sizes.load(COMMITTED)
    devices = loaded.devices
    hand = loaded.reference_ua * (4 + devices["tail"].fingers) \
        + 2 * (devices["sink"].fingers * loaded.reference_ua - devices["input_pair"].current_ua)
    scaled = hand * runs[name].level.reference
    supply = runs[name].figures["op.supply_current_ua"]
    print(f"{name}: supply {supply:.3f} uA, hand count {scaled:.3f} uA, limit {SUPPLY_LIMIT_UA:g} uA")
    assert runs[name].level.reference == pytest.approx(1.2)
    assert supply == pytest.approx(scaled, rel=SUPPLY_TOLERANCE)
    assert supply <= SUPPLY_LIMIT_UA
