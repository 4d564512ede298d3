"""arnsize command line"""

import argparse
import sys
from pathlib import Path

from arnsize import sizes as sizes_module


def cmd_views(args):
    from arnsize.views import write_views

    sizes = sizes_module.load(args.sizes)
    out = Path(args.out) if args.out else sizes.path.parent
    out.mkdir(parents=True, exist_ok=True)
    for path in write_views(sizes, out):
        print(f"arnsize views: wrote {path}")
    return 0


def cmd_layout_check(args):
    from arnsize import layout_check

    return layout_check.main(args)


def build_parser():
    parser = argparse.ArgumentParser(prog="arnsize", description="gm/ID sizing for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)

    views = commands.add_parser("views", help="write the views of a sized circuit")
    views.add_argument("sizes", help="sizes file, such as design/az1/az1.sizes.yaml")
    views.add_argument("--out", help="folder for the views (default: beside the sizes file)")
    views.set_defaults(run=cmd_views)

    check = commands.add_parser("layout-check", help="check the input pair's guard ring and dummies in a GDS")
    check.add_argument("gds", help="GDS file of the cell")
    check.add_argument("--cell", default="az1_input_pair", help="cell to check")
    check.set_defaults(run=cmd_layout_check)
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        return args.run(args)
    except sizes_module.SizesError as error:
        print(f"arnsize: {error}", file=sys.stderr)
        return 2
