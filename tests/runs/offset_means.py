# AZ1 offset means at two input levels

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# import the working tree's arnsize, wherever the package is installed from
sys.path.insert(0, str(ROOT))

from arnsize import kit, sizes as sizes_module, target as target_module  # noqa: E402
from arnsize.az1 import check, circuit  # noqa: E402
from arnsize.az1.check import CheckError  # noqa: E402
from arnsize.views import benches  # noqa: E402

SEEDS = tuple(range(1, 41))
VCM_V = (0.3, 1.0)
PROCESS, TEMP_C, VDD_V = "tt", 27, 1.8
LIMIT_MV = 1.0
WORKERS = 3
FOLDER = ROOT / "build" / "runs" / "offset_means"


def deck(seed, vcm, netlist, conditions):
    """The offset bench at the sizing's bench conditions with the kit's mismatch on, one draw fixed by its seed."""
    # The seed is given as an option in the deck, because ngspice 45 does not repeat a draw for
    # rndseed in .spiceinit.
    _, body = benches.deck("offset", conditions, netlist).split("\n", 1)
    if ".param vcm=0.65" not in body:
        raise CheckError("the offset bench has no line '.param vcm=0.65' to set")
    header = [f"* AZ1 offset, seed {seed}, vcm {vcm:g} V", f'.lib "{kit.library()}" {PROCESS}_mm',
              f".temp {TEMP_C:g}", f".param vdd={VDD_V:g}", f".option seed={seed}"]
    return "\n".join(header) + "\n" + body.replace(".param vcm=0.65", f".param vcm={vcm:g}")


def offset(code, log, label, folder):
    """The offset of one run in mV; a void run or one that printed no offset fails."""
    reason = check.failure(code, log, label, folder)
    if reason:
        raise CheckError(reason)
    found = check.parse(log)
    for name in ("residual_inn_mv", "residual_out_mv", "vos_mv"):
        if name not in found or not math.isfinite(found[name]):
            raise CheckError(f"{label}: ngspice printed no {name}; see {folder / 'ngspice.log'}")
    if found["residual_inn_mv"] > benches.RESIDUAL_INN_MV or found["residual_out_mv"] > benches.RESIDUAL_OUT_MV:
        raise CheckError(f"{label}: the servo left inn {found['residual_inn_mv']:g} mV and out "
                         f"{found['residual_out_mv']:g} mV off")
    return found["vos_mv"]


def spread(values):
    """Mean and sample standard deviation (n-1)."""
    values = list(values)
    if len(values) < 2:
        raise CheckError(f"{len(values)} samples give no standard deviation")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def verdict(low_mean, high_mean):
    """Difference of the two means and whether it lies within the limit."""
    difference = high_mean - low_mean
    return difference, abs(difference) <= LIMIT_MV


def seed_proof(first, repeat, other):
    """Why the seed does not set the draw, or None."""
    if first != repeat:
        return f"one seed gave {first:g} mV and {repeat:g} mV"
    if first == other:
        return f"two seeds gave the same {first:g} mV"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="AZ1 offset means at two input levels")
    parser.add_argument("--sizes", default="design/az1/az1.sizes.yaml")
    parser.add_argument("--target", help="target of the bench conditions (default: the one the sizes file names)")
    args = parser.parse_args(argv)

    # write the cell netlist, and take the bench conditions from the sizes and their target
    sizes = sizes_module.load(Path(args.sizes))
    conditions = benches.conditions_of(sizes, target_module.load(args.target or sizes.target))
    FOLDER.mkdir(parents=True, exist_ok=True)
    netlist = FOLDER / "az1.spice"
    netlist.write_text(circuit.spice(sizes))
    print(f"offset means: {args.sizes}, {len(SEEDS)} seeds at vcm {' and '.join(f'{v:g}' for v in VCM_V)} V, "
          f"{PROCESS} {VDD_V:g} V {TEMP_C:g} C")

    def work(job):
        name, seed, vcm = job
        folder = FOLDER / name
        label = f"seed {seed} vcm {vcm:g}"
        try:
            code, log = check.ngspice(folder, deck(seed, vcm, netlist, conditions), label)
            return job, offset(code, log, label, folder), None
        except CheckError as error:
            return job, None, str(error)

    # show that the seed sets the draw
    proof = [("proof_seed1", 1, VCM_V[0]), ("proof_seed1_repeat", 1, VCM_V[0]), ("proof_seed2", 2, VCM_V[0])]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(work, proof))
    for (name, seed, vcm), value, reason in results:
        print(f"seed proof: {name}, seed {seed}, vcm {vcm:g} V: " + (f"{value:+.4f} mV" if reason is None else reason))
    if any(reason for _, _, reason in results):
        print("offset means: FAIL, a seed proof run is void")
        return 1
    reason = seed_proof(*(value for _, value, _ in results))
    if reason:
        print(f"offset means: FAIL, {reason}")
        return 1

    # run every seed at both levels
    jobs = [(f"vcm{vcm:g}_seed{seed:02d}", seed, vcm) for vcm in VCM_V for seed in SEEDS]
    found, failed = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for count, ((name, seed, vcm), value, reason) in enumerate(pool.map(work, jobs), 1):
            if reason:
                failed.append(reason)
                print(f"sample {count} of {len(jobs)}: seed {seed}, vcm {vcm:g} V: void: {reason}")
            else:
                found[(vcm, seed)] = value
                print(f"sample {count} of {len(jobs)}: seed {seed}, vcm {vcm:g} V: {value:+.4f} mV")
    if failed:
        print(f"offset means: FAIL, {len(failed)} of {len(jobs)} runs void or unread")
        return 1

    # print each seed's draw at both levels
    low, high = VCM_V
    print("\nOffset in mV; one seed is the same mismatch draw at both levels")
    print("seed  " + "".join(f"{f'vcm {vcm:.2f} V':>12}" for vcm in VCM_V) + f"{'difference':>12}")
    for seed in SEEDS:
        print(f"{seed:>4}  {found[(low, seed)]:>+12.4f}{found[(high, seed)]:>+12.4f}"
              f"{found[(high, seed)] - found[(low, seed)]:>+12.4f}")

    # compare the means
    means = {}
    print(f"\nMeans of {len(SEEDS)} samples in mV, sigma with n-1")
    print(f"{'vcm':>6}{'mean':>10}{'sigma':>10}{'mean-3s':>10}{'mean+3s':>10}")
    for vcm in VCM_V:
        mean, sigma = spread(found[(vcm, seed)] for seed in SEEDS)
        means[vcm] = mean
        print(f"{vcm:>6.2f}{mean:>+10.4f}{sigma:>10.4f}{mean - 3 * sigma:>+10.4f}{mean + 3 * sigma:>+10.4f}")
    difference, passed = verdict(means[low], means[high])
    print(f"difference of the means (vcm {high:.2f} V minus vcm {low:.2f} V): {difference:+.4f} mV, "
          f"limit {LIMIT_MV:g} mV")
    print(f"offset means: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
