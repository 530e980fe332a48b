# ---------------------------------------------------------------------------
# cli.py: the drylo command
# ---------------------------------------------------------------------------
import argparse
import sys

from drylo.errors import DryloError

# optimize.SAMPLERS, named here so that the parser does not import Optuna
SAMPLERS = ("tpe", "nsga2", "gp")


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
        paths = [str(cells.gds_path(args.build, name)) for name, spec in specs.items()
                 if cells.holds_transistors(spec)]
    return check.main(paths)


def _tables(args):
    import os

    from drylo.gmid import fingers, plot, sweep
    from drylo.kits import get_kit

    kit = get_kit(args.kit)
    if args.plot:
        plot.write(args.out, args.doc)
        return 0
    jobs = args.jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DryloError("tables", "--jobs", f"{jobs}; expected a worker count of 1 or more")
    if args.fingers:
        fingers.write(kit, args.build, args.doc, args.out, jobs)
        return 0
    sweep.run(kit, args.out, args.build, jobs, devices=args.device or None, corners=args.corner or None)
    return 0


def _netlist(args):
    from drylo import netlist
    from drylo.topologies import get_topology

    netlist.write(get_topology(args.topology, "netlist"), args.record, args.out, args.devices)
    return 0


def _size(args):
    import shlex

    from drylo import optimize
    from drylo.topologies import get_topology

    topology = get_topology(args.topology, "size")
    optimize.check_topology(topology)
    args.warm_trials = args.trials if args.warm_trials is None else args.warm_trials
    args.jobs = optimize.SIZER_JOBS if args.jobs is None else args.jobs
    for option in ("trials", "warm_trials", "seed", "rounds", "warm", "jobs"):
        value = getattr(args, option)
        least = 1 if option in ("trials", "warm_trials", "jobs") else 0
        if value < least:
            raise DryloError("size", f"--{option.replace('_', '-')}", f"{value}; expected a whole number of "
                                                                     f"{least} or more")

    name = topology.NAME
    command = ["python", "-m", "drylo", "size", name, "--sampler", args.sampler, "--trials", str(args.trials),
               "--warm", str(args.warm), "--warm-trials", str(args.warm_trials), "--jobs", str(args.jobs),
               "--seed", str(args.seed), "--rounds", str(args.rounds)]
    for option in ("record", "out", "limits", "config", "netlist", "devices"):
        if getattr(args, option):
            command += [f"--{option}", getattr(args, option)]
    if args.storage:
        command += ["--storage", optimize.shown_url(args.storage)]
    record = optimize.size(
        topology,
        record=args.record or f"designs/{name}.json",
        limits=args.limits or f"signoff/{name}.limits.toml",
        config=args.config or f"signoff/{name}.toml",
        tables=optimize.open_tables(args.tables, topology.SIZING_CORNERS),
        trials=args.trials, seed=args.seed, rounds=args.rounds, build=args.build, storage=args.storage,
        command=shlex.join(command), resume=args.resume, sampler=args.sampler, warm=args.warm,
        warm_trials=args.warm_trials, jobs=args.jobs)
    out = args.out or f"designs/{name}.json"
    optimize.publish(topology, record, out, args.netlist or f"netlists/{name}.spice",
                     args.devices or f"benches/{name}/devices.sp", args.build)
    rounds = record["sizing"]["rounds"]
    print(f"size: {out}, {record['sizing']['area_um2']:.0f} um2 from round {len(rounds)}")
    misses = rounds[-1].get("misses")
    if misses:
        print(f"size: {out}: misses {', '.join(miss['row'] for miss in misses)} in simulation after the last "
              "round; the record keeps them in its sizing table", file=sys.stderr)
        return 1
    return 0


def _demo(args):
    from drylo import demo
    from drylo.topologies import get_topology

    if args.trials < 1:
        raise DryloError("demo", "--trials", f"{args.trials}; expected a whole number of 1 or more")
    demo.run(get_topology("tia_ota", "demo"), args.out, args.trials)
    return 0


def _predict(args):
    from drylo.gmid.table import open_corner
    from drylo.topologies import get_topology

    topology = get_topology(args.topology, "predict")
    record = topology.load(args.record)
    plan = topology.floorplan(record, args.record)
    figures = {
        # figure               column
        "loopgain.a0_db":     "a0_db",
        "loopgain.gbw_mhz":   "gbw_mhz",
        "loopgain.pm_deg":    "pm_deg",
        "cmfb.pm_deg":        "cmfb_pm_deg",
        "cmfb.cm_return":     "cm_return",
        "noise.vn_1mhz_nv":   "noise_nv",
        "dc.idd_ma":          "idd_ma",
    }
    print(f"{args.record}: planned box {plan.width_um:.2f} x {plan.height_um:.2f} um, {plan.area_um2:.0f} um2")
    print(f"{'corner':14}" + "".join(f"{column:>12}" for column in figures.values())
          + f"{'headroom_mv':>13}  {'least at':20}{'startup_ua':>12}")
    for corner, process, temperature, vdd in topology.SIZING_CORNERS:
        tables = open_corner(args.tables, process, temperature)
        output = topology.predict(record, tables, corner, vdd, plan)
        stack, margin = min(output["headroom_v"].items(), key=lambda item: item[1])
        print(f"{corner:14}" + "".join(f"{output['figures'][name]:12.4g}" for name in figures)
              + f"{margin * 1000:13.1f}  {stack:20}{min(output['startup_ua'].values()):12.1f}")
    return 0


def _floorplan(args):
    from drylo.layout.floorplan import report, search_order
    from drylo.topologies import get_topology

    topology = get_topology(args.topology, "floorplan")
    record = topology.load(args.record)
    if args.search_order:
        data = topology.plan.data()
        plan, chosen, made = search_order(data, topology.plan.sizes(record, args.record),
                                          progress=lambda line: print(line, file=sys.stderr, flush=True))
        print(f"{args.record}: least box {plan.width_um:.2f} x {plan.height_um:.2f} um = {plan.area_um2:.1f} um2 "
              f"of {made} plans, {len(data.tiers)} tiers in every order with the MIM band on each tier; "
              f"the band on tier {chosen.band_tier}, the tiers from the bottom up:")
        for kind, roles in chosen.tiers:
            print(f"    ({kind!r}, {roles!r}),")
        held = chosen.tiers == data.tiers and chosen.band_tier == data.band_tier
        print(f"the topology's floorplan data holds {'this' if held else 'another'} order")
    else:
        plan = topology.floorplan(record, args.record)
    print(f"{args.record}: planned {report(plan)}")
    if args.blocks:
        print(f"{'x um':>9}{'y um':>9}{'w um':>9}{'h um':>9}  holds")
        for block in plan.blocks:
            print(f"{block.x_um:9.3f}{block.y_um:9.3f}{block.width_um:9.3f}{block.height_um:9.3f}  {block.holds}")
    return 0


def _mc(args):
    import os

    from drylo import montecarlo

    if args.samples < 2:
        raise DryloError("mc", "--samples", f"{args.samples}; expected a whole number of 2 or more")
    jobs = args.jobs or os.cpu_count() or 1
    if jobs < 1:
        raise DryloError("mc", "--jobs", f"{jobs}; expected a worker count of 1 or more")
    summaries = montecarlo.run(args.config, args.samples, args.out, jobs, schematic=args.schematic)
    binding = [summary.row.name for summary in summaries if not summary.meets and not summary.row.stretch]
    if binding:
        print(f"mc: {', '.join(binding)} unmet", file=sys.stderr)
        return 1
    return 0


def _crosscheck(args):
    from drylo import crosscheck
    from drylo.kits import ihp_sg13g2

    if args.samples < 2:
        raise DryloError("crosscheck", "--samples", f"{args.samples}; expected a whole number of 2 or more")
    parameters = crosscheck.mismatch_parameters(ihp_sg13g2.mismatch_file())
    nominal, sampled = crosscheck.simulate(args.config, args.out, args.samples)
    noise = crosscheck.noise_comparison(nominal)
    offset = crosscheck.offset_comparison(nominal, sampled, parameters, args.netlist, args.samples)
    print(crosscheck.report(noise, offset))
    return 0 if noise["agrees"] and offset["agrees"] else 1


def _check_prediction(args):
    from drylo import agreement

    passed = agreement.check(args.out, args.record, args.tables, args.build, args.config)
    return 0 if passed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="drylo", description="Drylo op-amp sizing and layout")
    commands = parser.add_subparsers(dest="command", required=True)

    layout = commands.add_parser("layout-cells", help="draw the cells of a record and write their schematics")
    layout.add_argument("--record", default="designs/cells.json")
    layout.add_argument("--build", default="build")
    layout.add_argument("--netlists", default="netlists/cells")
    layout.add_argument("cell", nargs="*", help="cells to draw (default: all in the record)")
    layout.set_defaults(run=_layout_cells)

    benches = commands.add_parser("cell-benches", help="write the cells' testbenches and rows")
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
    instead.add_argument("--fingers", action="store_true",
                         help="study other finger widths against the tables and write their correction")
    tables.set_defaults(run=_tables)

    netlist = commands.add_parser("netlist", help="render a record into its netlist and device deck")
    netlist.add_argument("--topology", default="tia_ota")
    netlist.add_argument("--record", default="designs/tia_ota.json")
    netlist.add_argument("--out", default="netlists/tia_ota.spice")
    netlist.add_argument("--devices", default="benches/tia_ota/devices.sp")
    netlist.set_defaults(run=_netlist)

    plan = commands.add_parser("floorplan", help="plan a record's box and print its area by share")
    plan.add_argument("--topology", default="tia_ota")
    plan.add_argument("--record", default="designs/tia_ota.json")
    plan.add_argument("--blocks", action="store_true", help="print every placed block too")
    plan.add_argument("--search-order", action="store_true",
                      help="plan every order of the tiers with the MIM band on each tier and print the least")
    plan.set_defaults(run=_floorplan)

    demo = commands.add_parser("demo", help="a short sizing run, its netlist and its binding rows at tt, "
                                            "all under build/demo")
    demo.add_argument("--out", default="build/demo")
    demo.add_argument("--trials", type=int, default=100, help="trials of the study (default: 100)")
    demo.set_defaults(run=_demo)

    predict = commands.add_parser("predict", help="predict a record's figures at the sizing corners")
    predict.add_argument("--topology", default="tia_ota")
    predict.add_argument("--record", default="designs/tia_ota.json")
    predict.add_argument("--tables", default="tests/cases/gmid")
    predict.set_defaults(run=_predict)

    size = commands.add_parser("size", help="size a topology with Optuna and verify the best by simulation")
    size.add_argument("topology", help="the topology, such as tia_ota")
    size.add_argument("--trials", type=int, default=3000, help="trials a round (default: 3000)")
    size.add_argument("--seed", type=int, default=1, help="sampler seed (default: 1)")
    size.add_argument("--rounds", type=int, default=4, help="verification rounds; 0 runs no simulation (default: 4)")
    size.add_argument("--sampler", choices=SAMPLERS, default="tpe", help="the Optuna sampler (default: tpe)")
    size.add_argument("--warm", type=int, default=0,
                      help="best trials of a round that the next round starts from (default: 0)")
    size.add_argument("--warm-trials", type=int, help="trials of each round after the first (default: --trials)")
    size.add_argument("--jobs", type=int, help="worker processes that evaluate a batch of trials (default: 2)")
    size.add_argument("--storage", help="database URL shared by workers on many hosts (default: a journal file)")
    size.add_argument("--resume", action="store_true",
                      help="keep the journal of an earlier run, whose finished studies of the same inputs are reused")
    size.add_argument("--record", help="the hand record, whose values are the first trial (default: designs/NAME.json)")
    size.add_argument("--out", help="the sized record (default: designs/NAME.json)")
    size.add_argument("--limits", help="locked limits (default: signoff/NAME.limits.toml)")
    size.add_argument("--config", help="sign-off configuration (default: signoff/NAME.toml)")
    size.add_argument("--tables", default="tests/cases/gmid")
    size.add_argument("--build", default="build")
    size.add_argument("--netlist", help="default: netlists/NAME.spice")
    size.add_argument("--devices", help="default: benches/NAME/devices.sp")
    size.set_defaults(run=_size)

    mc = commands.add_parser("mc", help="run every row that has samples on many fixed-seed mismatch samples")
    mc.add_argument("--config", default="signoff/tia_ota.toml")
    mc.add_argument("--samples", type=int, default=300, help="samples at tt (default: 300)")
    mc.add_argument("--out", default="build/mc")
    mc.add_argument("--jobs", type=int, default=0, help="ngspice workers (default: every core)")
    mc.add_argument("--schematic", action="store_true", help="simulate the schematic, before the layout is drawn")
    mc.set_defaults(run=_mc)

    check = commands.add_parser("crosscheck", help="hold the tia_ota noise and offset to second estimates at tt")
    check.add_argument("--samples", type=int, default=30, help="offset samples (default: 30)")
    check.add_argument("--config", default="signoff/tia_ota.toml")
    check.add_argument("--netlist", default="netlists/tia_ota.spice")
    check.add_argument("--out", default="build/crosscheck")
    check.set_defaults(run=_crosscheck)

    agree = commands.add_parser("check-prediction",
                                help="hold the raw predictions of gm, GBW, noise and area to simulation and drawing")
    agree.add_argument("--record", default="designs/tia_ota.json")
    agree.add_argument("--tables", default="tests/cases/gmid")
    agree.add_argument("--config", default="signoff/tia_ota.toml")
    agree.add_argument("--build", default="build", help="where make layout-cells drew the matched cells")
    agree.add_argument("--out", default="build/check_prediction")
    agree.set_defaults(run=_check_prediction)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except DryloError as error:
        print(f"drylo: {error}", file=sys.stderr)
        return 1
