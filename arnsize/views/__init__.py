"""Generated views"""

from arnsize.views import pair_layout, pair_schematic


def write_views(sizes, out):
    name = sizes.path.as_posix()
    script = out / "az1_input_pair.tcl"
    script.write_text(pair_layout.PairLayout(sizes.pair).script(name))
    drawing = out / "az1_input_pair.sch"
    drawing.write_text(pair_schematic.schematic(sizes.pair, name))
    return [script, drawing]
