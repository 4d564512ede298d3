"""Device cell view tests"""

import collections
import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from arnsize import cli, sizes
from arnsize.az1 import circuit
from arnsize.views import cells, pair_layout, write_views
from arnsize.views.cell_layout import Block, Cell, CellLayout, Finger, LayoutError

import magic_build

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "design" / "az1" / "az1.sizes.yaml"
CASE = ROOT / "tests" / "cases" / "cells" / "other_fingers.sizes.yaml"
SOURCES = {"committed": COMMITTED, "case": CASE}
CELLS = ("az1_tail", "az1_sinks", "az1_cascodes", "az1_mirror", "az1_bias")
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
# Magic writes each instance name as GDS property 61.
INSTANCE_NAME = 61

# fingers of each group, then dummies and rows of each cell, counted from the sizes files
SINGLE_BIAS = {"MRS": 1, "MRD": 1, "MBP": 1, "MBS": 1, "MBD": 1, "MCS": 1, "MCD": 1, "MNP": 1, "MND": 1}
GROUP_COUNTS = {
    "committed": {"MT": 17, "MSA": 10, "MDA": 10, "MSB": 10, "MDB": 10, "MNA": 2, "MNB": 2, "MQA": 3, "MQB": 3,
                  "MLA": 3, "MLB": 3, "MCP": 1, "MNN": 2, **SINGLE_BIAS},
    "case": {"MT": 9, "MSA": 12, "MDA": 12, "MSB": 12, "MDB": 12, "MNA": 3, "MNB": 3, "MQA": 3, "MQB": 3,
             "MLA": 4, "MLB": 4, "MCP": 2, "MNN": 2, **SINGLE_BIAS},
}
DUMMIES_AND_ROWS = {
    "committed": {"az1_tail": (2, 1), "az1_sinks": (8, 4), "az1_cascodes": (4, 2), "az1_mirror": (2, 1),
                  "az1_bias": (0, 4)},
    "case": {"az1_tail": (2, 1), "az1_sinks": (12, 6), "az1_cascodes": (4, 2), "az1_mirror": (2, 1),
             "az1_bias": (0, 4)},
}
TITLES = {
    "committed": {"az1_tail": "# 17 tail fingers of 4/2 um, one row",
                  "az1_sinks": "# folding sinks with their degeneration, 10 units a side in 4 rows, common centroid",
                  "az1_mirror": "# mirror load, 3 fingers of 4/2 um a side, interdigitated"},
    "case": {"az1_tail": "# 9 tail fingers of 4/2 um, one row",
             "az1_sinks": "# folding sinks with their degeneration, 12 units a side in 6 rows, common centroid",
             "az1_mirror": "# mirror load, 4 fingers of 4/2 um a side, interdigitated"},
}
PORTS = {
    "az1_tail": (("tail", "inout"), ("pbias", "input"), ("vdd", "inout")),
    "az1_sinks": (("fp", "inout"), ("ibias", "input"), ("fn", "inout"), ("vss", "inout")),
    "az1_cascodes": (("d1", "inout"), ("ncas", "input"), ("fp", "inout"), ("out", "output"), ("fn", "inout"),
                     ("pcas", "input"), ("xa", "inout"), ("xb", "inout"), ("vdd", "inout"), ("vss", "inout")),
    "az1_mirror": (("xa", "inout"), ("d1", "input"), ("xb", "inout"), ("vdd", "inout")),
    "az1_bias": (("ibias", "input"),) + tuple((net, "inout") for net in ("pbias", "pcas", "ncas", "vdd", "vss")),
}
BIAS_ROWS = ({"xmrs1", "xmrd1"}, {"xmbp1", "xmbs1", "xmbd1"}, {"xmcp1", "xmcs1", "xmcd1"},
             {"xmnp1", "xmnn1s1", "xmnn1s2", "xmnd1"})
PININFO = {"input": "I", "output": "O", "inout": "B"}

PLACE = re.compile(r"^box (\S+)um (\S+)um \S+ \S+; magic::gencell sky130::(\S+) (\S+) w (\S+) l (\S+) nf 1 ")
DEVICE = re.compile(r"^C \{sky130_fd_pr/(\S+)\.sym\} \S+ \S+ \S+ \S+ \{(.*)\}$")
GROUP = re.compile(r"^x(m[a-z]+?)\d")


@dataclasses.dataclass(frozen=True)
class Placed:
    name: str
    model: str
    width_um: float
    length_um: float
    x: float
    y: float

    @property
    def size(self):
        return self.model, self.width_um, self.length_um


def placements(script):
    found = []
    for line in script.splitlines():
        match = PLACE.match(line)
        if match:
            x, y, model, name, width, length = match.groups()
            found.append(Placed(name, model, float(width), float(length), float(x), float(y)))
    assert len(found) == script.count("magic::gencell"), "a gencell line was not read"
    return found


def rows_of(found):
    rows = collections.defaultdict(list)
    for item in found:
        rows[item.y].append(item)
    return [sorted(rows[y], key=lambda item: item.x) for y in sorted(rows)]


def schematic_devices(text):
    """Every transistor of a schematic, by name, as (model, W, L)."""
    found = {}
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            continue
        symbol, attributes = match.groups()
        values = dict(re.findall(r"(\w+)=(\S+)", attributes))
        assert values["model"] == symbol, line
        found[values["name"]] = (f"sky130_fd_pr__{symbol}", float(values["W"]), float(values["L"]))
    assert len(found) == text.count("C {sky130_fd_pr/"), "a device line was not read"
    return found


def group_of(name):
    return GROUP.match(name)[1].upper()


def write(source, folder):
    assert cli.main(["views", str(source), "--out", str(folder)]) == 0
    return folder


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return {which: write(source, tmp_path_factory.mktemp(which)) for which, source in SOURCES.items()}


@pytest.fixture(scope="module")
def built(views, tmp_path_factory):
    """The GDS of a cell of either sizes file and its DRC count, built once for the module."""
    folder = tmp_path_factory.mktemp("gds")
    found = {}

    def build(which, cell):
        if (which, cell) not in found:
            gds = folder / f"{which}_{cell}.gds"
            found[which, cell] = (gds, *build_gds(views[which] / f"{cell}.tcl", cell, gds))
        return found[which, cell]
    return build


@pytest.fixture(scope="module")
def loaded():
    return {which: sizes.load(source) for which, source in SOURCES.items()}


def build_gds(script, cell, gds):
    return magic_build.build_gds(script, gds, cell)


def gds_rows(gds, cell):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    assert top is not None, f"{gds.name} has no cell {cell}"
    rows = collections.defaultdict(list)
    for instance in top.each_inst():
        box = instance.dbbox()
        rows[round(box.bottom, 3)].append((box.left, box.right, str(instance.property(INSTANCE_NAME))))
    return [sorted(rows[y]) for y in sorted(rows)]


# interleaving
@pytest.mark.parametrize("count, rows, expected", [
    (1, 1, ["AB"]),
    (2, 1, ["ABBA"]),
    (2, 2, ["AB", "BA"]),
    (2, 4, ["A", "B", "B", "A"]),
    (3, 1, ["ABBAAB"]),
    (3, 2, ["ABB", "AAB"]),
    (3, 3, ["AB", "BA", "AB"]),
    (4, 2, ["ABBA", "ABBA"]),
    (5, 2, ["ABBAA", "BBAAB"]),
    (10, 4, ["ABBAA", "BBAAB", "BAABB", "AABBA"]),
])
def test_interleave_hand_patterns(count, rows, expected):
    found = ["".join(row) for row in cells.interleave(count, rows)]
    print(f"interleave({count}, {rows}) = {found}")
    assert found == expected


def centroid(pattern, side):
    places = [(row, column) for row, sides in enumerate(pattern) for column, each in enumerate(sides) if each == side]
    return sum(row for row, _ in places) / len(places), sum(column for _, column in places) / len(places), len(places)


@pytest.mark.parametrize("count", range(2, 25, 2))
def test_interleave_even_counts_share_a_centroid(count):
    for rows in [rows for rows in range(1, 2 * count + 1) if (2 * count) % rows == 0]:
        pattern = cells.interleave(count, rows)
        row_a, column_a, count_a = centroid(pattern, "A")
        row_b, column_b, count_b = centroid(pattern, "B")
        assert count_a == count_b == count
        assert len({len(row) for row in pattern}) == 1 and len(pattern) == rows
        assert (row_a, column_a) == pytest.approx((row_b, column_b)), f"{count} in {rows} rows: {pattern}"
    print(f"{count} a side: common centroid in every row count that divides {2 * count}")


@pytest.mark.parametrize("count", range(1, 24, 2))
def test_interleave_odd_counts_balance(count):
    for rows in [rows for rows in range(1, 2 * count + 1) if (2 * count) % rows == 0]:
        pattern = cells.interleave(count, rows)
        flat = [side for row in pattern for side in row]
        assert flat.count("A") == flat.count("B") == count, f"{count} in {rows} rows: {pattern}"
    print(f"{count} a side: A and B balance in every row count that divides {2 * count}")


@pytest.mark.parametrize("count, rows", [(2, 3), (3, 4), (5, 3), (4, 0), (4, -2), (6, 5), (1, 3)])
def test_interleave_uneven_rows_fail(count, rows):
    with pytest.raises(LayoutError, match="do not split evenly"):
        cells.interleave(count, rows)
    print(f"interleave({count}, {rows}) raises LayoutError")


@pytest.mark.parametrize("first, second", [((3, 2), (2, 3)), ((4, 2), (2, 4)), ((6, 4), (4, 6))])
def test_interleave_count_and_rows_both_orders(first, second):
    # a count and a row count swapped give another pattern, or none where the rows do not divide
    outcomes = []
    for count, rows in (first, second):
        try:
            pattern = cells.interleave(count, rows)
        except LayoutError:
            outcomes.append(None)
            continue
        flat = [side for row in pattern for side in row]
        assert flat.count("A") == flat.count("B") == count and len(pattern) == rows
        outcomes.append(["".join(row) for row in pattern])
    print(f"interleave{first} = {outcomes[0]}, interleave{second} = {outcomes[1]}")
    assert outcomes[0] != outcomes[1]
    assert [outcome is None for outcome in outcomes] == [
        (2 * count) % rows != 0 for count, rows in (first, second)]


# scripts and schematics of both sizes files
@pytest.mark.parametrize("which", SOURCES)
@pytest.mark.parametrize("cell", CELLS)
def test_views_name_their_generator(views, which, cell):
    for suffix in (".tcl", ".sch"):
        first = (views[which] / f"{cell}{suffix}").read_text().splitlines()[0]
        print(f"{which} {cell}{suffix}: {first}")
        assert "generated by arnsize views" in first
        assert SOURCES[which].relative_to(ROOT).as_posix() in first or SOURCES[which].as_posix() in first


@pytest.mark.parametrize("which", SOURCES)
@pytest.mark.parametrize("cell", CELLS)
def test_one_finger_for_each_schematic_instance(views, loaded, which, cell):
    script = (views[which] / f"{cell}.tcl").read_text()
    drawing = (views[which] / f"{cell}.sch").read_text()
    found, drawn = placements(script), schematic_devices(drawing)
    dummies, row_count = DUMMIES_AND_ROWS[which][cell]
    counts = {group: count for group, count in GROUP_COUNTS[which].items() if group in cells.CELL_GROUPS[cell]}
    members = sum(counts.values())
    print(f"{which} {cell}: {len(found)} gencell calls, {len(drawn)} schematic devices, "
          f"{members} fingers and {dummies} dummies expected")

    # one call a device, names unique
    assert len(found) == len(drawn) == members + dummies
    assert len({item.name for item in found}) == len(found)
    assert collections.Counter(group_of(item.name) for item in found if not item.name.startswith("xdummy_")) \
        == collections.Counter(counts)

    # members by name, with their sizes from the sizes file
    placed = {item.name: item.size for item in found if not item.name.startswith("xdummy_")}
    listed = {name: size for name, size in drawn.items() if not name.startswith("MDUMMY")}
    assert placed == {f"x{name.lower()}": size for name, size in listed.items()}
    expected = {f"x{item.name.lower()}": (item.model, item.width_um, item.length_um)
                for item in circuit.instances(loaded[which]) if item.group in cells.CELL_GROUPS[cell]}
    assert placed == expected

    # dummies by count and size
    placed_dummies = [item for item in found if item.name.startswith("xdummy_")]
    listed_dummies = [size for name, size in drawn.items() if name.startswith("MDUMMY")]
    assert all(re.fullmatch(r"xdummy_r\d+_(left|right)", item.name) for item in placed_dummies)
    assert len(placed_dummies) == len(listed_dummies) == dummies
    assert collections.Counter(item.size for item in placed_dummies) == collections.Counter(listed_dummies)

    # counts in the titles
    assert f"T {{{cell}: {members} fingers and {dummies} dummies}}" in drawing
    if cell in TITLES[which]:
        assert script.splitlines()[1] == TITLES[which][cell]
    assert len(rows_of(found)) == row_count


@pytest.mark.parametrize("which", SOURCES)
@pytest.mark.parametrize("cell", CELLS)
def test_rows_end_in_dummies(views, which, cell):
    rows = rows_of(placements((views[which] / f"{cell}.tcl").read_text()))
    for number, row in enumerate(rows, start=1):
        names = [item.name for item in row]
        print(f"{which} {cell} row {number}: {' '.join(names)}")
        if cell == "az1_bias":
            assert not any(name.startswith("xdummy") for name in names)
            continue
        assert names[0] == f"xdummy_r{number}_left" and names[-1] == f"xdummy_r{number}_right"
        assert not any(name.startswith("xdummy") for name in names[1:-1])

        # each dummy drawn like its neighbour
        assert row[0].size == row[1].size and row[-1].size == row[-2].size


@pytest.mark.parametrize("which", SOURCES)
def test_cascode_rows(views, which):
    lower, upper = rows_of(placements((views[which] / "az1_cascodes.tcl").read_text()))
    assert {group_of(item.name) for item in lower[1:-1]} == {"MNA", "MNB"}
    assert {group_of(item.name) for item in upper[1:-1]} == {"MQA", "MQB"}
    assert {item.model for item in lower} == {NFET} and {item.model for item in upper} == {PFET}
    assert upper[0].y > lower[0].y
    print(f"{which}: NMOS cascodes at y {lower[0].y} um, PMOS cascodes above at y {upper[0].y} um")


@pytest.mark.parametrize("which", SOURCES)
def test_bias_legs(views, which):
    script = (views[which] / "az1_bias.tcl").read_text()
    rows = rows_of(placements(script))
    expected = [set(leg) for leg in BIAS_ROWS]
    if which == "case":
        expected[2].add("xmcp2")
    assert [{item.name for item in row} for row in rows] == expected

    # pfets at the left of the nfets, in one n-well
    for row in rows:
        pfets = [item.x for item in row if item.model == PFET]
        nfets = [item.x for item in row if item.model == NFET]
        assert not pfets or max(pfets) < min(nfets)
    assert len(re.findall(r"; paint nwell$", script, re.MULTILINE)) == 1
    print(f"{which} az1_bias: legs {[sorted(item.name for item in row) for row in rows]}, one n-well")


@pytest.mark.parametrize("which", SOURCES)
def test_sinks_beside_their_degeneration_in_common_centroid(views, loaded, which):
    rows = rows_of(placements((views[which] / "az1_sinks.tcl").read_text()))
    assert len(rows) % 2 == 0
    count = loaded[which].devices["sink"].fingers
    place = {item.name: (number, column) for number, row in enumerate(rows) for column, item in enumerate(row)}
    assert len(place) == sum(len(row) for row in rows)
    for side in "ab":
        for index in range(1, count + 1):
            sink, degeneration = f"xms{side}{index}", f"xmd{side}{index}"
            (sink_row, sink_column), (row, column) = place[sink], place[degeneration]
            assert row == sink_row and abs(column - sink_column) == 1, f"{degeneration} is not beside {sink}"

    # both sides in every row, one centroid for each role; fingers of one size share their offsets
    for row in rows:
        assert {group_of(item.name) for item in row[1:-1]} == {"MSA", "MDA", "MSB", "MDB"}
    found = [item for row in rows for item in row]
    for first, second in (("MSA", "MSB"), ("MDA", "MDB")):
        places = {}
        for group in (first, second):
            members = [item for item in found
                       if not item.name.startswith("xdummy") and group_of(item.name) == group]
            assert len(members) == count
            places[group] = (sum(item.x for item in members) / count, sum(item.y for item in members) / count)
        print(f"{which}: {first} centroid {places[first]}, {second} centroid {places[second]}")
        assert places[first] == pytest.approx(places[second], abs=1e-6)


@pytest.mark.parametrize("which", SOURCES)
def test_sinks_read_the_same_turned_round(loaded, which):
    # Turned by 180 degrees, every place holds the same role, and a finger's left and right nets swap.
    cell, _ = cells.build(loaded[which], "az1_sinks")
    rows = [[finger for section in row for finger in section] for row in cell.blocks[0].rows]
    for number, row in enumerate(rows):
        opposite = rows[len(rows) - 1 - number][::-1]
        assert len(row) == len(opposite)
        for finger, turned in zip(row, opposite):
            role = "dummy" if finger.dummy else group_of(finger.name)
            turned_role = "dummy" if turned.dummy else group_of(turned.name)
            assert role == turned_role, f"{finger.name} against {turned.name}"
            assert (finger.left, finger.gate, finger.right) == (turned.right, turned.gate, turned.left), finger.name
            assert (finger.width_um, finger.length_um) == (turned.width_um, turned.length_um)
    print(f"{which} az1_sinks: {len(rows)} rows read the same turned by 180 degrees")


def sink_row_width(pair, sink, degeneration):
    """The sinks' widest row, from the arrangement that the builder makes."""
    base = sizes.load(COMMITTED)
    devices = {**base.devices, "sink": sink, "degeneration": degeneration}
    cell, _ = cells.build(dataclasses.replace(base, pair=pair, devices=devices), "az1_sinks")
    layout = CellLayout(cell)
    ends = collections.defaultdict(list)
    for finger, x, y, _, _ in layout.placed:
        ends[y] += [x, x + finger.cell_width]
    return len(cell.blocks[0].rows), max(max(xs) - min(xs) for xs in ends.values())


@pytest.mark.parametrize("length_um, rows", [(5.65, 4), (5.645, 10)])
def test_sink_rows_fewest_that_fit_the_pair(length_um, rows):
    # A unit is a sink (6 + 0.58 um) and a degeneration finger (12 + 0.58 um), each with a 0.3 um gap,
    # so 19.76 um; 4 rows of 5 units and 2 dummies ask for 6 units, 118.56 um. An 18-column pair of
    # 5.65 um fingers is 118.62 um wide, of 5.645 um fingers 118.53 um, where 4 rows no longer fit
    # and the next even count that divides 20 units is 10.
    base = sizes.load(COMMITTED)
    pair = dataclasses.replace(base.pair, length_um=length_um)
    found, width = sink_row_width(pair, base.devices["sink"], base.devices["degeneration"])
    limit = pair_layout.PairLayout(pair).columns * pair_layout.PairLayout(pair).width
    print(f"pair of {length_um} um fingers, {limit:.3f} um wide: sinks in {found} rows of {width:.3f} um")
    assert found == rows
    assert width <= limit


@pytest.mark.xfail(strict=True, reason="cells.CellBuilder.sink_rows falls back to its last candidate when no "
                   "even row count fits the input pair's width, so the sinks are drawn wider than the pair "
                   "(39.22 um against 5.76 um here) and no LayoutError is raised")
def test_sinks_wider_than_any_row_count_fail():
    base = sizes.load(COMMITTED)
    pair = dataclasses.replace(base.pair, fingers=2, length_um=0.5)
    limit = pair_layout.PairLayout(pair).columns * pair_layout.PairLayout(pair).width
    try:
        rows, width = sink_row_width(pair, base.devices["sink"], base.devices["degeneration"])
    except LayoutError as error:
        print(f"narrow pair: {error}")
        return
    print(f"pair {limit:.2f} um wide: sinks in {rows} rows of {width:.2f} um")
    assert width <= limit


def test_sinks_as_series_stack_place_every_step():
    base = sizes.load(COMMITTED)
    devices = {**base.devices, "sink": dataclasses.replace(base.devices["sink"], series=2)}
    cell, builder = cells.build(dataclasses.replace(base, devices=devices), "az1_sinks")
    placed = {finger.name for block in cell.blocks for row in block.rows for section in row for finger in section
              if not finger.dummy}
    print(f"series sink: {len(builder.members)} devices in the schematic, {len(placed)} placed")
    assert placed == {f"x{item.name.lower()}" for item in builder.members}


# netlists from xschem
def netlist(drawing, cell, folder):
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    assert shutil.which("xschem"), "xschem is not on PATH"
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", f"{pdk_root}/sky130A/libs.tech/xschem/xschemrc",
               "--tcl", "set top_is_subckt 1; set undo_type memory",
               "-o", str(folder), "-N", f"{cell}.spice", str(drawing)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120,
                            env={**os.environ, "HOME": str(home)})
    assert result.returncode == 0, result.stdout + result.stderr
    path = folder / f"{cell}.spice"
    assert path.is_file(), result.stdout + result.stderr
    print(f"xschem wrote {path.name}")
    return path.read_text()


@pytest.mark.parametrize("which", SOURCES)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_netlists_to_the_circuit(views, loaded, which, cell, tmp_path):
    text = netlist(views[which] / f"{cell}.sch", cell, tmp_path)
    ports = cells.build(loaded[which], cell)[0].ports
    assert ports == PORTS[cell]

    # ports and their directions
    heads = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
    assert heads == [[".subckt", cell] + [port for port, _ in ports]]
    assert f"*.PININFO {' '.join(f'{port}:{PININFO[direction]}' for port, direction in ports)}" in text

    # members on the circuit's nets, dummies on their rail
    expected = {f"X{item.name}": item for item in circuit.instances(loaded[which])
                if item.group in cells.CELL_GROUPS[cell]}
    found = {item.name: item for item in circuit.netlist_instances(text, cell)}
    dummies = {name: item for name, item in found.items() if name.startswith("XMDUMMY")}
    assert set(found) - set(dummies) == set(expected)
    for name, item in expected.items():
        device = found[name]
        assert device.nets == (item.drain, item.gate, item.source, item.bulk), name
        assert device.model == item.model
        assert (float(device.parameters["w"]), float(device.parameters["l"])) == (item.width_um, item.length_um)
        assert device.parameters["nf"] == "1" and device.parameters.get("m", "1") == "1"
    assert len(dummies) == DUMMIES_AND_ROWS[which][cell][0]
    for name, device in dummies.items():
        rail = {NFET: "vss", PFET: "vdd"}[device.model]
        assert device.nets == (rail,) * 4, name
    assert circuit.area_misses(text, cell) == []
    print(f"{which} {cell}: {len(expected)} devices on the circuit's nets, {len(dummies)} dummies on their rail")


# builds in Magic
@pytest.mark.parametrize("which", SOURCES)
@pytest.mark.parametrize("cell", CELLS)
def test_cell_builds_without_drc_errors(views, built, which, cell):
    gds, errors, lines = built(which, cell)
    assert errors == 0, "\n".join(lines)

    # every gencell call is an instance of the GDS
    names = {name for row in gds_rows(gds, cell) for _, _, name in row}
    assert names == {item.name for item in placements((views[which] / f"{cell}.tcl").read_text())}


@pytest.mark.parametrize("cell", CELLS)
def test_committed_cell_builds_without_drc_errors(cell, tmp_path):
    script = ROOT / "design" / "az1" / f"{cell}.tcl"
    assert script.is_file(), f"{script} is missing"
    errors, lines = build_gds(script, cell, tmp_path / f"{cell}.gds")
    assert errors == 0, "\n".join(lines)


@pytest.mark.parametrize("which", SOURCES)
def test_built_sink_rows_within_the_pair(loaded, built, which):
    gds, errors, lines = built(which, "az1_sinks")
    assert errors == 0, "\n".join(lines)
    pair = pair_layout.PairLayout(loaded[which].pair)
    limit = pair.columns * pair.width
    rows = gds_rows(gds, "az1_sinks")
    assert len(rows) == DUMMIES_AND_ROWS[which]["az1_sinks"][1]
    for number, row in enumerate(rows, start=1):
        width = max(right for _, right, _ in row) - min(left for left, _, _ in row)
        print(f"{which} az1_sinks row {number}: {width:.3f} um of instances, pair {limit:.3f} um")
        assert width <= limit


# incomplete sizes and malformed cells
def test_pair_only_sizes_write_no_device_cells(tmp_path):
    lines = COMMITTED.read_text().splitlines()
    kept = [line for line in lines if not line.startswith("reference_ua")
            and not (line.startswith("  ") and not line.startswith("  input_pair:"))]
    assert sum(line.startswith("  ") for line in kept) == 1
    source = tmp_path / "pair_only.sizes.yaml"
    source.write_text("\n".join(kept) + "\n")
    loaded = sizes.load(source)
    assert not loaded.complete

    out = tmp_path / "views"
    out.mkdir()
    written = write_views(loaded, out)
    print(f"pair only: wrote {[path.name for path in written]}")
    assert sorted(path.name for path in written) == ["az1_input_pair.sch", "az1_input_pair.tcl"]
    assert sorted(path.name for path in out.iterdir()) == ["az1_input_pair.sch", "az1_input_pair.tcl"]
    with pytest.raises(sizes.SizesError):
        cells.build(loaded, "az1_tail")


def nfet(name, bulk="vss", gate="g"):
    return Finger(name, NFET, 1.0, 1.0, "s", gate, "d", bulk)


def pfet(name, bulk="vdd", gate="g"):
    return Finger(name, PFET, 1.0, 1.0, "s", gate, "d", bulk)


def one_block(columns, *rows):
    return Cell("az1_case", "case", (Block(columns, tuple(rows)),), (("d", "inout"),))


@pytest.mark.parametrize("cell", [
    one_block(("n",), ((nfet("x1"), nfet("x2")),)),
    one_block(("p", "n"), ((pfet("x1"),), (nfet("x2"),))),
], ids=["one_column", "two_columns"])
def test_well_formed_cell_gives_a_script(cell):
    script = CellLayout(cell).script("case")
    assert script.count("magic::gencell") == 2
    print(f"{cell.blocks[0].columns}: script of {len(script.splitlines())} lines")


@pytest.mark.parametrize("bulks", [("vss", "vsub"), ("vsub", "vss")])
def test_nfet_bulks_on_two_nets_fail(bulks):
    cell = one_block(("n",), ((nfet("x1", bulks[0]), nfet("x2", bulks[1])),))
    with pytest.raises(LayoutError, match="nfet bulks on vss, vsub, not one rail"):
        CellLayout(cell)
    print(f"nfet bulks {bulks}: LayoutError")


@pytest.mark.parametrize("bulks", [("vdd", "tail"), ("tail", "vdd")])
def test_pfet_bulks_on_two_nets_fail(bulks):
    cell = one_block(("p", "n"), ((pfet("x1", bulks[0]), pfet("x2", bulks[1])), (nfet("x3"),)))
    with pytest.raises(LayoutError, match="pfet bulks on tail, vdd, not one rail"):
        CellLayout(cell)
    print(f"pfet bulks {bulks}: LayoutError")


def test_one_bulk_for_each_kind_passes():
    # pfets on vdd and nfets on vss are one rail a kind
    cell = one_block(("p", "n"), ((pfet("x1"), pfet("x2")), (nfet("x3"), nfet("x4"))))
    layout = CellLayout(cell)
    assert (layout.well, layout.substrate) == ("vdd", "vss")
    print("pfets on vdd, nfets on vss: one rail a kind")


@pytest.mark.parametrize("columns, row", [
    (("n",), ((nfet("x1"),), (nfet("x2"),))),
    (("p", "n"), ((pfet("x1"), pfet("x2")),)),
    (("p", "n"), ((pfet("x1"),), (nfet("x2"),), (nfet("x3"),))),
], ids=["two_for_one", "one_for_two", "three_for_two"])
def test_row_sections_unlike_columns_fail(columns, row):
    with pytest.raises(LayoutError, match=f"a row has {len(row)} sections for {len(columns)} columns"):
        CellLayout(one_block(columns, row))
    print(f"{len(row)} sections for columns {columns}: LayoutError")


def test_second_row_sections_unlike_columns_fail():
    good = ((pfet("x1"),), (nfet("x2"),))
    with pytest.raises(LayoutError, match="a row has 1 sections for 2 columns"):
        CellLayout(one_block(("p", "n"), good, ((nfet("x3"),),)))
    print("second row short of a section: LayoutError")


@pytest.mark.parametrize("cell, message", [
    (one_block(("n",), ((pfet("x1"),),)), "x1 is not a nfet of its column"),
    (one_block(("p",), ((nfet("x1"),),)), "x1 is not a pfet of its column"),
    (Cell("az1_case", "case", (Block(("p",), (((pfet("x1"),),),)), Block(("p",), (((pfet("x2"),),),))),
          (("d", "inout"),)), "2 n-wells, where the cell draws one"),
    (one_block(("n",), ((nfet("x1"), nfet("x1")),)), "instance names repeat"),
], ids=["pfet_in_n_column", "nfet_in_p_column", "two_wells", "repeated_name"])
def test_malformed_cells_fail(cell, message):
    with pytest.raises(LayoutError, match=message):
        CellLayout(cell)
    print(f"{message}: LayoutError")
