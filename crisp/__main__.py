import argparse
import sys
from pathlib import Path

from crisp import benches, blocks, chain, chain_benches, compare, config, datasheet, fits, margins, netlist, optimise, parasitics, records, simulate, sizing, symbol, veriloga


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m crisp")
    commands = parser.add_subparsers(dest="command", required=True)

    emit_netlist = commands.add_parser("netlist", help="emit the block's subcircuit")
    emit_netlist.add_argument("design", help="sizing file, designs/BLOCK.toml")
    emit_netlist.add_argument("-o", "--out", help="default netlist/BLOCK.spice")

    emit_benches = commands.add_parser("benches", help="emit the block's testbench decks")
    emit_benches.add_argument("design")
    emit_benches.add_argument("-o", "--out", help="default benches/BLOCK/")

    emit_symbol = commands.add_parser("symbol", help="emit the block's xschem symbol")
    emit_symbol.add_argument("design")
    emit_symbol.add_argument("-o", "--out", help="default xschem/BLOCK.sym")

    emit_config = commands.add_parser("config", help="emit the block's signoff configuration")
    emit_config.add_argument("design")
    emit_config.add_argument("-o", "--out", help="default signoff/BLOCK.toml")
    emit_config.add_argument("--limits", help="the locked limits file, default signoff/BLOCK.limits.toml")
    emit_config.add_argument("--blocks", default=blocks.TABLE,
                             help=f"the block table, which says whether the block is laid out and what else its "
                                  f"configuration includes; default {blocks.TABLE}")

    check = commands.add_parser("check", help="read a sizing and report the first bad field")
    check.add_argument("design")

    report_margins = commands.add_parser("margins", help="headroom of every self-biased cascode stack")
    report_margins.add_argument("design")
    report_margins.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                                help="repeat for more; default every corner")
    report_margins.add_argument("--csv", help="also write the figures to this CSV file")
    report_margins.add_argument("--build", default="build/margins", help="default build/margins/")

    layout_quality = commands.add_parser("quality", help="gate-net wiring and couplings from an extracted netlist")
    layout_quality.add_argument("design")
    layout_quality.add_argument("extracted", help="the netlist of signoff extract, build/extracted/BLOCK.spice")

    fit_devices = commands.add_parser("fits", help="fit the MOS devices of the hand model at every corner")
    fit_devices.add_argument("-o", "--out", default="model/fits.json", help="default model/fits.json")
    fit_devices.add_argument("--build", default="build/fits", help="default build/fits/")

    model_check = commands.add_parser("compare", help="the hand model against ngspice at tt")
    model_check.add_argument("designs", nargs="*", default=list(compare.SIZINGS),
                             help="sizing files; default those of the comparison under runs/model/")
    model_check.add_argument("--csv", help="also write the rows to this CSV file")
    model_check.add_argument("--misses", default=compare.MISSES,
                             help=f"the list of misses left out of the verdict, default {compare.MISSES}")
    model_check.add_argument("--build", default="build/model", help="default build/model/")

    study = commands.add_parser("optimise", help="size a block with an Optuna study on the schematic")
    study.add_argument("design", help="the sizing that the study starts from and keeps outside its search space")
    study.add_argument("--study", help="study file, default runs/optimise/BLOCK.study.toml")
    study.add_argument("--csv", help="log of every trial, default runs/optimise/BLOCK.csv")
    study.add_argument("--best", help="write the best feasible sizing here")
    study.add_argument("--build", help="run folders and the study's storage, default build/optimise/BLOCK/")
    study.add_argument("--no-start", dest="start", action="store_false", help="no first trial: neither the hand model's proposal nor, without [start] rules, the sizing itself")
    study.add_argument("--trials", type=int, help="default the study file's")
    study.add_argument("--corner", action="append", dest="corners", metavar="CORNER",
                       help="repeat for more; default every corner of the configuration")
    study.add_argument("--workers", type=int, help="ngspice runs at once, default one a core")
    study.add_argument("--stop-at-feasible", action="store_true", help="stop after the first feasible trial")
    study.add_argument("--trial", type=int, help="run nothing: write the sizing of this feasible trial of the log "
                                                 "to --out")
    study.add_argument("--out", help="where --trial writes its sizing")

    corner_tables = commands.add_parser("corners", help="the tables of a recorded signoff run, for the docs")
    corner_tables.add_argument("record", help="the run's record, runs/BLOCK/signoff/")
    corner_tables.add_argument("-o", "--out", help="default standard output")

    behavioural = commands.add_parser("veriloga", help="parameters of stage4's Verilog-A model at every corner from a "
                                                       "recorded signoff run; with --check, the model against the "
                                                       "transistor netlist (make veriloga-check)")
    behavioural.add_argument("--record", default=veriloga.RECORD, help=f"the run's record, default {veriloga.RECORD}")
    behavioural.add_argument("--design", default=veriloga.DESIGN, help=f"the sizing, default {veriloga.DESIGN}")
    behavioural.add_argument("--margins", default=veriloga.WINDOW,
                             help=f"the CSV of python -m crisp margins --csv, for the output window; default {veriloga.WINDOW}")
    behavioural.add_argument("--parameters", default=veriloga.PARAMETERS,
                             help=f"written here, and read by --check; default {veriloga.PARAMETERS}")
    behavioural.add_argument("--check", action="store_true",
                             help="write no parameters: run the ac and op benches at every corner on the model and on the "
                                  "transistor netlist, and hold gain and bandwidth to 10%%")
    behavioural.add_argument("--osdi", default=veriloga.OSDI, help=f"the compiled model for --check, default {veriloga.OSDI}")
    behavioural.add_argument("--build", default=veriloga.BUILD, help=f"run folders of --check, default {veriloga.BUILD}/")
    behavioural.add_argument("--workers", type=int, default=2, help="ngspice runs at once for --check, default 2")

    sheet = commands.add_parser("datasheet", help="a laid-out block's datasheet from a recorded signoff run, with Bode "
                                                  "and THD plots from the ac, loop and tran benches at tt on the "
                                                  "extracted netlist")
    sheet.add_argument("design", nargs="?", help=f"sizing file, default {datasheet.DESIGN}; its block is the "
                                                    "BLOCK of the other defaults")
    sheet.add_argument("--design", dest="design_option", metavar="DESIGN", help="the sizing, as the positional one")
    sheet.add_argument("--record", help="the run's record, default runs/BLOCK/signoff/")
    sheet.add_argument("-o", "--out", help="default doc/BLOCK_datasheet.rst; the plots are written beside it and the "
                                           "layout picture BLOCK_layout.png must be there")
    sheet.add_argument("--extracted", help="the netlist of signoff extract, default build/extracted/BLOCK.spice")
    sheet.add_argument("--build", default=datasheet.BUILD, help=f"run folders, default {datasheet.BUILD}/")

    efficiency = commands.add_parser("nef", help="noise efficiency factor at every corner of a recorded signoff run")
    efficiency.add_argument("record", help="the run's record, runs/BLOCK/signoff/")

    args = parser.parse_args(argv)
    if args.command == "nef":
        return records.nef_main(args.record)
    if args.command == "datasheet":
        if args.design and args.design_option and args.design != args.design_option:
            print(f"crisp datasheet: two sizings, {args.design} and --design {args.design_option}", file=sys.stderr)
            return 2
        design = args.design or args.design_option or datasheet.DESIGN
        return datasheet.main(args.record, design, args.extracted, args.out, args.build)
    if args.command == "veriloga":
        if args.check:
            return veriloga.check(args.design, args.parameters, args.osdi, args.build, args.workers)
        return veriloga.main(args.record, args.design, args.margins, args.parameters)
    if args.command == "corners":
        return records.main(args.record, args.out)
    if args.command == "fits":
        return fits.main(args.out, args.build)
    if args.command == "compare":
        return compare.main(args.designs, args.build, args.csv, misses_path=args.misses)
    if args.command == "optimise":
        block = Path(args.design).stem
        if args.trial is not None or args.out:
            if args.trial is None or not args.out:
                print("crisp optimise: --trial and --out go together", file=sys.stderr)
                return 2
            try:
                optimise.write_trial(args.design, args.study or f"runs/optimise/{block}.study.toml",
                                     args.csv or f"runs/optimise/{block}.csv", args.trial, args.out)
            except (optimise.OptimiseError, sizing.SizingError) as error:
                print(f"crisp optimise: {error}", file=sys.stderr)
                return 2
            print(f"wrote {args.out}")
            return 0
        return optimise.main(args.design, args.study or f"runs/optimise/{block}.study.toml",
                             args.csv or f"runs/optimise/{block}.csv", args.build or f"build/optimise/{block}",
                             args.best, args.start, args.trials, args.corners, args.workers, args.stop_at_feasible)

    if chain.is_chain(args.design):
        return _chain_main(args)
    try:
        design = sizing.load(args.design)
    except sizing.SizingError as error:
        print(f"crisp: {error}", file=sys.stderr)
        return 2

    if args.command == "netlist":
        path = netlist.write(design, args.out or Path("netlist") / f"{design.block}.spice")
        print(f"wrote {path}")
    elif args.command == "benches":
        for path in benches.write(design, args.out or Path("benches") / design.block):
            print(f"wrote {path}")
    elif args.command == "symbol":
        path = symbol.write(design, args.out or Path("xschem") / f"{design.block}.sym")
        print(f"wrote {path}")
    elif args.command == "config":
        try:
            block = blocks.find(design.block, args.blocks)
            path = config.write(design, args.out or Path("signoff") / f"{design.block}.toml",
                                args.limits or f"signoff/{design.block}.limits.toml", block.layout, block.includes,
                                args.design)
        except (blocks.BlockError, config.ConfigError) as error:
            print(f"crisp: {error}", file=sys.stderr)
            return 2
        print(f"wrote {path}")
    elif args.command == "margins":
        try:
            return margins.main(design, args.corners or list(simulate.CORNERS), args.build, args.csv)
        except (margins.MarginError, simulate.SimulationError) as error:
            print(f"crisp: {error}", file=sys.stderr)
            return 2
    elif args.command == "quality":
        return parasitics.main(design, args.extracted)
    else:
        print(f"{args.design}: {design.block} on {design.kit}, {len(design.devices)} devices, "
              f"{design.capacitor.units} units of {design.capacitor.unit_pf:.3f} pF")
    return 0


def _chain_main(args):
    """netlist, benches, symbol, config and check of a chain's sizing; nothing else takes one."""
    try:
        design = chain.load(args.design)
    except chain.ChainError as error:
        print(f"crisp: {error}", file=sys.stderr)
        return 2
    if args.command == "netlist":
        path = chain.write(design, args.out or Path("netlist") / f"{design.block}.spice")
        print(f"wrote {path}")
    elif args.command == "benches":
        for path in chain_benches.write(design, args.out or Path("benches") / design.block):
            print(f"wrote {path}")
    elif args.command == "symbol":
        path = symbol.write(design, args.out or Path("xschem") / f"{design.block}.sym", chain.PORTS, chain.PORTS)
        print(f"wrote {path}")
    elif args.command == "config":
        try:
            block = blocks.find(design.block, args.blocks)
            if block.layout:
                raise config.ConfigError(f"{args.blocks}: [{design.block}] is marked laid out, and a chain has no "
                                         f"layout yet")
            path = config.write_chain(design, args.out or Path("signoff") / f"{design.block}.toml",
                                      args.limits or f"signoff/{design.block}.limits.toml", block.includes,
                                      args.design)
        except (blocks.BlockError, config.ConfigError) as error:
            print(f"crisp: {error}", file=sys.stderr)
            return 2
        print(f"wrote {path}")
    elif args.command == "check":
        print(f"{args.design}: {design.block} on {design.kit}, {chain.STAGES} cells of {design.stage.block}, "
              f"{len(design.devices)} device roles of its own")
    else:
        print(f"crisp {args.command}: {args.design} is a chain; this command takes a stage's sizing", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
