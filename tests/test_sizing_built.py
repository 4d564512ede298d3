"""Predictions of the sized AZ1 against a second simulation"""

import re
import subprocess
from pathlib import Path

import pytest

from arnsize import kit, sizes
from arnsize import target as target_module
from arnsize.az1 import predict
from arnsize.views import benches

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
NETLIST = ROOT / "build" / "az1" / "az1.spice"
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
LIMITS = ROOT / "signoff" / "az1.limits.toml"
NGSPICE_LIMIT_S = 300
NODES = ("fn", "fp", "ncas", "pcas", "pbias", "d1", "xb", "tail")
# nodes within 15 mV, supply within 1 percent, headroom within 25 mV
NODE_TOLERANCE_V = 0.015
SUPPLY_TOLERANCE = 0.01
HEADROOM_TOLERANCE_V = 0.025
# both sides of each matched role, since the prediction gives the worse side
HEADROOM_DEVICES = {"sink": ("MSA1", "MSB1"), "nmos_cascode": ("MNA1", "MNB1"), "mirror": ("MLA1", "MLB1"),
                    "input_pair": ("MPA1", "MPB1")}
MODELS = {"sink": "nfet_01v8", "nmos_cascode": "nfet_01v8", "mirror": "pfet_01v8", "input_pair": "pfet_01v8_lvt"}


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    for needed in (TABLES, NETLIST):
        if not needed.exists():
            pytest.fail(f"{needed} is missing; run 'make tables size netlists' before the tests")
    folder = tmp_path_factory.mktemp("sizing_op")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    probes = [f"let node_{name} = v(xdut.{name})" for name in NODES]
    models = {name: MODELS[role] for role, pair in HEADROOM_DEVICES.items() for name in pair}
    for name, model in models.items():
        vector = f"@m.xdut.x{name.lower()}.msky130_fd_pr__{model}"
        probes.append(f"let head_{name.lower()} = abs({vector}[vds]) - abs({vector}[vdsat])")
    deck = "\n".join([
        "* AZ1 operating point against the sizing's prediction",
        f'.lib "{kit.library()}" tt',
        ".temp 27",
        ".param vdd=1.8",
        benches.circuit(benches.conditions_of(sizes.load(COMMITTED), target_module.load(ROOT / "targets" / "az1.yaml")))
        .replace(".param vcm=0.65", ".param vcm=0.3").rstrip("\n"),
        benches.DUT,
        f".include {NETLIST}",
        ".control",
        "op",
        "let supply_ua = -i(vvdd)*1e6",
        *probes,
        "print supply_ua " + " ".join(f"node_{name}" for name in NODES) + " "
        + " ".join(f"head_{name.lower()}" for name in models),
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "op.sp").write_text(deck)
    print(f"ngspice: operating point at tt, vcm 0.3 V in {folder}")
    done = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=NGSPICE_LIMIT_S)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    found = {match.group(1): float(match.group(2)) for match in
             re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", done.stdout, re.M)}
    expected = {"supply_ua", *(f"node_{name}" for name in NODES), *(f"head_{name.lower()}" for name in models)}
    missing = expected - set(found)
    assert not missing, f"ngspice printed no {', '.join(sorted(missing))}"
    return found


@pytest.fixture(scope="module")
def predicted():
    corner = next(corner for corner in kit.corners(LIMITS) if corner.name == "tt")
    loaded = sizes.load(COMMITTED)
    tables = predict.Tables(TABLES, corner, "sky130A")
    return predict.predict(loaded, tables, predict.Condition("tt", 1.8, 0.3), 0.9, 2e-12)


def test_supply_current_against_hand_count(predicted, simulated):
    # four unit branches, the tail and two cascode branches
    loaded = sizes.load(COMMITTED)
    hand = loaded.reference_ua * (4 + loaded.devices["tail"].fingers) \
        + 2 * (loaded.devices["sink"].fingers * loaded.reference_ua - loaded.devices["input_pair"].current_ua)
    print(f"supply: predicted {predicted.figures['op.supply_current_ua']:.4f} uA, hand {hand:.4f} uA, "
          f"simulated {simulated['supply_ua']:.4f} uA")
    assert predicted.figures["op.supply_current_ua"] == pytest.approx(hand, rel=1e-9)
    assert simulated["supply_ua"] == pytest.approx(hand, rel=SUPPLY_TOLERANCE)


@pytest.mark.parametrize("name", NODES)
def test_node_voltage_against_simulation(predicted, simulated, name):
    guess, seen = predicted.nodes[name], simulated[f"node_{name}"]
    print(f"{name}: predicted {guess:.4f} V, simulated {seen:.4f} V, {1e3 * (guess - seen):+.1f} mV")
    assert abs(guess - seen) <= NODE_TOLERANCE_V


@pytest.mark.parametrize("role", sorted(HEADROOM_DEVICES))
def test_headroom_against_simulation(predicted, simulated, role):
    sides = {name: simulated[f"head_{name.lower()}"] for name in HEADROOM_DEVICES[role]}
    worse = min(sides, key=sides.get)
    guess, seen = predicted.headroom[role], sides[worse]
    print(f"{role} ({worse} of {', '.join(sides)}): predicted {1e3 * guess:.1f} mV, simulated {1e3 * seen:.1f} mV")
    assert abs(guess - seen) <= HEADROOM_TOLERANCE_V
