# ---------------------------------------------------------------------------
# cli.py: the drylo command
# ---------------------------------------------------------------------------
import argparse
import sys

from drylo.errors import DryloError


def _layout_cells(args):
    from drylo.layout import cells

    cells.build(args.record, args.build, args.netlists, only=args.cell or None)
    return 0


def _cell_benches(args):
    from drylo import cellbench

    cellbench.write(args.record, args.benches, args.rows)
    return 0


def _check_layout(args):
    from drylo.layout import cells, check

    paths = args.gds
    if not paths:
        _, specs = cells.load(args.record)
        paths = [str(cells.gds_path(args.build, name)) for name in specs]
    return check.main(paths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drylo", description="Drylo op-amp sizing and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout-cells", help="draw the matched cells and write their schematics")
    layout.add_argument("--record", default="designs/cells.json")
    layout.add_argument("--build", default="build")
    layout.add_argument("--netlists", default="netlists/cells")
    layout.add_argument("cell", nargs="*", help="cells to draw (default: all in the record)")
    layout.set_defaults(run=_layout_cells)

    benches = commands.add_parser("cell-benches", help="write the matched cells' testbenches and rows")
    benches.add_argument("--record", default="designs/cells.json")
    benches.add_argument("--benches", default="benches/cells")
    benches.add_argument("--rows", default="signoff/cells.rows.toml")
    benches.set_defaults(run=_cell_benches)

    check = commands.add_parser("check-layout", help="every transistor group inside a closed ring of its kind")
    check.add_argument("--record", default="designs/cells.json")
    check.add_argument("--build", default="build")
    check.add_argument("gds", nargs="*", help="GDS files (default: every cell of the record)")
    check.set_defaults(run=_check_layout)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except DryloError as error:
        print(f"drylo: {error}", file=sys.stderr)
        return 1
