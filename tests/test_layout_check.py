"""Input pair layout rule check tests"""

import argparse
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from arnsize import cli, layout_check

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
CELL = "az1_input_pair"
RING_LINE = "nsubdiff nsubdiffcont"
DUMMY_SHORTS = "# short each dummy's gate to its source and drain"
# Magic writes each instance name as GDS property 61.
INSTANCE_NAME = 61
GRID = 0.005


def build_gds(script, gds):
    magic = shutil.which("magic")
    assert magic, "magic is not on PATH, so the layout cannot be built"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set, so the layout cannot be built"
    rcfile = Path(pdk_root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    assert rcfile.is_file(), f"{rcfile} is missing"

    # require the status, the log line and the file
    environment = {**os.environ, "LAYOUT_SCRIPT": str(script), "CELL": CELL, "GDS": str(gds)}
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), "arnsize/tcl/magic_gds.tcl"],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                            text=True, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and f"magic: wrote {gds}" in log and gds.is_file(), log[-2000:]
    print(f"built {gds.name} from {script.name} with Magic")
    return gds


def run_check(capsys, gds, cell=CELL):
    before = capsys.readouterr().out
    status = layout_check.main(argparse.Namespace(gds=str(gds), cell=cell))
    output = capsys.readouterr().out
    print(before + output, end="")
    return status, output.splitlines()


def findings(lines):
    marker = "layout-check: finding: "
    return [line.removeprefix(marker) for line in lines if line.startswith(marker)]


def edit_script(script, tmp_path, name, edit):
    lines = script.read_text().splitlines(keepends=True)
    copy = tmp_path / f"{name}.tcl"
    copy.write_text("".join(edit(lines)))
    print(f"wrote {copy.name} from {script.name}")
    return copy


def load(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(CELL)


def ring_boxes(layout, top):
    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    ring = (region(65, 44) & region(93, 44) & region(64, 20)).merged()
    assert ring.count() == 1, "the clean build should have one n-tap ring"
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return polygon.bbox(), hole


def slot_box(outer, hole, side, keep, step):
    middle_x = (outer.left + outer.right) // 2
    middle_y = (outer.bottom + outer.top) // 2
    if side == "left":
        return db.Box(outer.left + keep, middle_y, hole.left, middle_y + step)
    if side == "right":
        return db.Box(hole.right, middle_y, outer.right - keep, middle_y + step)
    if side == "bottom":
        return db.Box(middle_x, outer.bottom + keep, middle_x + step, hole.bottom)
    return db.Box(middle_x, hole.top, middle_x + step, outer.top - keep)


def cut_tap(good, tmp_path, side, keep_steps):
    layout, top = load(good)
    step = round(GRID / layout.dbu)
    outer, hole = ring_boxes(layout, top)
    slot = slot_box(outer, hole, side, keep_steps * step, step)

    # cut the slot from the tap drawn in the top cell
    tap = layout.layer(65, 44)
    flat = db.Region(top.begin_shapes_rec(tap)).count()
    assert flat == top.shapes(tap).size(), "tap is expected in the top cell only"
    shapes = db.Region(top.shapes(tap))
    top.shapes(tap).clear()
    top.shapes(tap).insert(shapes - db.Region(slot))

    copy = tmp_path / f"ring_{side}_{keep_steps}.gds"
    layout.write(str(copy))
    print(f"built {copy.name}: slot {slot} (dbu {layout.dbu} um) cut from the tap of the {side} side")
    return copy


def delete_end_finger(good, tmp_path, row, end):
    layout, top = load(good)
    instances = list(top.each_inst())
    bottoms = sorted({instance.bbox().bottom for instance in instances})
    assert len(bottoms) == 2, f"expected 2 rows of fingers, found bottoms {bottoms}"
    in_row = [instance for instance in instances if instance.bbox().bottom == bottoms[row - 1]]
    in_row.sort(key=lambda instance: instance.bbox().left)
    victim = in_row[0] if end == "left" else in_row[-1]
    name = victim.property(INSTANCE_NAME)
    assert str(name).startswith("xd_"), f"the {end} end of row {row} should be a dummy, found {name}"
    victim.delete()

    copy = tmp_path / f"no_dummy_r{row}_{end}.gds"
    layout.write(str(copy))
    print(f"built {copy.name}: deleted instance {name}")
    return copy


@pytest.fixture(scope="session")
def script(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    assert cli.main(["views", str(COMMITTED), "--out", str(folder)]) == 0
    path = folder / f"{CELL}.tcl"
    assert path.is_file()
    print(f"built {path.name} with arnsize views")
    return path


@pytest.fixture(scope="session")
def good(script):
    return build_gds(script, script.parent / f"{CELL}.gds")


# clean build
def test_built_pair_passes(capsys, good):
    status, lines = run_check(capsys, good)
    assert status == 0
    assert lines[-1] == f"layout-check: PASS {CELL} (2 rows, 36 fingers, ring closed)"
    assert findings(lines) == []


def test_command_line_exit_status(good):
    command = [sys.executable, "-m", "arnsize", "layout-check", str(good), "--cell", CELL]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith(f"layout-check: PASS {CELL}")


# guard ring
def test_ring_removed_fails(capsys, script, tmp_path):
    def drop_ring(lines):
        kept = [line for line in lines if not (line.startswith("tap_ring ") and RING_LINE in line)]
        assert len(kept) == len(lines) - 1, "expected exactly one n-tap ring line"
        return kept

    gds = build_gds(edit_script(script, tmp_path, "no_ring", drop_ring), tmp_path / "no_ring.gds")
    status, lines = run_check(capsys, gds)
    assert status == 1
    assert len(findings(lines)) == 1 and "guard ring is missing" in findings(lines)[0]
    assert lines[-1] == f"layout-check: FAIL {CELL} (1 finding)"


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_cut_by_one_grid_step_fails(capsys, good, tmp_path, side):
    status, lines = run_check(capsys, cut_tap(good, tmp_path, side, keep_steps=0))
    assert status == 1
    assert len(findings(lines)) == 1 and "guard ring is not closed" in findings(lines)[0]


def test_ring_notched_to_one_grid_step_passes(capsys, good, tmp_path):
    status, lines = run_check(capsys, cut_tap(good, tmp_path, "left", keep_steps=1))
    assert status == 0
    assert "n-tap guard ring closed" in "\n".join(lines)


# dummies
@pytest.mark.parametrize("row, end", [(1, "left"), (1, "right"), (2, "left"), (2, "right")])
def test_row_without_end_dummy_fails(capsys, good, tmp_path, row, end):
    status, lines = run_check(capsys, delete_end_finger(good, tmp_path, row, end))
    assert status == 1
    assert findings(lines) and all(line.startswith(f"row {row} lacks its dummy at the {end} end")
                                   for line in findings(lines))
    assert len(findings(lines)) == 1


def test_dummy_with_open_gate_fails(capsys, script, tmp_path):
    # the last two shorts belong to the right dummy of row 2
    def open_last_dummy(lines):
        start = lines.index(DUMMY_SHORTS + "\n")
        end = lines.index("\n", start)
        assert end - start - 1 == 8, "expected two shorts for each of four dummies"
        return lines[:end - 2] + lines[end:]

    gds = build_gds(edit_script(script, tmp_path, "open_dummy", open_last_dummy), tmp_path / "open_dummy.gds")
    status, lines = run_check(capsys, gds)
    assert status == 1
    assert len(findings(lines)) == 1 and findings(lines)[0].startswith("row 2 lacks its dummy at the right end")


def test_cell_without_gates_fails(capsys, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    top.shapes(layout.layer(64, 20)).insert(db.Box(0, 0, 20000, 20000))
    ring = db.Region(db.Box(1000, 1000, 19000, 19000)) - db.Region(db.Box(2000, 2000, 18000, 18000))
    top.shapes(layout.layer(65, 44)).insert(ring)
    top.shapes(layout.layer(93, 44)).insert(ring)
    gds = tmp_path / "no_gates.gds"
    layout.write(str(gds))
    print(f"built {gds.name}: an n-well and a closed n-tap ring, no gates")

    status, lines = run_check(capsys, gds)
    assert status == 1
    assert len(findings(lines)) == 1 and findings(lines)[0].startswith("no pair gate")


# unreadable input
def test_missing_file_fails(capsys, tmp_path):
    status, lines = run_check(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "does not exist" in lines[0] and lines[-1] == f"layout-check: FAIL {CELL} (check could not run)"


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"], ids=["bare", "gds_header"])
def test_random_bytes_fail(capsys, tmp_path, header):
    generator = random.Random(2019)
    gds = tmp_path / "random.gds"
    gds.write_bytes(header + bytes(generator.randrange(256) for _ in range(4096)))
    print(f"built {gds.name}: {gds.stat().st_size} bytes")
    status, lines = run_check(capsys, gds)
    assert status == 2
    assert lines[-1] == f"layout-check: FAIL {CELL} (check could not run)"


@pytest.mark.parametrize("keep", ["half", "all_but_last_record"])
def test_truncated_gds_fails(capsys, good, tmp_path, keep):
    data = good.read_bytes()
    length = len(data) // 2 if keep == "half" else len(data) - 4
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(data[:length])
    print(f"built {gds.name}: first {length} of {len(data)} bytes of {good.name}")
    status, lines = run_check(capsys, gds)
    assert status == 2
    assert "cannot be read as GDS" in lines[0]


def test_absent_cell_fails(capsys, good):
    status, lines = run_check(capsys, good, cell="az1_absent_cell")
    assert status == 2
    assert "cell az1_absent_cell is absent" in lines[0]


def test_renamed_cell_fails(capsys, good, tmp_path):
    layout, top = load(good)
    top.name = "az1_input_pair_copy"
    gds = tmp_path / "renamed.gds"
    layout.write(str(gds))
    print(f"built {gds.name}: top cell renamed to {top.name}")
    status, lines = run_check(capsys, gds)
    assert status == 2
    assert f"cell {CELL} is absent" in lines[0]
