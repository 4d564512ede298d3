"""Device cell layout scripts"""

from dataclasses import dataclass

from arnsize import kit as kit_module
from arnsize.views.pair_layout import MagicScript, _um


@dataclass(frozen=True)
class Outline:
    """Offsets of the kit generator's single-finger device (guard 0, topc 1, botc 0), in um.

    They were read off generated cells and hold for any width and length.
    """
    extra_width: float
    extra_height: float
    diff_bottom: float
    strip_in: float
    strip_out: float
    pad_in: float
    pad_low: float
    pad_high: float
    gap: float


# An nfet's diffusion fills its cell's width, so neighbouring nfets keep a gap; pfets abut in one well.
NFET = Outline(0.58, 0.57, 0.13, 0.03, 0.26, 0.31, 0.29, 0.52, 0.3)
PFET = Outline(0.94, 0.81, 0.31, 0.21, 0.44, 0.49, 0.515, 0.745, 0.0)

GENERATOR_PARAMETERS = "nf 1 m 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100"

# Routing and taps, in um
RING_WIDTH = 0.41
RING_GAP = 0.6
WELL_MARGIN = 0.4
LANE = 1.6
BUS_WIDTH = 0.3
BUS_PITCH = 0.7
BUS_GAP = 0.55
GATE_GAP = 0.5
BAND_GAP = 0.5
RISER_WIDTH = 0.3
RISER_PITCH = 0.8
RISER_GAP = 0.7
COLUMN_GAP = 0.7
EDGE = 1.0
STUB_WIDTH = 0.26
LABEL = 0.1


class LayoutError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    """One nf = 1 device of the kit's generator, with the nets of its left and right diffusion."""
    name: str
    model: str
    width_um: float
    length_um: float
    left: str
    gate: str
    right: str
    bulk: str
    dummy: bool = False

    @property
    def outline(self):
        return PFET if kit_module.is_pmos(self.model) else NFET

    @property
    def kind(self):
        return "p" if kit_module.is_pmos(self.model) else "n"

    @property
    def cell_width(self):
        return self.length_um + self.outline.extra_width

    @property
    def cell_height(self):
        return self.width_um + self.outline.extra_height


@dataclass(frozen=True)
class Block:
    """Rows stacked in one band; every row has one section for each column, and a p column is one n-well."""
    columns: tuple
    rows: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    title: str
    blocks: tuple
    ports: tuple
    dummy_rule: str = ""


def section_width(fingers):
    if not fingers:
        return 0.0
    return sum(finger.cell_width for finger in fingers) + fingers[0].outline.gap * (len(fingers) - 1)


def ordered(values):
    seen = []
    for value in values:
        if value not in seen:
            seen.append(value)
    return seen


@dataclass
class Bus:
    net: str
    y: float
    left: float
    right: float


class CellLayout(MagicScript):
    def __init__(self, cell):
        self.cell = cell
        self.lines = []
        self.check()
        self.substrate, self.well = self.rails()
        self.risered = self.risered_nets()
        self.plan()

    # structure
    def fingers(self):
        for block in self.cell.blocks:
            for row in block.rows:
                for section in row:
                    yield from section

    def check(self):
        for block in self.cell.blocks:
            for row in block.rows:
                if len(row) != len(block.columns):
                    raise LayoutError(f"{self.cell.name}: a row has {len(row)} sections for {len(block.columns)} columns")
                for kind, section in zip(block.columns, row):
                    for finger in section:
                        if finger.kind != kind:
                            raise LayoutError(f"{self.cell.name}: {finger.name} is not a {kind}fet of its column")
        wells = sum(block.columns.count("p") for block in self.cell.blocks)
        if wells > 1:
            raise LayoutError(f"{self.cell.name}: {wells} n-wells, where the cell draws one")
        names = [finger.name for finger in self.fingers()]
        if len(set(names)) != len(names):
            raise LayoutError(f"{self.cell.name}: instance names repeat")

    def rails(self):
        bulks = {"n": set(), "p": set()}
        for finger in self.fingers():
            bulks[finger.kind].add(finger.bulk)
        for kind, found in bulks.items():
            if len(found) > 1:
                raise LayoutError(f"{self.cell.name}: {kind}fet bulks on {', '.join(sorted(found))}, not one rail")
        substrate = next(iter(bulks["n"]), None)
        well = next(iter(bulks["p"]), None)
        return substrate, well

    def row_nets(self, row):
        fingers = [finger for section in row for finger in section]
        drains = ordered(net for finger in fingers for net in (finger.left, finger.right))
        gates = ordered(finger.gate for finger in fingers if not finger.dummy)
        return drains, gates

    def risered_nets(self):
        """Nets with more than one bus, which a riser at the left joins; the rails join through their rings."""
        counts = {}
        for block in self.cell.blocks:
            for row in block.rows:
                drains, gates = self.row_nets(row)
                for net in drains + gates:
                    counts[net] = counts.get(net, 0) + 1
        return [net for net, count in counts.items() if count > 1 and net not in (self.substrate, self.well)]

    # geometry
    def plan(self):
        half = RING_WIDTH / 2
        self.riser_x = {net: half + RISER_GAP + RISER_WIDTH / 2 + index * RISER_PITCH
                        for index, net in enumerate(self.risered)}
        if self.risered:
            content = max(self.riser_x.values()) + RISER_WIDTH / 2 + RISER_GAP
        else:
            content = half + RISER_GAP + EDGE
        self.content_left = content

        self.placed = []
        self.buses = []
        self.strips = []
        self.well_rings = []
        # where the cell starts with nfets, the ring's lower side is their first tap strip
        y = -LANE / 2 if "p" not in self.cell.blocks[0].columns else EDGE
        right = content
        for number, block in enumerate(self.cell.blocks):
            y, block_right = self.plan_block(block, y, first=number == 0 and y < 0)
            right = max(right, block_right)
        self.ring = (0.0, 0.0, right + RISER_GAP + half, y + EDGE - half)

    def plan_columns(self, block):
        columns = []
        x = self.content_left
        for index, kind in enumerate(block.columns):
            width = max(section_width(row[index]) for row in block.rows)
            if kind == "p":
                ring_left = x + WELL_MARGIN + RING_WIDTH / 2
                start = ring_left + RING_WIDTH / 2 + RING_GAP
                ring_right = start + width + RING_GAP + RING_WIDTH / 2
                end = ring_right + RING_WIDTH / 2 + WELL_MARGIN
                columns.append({"kind": kind, "left": x, "start": start, "right": end,
                                "ring_left": ring_left, "ring_right": ring_right})
            else:
                start = x + NFET.gap
                end = start + width + NFET.gap
                columns.append({"kind": kind, "left": x, "start": start, "right": end})
            x = end + COLUMN_GAP
        return columns

    def plan_block(self, block, y, first):
        columns = self.plan_columns(block)
        block_right = max(column["right"] for column in columns)
        for number, row in enumerate(block.rows):
            lane = y + LANE / 2
            for index, column in enumerate(columns):
                if column["kind"] == "p" and number > 0:
                    self.strips.append((column["ring_left"], column["ring_right"], lane, "n"))
                elif column["kind"] == "n" and not (first and number == 0):
                    left = 0.0 if index == 0 else column["left"] + WELL_MARGIN
                    last = index == len(columns) - 1
                    self.strips.append((left, None if last else column["right"], lane, "p"))
            if number == 0:
                first_lane = lane
            y = self.plan_row(row, columns, y + LANE)
        for column in columns:
            if column["kind"] == "p":
                top_lane = y + LANE / 2
                self.well_rings.append({**column, "bottom": first_lane, "top": top_lane})
        if any(column["kind"] == "p" for column in columns):
            y += LANE
        return y + BAND_GAP, block_right

    def plan_row(self, row, columns, y):
        drains, gates = self.row_nets(row)
        fingers = [finger for section in row for finger in section]
        bus_y = {net: y + BUS_GAP + index * BUS_PITCH for index, net in enumerate(drains)}
        origin = max(bus_y.values()) + BUS_WIDTH / 2 + BUS_GAP
        height = max(finger.cell_height for finger in fingers)
        gate_y = {net: origin + height + GATE_GAP + index * BUS_PITCH for index, net in enumerate(gates)}
        top = (max(gate_y.values()) + BUS_WIDTH / 2 if gate_y else origin + height) + BAND_GAP

        right = self.content_left
        for column, section in zip(columns, row):
            x = column["start"]
            for finger in section:
                self.placed.append((finger, x, origin, bus_y, gate_y))
                x += finger.cell_width + finger.outline.gap
                right = max(right, x - finger.outline.gap)
        right += NFET.gap

        for net, level in list(bus_y.items()) + list(gate_y.items()):
            self.buses.append(Bus(net, level, self.bus_left(net, columns), right))
        return top

    def bus_left(self, net, columns):
        if net in self.riser_x:
            return self.riser_x[net] - RISER_WIDTH / 2
        if net == self.substrate:
            return -0.2
        if net == self.well:
            rings = [column["ring_left"] for column in columns if column["kind"] == "p"]
            if rings:
                return rings[0] - 0.2
        return self.content_left - EDGE

    def script(self, sizes_name):
        titles = [self.cell.title] + ([f"dummies: {self.cell.dummy_rule}"] if self.cell.dummy_rule else [])
        self.head(self.cell.name, sizes_name, *titles)
        self.emit_procs()
        self.emit_fingers()
        self.emit_strips()
        self.emit_gates()
        self.emit_dummies()
        self.emit_buses()
        self.emit_risers()
        self.emit_taps()
        self.emit_ports()
        return self.finish(self.cell.name)

    def emit_procs(self):
        super().emit_procs()
        self.emit("# paint a contacted tap strip without metal on the centre line from x1 to x2 at y (um)")
        self.emit("proc tap_strip {x1 x2 y diff contact} {")
        self.emit(f"    set half {RING_WIDTH / 2}")
        self.emit("    box ${x1}um [expr {$y - $half}]um ${x2}um [expr {$y + $half}]um")
        self.emit("    paint $diff")
        self.emit("    paint locali")
        self.emit("    box [expr {$x1 + 0.4}]um [expr {$y - 0.085}]um [expr {$x2 - 0.4}]um [expr {$y + 0.085}]um")
        self.emit("    paint $contact")
        self.emit("}")
        self.emit()

    def emit_fingers(self):
        self.emit("# place every finger, dummies at the row ends")
        for finger, x, y, _, _ in self.placed:
            self.emit(f"{self.box(x, y, x, y)}; magic::gencell sky130::{finger.model} {finger.name} "
                      f"w {_um(finger.width_um)} l {_um(finger.length_um)} {GENERATOR_PARAMETERS}")
        self.emit("select clear")
        self.emit()

    def strip_x(self, finger, x, side):
        outline = finger.outline
        middle = (outline.strip_in + outline.strip_out) / 2
        return x + middle if side == "left" else x + finger.cell_width - middle

    def emit_strips(self):
        self.emit("# run every source and drain down to its bus")
        for finger, x, y, bus_y, _ in self.placed:
            outline = finger.outline
            half = (outline.strip_out - outline.strip_in) / 2
            for side, net in (("left", finger.left), ("right", finger.right)):
                middle = self.strip_x(finger, x, side)
                level = bus_y[net]
                self.paint("metal1", middle - half, level - 0.15, middle + half, y + outline.diff_bottom + 0.1)
                self.via1(middle, level)
        self.emit()

    def emit_gates(self):
        self.emit("# tie every gate up to its bus")
        for finger, x, y, _, gate_y in self.placed:
            if finger.dummy:
                continue
            middle = x + finger.cell_width / 2
            level = gate_y[finger.gate]
            self.paint("metal1", middle - STUB_WIDTH / 2, y + finger.width_um + finger.outline.pad_low,
                       middle + STUB_WIDTH / 2, level + 0.15)
            self.via1(middle, level)
        self.emit()

    def emit_dummies(self):
        if not any(finger.dummy for finger, *_ in self.placed):
            return
        self.emit("# short each dummy's gate to its source and drain")
        for finger, x, y, _, _ in self.placed:
            if not finger.dummy:
                continue
            outline = finger.outline
            y1 = y + finger.width_um + outline.diff_bottom - 0.11
            y2 = y + finger.width_um + outline.pad_high
            self.paint("metal1", x + outline.strip_in, y1, x + outline.pad_in + 0.2, y2)
            self.paint("metal1", x + finger.cell_width - outline.pad_in - 0.2, y1,
                       x + finger.cell_width - outline.strip_in, y2)
        self.emit()

    def emit_buses(self):
        half = BUS_WIDTH / 2
        self.emit("# draw the buses of every row, sources and drains below it and gates above")
        for bus in self.buses:
            self.paint("metal2", bus.left, bus.y - half, bus.right, bus.y + half)
        self.emit()
        rails = [bus for bus in self.buses if bus.net in (self.substrate, self.well)]
        if rails:
            self.emit("# drop the rail buses onto their tap rings")
            for bus in rails:
                self.via1(bus.left + 0.2, bus.y)
            self.emit()

    def emit_risers(self):
        if not self.risered:
            return
        half = RISER_WIDTH / 2
        self.emit("# join each net's buses with a riser at the left")
        for net in self.risered:
            x = self.riser_x[net]
            levels = [bus.y for bus in self.buses if bus.net == net]
            self.paint("metal1", x - half, min(levels) - 0.2, x + half, max(levels) + 0.2)
            for level in levels:
                self.via1(x, level)
        self.emit()

    def emit_taps(self):
        half = RING_WIDTH / 2
        left, bottom, right, top = self.ring
        for ring in self.well_rings:
            self.emit(f"# draw the n-tap ring of the well, tied to {self.well}")
            self.emit(f"tap_ring {_um(ring['ring_left'])} {_um(ring['bottom'])} {_um(ring['ring_right'])} "
                      f"{_um(ring['top'])} nsubdiff nsubdiffcont")
            well = half + WELL_MARGIN
            self.emit("# cover the pfets and their ring with one n-well")
            self.paint("nwell", ring["ring_left"] - well, ring["bottom"] - well,
                       ring["ring_right"] + well, ring["top"] + well)
            self.emit()
        strips = [strip for strip in self.strips if strip[3] == "n"]
        if strips:
            self.emit("# draw an n-tap strip below every further row of the well")
            for x1, x2, y, _ in strips:
                self.emit(f"tap_strip {_um(x1)} {_um(x2)} {_um(y)} nsubdiff nsubdiffcont")
            self.emit()
        if self.substrate is None:
            return
        strips = [strip for strip in self.strips if strip[3] == "p"]
        self.emit("# draw a p-tap strip below each row of nfets that the ring does not run under")
        for x1, x2, y, _ in strips:
            self.emit(f"tap_strip {_um(x1)} {_um(right if x2 is None else x2)} {_um(y)} psubdiff psubdiffcont")
        self.emit()
        self.emit(f"# draw the p-tap ring around the cell, tied to {self.substrate}")
        self.emit(f"tap_ring {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} psubdiff psubdiffcont")
        self.emit()

    def port_place(self, net):
        left, bottom, _, top = self.ring
        if net == self.substrate:
            return left, (bottom + top) / 2, "metal1"
        if net == self.well:
            ring = self.well_rings[0]
            return ring["ring_left"], (ring["bottom"] + ring["top"]) / 2, "metal1"
        if net in self.riser_x:
            levels = [bus.y for bus in self.buses if bus.net == net]
            return self.riser_x[net], min(levels) - 0.05, "metal1"
        found = [bus for bus in self.buses if bus.net == net]
        if not found:
            raise LayoutError(f"{self.cell.name}: port {net} has no wire to label")
        return found[0].left + 0.3, found[0].y, "metal2"

    def emit_ports(self):
        self.emit("# label every port on metal")
        for index, (name, direction) in enumerate(self.cell.ports, start=1):
            x, y, layer = self.port_place(name)
            self.emit(f"{self.box(x - LABEL, y - LABEL, x + LABEL, y + LABEL)}; "
                      f"label {name} FreeSans 0.2um 0 0 0 c {layer}")
            self.emit(f"port {name} make {index}")
            use = "ground" if name == self.substrate else "power" if name == self.well else "signal"
            self.emit(f"port {name} use {use}")
            self.emit(f"port {name} class {direction}")
