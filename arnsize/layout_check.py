"""Device cell layout rule check"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DEFAULT_CELL = "az1_input_pair"
GDS_HEADER = b"\x00\x06\x00\x02"

# The rules of each cell, by name. "ring": the pair's n-tap guard ring, inside its n-well, closed around
# every pair gate and around no other gate. "dummies": each row of gates (overlapping in y) ends at both
# sides in a dummy, a finger whose gate, both diffusions and a tap of its own body share one net.
RULES = {
    "az1_input_pair": ("ring", "dummies"),
    "az1_tail": ("dummies",),
    "az1_sinks": ("dummies",),
    "az1_cascodes": ("dummies",),
    "az1_mirror": ("dummies",),
}

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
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

PTAP = "p-tap (tap and psdm outside an n-well)"
NTAP = "n-tap (tap and nsdm) of its n-well"


class Unreadable(Exception):
    pass


class NoRules(Exception):
    pass


@dataclass
class Finger:
    gate: db.Box
    kind: str
    dummy: bool
    reason: str = ""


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
    """Nets of the metal stack down to poly, the source and drain diffusion and the taps, which licon reaches."""
    l2n = db.LayoutToNetlist(cell_name, dbu)
    layers = {name: regions[name] for name in CONDUCTORS}
    layers["sd"] = regions["diff"] - regions["poly"]
    layers["tap"] = regions["tap"]
    for name, region in layers.items():
        l2n.register(region, name)
        l2n.connect(region)
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(layers["sd"], layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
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


def inner_point(polygon):
    """A point inside polygon, which may be a ring: the centre of its first trapezoid."""
    return polygon.decompose_trapezoids()[0].bbox().center()


def tap_nets(l2n, layers, taps):
    """Cluster ids of the nets of every piece of taps, a part of the tap layer."""
    found = set()
    for polygon in taps.merged().each():
        net = l2n.probe_net(layers["tap"], inner_point(polygon))
        if net is not None:
            found.add(net.cluster_id)
    return found


def group_rows(gates):
    """Gate boxes in rows of overlapping y, bottom first, each row from the left."""
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: (box.bottom, box.left))
    groups = []
    for box in boxes:
        if groups and box.bottom < groups[-1]["top"]:
            groups[-1]["boxes"].append(box)
            groups[-1]["top"] = max(groups[-1]["top"], box.top)
        else:
            groups.append({"top": box.top, "boxes": [box]})
    return [sorted(group["boxes"], key=lambda box: box.left) for group in groups]


class Cell:
    """The flat shapes of one cell, its gates and wells."""

    def __init__(self, layout, cell):
        self.name = cell.name
        self.dbu = layout.dbu
        self.regions = flat_regions(layout, cell)
        self.gates = self.regions["poly"] & self.regions["diff"]
        self.wells = list(self.regions["nwell"].merged().each())
        self.pgates = self.gates.overlapping(self.regions["nwell"])
        self.ngates = self.gates.not_overlapping(self.regions["nwell"])
        self.findings = []

    def place(self, box):
        return (f"x {um(box.left, self.dbu)} to {um(box.right, self.dbu)} um, "
                f"y {um(box.bottom, self.dbu)} to {um(box.top, self.dbu)} um")

    def well_of(self, box):
        for index, well in enumerate(self.wells):
            if well.inside(box.center()):
                return index
        return None

    # the input pair's guard ring
    def ring(self):
        """Check the n-tap ring of the pair; answer whether it reported the n-tap missing."""
        pair = self.pgates
        count = pair.count()
        wells = self.regions["nwell"].merged().overlapping(pair)
        if wells.count() > 1:
            self.findings.append(f"pair gates lie in {wells.count()} n-wells, where the pair has one")
        ntap = (self.regions["tap"] & self.regions["nsdm"]) & wells
        if ntap.is_empty():
            self.findings.append(f"guard ring is missing: no n-tap (tap and nsdm in n-well) in {self.name}")
            return True

        holes = []
        for polygon in ntap.merged().each():
            for hole in range(polygon.holes()):
                inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
                if pair.not_inside(inside).is_empty():
                    holes.append(inside)
        if not holes:
            self.findings.append(f"guard ring is not closed: no n-tap hole holds all {count} pair gates")
            return False

        # the smallest hole that holds the pair must hold no gate of another device
        hole = min(holes, key=lambda region: region.area())
        others = self.gates.not_overlapping(wells).overlapping(hole)
        if not others.is_empty():
            first = min((polygon.bbox() for polygon in others.each()), key=lambda box: (box.bottom, box.left))
            count = others.count()
            self.findings.append(f"guard ring holds other devices: {count} gate{'s' if count != 1 else ''} outside "
                                 f"the pair's n-well inside the n-tap ring, the first at {self.place(first)}")
        else:
            say(f"n-tap guard ring closed around all {count} pair gates")
        return False

    # the dummies at every row end
    def bodies(self, l2n, layers, quiet_wells):
        """The tap nets that tie each n-well and the substrate, with a finding for a body without any."""
        tap = self.regions["tap"]
        well_nets = []
        for well in self.wells:
            region = db.Region(well)
            nets = tap_nets(l2n, layers, (tap & self.regions["nsdm"]) & region)
            well_nets.append(nets)
            held = self.pgates.overlapping(region).count()
            if held and not nets and not quiet_wells:
                self.findings.append(f"n-well at {self.place(well.bbox())} holds {held} pfet gates but no n-tap "
                                     f"(tap and nsdm), so their bodies float")
        substrate = tap_nets(l2n, layers, (tap & self.regions["psdm"]) - self.regions["nwell"])
        if not self.ngates.is_empty() and not substrate:
            self.findings.append(f"no p-tap (tap and psdm outside n-well) in {self.name}, so the bodies of "
                                 f"its {self.ngates.count()} nfet gates float")
        return well_nets, substrate

    def finger(self, box, l2n, layers, well_nets, substrate):
        """A finger is a dummy when its gate, both diffusions and a tap of its own body share one net."""
        depth = max(1, round(PROBE_DEPTH / self.dbu))
        kind = "p" if not (self.pgates & db.Region(box)).is_empty() else "n"
        gate = net_id(l2n, layers["poly"], box)
        left = net_id(l2n, layers["sd"], db.Box(box.left - depth, box.bottom, box.left, box.top))
        right = net_id(l2n, layers["sd"], db.Box(box.right, box.bottom, box.right + depth, box.top))
        if kind == "p":
            well = self.well_of(box)
            body, tap = (set() if well is None else well_nets[well]), NTAP
        else:
            body, tap = substrate, PTAP
        if gate is None or gate not in (left, right):
            return Finger(box, kind, False, "has a gate net apart from its source and drain")
        if left != right:
            return Finger(box, kind, False, "has its gate on one diffusion's net but not on the other's")
        # a body without any tap is reported once for its well or the substrate
        if body and gate not in body:
            return Finger(box, kind, False, f"has its gate, source and drain on one net, but no {tap} is on it")
        return Finger(box, kind, True)

    def dummies(self, quiet_wells):
        l2n, layers = extract_nets(self.name, self.dbu, self.regions)
        well_nets, substrate = self.bodies(l2n, layers, quiet_wells)
        rows = [[self.finger(box, l2n, layers, well_nets, substrate) for box in row]
                for row in group_rows(self.gates)]
        dbu = self.dbu
        for number, fingers in enumerate(rows, start=1):
            bottom = min(finger.gate.bottom for finger in fingers)
            top = max(finger.gate.top for finger in fingers)
            pattern = "".join("D" if finger.dummy else "." for finger in fingers)
            say(f"row {number}: {len(fingers)} fingers, y {um(bottom, dbu)} to {um(top, dbu)} um, dummies {pattern}")
            for end, finger in (("left", fingers[0]), ("right", fingers[-1])):
                if not finger.dummy:
                    self.findings.append(f"row {number} lacks its dummy at the {end} end: the {finger.kind}fet "
                                         f"finger at x {um(finger.gate.left, dbu)} um {finger.reason}")
        return rows


def check(layout, cell, rules=RULES[DEFAULT_CELL]):
    found = Cell(layout, cell)
    if "ring" in rules:
        if found.pgates.is_empty():
            return [f"no pair gate (poly and diff in n-well) in {cell.name}"], 0, 0
        say(f"{found.pgates.count()} pair gates in the n-well")
    elif found.gates.is_empty():
        return [f"no gate (poly and diff) in {cell.name}"], 0, 0
    else:
        say(f"{found.ngates.count()} nfet and {found.pgates.count()} pfet gates")

    quiet_wells = found.ring() if "ring" in rules else False
    rows = found.dummies(quiet_wells) if "dummies" in rules else []
    return found.findings, len(rows), sum(len(fingers) for fingers in rows)


def main(args):
    cell_name = getattr(args, "cell", None) or DEFAULT_CELL
    rules = RULES.get(cell_name)
    try:
        layout, cell = read_cell(args.gds, cell_name)
        if rules is None:
            raise NoRules(f"no layout rules for cell {cell_name} (rules exist for {', '.join(RULES)})")
        findings, rows, fingers = check(layout, cell, rules)
    except (Unreadable, NoRules, RuntimeError) as error:
        say(f"cannot check: {error}")
        say(f"FAIL {cell_name} (check could not run)")
        return 2

    for finding in findings:
        say(f"finding: {finding}")
    if findings:
        say(f"FAIL {cell_name} ({len(findings)} finding{'s' if len(findings) != 1 else ''})")
        return 1
    kept = "ring closed" if "ring" in rules else "dummies at every row end"
    say(f"PASS {cell_name} ({rows} row{'s' if rows != 1 else ''}, {fingers} fingers, {kept})")
    return 0
