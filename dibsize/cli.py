import argparse
import os
import sys

from . import params as params_module
from . import spice, tables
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

    args = parser.parse_args(argv)
    try:
        return args.run(args) or 0
    except (params_module.ParamError, TableError, spice.SpiceError) as error:
        print(f"dibsize: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
