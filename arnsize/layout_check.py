"""Input pair layout rule check"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DEFAULT_CELL = "az1_input_pair"
GDS_HEADER = b"\x00\x06\x00\x02"

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
}
CONDUCTORS = ("poly", "licon", "li", "mcon", "met1", "via", "met2")

# depth of the diffusion strip probed beside each gate, in um
PROBE_DEPTH = 0.01


class Unreadable(Exception):
    pass


@dataclass
class Finger:
    gate: db.Box
    dummy: bool


def say(text):
    print(f"layout-check: {text}", flush=True)


def um(value, dbu):
    return f"{value * dbu:.3f}".rstrip("0").rstrip(".")


def read_cell(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise Unreadable(f"{path} does not exist or is not a file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != GDS_HEADER:
        raise Unreadable(f"{path} is not a GDS file (no GDSII header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path} cannot be read as GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        names = sorted(each.name for each in layout.each_cell())
        listed = ", ".join(names[:8]) + (", ..." if len(names) > 8 else "")
        raise Unreadable(f"cell {cell_name} is absent from {path} (cells: {listed or 'none'})")
    say(f"read {path}: {layout.cells()} cells, dbu {layout.dbu} um, checking {cell_name}")
    return layout, cell


def flat_regions(layout, cell):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(cell.begin_shapes_rec(index))
    return regions


def extract_nets(cell_name, dbu, regions):
    l2n = db.LayoutToNetlist(cell_name, dbu)
    layers = {name: regions[name] for name in CONDUCTORS}
    layers["sd"] = regions["diff"] - regions["poly"]
    for name, region in layers.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["sd"], layers["licon"])
    l2n.extract_netlist()
    return l2n, layers


def net_id(l2n, region, box):
    """Cluster id of the net of region inside box, or None."""
    piece = region & db.Region(box)
    if piece.is_empty():
        return None
    largest = max(piece.each(), key=lambda polygon: polygon.area())
    net = l2n.probe_net(region, largest.bbox().center())
    return None if net is None else net.cluster_id


def build_rows(gates, l2n, layers, dbu):
    depth = max(1, round(PROBE_DEPTH / dbu))
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))

    # group gates whose y extents overlap
    groups = []
    for box in boxes:
        if groups and box.bottom < groups[-1]["top"]:
            groups[-1]["boxes"].append(box)
            groups[-1]["top"] = max(groups[-1]["top"], box.top)
        else:
            groups.append({"top": box.top, "boxes": [box]})

    # mark a finger dummy when its gate net is its source or drain net
    rows = []
    for group in groups:
        fingers = []
        for box in sorted(group["boxes"], key=lambda box: box.left):
            gate = net_id(l2n, layers["poly"], box)
            left = net_id(l2n, layers["sd"], db.Box(box.left - depth, box.bottom, box.left, box.top))
            right = net_id(l2n, layers["sd"], db.Box(box.right, box.bottom, box.right + depth, box.top))
            dummy = gate is not None and gate in (left, right)
            fingers.append(Finger(box, dummy))
        rows.append(fingers)
    return rows


def ring_closed(ntap, gates):
    for polygon in ntap.merged().each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if gates.not_inside(inside).is_empty():
                return True
    return False


def check(layout, cell):
    dbu = layout.dbu
    regions = flat_regions(layout, cell)
    findings = []

    # find the pair gates
    gates = (regions["poly"] & regions["diff"]) & regions["nwell"]
    if gates.is_empty():
        findings.append(f"no pair gate (poly and diff in n-well) in {cell.name}")
        return findings, 0, 0
    say(f"{gates.count()} pair gates in the n-well")

    # check the guard ring
    ntap = (regions["tap"] & regions["nsdm"]) & regions["nwell"]
    if ntap.is_empty():
        findings.append(f"guard ring is missing: no n-tap (tap and nsdm in n-well) in {cell.name}")
    elif not ring_closed(ntap, gates):
        findings.append(f"guard ring is not closed: no n-tap hole holds all {gates.count()} pair gates")
    else:
        say(f"n-tap guard ring closed around all {gates.count()} pair gates")

    # check the dummies of every row
    l2n, layers = extract_nets(cell.name, dbu, regions)
    rows = build_rows(gates, l2n, layers, dbu)
    for number, fingers in enumerate(rows, start=1):
        bottom = min(finger.gate.bottom for finger in fingers)
        top = max(finger.gate.top for finger in fingers)
        pattern = "".join("D" if finger.dummy else "." for finger in fingers)
        say(f"row {number}: {len(fingers)} fingers, y {um(bottom, dbu)} to {um(top, dbu)} um, dummies {pattern}")
        for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
            if not finger.dummy:
                findings.append(f"row {number} lacks its dummy at the {end} end: the finger at "
                                f"x {um(finger.gate.left, dbu)} um has a gate net apart from its source and drain")
    return findings, len(rows), sum(len(fingers) for fingers in rows)


def main(args):
    cell_name = getattr(args, "cell", None) or DEFAULT_CELL
    try:
        layout, cell = read_cell(args.gds, cell_name)
        findings, rows, fingers = check(layout, cell)
    except (Unreadable, RuntimeError) as error:
        say(f"cannot check: {error}")
        say(f"FAIL {cell_name} (check could not run)")
        return 2

    for finding in findings:
        say(f"finding: {finding}")
    if findings:
        say(f"FAIL {cell_name} ({len(findings)} finding{'s' if len(findings) != 1 else ''})")
        return 1
    say(f"PASS {cell_name} ({rows} rows, {fingers} fingers, ring closed)")
    return 0
