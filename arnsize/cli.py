"""arnsize command line"""

import argparse
import math
import sys
import time
from pathlib import Path

from arnsize import kit
from arnsize import sizes as sizes_module
from arnsize import target as target_module
from arnsize.files import read_mapping
from arnsize.az1.check import CheckError
from arnsize.views.benches import BenchError
from arnsize.noise.model import NoiseModelError
from arnsize.tables import TableError


def cmd_views(args):
    from arnsize.views import write_views

    sizes = sizes_module.load(args.sizes)
    target = _target_of(sizes, args.target) if sizes.complete else None
    out = Path(args.out) if args.out else sizes.path.parent
    out.mkdir(parents=True, exist_ok=True)
    for path in write_views(sizes, out, target):
        print(f"arnsize views: wrote {path}")
    return 0


def _target_of(sizes, given):
    """The target named on the command line, or else the one the sizes file names."""
    path = given or sizes.target
    if not path:
        raise sizes_module.SizesError(f"{sizes.path}: names no target; give one with --target")
    return target_module.load(path)


def cmd_size(args):
    from arnsize.az1 import gate, predict, report, sizing

    target = target_module.load(args.target)
    sizing.check(target)
    corners = {corner.name: corner for corner in kit.corners(target.limits)}
    design_corner = corners.get("tt") or next(iter(corners.values()))
    devices = sizing.size(target, args.tables, design_corner)

    # size into the run folder, and predict from the file just written
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{target.circuit}.sizes.yaml"
    (folder / name).write_text(sizing.sizes_text(target, devices))
    sizes = sizes_module.load(folder / name)
    supplies, wanted = report.levels(target.limits, target.vcm_v)
    started = time.process_time()
    tables = predict.open_tables(args.tables, corners, sizes, target.kit)
    opened = time.process_time() - started
    conditions = [predict.Condition(corner_name, supplies[corner_name], vcm) for corner_name, vcm in wanted]
    predictions, _ = predict.predict_all(sizes, tables, conditions, target.output_v, target.load_pf * 1e-12,
                                         timed_vcm=target.vcm_v)
    lines, unpredicted = report.judge(target.limits, predictions)
    timed = [item for item in conditions if item.vcm in target.vcm_v]
    found = predict.benchmark(sizes, tables, timed, target.output_v, target.load_pf * 1e-12)
    text = report.text(lines, unpredicted, predictions) + "\n" + predict.benchmark_text(found, opened)
    print(text, end="", flush=True)

    # the gate before layout, on ngspice runs of the sized schematic
    outcomes = gate.run(sizes, target, folder / "runs", args.jobs, progress=lambda line: print(line, flush=True))
    verdict = gate.judge(outcomes, target.limits, target.gate, target.out_of_reach)
    gate_text = gate.text(outcomes, verdict, target.gate, predictions)
    print("\n" + gate_text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text + "\n" + gate_text)
        print(f"arnsize size: wrote {args.report}")
    if not verdict.passed:
        print(f"arnsize size: the gate stopped {target.circuit} before layout, so no sizes were written to "
              f"{args.out}", file=sys.stderr)
        for line in verdict.stops:
            if "void run in" in line or "void crossing run in" in line:
                print(f"arnsize size: {line}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / name).write_text((folder / name).read_text())
    print(f"arnsize size: wrote {out / name}")
    return 0


def cmd_check(args):
    from arnsize.az1 import check

    sizes = sizes_module.load(args.sizes)
    if not sizes.complete:
        raise sizes_module.SizesError(f"{sizes.path}: not every role of {sizes.circuit} is sized")
    target = _target_of(sizes, args.target)
    print(f"arnsize check: {sizes.path} against ngspice, tables {args.tables}, netlist {args.netlist}", flush=True)
    result, _, _ = check.check(sizes, target, args.tables, args.netlist, args.folder, args.jobs, args.signoff_sim,
                               progress=lambda line: print(line, flush=True))
    text = check.text(result, sizes.path)
    print(text, end="")
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).write_text(text)
        print(f"arnsize check: wrote {args.report}")
    return 0 if result.passed else 1


def cmd_picture(args):
    from arnsize.views import picture

    return picture.main(args)


def cmd_layout_check(args):
    from arnsize import layout_check

    return layout_check.main(args)


def cmd_noise_model(args):
    from arnsize.noise import bounds, model, table

    def say(line):
        print(line, flush=True)

    # refuse options that the task would ignore
    given = {"--mode": args.mode, "--duty": args.duty, "--en": args.en, "--en-buf": args.en_buf,
             "--loop-speed": args.loop_speed, "--plot": args.plot}
    task = "--table" if args.table else "--check" if args.check else "one run"
    takes = {"--table": ("--loop-speed", "--plot"), "--check": (),
             "one run": ("--mode", "--duty", "--en", "--en-buf", "--loop-speed")}[task]
    extra = [option for option, value in given.items() if value is not None and option not in takes]
    if extra:
        raise NoiseModelError(f"{task} takes no {', '.join(extra)}")
    loop_speed = model.DEFAULT_LOOP_SPEED if args.loop_speed is None else args.loop_speed
    seed = 1 if args.seed is None and (args.table or args.check) else args.seed

    # the paper's table and its plot
    if args.table:
        plot = table.plot_path(args.plot or "build/noise_model/duty.png")
        results = table.run(seed, args.periods, loop_speed, say)
        print(table.text(results), end="")
        print(f"arnsize noise-model: wrote {table.plot(results, plot)}")
        return 0

    # every bound of the hand calculation
    if args.check:
        found = bounds.bounds(seed, args.periods, say)
        for bound in found:
            print(f"bound {bound.key}: {'met' if bound.met else 'MISSED'}: {bound.text}")
        missed = [bound.key for bound in found if not bound.met]
        print(f"arnsize noise-model: {len(found) - len(missed)} of {len(found)} bounds met"
              + (f"; missed: {', '.join(missed)}" if missed else ""))
        return 1 if missed else 0

    # one run
    absent = [option for option, value in (("--mode", args.mode), ("--duty", args.duty), ("--en", args.en),
                                           ("--seed", args.seed)) if value is None]
    if absent:
        raise NoiseModelError(f"one run needs {', '.join(absent)} (or give --table or --check)")
    if not (math.isfinite(args.en) and args.en > 0):
        raise NoiseModelError(f"--en {args.en!r} must be a noise density above 0 nV/rtHz")
    en_buf = args.en if args.en_buf is None else args.en_buf
    setting = model.Setting(args.mode, args.duty, args.en, en_buf, loop_speed, args.periods, seed)
    result = model.run(setting, say)
    low, high = result.band_hz
    print(f"noise-model: band {low:.4g} to {high:.4g} Hz, {result.bins} bins, {result.segments} segments")
    print(f"density_nv = {result.density_nv:.4f}")
    print(f"ratio = {result.ratio:.4f}")
    return 0


def cmd_tables(args):
    from arnsize.tables import sweep

    widths = _finger_widths(args.source)
    corners = kit.corners(args.limits or _limits_of(args.source))
    corners += [kit.crossing(text) for text in args.crossing]
    lengths = sweep.LENGTHS_UM if args.lengths is None else _lengths(args.lengths)
    jobs = [sweep.Job(model, corner, width, lengths)
            for corner in corners for model in sorted(widths) for width in widths[model]]
    sweep.run_jobs(jobs, Path(args.out), args.jobs)
    return 0


def _lengths(text):
    """Swept lengths from a comma-separated list, ascending, since the lookup searches them in order."""
    try:
        lengths = sorted(float(part) for part in text.split(","))
    except ValueError:
        raise kit.KitError(f"--lengths {text!r} is not a comma-separated list of numbers") from None
    if len(set(lengths)) != len(lengths) or len(lengths) < 2:
        raise kit.KitError(f"--lengths {text!r} must hold at least two different lengths")
    from arnsize.tables.lookup import MIN_LENGTH_UM

    if lengths[0] < MIN_LENGTH_UM:
        raise kit.KitError(f"length {lengths[0]:g} um is below {MIN_LENGTH_UM} um")
    return tuple(lengths)


def cmd_lookup(args):
    from arnsize.tables import lookup

    kit.check_kit(args.kit)
    corner = _corner_named(args.limits, args.corner)
    table = lookup.open_table(args.tables, corner, args.model, args.finger_width, args.kit)
    point = table.point(args.length, args.vds, args.vsb, vgs=args.vgs, density=args.density,
                        gm_id=args.gm_id, fingers=args.fingers)
    print(f"lookup: {kit.short_name(table.model)} at {corner.name}, {args.fingers} fingers of "
          f"{table.finger_width_um:g}/{args.length:g} um, from {table.path}")
    for name, value in point.figures().items():
        print(f"{name} = {value:.6g}")
    return 0


def _corner_named(limits, name):
    for corner in kit.corners(limits):
        if corner.name == name:
            return corner
    try:
        return kit.crossing(name.replace("_", ":", 1).removesuffix("c").replace(":m", ":-"))
    except kit.KitError:
        raise kit.KitError(f"corner {name!r} is neither in {limits} nor a crossing such as sf_m40c") from None


def _limits_of(source):
    try:
        return target_module.load(source).limits
    except target_module.TargetError:
        raise kit.KitError(f"{source}: name the limits file with --limits, since a sizes file names none") from None


def _finger_widths(source):
    """Finger widths for each model, from a target or a sizes file."""
    try:
        _, data = read_mapping(source, "target or sizes file", target_module.TargetError)
    except target_module.TargetError:
        data = None
    if isinstance(data, dict) and "devices" in data:
        sizes = sizes_module.load(source)
        return {sizes.pair.model: [sizes.pair.finger_width_um]}
    return target_module.load(source).finger_widths()


def build_parser():
    parser = argparse.ArgumentParser(prog="arnsize", description="gm/ID sizing for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="write the views of a sized circuit")
    views.add_argument("sizes", help="sizes file, such as design/az1/az1.sizes.yaml")
    views.add_argument("--out", help="folder for the views (default: beside the sizes file)")
    views.add_argument("--target", help="target file of the testbenches' load and output level "
                                        "(default: the one the sizes file names)")
    views.set_defaults(run=cmd_views)

    tables = commands.add_parser("tables", help="sweep the kit's devices into gm/ID tables")
    tables.add_argument("source", help="target or sizes file that gives the finger widths")
    tables.add_argument("--out", default="build/tables", help="folder of the tables (default: build/tables)")
    tables.add_argument("--limits", help="limits file whose corners are swept (default: the target's)")
    tables.add_argument("--crossing", action="append", default=[], metavar="PROCESS:TEMP",
                        help="a further corner, such as sf:-40 (may be repeated)")
    tables.add_argument("--lengths", help="comma-separated lengths in um (default: 0.35 to 12)")
    tables.add_argument("--jobs", type=int, help="sweeps at a time (default: the cores this process may use)")
    tables.set_defaults(run=cmd_tables)

    look = commands.add_parser("lookup", help="look up one operating point in a table")
    look.add_argument("--tables", default="build/tables", help="folder of the tables (default: build/tables)")
    look.add_argument("--limits", default="signoff/az1.limits.toml", help="limits file that names the corners")
    look.add_argument("--kit", default="sky130A", help="process kit (default: sky130A)")
    look.add_argument("--corner", required=True, help="corner name, such as tt or sf_m40c")
    look.add_argument("--model", required=True, help="nfet_01v8, pfet_01v8 or pfet_01v8_lvt")
    look.add_argument("--finger-width", type=float, required=True, help="finger width in um")
    look.add_argument("--fingers", type=int, default=1, help="number of fingers (default: 1)")
    look.add_argument("--length", type=float, required=True, help="channel length in um")
    look.add_argument("--vds", type=float, required=True, help="drain-source voltage magnitude")
    look.add_argument("--vsb", type=float, default=0.0, help="source-bulk reverse bias magnitude")
    level = look.add_mutually_exclusive_group(required=True)
    level.add_argument("--gm-id", type=float, help="inversion level as gm/ID in 1/V")
    level.add_argument("--density", type=float, help="inversion level as ID/W in A/um")
    level.add_argument("--vgs", type=float, help="gate-source voltage magnitude")
    look.set_defaults(run=cmd_lookup)

    size = commands.add_parser("size", help="size a circuit from its target file and predict its rows")
    size.add_argument("target", help="target file, such as targets/az1.yaml")
    size.add_argument("--tables", default="build/tables", help="folder of the tables (default: build/tables)")
    size.add_argument("--out", default="design/az1", help="folder of the sizes file (default: design/az1)")
    size.add_argument("--report", help="also write the prediction and the gate's report to this file")
    size.add_argument("--folder", default="build/az1/size",
                      help="folder of the gate's runs (default: build/az1/size)")
    size.add_argument("--jobs", type=int, help="runs at a time (default: the cores this process may use)")
    size.set_defaults(run=cmd_size)

    held = commands.add_parser("check", help="hold a sized circuit's predictions to ngspice")
    held.add_argument("sizes", help="sizes file, such as design/az1/az1.sizes.yaml")
    held.add_argument("--tables", default="build/tables", help="folder of the tables (default: build/tables)")
    held.add_argument("--target", help="target file (default: the one the sizes file names)")
    held.add_argument("--netlist", default="build/az1/az1.spice", help="schematic netlist of the sized circuit")
    held.add_argument("--folder", default="build/az1/check", help="folder of the runs (default: build/az1/check)")
    held.add_argument("--jobs", type=int, help="runs at a time (default: the cores this process may use)")
    held.add_argument("--signoff-sim", nargs="+", metavar="LOG",
                      help="logs of 'signoff sim CONFIG BENCH --schematic', whose missed rows must match")
    held.add_argument("--report", help="also write the report to this file")
    held.set_defaults(run=cmd_check)

    from arnsize.noise import model as noise_model

    noise = commands.add_parser("noise-model", help="sampled-noise model of the auto-zero stabilized buffer")
    noise.add_argument("--mode", choices=noise_model.MODES, help="plain auto-zeroing, chopped, or chopped with phase 3")
    noise.add_argument("--duty", type=float, help="phase 1 duty cycle, between 0 and 1")
    noise.add_argument("--en", type=float, help="AZ1's white noise density in nV/rtHz")
    noise.add_argument("--en-buf", type=float, help="BUF's white noise density in nV/rtHz (default: --en)")
    noise.add_argument("--loop-speed", type=float,
                       help=f"fraction of the error each loop corrects a period (default: {noise_model.DEFAULT_LOOP_SPEED})")
    noise.add_argument("--seed", type=int, help="seed of the noise (default with --table and --check: 1)")
    noise.add_argument("--periods", type=int, default=noise_model.DEFAULT_PERIODS,
                       help=f"auto-zero periods to simulate (default: {noise_model.DEFAULT_PERIODS})")
    noise.add_argument("--plot", help="plot written with --table (default: build/noise_model/duty.png)")
    task = noise.add_mutually_exclusive_group()
    task.add_argument("--table", action="store_true", help="the model beside the paper's measured densities")
    task.add_argument("--check", action="store_true", help="hold the model to its limit ratios")
    noise.set_defaults(run=cmd_noise_model)

    drawing = commands.add_parser("picture", help="render a cell of a GDS to a small PNG with the kit's colours")
    drawing.add_argument("gds", help="GDS file")
    drawing.add_argument("--cell", required=True, help="cell to draw")
    drawing.add_argument("--out", required=True, help="PNG file to write")
    drawing.set_defaults(run=cmd_picture)

    layout = commands.add_parser("layout-check", help="check a cell's end dummies and the pair's guard ring in a GDS")
    layout.add_argument("gds", help="GDS file of the cell")
    layout.add_argument("--cell", default="az1_input_pair", help="cell to check")
    layout.set_defaults(run=cmd_layout_check)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.run(args)
    except (sizes_module.SizesError, target_module.TargetError, kit.KitError, TableError, CheckError,
            NoiseModelError, BenchError) as error:
        print(f"arnsize: {error}", file=sys.stderr)
        return 2
