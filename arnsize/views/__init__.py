"""Generated views"""

from arnsize.views import pair_layout, pair_schematic


def write_views(sizes, out, target=None):
    """The pair's views, and, once every role is sized, the OTA's, its testbenches at the target's
    conditions and the device cells'."""
    name = sizes.path.as_posix()
    script = out / "az1_input_pair.tcl"
    script.write_text(pair_layout.PairLayout(sizes.pair).script(name))
    drawing = out / "az1_input_pair.sch"
    drawing.write_text(pair_schematic.schematic(sizes.pair, name))
    written = [script, drawing]
    if sizes.complete:
        written += write_ota_views(sizes, out, target)
        written += write_cell_views(sizes, out)
    return written


def write_ota_views(sizes, out, target):
    from arnsize.views import az1_schematic, benches

    if target is None:
        raise benches.BenchError(f"{sizes.path}: the testbenches need the target's load and output level")
    conditions = benches.conditions_of(sizes, target)
    name = sizes.path.as_posix()
    written = []
    for file_name, text in (("az1.sch", az1_schematic.schematic(sizes, name)),
                            ("az1.sym", az1_schematic.symbol(name))):
        (out / file_name).write_text(text)
        written.append(out / file_name)
    for bench in benches.BENCHES:
        path = out / f"tb_az1_{bench}.sch"
        path.write_text(az1_schematic.testbench(bench, benches.code(bench, conditions), name))
        written.append(path)
    return written


def write_cell_views(sizes, out):
    from arnsize.views import cells

    name = sizes.path.as_posix()
    written = []
    for cell in cells.CELL_NAMES:
        for suffix, text in ((".tcl", cells.script(sizes, cell, name)), (".sch", cells.schematic(sizes, cell, name))):
            path = out / f"{cell}{suffix}"
            path.write_text(text)
            written.append(path)
    return written
