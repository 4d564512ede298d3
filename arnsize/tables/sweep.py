"""Table sweeps with ngspice"""

import json
import os
import resource
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arnsize import kit as kit_module
from arnsize.tables import TableError, FORMAT
from arnsize.tables import mismatch
from arnsize.tables.rawfile import RawFileError, read as read_raw

# sweep grid, in magnitudes (a pfet sees the same numbers with its signs turned)
LENGTHS_UM = (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0)
STEP_V = 0.025
VGS = tuple(round(STEP_V * k, 3) for k in range(1, 81))
VDS = tuple(round(STEP_V * k, 3) for k in range(1, 81))
VSB = (0.0, 0.2, 0.4, 0.6, 0.8)
NOISE_VDS = (0.05, 0.1, 0.15, 0.2, 0.3, 0.45, 0.65, 0.9, 1.2, 1.6, 2.0)
NOISE_VSB = (0.0, 0.4, 0.8)
NOISE_FREQUENCIES = (100.0, 1e3, 1e4, 1e5)
# the whole capacitance matrix as ngspice reports it (C_xy = dQx/dVy, signs kept), the junctions, and the
# gate overlaps, which the kit's BSIM4 cards keep out of the matrix (about 0.25 fF per um of nfet_01v8 width)
CAPACITANCES = ("cgg", "cgs", "cgd", "cgb", "cdg", "cdd", "cds", "cdb", "csg", "csd", "css", "csb",
                "capbd", "capbs", "cgso", "cgdo", "cgbo")
PARAMETERS = ("id", "gm", "gds", "gmbs", "vth", "vdsat") + CAPACITANCES
NGSPICE_LIMIT_S = 1800


@dataclass(frozen=True)
class Job:
    model: str
    corner: kit_module.Corner
    finger_width_um: float
    lengths: tuple = LENGTHS_UM

    @property
    def label(self):
        return f"{self.corner.name} {kit_module.short_name(self.model)} W={self.finger_width_um:g}"

    def table_path(self, out):
        return Path(out) / self.corner.name / table_name(self.model, self.finger_width_um)

    def run_folder(self, out):
        return Path(out) / "runs" / self.corner.name / Path(table_name(self.model, self.finger_width_um)).stem


def table_name(model, finger_width_um):
    return f"{kit_module.short_name(model)}_w{finger_width_um:g}.npz"


def _instance(job, index_length, index_gate):
    return f"x{index_length}_{index_gate}"


def _device_vector(job, instance, parameter):
    return f"@m.{instance}.m{job.model}[{parameter}]"


def deck(job, library):
    """The ngspice deck of one device, corner and finger width."""
    sign = -1 if kit_module.is_pmos(job.model) else 1
    width = job.finger_width_um
    # drain and source areas as the kit's xschem symbol gives them for one finger
    geometry = (f"w={width:g} nf=1 ad={width * 0.29:.6g} as={width * 0.29:.6g} "
                f"pd={2 * (width + 0.29):.6g} ps={2 * (width + 0.29):.6g} "
                f"nrd={0.29 / width:.6g} nrs={0.29 / width:.6g}")
    lines = [
        f"* arnsize table sweep of {job.model}, finger width {width:g} um, {job.corner.name} "
        f"({job.corner.process}, {job.corner.temp:g} C)",
        f'.lib "{library}" {job.corner.process}',
        f".temp {job.corner.temp:g}",
        ".option gmin=1e-15",
        f"vd d 0 {sign * VDS[0]:g}",
        "vb b 0 0",
        "vin in 0 dc 0 ac 1",
        "rin in 0 1 noisy=0",
        "rsum sum 0 1 noisy=0",
    ]

    # one gate source for each gate voltage
    for index_gate, vgs in enumerate(VGS):
        lines.append(f"vg{index_gate} g{index_gate} 0 {sign * vgs:g}")

    # one device for each length and gate voltage, its drain current summed noiselessly
    saves = []
    for index_length, length in enumerate(job.lengths):
        for index_gate in range(len(VGS)):
            instance = _instance(job, index_length, index_gate)
            lines.append(f"vs{index_length}_{index_gate} s{index_length}_{index_gate} 0 0")
            lines.append(f"{instance} d g{index_gate} s{index_length}_{index_gate} b {job.model} l={length:g} {geometry}")
            lines.append(f"f{index_length}_{index_gate} 0 sum vs{index_length}_{index_gate} 1")
            saves.append(" ".join(_device_vector(job, instance, name) for name in PARAMETERS))
    lines += [f".save {entry}" for entry in saves]

    # dc sweep of drain and bulk, then noise at a coarser drain and bulk grid
    control = [".control", "set num_threads=1"]
    drain = f"vd {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * STEP_V:g}"
    bulk = f"vb 0 {-sign * VSB[-1]:g} {-sign * (VSB[1] - VSB[0]):g}"
    control += [f"dc {drain} {bulk}", "write dc.raw", "destroy all", "delete all", "save all"]
    for index_bulk, vsb in enumerate(NOISE_VSB):
        control.append(f"alter vb dc = {-sign * vsb:g}")
        for index_drain, vds in enumerate(NOISE_VDS):
            control += [
                f"alter vd dc = {sign * vds:g}",
                f"noise v(sum) vin dec 1 {NOISE_FREQUENCIES[0]:g} {NOISE_FREQUENCIES[-1]:g} 1",
                "setplot noise1",
                f"write noise_{index_bulk}_{index_drain}.raw",
                "destroy all",
            ]
    control += ["quit", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def _spiceinit():
    # the kit's compatibility mode for nf against W, and one thread
    return "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run_ngspice(folder, deck_text, deck_name="sweep.sp", limit_s=NGSPICE_LIMIT_S):
    """Run one deck in its folder; return the CPU seconds that ngspice took."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(_spiceinit())
    (folder / deck_name).write_text(deck_text)
    if shutil.which("ngspice") is None:
        raise TableError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=limit_s)
    except subprocess.TimeoutExpired:
        raise TableError(f"{folder}: ngspice did not finish within {limit_s} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    if result.returncode != 0:
        raise TableError(f"{folder}: ngspice exited {result.returncode}; see ngspice.log")
    for line in log_text.splitlines():
        if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line:
            raise TableError(f"{folder}: ngspice reported {line.strip()!r}")
    return cpu


def _grid_dc(job, raw):
    """Arrays (length, vsb, vds, vgs) from the dc sweep."""
    shape = (len(VSB), len(VDS))
    arrays = {}
    for name in PARAMETERS:
        stack = []
        for index_length in range(len(job.lengths)):
            columns = []
            for index_gate in range(len(VGS)):
                key = _device_vector(job, _instance(job, index_length, index_gate), name)
                if key not in raw:
                    raise TableError(f"dc sweep of {job.label}: vector {key} is missing")
                vector = raw[key]
                if vector.size != shape[0] * shape[1]:
                    raise TableError(f"dc sweep of {job.label}: {key} has {vector.size} points, not {shape[0] * shape[1]}")
                columns.append(vector.reshape(shape))
            stack.append(np.stack(columns, axis=-1))
        arrays[name] = np.stack(stack)

    # ngspice gives a pfet's current and threshold as magnitudes already, so take magnitudes throughout
    for name in ("id", "vth", "vdsat"):
        arrays[name] = np.abs(arrays[name])
    arrays["gmb"] = arrays.pop("gmbs")
    return arrays


def _grid_noise(job, folder):
    """White and flicker drain-noise densities (A^2/Hz) on the noise grid."""
    shape = (len(job.lengths), len(NOISE_VSB), len(NOISE_VDS), len(VGS))
    white = np.empty(shape)
    flicker = np.empty(shape)
    flicker_10k = np.empty(shape)
    for index_bulk in range(len(NOISE_VSB)):
        for index_drain in range(len(NOISE_VDS)):
            raw = read_raw(folder / f"noise_{index_bulk}_{index_drain}.raw")
            frequency = raw.get("frequency")
            if frequency is None or not np.allclose(frequency, NOISE_FREQUENCIES, rtol=1e-6):
                raise TableError(f"noise run {index_bulk}_{index_drain} of {job.label}: unexpected frequencies")
            at_100 = 0
            at_10k = list(NOISE_FREQUENCIES).index(1e4)
            at_100k = list(NOISE_FREQUENCIES).index(1e5)
            for index_length in range(len(job.lengths)):
                for index_gate in range(len(VGS)):
                    base = f"onoise.m.{_instance(job, index_length, index_gate)}.m{job.model}"
                    if base not in raw or base + ".1overf" not in raw:
                        raise TableError(f"noise run of {job.label}: vector {base} is missing")
                    total = raw[base] ** 2
                    one_over_f = raw[base + ".1overf"] ** 2
                    white[index_length, index_bulk, index_drain, index_gate] = total[at_100k] - one_over_f[at_100k]
                    flicker[index_length, index_bulk, index_drain, index_gate] = one_over_f[at_100]
                    flicker_10k[index_length, index_bulk, index_drain, index_gate] = one_over_f[at_10k]
    return {"sid_white": white, "sid_flicker": flicker, "sid_flicker_10k": flicker_10k}


def usable_floor(gm_id, density):
    """Lowest usable density of one gate sweep: above the last point where gm/ID does not fall."""
    rising = np.nonzero(np.diff(gm_id) >= 0)[0]
    if rising.size == 0:
        return float(density[0])
    return float(density[min(rising[-1] + 1, density.size - 1)])


def combine_ranges(ranges):
    """One range that every given (floor, ceiling) range holds: the greatest floor, the least ceiling."""
    if not ranges:
        raise TableError("no ranges to combine")
    floor = max(low for low, _ in ranges)
    ceiling = min(high for _, high in ranges)
    if floor >= ceiling:
        raise TableError(f"the ranges leave nothing usable (floor {floor:.3g}, ceiling {ceiling:.3g})")
    return floor, ceiling


SATURATED_VDS = 0.3


def usable_ranges(arrays, width, lengths):
    """Usable current density (A/um) for each length, over every bulk and drain voltage."""
    found = []
    for index_length in range(len(lengths)):
        ranges = []
        for index_bulk in range(len(VSB)):
            for index_drain, vds in enumerate(VDS):
                current = arrays["id"][index_length, index_bulk, index_drain]
                gm = arrays["gm"][index_length, index_bulk, index_drain]
                density = current / width
                # start above any point where the current is not positive
                start = 0
                if np.any(current <= 0):
                    start = int(np.nonzero(current <= 0)[0][-1]) + 1
                    if start >= current.size - 1:
                        raise TableError(f"length {lengths[index_length]:g} um: no positive current at vds {vds:g} V")
                floor = usable_floor(gm[start:] / current[start:], density[start:])
                # the ceiling comes from saturated sweeps only, since triode sweeps never reach it
                ceiling = density[-1] if vds >= SATURATED_VDS else np.inf
                ranges.append((float(floor), float(ceiling)))
        found.append(combine_ranges(ranges))
    return found


def build(job, out, progress=print):
    """Sweep one device, corner and finger width; write its table."""
    library = kit_module.library()
    folder = job.run_folder(out)
    started = time.monotonic()
    cpu = run_ngspice(folder, deck(job, library))
    try:
        arrays = _grid_dc(job, read_raw(folder / "dc.raw"))
        arrays.update(_grid_noise(job, folder))
    except RawFileError as error:
        raise TableError(str(error)) from None
    ranges = usable_ranges(arrays, job.finger_width_um, job.lengths)
    sigma = [mismatch.sigma_vth(job.model, length, job.finger_width_um) for length in job.lengths]

    header = {
        "format": FORMAT,
        "generator": "arnsize tables (ngspice 45 sweep of the kit's combined library)",
        "kit": "sky130A",
        "model": job.model,
        "corner": job.corner.name,
        "process": job.corner.process,
        "temp": job.corner.temp,
        "finger_width_um": job.finger_width_um,
        "lengths_um": list(job.lengths),
        "vgs": list(VGS), "vds": list(VDS), "vsb": list(VSB),
        "noise_vds": list(NOISE_VDS), "noise_vsb": list(NOISE_VSB),
        "noise": "sid_white at 100 kHz less its flicker part, sid_flicker at 100 Hz, sid_flicker_10k at 10 kHz, A^2/Hz",
        "usable_density_a_per_um": [list(pair) for pair in ranges],
        "sigma_vth_v": sigma,
        "sigma_vth_basis": "the kit's matching constant over sqrt(L W) of one finger, in models_fet's delvto",
        "units": "A, S, F, V; values are for one finger; voltages and currents are magnitudes",
        "capacitances": "C_xy = dQx/dVy of gate, drain and source, signs as ngspice reports them; "
                        "capbd and capbs are the drain and source junctions to the bulk, cgso, cgdo and cgbo the gate "
                        "overlaps, which the matrix leaves out",
        "cpu_s": round(cpu, 2),
    }
    path = job.table_path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez_compressed(path, header=np.array(json.dumps(header)), **arrays)
    progress(f"tables: {job.label}: {cpu:.1f} s CPU, {time.monotonic() - started:.1f} s wall, wrote {path}")
    return path, cpu


def _run_job(job, out):
    lines = []
    path, cpu = build(job, out, progress=lines.append)
    return path, cpu, lines


def workers():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def say(line):
    # flush each line, since CI writes the output to a file
    print(line, flush=True)


def run_jobs(jobs, out, jobs_at_once=None, progress=say):
    """Run every job in a pool of processes; return the CPU seconds of each corner."""
    from concurrent.futures import ProcessPoolExecutor, as_completed

    count = len(jobs)
    at_once = max(1, min(jobs_at_once or workers(), count))
    progress(f"tables: {count} sweeps, {at_once} at a time, into {out}")
    for job in jobs:
        progress(f"tables: queued {job.label}")
    per_corner = {}
    failures = []
    with ProcessPoolExecutor(max_workers=at_once) as pool:
        futures = {pool.submit(_run_job, job, out): job for job in jobs}
        for done, future in enumerate(as_completed(futures), start=1):
            job = futures[future]
            try:
                _, cpu, lines = future.result()
            except TableError as error:
                failures.append(f"{job.label}: {error}")
                progress(f"tables: [{done}/{count}] {job.label}: FAILED: {error}")
                continue
            per_corner[job.corner.name] = per_corner.get(job.corner.name, 0.0) + cpu
            for line in lines:
                progress(f"tables: [{done}/{count}] " + line.removeprefix("tables: "))
    if failures:
        raise TableError(f"{len(failures)} of {count} sweeps failed:\n  " + "\n  ".join(failures))
    for name, cpu in per_corner.items():
        progress(f"tables: corner {name}: {cpu:.1f} s of ngspice CPU")
    return per_corner
