"""Device cell layout rule check tests"""

import argparse
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from arnsize import cli, layout_check, sizes
from arnsize.views import cells

import magic_build

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
CELL = "az1_input_pair"
RING_LINE = "nsubdiff nsubdiffcont"
PTAP_RING_LINE = "psubdiff psubdiffcont"
# the cells whose rows end in dummies, besides the pair, and a cell drawn without dummies
DUMMY_CELLS = ("az1_tail", "az1_sinks", "az1_cascodes", "az1_mirror")
NO_RULE_CELL = "az1_bias"
DUMMY_SHORTS = "# short each dummy's gate to its source and drain"


def drawn_rows(cell):
    """The rows of fingers of a cell as arnsize views draws it from the committed sizes, bottom first."""
    drawn, _ = cells.build(sizes.load(COMMITTED), cell)
    return [[finger for section in row for finger in section] for block in drawn.blocks for row in block.rows]


DRAWN = {cell: drawn_rows(cell) for cell in DUMMY_CELLS}
ROW_ENDS = [(cell, row, end) for cell in DUMMY_CELLS for row in range(1, len(DRAWN[cell]) + 1)
            for end in ("left", "right")]
# Magic writes each instance name as GDS property 61.
INSTANCE_NAME = 61
# label layers of the conductors that carry the cell's port names
LABELS = {(68, 5): "met1", (69, 5): "met2"}
GRID = 0.005


def build_gds(script, gds, cell=CELL):
    magic_build.build_gds(script, gds, cell)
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


def load(gds, cell=CELL):
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell(cell)


def label_names(layout, top, l2n, layers):
    """The label names on each extracted net, by cluster id."""
    names = {}
    for (layer, datatype), conductor in LABELS.items():
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no label layer {layer}/{datatype} in {top.name}"
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                net = l2n.probe_net(layers[conductor], shapes.trans() * shapes.shape().text_pos)
                assert net is not None, f"label {shapes.shape().text_string} lies on no {conductor} shape"
                names.setdefault(net.cluster_id, set()).add(shapes.shape().text_string)
            shapes.next()
    return names


def ring_boxes(layout, top):
    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    ring = (region(65, 44) & region(93, 44) & region(64, 20)).merged()
    assert ring.count() == 1, "the clean build should have one n-tap ring"
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    return polygon.bbox(), hole


def tap_rings_around_gates(gds, cell=CELL):
    """Which kinds of closed tap ring ("n" with nsdm in the n-well, "p" with psdm outside it) hold every gate."""
    layout, top = load(gds, cell)

    def region(layer, datatype):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))

    gates = region(66, 20) & region(65, 20)
    assert not gates.is_empty()
    well = region(64, 20)
    taps = {"n": region(65, 44) & region(93, 44) & well, "p": (region(65, 44) & region(94, 20)) - well}
    closed = set()
    for kind, tap in taps.items():
        for polygon in tap.merged().each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if gates.not_inside(inside).is_empty():
                    closed.add(kind)
    print(f"{gds.name}: closed tap rings around all {gates.count()} gates: {sorted(closed) or 'none'}")
    return closed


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


def delete_end_finger(good, tmp_path, row, end, cell=CELL, rows=2, dummy="xd_"):
    layout, top = load(good, cell)
    instances = list(top.each_inst())
    bottoms = sorted({instance.bbox().bottom for instance in instances})
    assert len(bottoms) == rows, f"expected {rows} rows of fingers, found bottoms {bottoms}"
    in_row = [instance for instance in instances if instance.bbox().bottom == bottoms[row - 1]]
    in_row.sort(key=lambda instance: instance.bbox().left)
    victim = in_row[0] if end == "left" else in_row[-1]
    name = victim.property(INSTANCE_NAME)
    assert str(name).startswith(dummy), f"the {end} end of row {row} should be a dummy, found {name}"
    victim.delete()

    copy = tmp_path / f"{cell}_no_dummy_r{row}_{end}.gds"
    layout.write(str(copy))
    print(f"built {copy.name}: deleted instance {name}")
    return copy


def drop_dummy_shorts(lines, dummies, index):
    """Drop the two shorts of the dummy placed index-th of dummies, which leaves its gate open."""
    start = lines.index(DUMMY_SHORTS + "\n")
    end = lines.index("\n", start)
    assert end - start - 1 == 2 * dummies, f"expected two shorts for each of {dummies} dummies"
    first = start + 1 + 2 * index
    dropped = lines[first:first + 2]
    assert all(line.startswith("box ") and line.rstrip().endswith("paint metal1") for line in dropped), dropped
    print(f"dropped the shorts of dummy {index + 1} of {dummies}: {''.join(dropped).strip()}")
    return lines[:first] + lines[first + 2:]


@pytest.fixture(scope="session")
def views(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    assert cli.main(["views", str(COMMITTED), "--out", str(folder)]) == 0
    print(f"built the views in {folder} with arnsize views")
    return folder


@pytest.fixture(scope="session")
def script(views):
    path = views / f"{CELL}.tcl"
    assert path.is_file()
    return path


@pytest.fixture(scope="session")
def built(views):
    """The clean GDS of a cell, built with Magic once a session."""
    done = {}

    def get(cell):
        if cell not in done:
            script = views / f"{cell}.tcl"
            assert script.is_file(), f"arnsize views wrote no {script.name}"
            done[cell] = build_gds(script, views / f"{cell}.gds", cell)
        return done[cell]

    return get


@pytest.fixture(scope="session")
def good(built):
    return built(CELL)


# clean build
def test_built_pair_passes(capsys, good):
    status, lines = run_check(capsys, good)
    assert status == 0
    assert lines[-1] == f"layout-check: PASS {CELL} (2 rows, 36 fingers, ring closed)"
    assert findings(lines) == []


def test_built_pair_ties_its_well_to_tail_and_the_substrate_to_vss(good):
    layout, top = load(good)
    found = layout_check.Cell(layout, top)
    l2n, layers = layout_check.extract_nets(found.name, found.dbu, found.regions)
    well_nets, substrate = found.bodies(l2n, layers, False)
    names = label_names(layout, top, l2n, layers)

    # name each body net by its labels, an unlabelled net by its cluster id
    def named(nets):
        return sorted(name for net in nets for name in names.get(net, {f"unlabelled net {net}"}))

    wells = [named(nets) for nets in well_nets]
    print(f"n-well tied to {wells}, substrate to {named(substrate)}")
    assert wells == [["tail"]]
    assert named(substrate) == ["vss"]
    assert found.findings == []


@pytest.mark.parametrize("cell, status, verdict", [(CELL, 0, "PASS"), (NO_RULE_CELL, 2, "FAIL")])
def test_command_line_exit_status(built, cell, status, verdict):
    command = [sys.executable, "-m", "arnsize", "layout-check", str(built(cell)), "--cell", cell]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout + result.stderr)
    assert result.returncode == status
    assert result.stdout.splitlines()[-1].startswith(f"layout-check: {verdict} {cell}")


# guard ring
def drop_tap_ring(marker):
    def edit(lines):
        kept = [line for line in lines if not (line.startswith("tap_ring ") and marker in line)]
        assert len(kept) == len(lines) - 1, f"expected exactly one ring line with {marker}"
        return kept
    return edit


def test_ring_removed_fails(capsys, script, tmp_path):
    gds = build_gds(edit_script(script, tmp_path, "no_ring", drop_tap_ring(RING_LINE)), tmp_path / "no_ring.gds")
    # the p-tap ring that stays still closes around the pair, and must not stand in for the n-tap ring
    assert tap_rings_around_gates(gds) == {"p"}
    status, lines = run_check(capsys, gds)
    assert status == 1
    assert len(findings(lines)) == 1 and "guard ring is missing" in findings(lines)[0]
    assert lines[-1] == f"layout-check: FAIL {CELL} (1 finding)"


def test_ptap_ring_removed_passes(capsys, script, tmp_path):
    edit = drop_tap_ring(PTAP_RING_LINE)
    gds = build_gds(edit_script(script, tmp_path, "no_ptap_ring", edit), tmp_path / "no_ptap_ring.gds")
    assert tap_rings_around_gates(gds) == {"n"}
    status, lines = run_check(capsys, gds)
    assert status == 0
    assert findings(lines) == []
    assert lines[-1] == f"layout-check: PASS {CELL} (2 rows, 36 fingers, ring closed)"


def test_ring_around_another_device_fails(capsys, tmp_path):
    # an n-well with a hole, its n-tap ring around a pfet gate and, in the well's hole, an nfet gate
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    well = db.Region(db.Box(0, 0, 40000, 20000)) - db.Region(db.Box(24000, 4000, 34000, 16000))
    top.shapes(layout.layer(64, 20)).insert(well)
    ring = db.Region(db.Box(1000, 1000, 39000, 19000)) - db.Region(db.Box(2000, 2000, 38000, 18000))
    top.shapes(layout.layer(65, 44)).insert(ring)
    top.shapes(layout.layer(93, 44)).insert(ring)
    for left in (6000, 28000):
        top.shapes(layout.layer(65, 20)).insert(db.Box(left, 8000, left + 3000, 12000))
        top.shapes(layout.layer(66, 20)).insert(db.Box(left + 1000, 7000, left + 2000, 13000))
    gds = tmp_path / "ring_around_nfet.gds"
    layout.write(str(gds))
    print(f"built {gds.name}: a pfet gate in the n-well and an nfet gate in its hole, both inside the n-tap ring")

    status, lines = run_check(capsys, gds)
    assert status == 1
    assert any(line.startswith("guard ring holds other devices: 1 gate outside the pair's n-well")
               for line in findings(lines))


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
        return drop_dummy_shorts(lines, 4, 3)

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


# the other device cells
def dummy_name(row, end):
    return f"xdummy_r{row}_{end}"


def dummy_index(row, end):
    """The place of a dummy in its script's shorts, row by row from the bottom, left before right."""
    return 2 * (row - 1) + (end == "right")


def cut_dummy_from_rail(good, tmp_path, cell, name):
    """Cut the via1 under each of the dummy's source and drain strips, which drops the strip onto its rail bus.

    The strips (metal1) run straight down from the diffusion to the bus (metal2) of their net, so the
    highest via1 below the diffusion at each strip's x is that drop. The strips, the via pads and the bus
    stay; the dummy's gate stays shorted to both strips.
    """
    layout, top = load(good, cell)
    found = [each for each in top.each_inst() if str(each.property(INSTANCE_NAME)) == name]
    assert len(found) == 1, f"expected one instance {name}"
    instance = found[0]
    diff = db.Region(instance.cell.begin_shapes_rec(layout.layer(65, 20))).transformed(instance.cplx_trans).bbox()
    via = layout.layer(68, 44)
    drops = {}
    for shape in top.shapes(via).each():
        box = shape.bbox()
        x = box.center().x
        if diff.left <= x <= diff.right and box.top < diff.bottom and (x not in drops or box.top > drops[x].top):
            drops[x] = box
    assert len(drops) == 2, f"expected a via1 under each strip of {name}, found {sorted(drops.values())}"

    # both drops land on one metal2 shape, the rail bus of the dummy's row
    bus = db.Region(top.shapes(layout.layer(69, 20)))
    landed = [bus.interacting(db.Region(box)) for box in drops.values()]
    assert all(each.count() == 1 for each in landed), "each drop should land on one bus"
    assert (landed[0] ^ landed[1]).is_empty(), "the drops should share one bus"

    kept = db.Region(top.shapes(via)) - db.Region(list(drops.values()))
    top.shapes(via).clear()
    top.shapes(via).insert(kept)
    copy = tmp_path / f"{cell}_{name}_cut.gds"
    layout.write(str(copy))
    print(f"built {copy.name}: cut the via1 {', '.join(str(box) for box in drops.values())} (dbu {layout.dbu} um) "
          f"that drop the strips of {name} onto its rail bus {landed[0].bbox()}")
    return copy


def test_rules_cover_the_drawn_cells():
    assert set(layout_check.RULES) == {CELL, *DUMMY_CELLS}
    assert set(cells.CELL_NAMES) == {*DUMMY_CELLS, NO_RULE_CELL}
    assert "no dummies" in cells.DUMMY_RULES[NO_RULE_CELL]
    for cell, rows in DRAWN.items():
        for number, fingers in enumerate(rows, start=1):
            assert [fingers[0].name, fingers[-1].name] == [dummy_name(number, "left"), dummy_name(number, "right")]
            assert fingers[0].dummy and fingers[-1].dummy
        print(f"{cell}: {len(rows)} rows of {', '.join(str(len(fingers)) for fingers in rows)} fingers")


@pytest.mark.parametrize("cell", DUMMY_CELLS)
def test_built_cell_passes(capsys, built, cell):
    rows = DRAWN[cell]
    fingers = sum(len(row) for row in rows)
    status, lines = run_check(capsys, built(cell), cell)
    assert status == 0
    assert findings(lines) == []
    patterns = [line.rsplit(" ", 1)[-1] for line in lines if line.startswith("layout-check: row ")]
    assert patterns == ["D" + "." * (len(row) - 2) + "D" for row in rows]
    counted = f"{len(rows)} row{'s' if len(rows) != 1 else ''}, {fingers} fingers"
    assert lines[-1] == f"layout-check: PASS {cell} ({counted}, dummies at every row end)"


@pytest.mark.parametrize("cell, row, end", ROW_ENDS)
def test_cell_row_without_end_dummy_fails(capsys, built, tmp_path, cell, row, end):
    gds = delete_end_finger(built(cell), tmp_path, row, end, cell, len(DRAWN[cell]), dummy_name(row, end))
    status, lines = run_check(capsys, gds, cell)
    assert status == 1
    assert len(findings(lines)) == 1
    assert findings(lines)[0].startswith(f"row {row} lacks its dummy at the {end} end")
    assert lines[-1] == f"layout-check: FAIL {cell} (1 finding)"


@pytest.mark.parametrize("cell, row, end", [("az1_sinks", 3, "left"), ("az1_mirror", 1, "right"),
                                            ("az1_cascodes", 2, "left")])
def test_cell_dummy_with_open_gate_fails(capsys, views, tmp_path, cell, row, end):
    dummies = 2 * len(DRAWN[cell])

    def open_dummy(lines):
        return drop_dummy_shorts(lines, dummies, dummy_index(row, end))

    script = edit_script(views / f"{cell}.tcl", tmp_path, f"{cell}_open", open_dummy)
    gds = build_gds(script, tmp_path / f"{cell}_open.gds", cell)
    status, lines = run_check(capsys, gds, cell)
    assert status == 1
    assert len(findings(lines)) == 1
    assert findings(lines)[0].startswith(f"row {row} lacks its dummy at the {end} end")
    assert "has a gate net apart from its source and drain" in findings(lines)[0]


# The gate stays shorted to both diffusions, so a rule that only asks the gate to share a diffusion's net
# passes this dummy; it carries no current, but it no longer sits on its rail.
@pytest.mark.parametrize("cell, row, end", [("az1_sinks", 2, "right"), ("az1_mirror", 1, "left"),
                                            ("az1_tail", 1, "right"), ("az1_cascodes", 1, "left"),
                                            ("az1_cascodes", 2, "right")])
def test_cell_dummy_cut_from_rail_fails(capsys, built, tmp_path, cell, row, end):
    gds = cut_dummy_from_rail(built(cell), tmp_path, cell, dummy_name(row, end))
    status, lines = run_check(capsys, gds, cell)
    kind = DRAWN[cell][row - 1][0].kind
    body = "n-tap" if kind == "p" else "p-tap"
    assert status == 1
    assert len(findings(lines)) == 1
    assert findings(lines)[0].startswith(f"row {row} lacks its dummy at the {end} end: the {kind}fet finger")
    assert f"has its gate, source and drain on one net, but no {body}" in findings(lines)[0]


# a body without any tap is one finding for its n-well or the substrate, not one for every row end
@pytest.mark.parametrize("cell, start", [("az1_mirror", "n-well at x "),
                                         ("az1_sinks", "no p-tap (tap and psdm outside n-well) in az1_sinks")])
def test_cell_without_body_taps_fails(capsys, built, tmp_path, cell, start):
    layout, top = load(built(cell), cell)
    tap = layout.layer(65, 44)
    assert db.Region(top.begin_shapes_rec(tap)).count() == top.shapes(tap).size(), "tap is expected in the top cell"
    print(f"cleared {top.shapes(tap).size()} tap shapes, every ring and strip of {cell}")
    top.shapes(tap).clear()
    gds = tmp_path / f"{cell}_no_taps.gds"
    layout.write(str(gds))

    status, lines = run_check(capsys, gds, cell)
    assert status == 1
    assert len(findings(lines)) == 1
    assert findings(lines)[0].startswith(start) and findings(lines)[0].endswith(" float")


def test_cell_with_an_n_tap_but_no_p_tap_fails(capsys, built, tmp_path):
    # the cascodes' n-well keeps its n-taps, so only p-taps may tie the nfets' bodies to the substrate
    cell = "az1_cascodes"
    layout, top = load(built(cell), cell)
    tap, nwell = layout.layer(65, 44), layout.layer(64, 20)
    wells = db.Region(top.begin_shapes_rec(nwell))
    removed = [shape for shape in top.shapes(tap).each() if (db.Region(shape.polygon) & wells).is_empty()]
    assert removed and len(removed) < top.shapes(tap).size()
    for shape in removed:
        top.shapes(tap).erase(shape)
    print(f"removed {len(removed)} p-tap shapes of {cell}, kept {top.shapes(tap).size()} n-tap shapes")
    gds = tmp_path / f"{cell}_no_ptap.gds"
    layout.write(str(gds))

    status, lines = run_check(capsys, gds, cell)
    assert status == 1
    assert any(line.startswith(f"no p-tap (tap and psdm outside n-well) in {cell}") for line in findings(lines))


def test_cell_without_rule_fails(capsys, built):
    status, lines = run_check(capsys, built(NO_RULE_CELL), NO_RULE_CELL)
    assert status == 2
    assert f"no layout rules for cell {NO_RULE_CELL}" in lines[-2]
    assert lines[-1] == f"layout-check: FAIL {NO_RULE_CELL} (check could not run)"


# unreadable input
@pytest.mark.parametrize("cell", [CELL, "az1_sinks"])
def test_missing_file_fails(capsys, tmp_path, cell):
    status, lines = run_check(capsys, tmp_path / "absent.gds", cell)
    assert status == 2
    assert "does not exist" in lines[0] and lines[-1] == f"layout-check: FAIL {cell} (check could not run)"


@pytest.mark.parametrize("cell", [CELL, "az1_sinks"])
@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"], ids=["bare", "gds_header"])
def test_random_bytes_fail(capsys, tmp_path, header, cell):
    generator = random.Random(2019)
    gds = tmp_path / "random.gds"
    gds.write_bytes(header + bytes(generator.randrange(256) for _ in range(4096)))
    print(f"built {gds.name}: {gds.stat().st_size} bytes")
    status, lines = run_check(capsys, gds, cell)
    assert status == 2
    assert lines[-1] == f"layout-check: FAIL {cell} (check could not run)"


@pytest.mark.parametrize("cell", [CELL, "az1_sinks"])
@pytest.mark.parametrize("keep", ["half", "all_but_last_record"])
def test_truncated_gds_fails(capsys, built, tmp_path, keep, cell):
    good = built(cell)
    data = good.read_bytes()
    length = len(data) // 2 if keep == "half" else len(data) - 4
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(data[:length])
    print(f"built {gds.name}: first {length} of {len(data)} bytes of {good.name}")
    status, lines = run_check(capsys, gds, cell)
    assert status == 2
    assert "cannot be read as GDS" in lines[0]


@pytest.mark.parametrize("cell", ["az1_absent_cell", "az1_mirror"])
def test_absent_cell_fails(capsys, good, cell):
    status, lines = run_check(capsys, good, cell=cell)
    assert status == 2
    assert f"cell {cell} is absent" in lines[0]


def test_renamed_cell_fails(capsys, good, tmp_path):
    layout, top = load(good)
    top.name = "az1_input_pair_copy"
    gds = tmp_path / "renamed.gds"
    layout.write(str(gds))
    print(f"built {gds.name}: top cell renamed to {top.name}")
    status, lines = run_check(capsys, gds)
    assert status == 2
    assert f"cell {CELL} is absent" in lines[0]
