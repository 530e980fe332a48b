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


def _tables(args):
    import os

    from drylo.gmid import fingers, plot, sweep
    from drylo.kits import get_kit

    kit = get_kit(args.kit)
    if args.plot:
        plot.write(args.out, args.doc)
        return 0
    if args.fingers:
        fingers.write(kit, args.build, args.doc)
        return 0
    jobs = args.jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DryloError("tables", "--jobs", f"{jobs}; expected a worker count of 1 or more")
    sweep.run(kit, args.out, args.build, jobs, devices=args.device or None, corners=args.corner or None)
    return 0


def _netlist(args):
    from drylo import netlist

    netlist.write(args.record, args.out, args.devices)
    return 0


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

    tables = commands.add_parser("tables", help="sweep the gm/ID tables, or plot them with --plot")
    tables.add_argument("--kit", default="ihp-sg13g2")
    tables.add_argument("--out", default="tests/cases/gmid")
    tables.add_argument("--build", default="build/gmid")
    tables.add_argument("--doc", default="doc/gmid")
    tables.add_argument("--jobs", type=int, default=0, help="ngspice workers (default: every core)")
    tables.add_argument("--device", action="append", help="sweep only this device (repeatable)")
    tables.add_argument("--corner", action="append", help="sweep only this corner, such as ss_m20c (repeatable)")
    instead = tables.add_mutually_exclusive_group()
    instead.add_argument("--plot", action="store_true", help="draw the charts of doc/gmid from the tables")
    instead.add_argument("--fingers", action="store_true", help="study other finger widths against the tables")
    tables.set_defaults(run=_tables)

    netlist = commands.add_parser("netlist", help="render the tia_ota record into its netlist and device deck")
    netlist.add_argument("--record", default="designs/tia_ota.json")
    netlist.add_argument("--out", default="netlists/tia_ota.spice")
    netlist.add_argument("--devices", default="benches/tia_ota/devices.sp")
    netlist.set_defaults(run=_netlist)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except DryloError as error:
        print(f"drylo: {error}", file=sys.stderr)
        return 1
