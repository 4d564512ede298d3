"""AZ1 device cells"""

from arnsize import kit as kit_module
from arnsize.az1.circuit import PORTS, Instance, instances
from arnsize.views import az1_schematic, cell_layout
from arnsize.views.cell_layout import Block, Cell, Finger
from arnsize.views.pair_layout import GENERATOR, PairLayout, _um, row_pattern

# the finger groups of each cell, the input pair apart
CELL_GROUPS = {
    "az1_tail": ("MT",),
    "az1_sinks": ("MSA", "MDA", "MSB", "MDB"),
    "az1_cascodes": ("MNA", "MNB", "MQA", "MQB"),
    "az1_mirror": ("MLA", "MLB"),
    "az1_bias": ("MRS", "MRD", "MBP", "MBS", "MBD", "MCP", "MCS", "MCD", "MNP", "MNN", "MND"),
}

# each bias leg from vdd down to vss, one row a leg
BIAS_LEGS = (("MRS", "MRD"), ("MBP", "MBS", "MBD"), ("MCP", "MCS", "MCD"), ("MNP", "MNN", "MND"))

DUMMY_RULES = {
    "az1_tail": "one dummy at each end of the row, drawn as a tail finger",
    "az1_sinks": "one dummy at each end of every row, drawn as the sink or degeneration finger beside it",
    "az1_cascodes": "one dummy at each end of the NMOS row and of the PMOS row, drawn as a cascode finger",
    "az1_mirror": "one dummy at each end of the row, drawn as a mirror finger",
    "az1_bias": "no dummies, since each leg is one device of each role",
}

PORT_SYMBOLS = az1_schematic.PORT_SYMBOLS
CELL_NAMES = tuple(CELL_GROUPS)


def interleave(count, rows):
    """Sides A and B of count fingers each in rows of equal length, ABBA from the first slot.

    The second half is the first turned by 180 degrees, so an even count gives a common centroid.
    """
    total = 2 * count
    if rows < 1 or total % rows:
        raise cell_layout.LayoutError(f"{total} fingers do not split evenly over {rows} rows")
    first = row_pattern(count)
    second = first[::-1]
    if count % 2:
        second = ["B" if side == "A" else "A" for side in second]
    sequence = first + second
    length = total // rows
    return [sequence[index * length:(index + 1) * length] for index in range(rows)]


def by_group(found, group):
    return [item for item in found if item.group == group]


def finger(item, dummy=False, name=None, rail=None):
    if dummy:
        return Finger(name, item.model, item.width_um, item.length_um, rail, rail, rail, rail, True)
    return Finger(f"x{item.name.lower()}", item.model, item.width_um, item.length_um,
                  item.source, item.gate, item.drain, item.bulk)


def dummy_instance(item, name, rail):
    return Instance(name, "DUMMY", item.role, item.model, item.width_um, item.length_um, rail, rail, rail, rail)


class CellBuilder:
    """Fingers, rows and ports of one cell, and the dummies that its schematic lists."""

    def __init__(self, sizes, name):
        self.sizes = sizes
        self.name = name
        self.all = instances(sizes)
        self.members = [item for item in self.all if item.group in CELL_GROUPS[name]]
        self.dummies = []

    def dummy(self, item, row, end):
        rail = item.bulk
        number = len(self.dummies) + 1
        self.dummies.append(dummy_instance(item, f"MDUMMY{number}", rail))
        return finger(item, dummy=True, name=f"xdummy_r{row}_{end}", rail=rail)

    def with_dummies(self, row, fingers, items):
        return [self.dummy(items[0], row, "left")] + fingers + [self.dummy(items[-1], row, "right")]

    def paired_row(self, side_a, side_b, row):
        pattern = interleave(len(side_a), 1)[0]
        queues = {"A": list(side_a), "B": list(side_b)}
        items = [queues[side].pop(0) for side in pattern]
        return self.with_dummies(row, [finger(item) for item in items], items)

    def ports(self):
        inside = {item.name for item in self.members}
        outside = [item for item in self.all if item.name not in inside]
        block_ports = dict(PORTS)
        nets = []
        for item in self.members:
            for net in (item.drain, item.gate, item.source, item.bulk):
                if net not in nets:
                    nets.append(net)
        used = {net for item in outside for net in (item.drain, item.gate, item.source, item.bulk)}
        rails = [net for net in ("vdd", "vss") if net in nets]
        signals = [net for net in nets if net not in rails and (net in used or net in block_ports)]
        gates_only = {net for net in signals
                      if not any(net in (item.drain, item.source, item.bulk) for item in self.members)}
        directions = [block_ports.get(net, "input" if net in gates_only else "inout") for net in signals]
        return tuple(list(zip(signals, directions)) + [(net, "inout") for net in rails])

    def cell(self):
        blocks, title = getattr(self, self.name.removeprefix("az1_"))()
        return Cell(self.name, title, tuple(blocks), self.ports(), DUMMY_RULES[self.name])

    # arrangements
    def tail(self):
        items = by_group(self.members, "MT")
        row = self.with_dummies(1, [finger(item) for item in items], items)
        first = items[0]
        title = f"{len(items)} tail fingers of {_um(first.width_um)}/{_um(first.length_um)} um, one row"
        return [Block(("p",), ((row,),))], title

    def mirror(self):
        row = self.paired_row(by_group(self.members, "MLA"), by_group(self.members, "MLB"), 1)
        first = self.members[0]
        title = (f"mirror load, {len(self.members) // 2} fingers of {_um(first.width_um)}/"
                 f"{_um(first.length_um)} um a side, interdigitated")
        return [Block(("p",), ((row,),))], title

    def cascodes(self):
        lower = self.paired_row(by_group(self.members, "MNA"), by_group(self.members, "MNB"), 1)
        upper = self.paired_row(by_group(self.members, "MQA"), by_group(self.members, "MQB"), 2)
        title = "NMOS and PMOS cascodes, each pair interdigitated in its own row"
        return [Block(("n",), ((lower,),)), Block(("p",), ((upper,),))], title

    def sinks(self):
        units = {side: [steps + partner for steps, partner in zip(self.steps(f"MS{side}", "sink"),
                                                                     self.steps(f"MD{side}", "degeneration"))]
                 for side in "AB"}
        count = len(units["A"])
        rows = self.sink_rows(count, units["A"][0])
        pattern = interleave(count, rows)

        # each degeneration finger beside its sink, the units of the second half turned round
        drawn = []
        for number, sides in enumerate(pattern, start=1):
            items = []
            for side in sides:
                unit = units[side].pop(0)
                items += unit if number <= rows // 2 else unit[::-1]
            fingers = [finger(item) for item in items]
            if number <= rows // 2:
                fingers = [flipped(each) for each in fingers]
            drawn.append((self.with_dummies(number, fingers, items),))
        title = (f"folding sinks with their degeneration, {count} units a side in {rows} rows, "
                 f"common centroid")
        return [Block(("n",), tuple(drawn))], title

    def steps(self, group, role):
        """The group's instances, one list for each finger, its series steps from the drain down."""
        found = by_group(self.members, group)
        series = self.sizes.devices[role].series
        return [found[index:index + series] for index in range(0, len(found), series)]

    def sink_rows(self, count, unit):
        """The fewest rows, an even number, whose width stays within the input pair's."""
        pair = PairLayout(self.sizes.pair)
        limit = pair.columns * pair.width
        unit_width = sum(finger(item).cell_width + cell_layout.NFET.gap for item in unit)
        candidates = [rows for rows in range(2, 2 * count + 1, 2) if (2 * count) % rows == 0]
        for rows in candidates:
            if unit_width * (2 * count // rows + 1) <= limit:
                return rows
        return candidates[-1]

    def bias(self):
        rows = []
        for leg in BIAS_LEGS:
            items = [item for group in leg for item in by_group(self.members, group)]
            upper = [finger(item) for item in items if kit_module.is_pmos(item.model)]
            lower = [finger(item) for item in items if not kit_module.is_pmos(item.model)]
            rows.append((tuple(upper), tuple(lower)))
        title = "reference leg and bias legs, one row a leg, pfets in one well at the left"
        return [Block(("p", "n"), tuple(rows))], title


def flipped(item):
    return Finger(item.name, item.model, item.width_um, item.length_um, item.right, item.gate, item.left,
                  item.bulk, item.dummy)


def build(sizes, name):
    builder = CellBuilder(sizes, name)
    return builder.cell(), builder


def schematic(sizes, name, sizes_name):
    cell, builder = build(sizes, name)
    items = builder.members + builder.dummies
    lines = az1_schematic._head(f"generated by {GENERATOR} from {sizes_name}, do not edit")
    dummies = len(builder.dummies)
    lines.append(f"T {{{name}: {len(builder.members)} fingers and {dummies} dummies}} 0 -260 0 0 0.4 0.4 {{}}")
    for index, (port, direction) in enumerate(cell.ports):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")
    groups = list(CELL_GROUPS[name]) + (["DUMMY"] if dummies else [])
    for row, group in enumerate(groups):
        members = [item for item in items if item.group == group]
        for index, item in enumerate(members):
            x = (index % az1_schematic.COLUMNS) * az1_schematic.PITCH_X
            y = row * az1_schematic.PITCH_Y * 2 + (index // az1_schematic.COLUMNS) * az1_schematic.PITCH_Y
            lines += az1_schematic._mos(item, x, y)
    return "\n".join(lines) + "\n"


def script(sizes, name, sizes_name):
    cell, _ = build(sizes, name)
    return cell_layout.CellLayout(cell).script(sizes_name)
