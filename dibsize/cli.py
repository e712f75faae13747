import argparse
import importlib
import json
import os
import sys
from pathlib import Path

from . import params as params_module
from . import spice, tables
from .compare import CompareError
from .lna import SizingError
from .tables import TableError


def command_params(args):
    values = params_module.read_params(args.file)
    if args.tcl:
        sys.stdout.write(params_module.tcl(values))
    else:
        for name, value in values.items():
            print(f"{name} = {value:g}")


def table_pairs(args):
    if not (args.device or args.corner):
        return tables.ALL_SET if args.all else tables.BLOCK_SET
    devices = args.device or list(tables.DEVICES)
    corners = args.corner or list(spice.CORNERS)
    for name in devices:
        tables.device(name)
    for corner in corners:
        tables.corner_name(corner)
    return tuple((name, corner) for name in devices for corner in corners)


def command_tables(args):
    pairs = table_pairs(args)
    results = tables.build_many(pairs, args.folder, os.path.join(args.folder, "run"), args.jobs)
    for result in results:
        print(f"{result['device']} {result['corner']}: {result['rows']} rows in {result['seconds']:g} s")


def command_check_tables(args):
    from . import tablecheck

    pairs = tuple((name, args.corner) for name in (args.device or list(tables.DEVICES)))
    results = tablecheck.check_many(pairs, args.folder, os.path.join(args.folder, "run"), args.jobs)
    failed = 0
    for (name, corner), comparisons in results.items():
        print(f"{name} {corner}")
        for comparison in comparisons:
            print("  " + comparison.line())
            failed += not comparison.ok
    if failed:
        print(f"dibsize: {failed} table figures are off their ngspice runs", file=sys.stderr)
        return 1
    return 0


def command_lookup(args):
    from . import lookup

    table = lookup.Table(args.device, args.corner, args.folder)
    if (args.vgs is None) == (args.gm_id is None):
        raise TableError("give one of --vgs and --gm-id")
    if args.vgs is not None:
        point = table.at(temp=args.temp, l=args.l, vgs=args.vgs, vds=args.vds, vsb=args.vsb)
        point["vgs"] = args.vgs
    else:
        point = table.at_gm_id(args.gm_id, temp=args.temp, l=args.l, vds=args.vds, vsb=args.vsb)
    for name, value in point.items():
        print(f"{name} = {value:.6g}")


SIZED = ("lna", "ldo")
PREDICTED = ("lna",)
LDO_INCLUDES = ("xschem/ldo_params.spice", "xschem/ldo_erroramp_params.spice")


def _block(name, blocks=PREDICTED, verb="predicts"):
    if name not in blocks:
        raise TableError(f"unknown block {name!r}; dibsize {verb} {', '.join(blocks)}")
    return importlib.import_module(f".{name}", __package__)


def command_size(args):
    block = _block(args.block, SIZED, "sizes")
    searched = args.block == "ldo"
    given = [args.seed, args.count, args.full_count]
    if searched and None in given:
        raise SizingError("dibsize size ldo needs --seed, --count and --full-count for the window search of the "
                          "error amplifier")
    if not searched and given != [None, None, None]:
        raise SizingError(f"dibsize size {args.block} has no window search to seed or count")
    params = block.size(folder=args.tables)
    text = block.include_text(params)
    target = Path(args.out) / f"{args.block}_params.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    if args.accept:
        committed = Path("xschem") / f"{args.block}_params.spice"
        committed.write_text(text)
        print(f"wrote {committed}")
    if searched:
        from . import bandgap, offset, search

        values = {name: value for _, section in params for name, value in section.items()}
        curve = bandgap.pnp_curves(offset.POINT.corner, str(Path(args.out) / "offset"))[float(offset.POINT.temp)]
        code = search.size_error_amplifier(values, args.seed, args.count, args.full_count, args.out, args.tables,
                                           offset.bandgap_share(values, curve, args.tables),
                                           refine_count=args.refine_count)
        if code == 0 and args.accept:
            committed = Path(search.COMMITTED_INCLUDE)
            committed.write_text((Path(args.out) / committed.name).read_text())
            print(f"wrote {committed}")
        return code


def _includes(paths):
    params, sources = {}, {}
    for path in paths:
        for name, value in params_module.read_params(path).items():
            if name in params:
                raise params_module.ParamError(f"{name} is set in both {sources[name]} and {path}")
            params[name], sources[name] = value, path
    return params


def _predict(args):
    block = _block(args.block)
    params = _includes(args.params or [f"xschem/{args.block}_params.spice"])
    prediction = block.predict(params, folder=args.tables)
    target = Path(args.out) / "predict" / f"{args.block}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(prediction, indent=1) + "\n")
    return block, prediction


def command_predict(args):
    _, prediction = _predict(args)
    for name, value in prediction.items():
        if isinstance(value, float):
            print(f"{name} = {value:.6g}")


def command_compare_ldo(args):
    from . import bandgap, compare, offset, regulator, transient

    params = _includes(args.params or LDO_INCLUDES)
    pending = compare.pending_rows(args.pending)
    work, curves = str(Path(args.out) / "predict" / "ldo"), {}
    bandgap_rows = bandgap.comparison_rows(params, spec_folder=args.spec, folder=args.tables, work=work,
                                           curves=curves)
    regulator_rows = regulator.comparison_rows(params, spec_folder=args.spec, folder=args.tables, work=work,
                                               curves=curves)
    transient_rows = transient.comparison_rows(params, spec_folder=args.spec, folder=args.tables,
                                               work=str(Path(args.out) / "predict" / "transient"))
    shares = offset.predict(params, folder=args.tables, work=str(Path(args.out) / "predict" / "offset"))
    offset_rows = offset.comparison_rows(shares, spec_folder=args.spec,
                                         load_shares=offset.load_regulation_shares(params, folder=args.tables))
    text = compare.table(bandgap_rows, f"ldo bandgap: prediction from the committed include, the gm/ID tables and "
                                       f"a pnp characterisation, ngspice from the sign-off run in {args.spec}")
    text += "\n" + compare.table(regulator_rows, f"ldo error amplifier and top cell: prediction from the committed "
                                                  f"includes, the gm/ID tables, the sign-off run's Vref and the "
                                                  f"bandgap's predicted ripple, ngspice from the dc and ac benches "
                                                  f"of the sign-off run in {args.spec}")
    text += "\n" + compare.table(transient_rows, f"ldo start-up, steps and noise: prediction from the committed "
                                                  f"includes, the gm/ID tables, a pnp characterisation and the "
                                                  f"sign-off run's Vref, ngspice from the startup, step and noise "
                                                  f"benches of the sign-off run in {args.spec}, at tt 125 C 2.5 V "
                                                  f"in place of the typical point, which those benches do not run")
    text += "\n" + compare.table(offset_rows, f"ldo offset: prediction from the committed includes, the gm/ID tables, "
                                               f"the kit's mismatch parameters and a pnp characterisation, ngspice "
                                               f"from the {offset.MC_ROW} and {offset.LOAD_MC_ROW} rows' samples of "
                                               f"the sign-off run in "
                                               f"{args.spec}")
    text += "\n" + offset.note(params, shares, folder=args.tables)

    # Hold the tables to one verdict: they share the family predict:ldo and figure names such as psrr_1k_db and
    # startup_us, so a pending key excuses the misses of all and may leave only when the rows of all are met.
    misses, open_rows = compare.verdict(bandgap_rows + regulator_rows + transient_rows + offset_rows, pending,
                                        "predict:ldo")
    return _report(args, text, misses, open_rows)


def _report(args, text, misses, open_rows):
    report = Path(args.out) / "compare" / f"{args.block}.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(text + "".join(f"\n{line}" for line in open_rows + misses) + "\n")
    print(text)
    for line in open_rows + misses:
        print(line)
    if misses:
        print(f"dibsize: {len(misses)} {args.block} figures miss their predictions", file=sys.stderr)
        return 1
    print(f"{args.block}: every prediction is met" + (" or open" if open_rows else ""))
    return 0


def command_compare(args):
    from . import compare

    if args.block == "ldo":
        return command_compare_ldo(args)

    block, prediction = _predict(args)
    bench = Path(args.bench or f"build/benches/{args.block}.spice")
    run = Path(args.out) / "compare" / args.block / "run"
    simulated = spice.run(bench, run, block.FIGURES, corner=prediction["corner"], temp=prediction["temp"])
    rows = block.comparison_rows(prediction, simulated)
    title = (f"{args.block} at {prediction['corner']}, {prediction['temp']:g} C: prediction from the committed "
             f"include and the gm/ID tables, ngspice from {bench}")
    text = compare.table(rows, title)
    text += (f"\nSpot frequency {simulated['spot_hz']:.4g} Hz, where flicker noise adds "
             f"{100 * simulated['flicker_share']:.1f} % in ngspice (predicted 5 % point "
             f"{prediction['flicker_corner_hz']:.3g} Hz). The load noise 8kT/(gm^2 RL), "
             f"{prediction['load_noise_psd']:.3g} V^2/Hz, is physical noise that ngspice leaves out of the kit's "
             f"res_xhigh_po and is not compared.\n")
    misses, open_rows = compare.verdict(rows, compare.pending_rows(args.pending), f"predict:{args.block}")
    misses += block.spot_misses(simulated)
    return _report(args, text, misses, open_rows)


def command_montecarlo(args):
    from . import montecarlo

    return montecarlo.command(args)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dibsize")
    commands = parser.add_subparsers(dest="command", required=True)

    reader = commands.add_parser("params", help="read and check a parameter include")
    reader.add_argument("file")
    reader.add_argument("--tcl", action="store_true", help="write Tcl set commands for the layout generators")
    reader.set_defaults(run=command_params)

    builder = commands.add_parser("tables", help="sweep the devices in ngspice and write the gm/ID tables")
    builder.add_argument("--device", action="append", help="one device (repeatable); default: the blocks' set")
    builder.add_argument("--corner", action="append", help="one corner (repeatable)")
    builder.add_argument("--all", action="store_true", help="every device at every corner")
    builder.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="ngspice processes at once")
    builder.add_argument("--folder", default="build/tables")
    builder.set_defaults(run=command_tables)

    checker = commands.add_parser("check-tables", help="hold one point of each table to separate ngspice runs")
    checker.add_argument("--device", action="append")
    checker.add_argument("--corner", default="tt")
    checker.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    checker.add_argument("--folder", default="build/tables")
    checker.set_defaults(run=command_check_tables)

    finder = commands.add_parser("lookup", help="a table point at a bias or at a gm/ID")
    finder.add_argument("device")
    finder.add_argument("corner")
    finder.add_argument("--temp", type=float, default=27)
    finder.add_argument("--l", type=float, required=True)
    finder.add_argument("--vds", type=float, required=True)
    finder.add_argument("--vsb", type=float, default=0.0)
    finder.add_argument("--vgs", type=float)
    finder.add_argument("--gm-id", type=float)
    finder.add_argument("--folder", default="build/tables")
    finder.set_defaults(run=command_lookup)

    sizer = commands.add_parser("size", help="size a block from the gm/ID tables")
    sizer.add_argument("block")
    sizer.add_argument("--tables", default="build/tables")
    sizer.add_argument("--out", default="build/size")
    sizer.add_argument("--accept", action="store_true", help="also write the committed xschem include")
    sizer.add_argument("--seed", type=int, help="seed of the error amplifier's window search (ldo)")
    sizer.add_argument("--count", type=int, help="candidates that the window search draws and screens (ldo)")
    sizer.add_argument("--full-count", type=int, help="candidates that it judges over the whole window (ldo)")
    sizer.add_argument("--refine-count", type=int, default=0,
                       help="neighbours that its hill climbs screen after the draw (ldo)")
    sizer.set_defaults(run=command_size)

    for name, run, text in (("predict", command_predict, "predict every bench figure of a block"),
                            ("compare", command_compare, "hold a block's predictions to its ngspice bench")):
        command = commands.add_parser(name, help=text)
        command.add_argument("block")
        command.add_argument("--params", action="append",
                             help="parameter include (repeatable; default: the block's committed ones)")
        command.add_argument("--tables", default="build/tables")
        command.add_argument("--out", default="build")
        if name == "compare":
            command.add_argument("--bench", help="netlisted bench (default: build/benches/BLOCK.spice)")
            command.add_argument("--pending", default="signoff/pending")
            command.add_argument("--spec", default="build/signoff/ldo/spec", help="the sign-off run's spec folder (ldo)")
        command.set_defaults(run=run)

    studier = commands.add_parser("montecarlo", help="summarise the mismatch samples of the dc bench")
    studier.add_argument("folder", help="the bench's folder of a signoff sim run, such as build/mc300/runs/spec/dc")
    studier.add_argument("--samples", type=int, required=True, help="the number of samples that must be there")
    studier.add_argument("--out", default="build/mc300/summary.txt")
    studier.set_defaults(run=command_montecarlo)

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (params_module.ParamError, TableError, spice.SpiceError, SizingError, CompareError) as error:
        print(f"dibsize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
