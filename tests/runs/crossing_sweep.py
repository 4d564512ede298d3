# AZ1 input range at the cold low-supply crossings

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# import the working tree's arnsize, wherever the package is installed from
sys.path.insert(0, str(ROOT))

from arnsize import sizes as sizes_module, target as target_module  # noqa: E402
from arnsize.az1 import check, circuit, gate  # noqa: E402
from arnsize.az1.check import CheckError  # noqa: E402
from arnsize.views import benches  # noqa: E402

TARGET = "targets/az1.yaml"
CROSSINGS = ("ss_cold_low", "sf_cold_low")
START_V, STEP_V, STEPS = 0.3, 0.05, 21
GAIN_DB = 75.0
ROLES = ("input_pair", "tail")
FOLDER = ROOT / "build" / "runs" / "crossing_sweep"


@dataclass
class Step:
    vcm: float
    gain_db: float = None
    ugb_mhz: float = None
    supply_ua: float = None
    headroom_mv: dict = None
    servo: str = ""
    void: str = None

    @property
    def below(self):
        return self.void is not None or not self.gain_db >= GAIN_DB


def levels():
    return [round(START_V + STEP_V * index, 2) for index in range(STEPS)]


def servo_state(found, label):
    """The servo's residuals and whether it holds the loop; residuals that were not printed fail."""
    try:
        inn, out = found["residual_inn_mv"], found["residual_out_mv"]
    except KeyError:
        raise CheckError(f"{label}: ngspice printed no servo residuals") from None
    held = inn <= benches.RESIDUAL_INN_MV and out <= benches.RESIDUAL_OUT_MV
    return held, f"{'held' if held else 'lost'} (inn {inn:.3g} mV, out {out:.3g} mV)"


def step_of(result, found):
    """One sweep step from a gate outcome. A run that the servo could not hold is void and counts as
    below the gain; any other void run or missing figure fails."""
    label = result.level.label
    held, state = servo_state(found, label)
    step = Step(result.level.vcm, servo=state)
    step.headroom_mv = {role: result.headroom[role].value * 1e3 for role in ROLES if role in result.headroom}
    if not held:
        step.void = result.void or f"{label}: the servo did not hold the loop"
        return step
    if result.void:
        raise CheckError(result.void)
    missing = [name for name in ("ac.dc_gain_db", "op.supply_current_ua") if name not in result.figures]
    missing += [f"headroom of {role}" for role in ROLES if role not in step.headroom_mv]
    if missing:
        raise CheckError(f"{label}: no {', '.join(missing)}")
    step.gain_db = result.figures["ac.dc_gain_db"]
    step.ugb_mhz = result.figures.get("ac.ugb_mhz")
    step.supply_ua = result.figures["op.supply_current_ua"]
    if not all(math.isfinite(value) for value in (step.gain_db, step.supply_ua)):
        raise CheckError(f"{label}: a figure is not a number")
    return step


def crossing_vcm(first_vcm, first_db, second_vcm, second_db):
    """The level where the gain passes GAIN_DB, linear in dB between two steps."""
    if not min(first_db, second_db) < GAIN_DB <= max(first_db, second_db):
        raise CheckError(f"{first_db:g} dB and {second_db:g} dB do not bracket {GAIN_DB:g} dB")
    return first_vcm + (GAIN_DB - first_db) * (second_vcm - first_vcm) / (second_db - first_db)


def range_top(steps):
    """Highest level with gain at least GAIN_DB and the interpolated crossing, each None where absent."""
    top, crossing = None, None
    for index, step in enumerate(steps):
        if step.below:
            if top is not None and step.void is None:
                last = steps[index - 1]
                crossing = crossing_vcm(last.vcm, last.gain_db, step.vcm, step.gain_db)
            break
        top = step.vcm
    return top, crossing


def row(step):
    cells = "".join(f"{step.headroom_mv[role]:>24.0f}" if role in step.headroom_mv else f"{'-':>24}"
                    for role in ROLES)
    if step.void:
        return f"{step.vcm:>6.2f}{'void':>10}{'-':>10}{'-':>11}{cells}  servo {step.servo}: {step.void}"
    ugb = "-" if step.ugb_mhz is None else f"{step.ugb_mhz:.3g}"
    return f"{step.vcm:>6.2f}{step.gain_db:>10.2f}{ugb:>10}{step.supply_ua:>11.3g}{cells}  servo {step.servo}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="AZ1 input range at the cold low-supply crossings")
    parser.add_argument("--sizes", default="design/az1/az1.sizes.yaml")
    args = parser.parse_args(argv)

    # take the crossings and write the netlist
    sizes = sizes_module.load(Path(args.sizes))
    target = target_module.load(ROOT / TARGET)
    named = {crossing.name: crossing for crossing in target.crossings}
    missing = [name for name in CROSSINGS if name not in named]
    if missing:
        print(f"crossing sweep: {TARGET} has no crossing {', '.join(missing)}")
        return 1
    FOLDER.mkdir(parents=True, exist_ok=True)
    text, _ = check.gate_sources(circuit.spice(sizes))
    netlist = FOLDER / "az1_gate_sources.spice"
    netlist.write_text(text)
    conditions = benches.conditions_of(sizes, target)
    print(f"crossing sweep: {args.sizes}, vcm from {START_V:g} V in {STEP_V:g} V steps until the gain "
          f"falls below {GAIN_DB:g} dB, {levels()[-1]:g} V at most")

    def sweep(name):
        crossing = named[name]
        steps = []
        for vcm in levels():
            level = check.Level(name, crossing.process, crossing.temp, crossing.vdd, vcm, crossing.reference)
            folder = FOLDER / level.folder
            try:
                code, log = check.ngspice(folder, check.deck(level, text, netlist.resolve(), conditions, offset=False),
                                          level.label)
                result = gate.outcome(level, True, code, log, text, sizes, folder)
                step = step_of(result, check.parse(log))
            except CheckError as error:
                print(f"{level.label}: unread: {error}", flush=True)
                return steps, str(error)
            steps.append(step)
            print(f"{name}:{row(step)}", flush=True)
            if step.below:
                break
        return steps, None

    # sweep both crossings side by side
    with ThreadPoolExecutor(max_workers=len(CROSSINGS)) as pool:
        swept = dict(zip(CROSSINGS, pool.map(sweep, CROSSINGS)))

    # print the tables and range tops
    failed = False
    for name in CROSSINGS:
        crossing = named[name]
        steps, reason = swept[name]
        print(f"\n{name}: {crossing.process}, {crossing.vdd:g} V, {crossing.temp:g} C")
        print(f"{'vcm':>6}{'gain dB':>10}{'ugb MHz':>10}{'supply uA':>11}"
              + "".join(f"{role + ' headroom mV':>24}" for role in ROLES))
        print("\n".join(row(step) for step in steps))
        if reason:
            failed = True
            print(f"{name}: sweep stopped, a run could not be read: {reason}")
            continue
        top, crossing_at = range_top(steps)
        top_text = f"{top:.2f} V" if top is not None else f"none, below {GAIN_DB:g} dB from {START_V:g} V"
        if crossing_at is not None:
            crossing_text = f"{crossing_at:.3f} V"
        elif top is None:
            crossing_text = "no level, since no step reaches it"
        elif not steps[-1].below:
            crossing_text = f"not reached up to {steps[-1].vcm:.2f} V"
        else:
            crossing_text = "no level, since the first step below is void"
        print(f"{name}: top of the input range {top_text}, gain crosses {GAIN_DB:g} dB at {crossing_text}")
    print(f"crossing sweep: {'stopped, a run could not be read' if failed else 'done'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
